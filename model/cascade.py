# ============================================================================
# cascade.py  noisy two-port cascade of the amplifier's stages
# ============================================================================
"""The amplifier as stage 1, T2 and stage 2 in cascade.

Each block is a noisy two-port: S-parameters, and Fmin, Rn and Gamma_opt
from ngspice's .sp noise analysis. ngspice refers a two-port's noise to the
circuit's own temperature T, so F - 1 = N_added / (k T G). Against the
standard source at T0 = 290 K,

    Fmin(T0) - 1 = (Fmin(T) - 1) T / T0,      Rn(T0) = Rn(T) T / T0,

and Gamma_opt is unchanged. A passive block follows the same rule, so a
matched one of loss L gives F = 1 + (L - 1) T / T0.

The cascade is scikit-rf's: each block's noise is held as the correlation
matrix of its ABCD (chain) representation, and connecting two blocks adds
the second's correlation matrix, carried through the first's ABCD matrix,
to the first's. For matched blocks this reduces to Friis's sum.
"""

from functools import reduce

import numpy as np
import skrf

from model import measure

T0 = measure.T0
ZERO_CELSIUS = 273.15
REFERENCE_OHM = 50.0


# ---------------------------------------------------------------- temperature

def kelvin(celsius):
    return float(celsius) + ZERO_CELSIUS


def refer_to_t0(nfmin_db, rn_ohm, circuit_kelvin):
    """Fmin (dB) and Rn (ohm) referred to the circuit's temperature, referred to 290 K."""
    if circuit_kelvin <= 0:
        raise ValueError("temperature must be above absolute zero")
    fmin = 10 ** (np.asarray(nfmin_db, dtype=float) / 10)
    if np.any(fmin < 1 - 1e-9):
        raise measure.DataError("a minimum noise factor below 1")
    scale = circuit_kelvin / T0
    return 10 * np.log10(1 + (fmin - 1) * scale), np.asarray(rn_ohm, dtype=float) * scale


# ---------------------------------------------------------------- networks

def network(frequency, s, nfmin_db=None, rn_ohm=None, gamma_opt=None, circuit_kelvin=None, name=""):
    """A scikit-rf two-port in 50 ohm, noisy when noise parameters are given."""
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if s.shape != (len(frequency), 2, 2):
        raise measure.DataError(f"{name}: S-parameters must be 2x2 at each of {len(frequency)} frequencies")
    axis = skrf.Frequency.from_f(frequency, unit="Hz")
    block = skrf.Network(frequency=axis, s=s, z0=REFERENCE_OHM, name=name)
    if nfmin_db is not None:
        if circuit_kelvin is None:
            raise ValueError("noise parameters need the circuit's temperature")
        nfmin_t0, rn_t0 = refer_to_t0(nfmin_db, rn_ohm, circuit_kelvin)
        block.set_noise_a(axis, nfmin_db=nfmin_t0, gamma_opt=np.asarray(gamma_opt, dtype=complex), rn=rn_t0)
    return block


def from_two_port(two_port, circuit_kelvin, name=""):
    """A network from a stages.TwoPort."""
    return network(two_port.frequency, two_port.s, two_port.nfmin_db, two_port.rn_ohm,
                   two_port.gamma_opt, circuit_kelvin, name)


def chain(*blocks):
    """Blocks in cascade, first at the input."""
    if not blocks:
        raise ValueError("no blocks to cascade")
    if any(not block.noisy for block in blocks):
        raise ValueError("every block of a noise cascade needs its noise parameters")
    return reduce(lambda first, second: first ** second, blocks)


def noise_figure_db(block, source_ohm=REFERENCE_OHM):
    """Noise figure against a 290 K source of source_ohm, over the block's frequencies."""
    return 10 * np.log10(np.real(block.nf(source_ohm)))


def transducer_gain_db(block):
    """|S21|^2 in dB, between the 50 ohm source and load."""
    return measure.db20(block.s[:, 1, 0])


def maximum_available_gain_db(s):
    """Maximum available gain of an unconditionally stable two-port, over frequency.

    For a passive block it is the inverse of its dissipative loss.
    """
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    rollett = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s12 * s21))
    if np.any(rollett < 1) or np.any(np.abs(delta) >= 1):
        raise measure.DataError("the two-port is not unconditionally stable, so it has no maximum available gain")
    return 10 * np.log10(np.abs(s21 / s12) * (rollett - np.sqrt(rollett ** 2 - 1)))
