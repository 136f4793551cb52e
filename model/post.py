# ============================================================================
# post.py  bench figures from the files each deck writes
# ============================================================================
"""Usage: python3 -m model.post BENCH [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Figures are printed as "name = number".
"""

import os
import sys
from pathlib import Path

import numpy as np

from model import measure

BAND = (26e9, 30e9)
CENTRE = 28e9
SOURCE_OHM = 50.0
TONE_DBM = -40.0
RELEASE_WINDOW = 30e-9
SETTLE_BAND = 0.02
FINAL_WINDOW = 20e-9

# Emitter resistors of Qref and QH in bw_bias, which turn the emitter voltage
# into the emitter current. Conduction starts at 1 uA.
QREF_EMITTER_OHM = 128.0
HELPER_EMITTER_OHM = 430.0
ON_AMPERE = 1e-6
# QH's emitter resistor also carries the charge that the wiring couples into
# helper_e at the enable edge, while QH is off (doc/failures.md, note 5.6).
# An npn13G2 of one emitter needs 0.574 V for 1 uA at 85 C with the hbt bcs
# models, the lowest of the corners (bench/design/npn_vbe_on.sp), and
# carries about 20 nA at 0.45 V: a reading of QH above 1 uA with its Vbe
# under 0.45 V is that charge, not QH's current.
HELPER_VBE_ON_V = 0.45


def logic_midpoint():
    return float(os.environ.get("SIGNOFF_VDD_LOGIC", "1.2")) / 2


def sp_parameters(folder):
    data = measure.read_table(folder / "sp.dat", ["frequency", "S_1_1", "S_2_1", "S_1_2", "S_2_2"])
    return data["frequency"].real, data


def sp(folder):
    frequency, data = sp_parameters(folder)
    gain = measure.db20(data["S_2_1"])
    s11 = measure.db20(data["S_1_1"])
    mu = measure.mu_factor(data["S_1_1"], data["S_2_1"], data["S_1_2"], data["S_2_2"])
    return {
        "gain_28g_db": measure.at_frequency(frequency, gain, CENTRE),
        "gain_band_db": measure.band_worst(frequency, gain, *BAND, "min")[0],
        "s11_band_db": measure.band_worst(frequency, s11, *BAND, "max")[0],
        "s22_band_db": measure.band_worst(frequency, measure.db20(data["S_2_2"]), *BAND, "max")[0],
        "mu_min": measure.band_worst(frequency, mu, frequency.min(), frequency.max(), "min")[0],
        "mu_min_ghz": measure.band_worst(frequency, mu, frequency.min(), frequency.max(), "min")[1] / 1e9,
    }


def noise_figure(folder):
    data = measure.read_table(folder / "noise.dat", ["frequency", "inoise_spectrum"])
    # ngspice gives noise spectra in V/sqrt(Hz).
    return data["frequency"].real, measure.noise_figure_db(data["inoise_spectrum"].real ** 2, SOURCE_OHM)


def noise(folder):
    frequency, figure = noise_figure(folder)
    return {
        "nf_band_db": measure.band_worst(frequency, figure, *BAND, "max")[0],
        "nf_28g_db": measure.at_frequency(frequency, figure, CENTRE),
    }


def wake_waveforms(folder):
    return measure.read_table(folder / "wake.dat", ["time", "enable", "ic1", "ic2", "vb1", "vb2", "precharge"])


def wake(folder):
    data = wake_waveforms(folder)
    time = data["time"].real
    enabled = measure.crossing_time(time, data["enable"].real, logic_midpoint())
    released = measure.crossing_time(time, data["precharge"].real, logic_midpoint(), rising=False, after=enabled)
    settle = [measure.settle_time(time, data[name].real, enabled, SETTLE_BAND, FINAL_WINDOW) for name in ("ic1", "ic2")]
    # Residuals are signed, since a node left high can only discharge through
    # the bleed and base currents, while one left low is driven by the loop.
    tail = time >= time[-1] - FINAL_WINDOW
    residual = {name: np.interp(released, time, data[name].real) - np.mean(data[name].real[tail]) for name in ("vb1", "vb2")}
    figures = {
        "settle_ic1_ns": settle[0] * 1e9,
        "settle_ic2_ns": settle[1] * 1e9,
        "settle_ns": max(settle) * 1e9,
        "release_ns": (released - enabled) * 1e9,
        "residual_vb1_mv": residual["vb1"] * 1e3,
        "residual_vb2_mv": residual["vb2"] * 1e3,
        "residual_mv": max(abs(value) for value in residual.values()) * 1e3,
    } | fed_vce(folder / "wake_vce.dat", stages=True)

    # Currents and reference after release
    for name in ("ic1", "ic2"):
        final = measure.tail_mean(time, data[name].real, FINAL_WINDOW)
        departure = measure.largest_departure(time, data[name].real, released, released + RELEASE_WINDOW, final)
        figures[f"{name}_release_pct"] = departure / final * 100
    release_data = measure.read_table(folder / "wake_release.dat", ["time", "ready", "iref"])
    release_time = release_data["time"].real
    iref = release_data["iref"].real
    final = measure.tail_mean(release_time, iref, FINAL_WINDOW)
    figures["iref_release_mv"] = measure.largest_departure(release_time, iref, released, released + RELEASE_WINDOW, final) * 1e3

    # Ready against settling
    ready = measure.crossing_time(release_time, release_data["ready"].real, logic_midpoint(), after=enabled)
    figures["ready_ns"] = (ready - enabled) * 1e9
    figures["ready_margin_ns"] = figures["ready_ns"] - figures["settle_ns"]
    return figures


def fed_vce(path, stages=False):
    """Largest Vce of the current-fed npn13G2 (Qref, QH) while conducting, and of the stages if asked."""
    names = ["time", "qref_vce", "qref_ve", "helper_vce", "helper_ve", "helper_vbe"]
    if stages:
        names += ["q1_vce", "ic1", "q2_vce", "ic2"]
    data = measure.read_table(path, names)
    time = data["time"].real
    helper_on = data["helper_vbe"].real >= HELPER_VBE_ON_V
    devices = {
        "qref": (data["qref_vce"].real, data["qref_ve"].real / QREF_EMITTER_OHM),
        "helper": (data["helper_vce"].real, np.where(helper_on, data["helper_ve"].real / HELPER_EMITTER_OHM, 0.0)),
    }
    figures = {}
    for name, (vce, current) in devices.items():
        value, amps, _, _ = measure.vce_while_conducting(time, vce, current, ON_AMPERE)
        figures[f"{name}_vce_on_v"] = value
        figures[f"{name}_vce_on_ua"] = amps * 1e6
    figures["vce_fed_max_v"] = max(figures["qref_vce_on_v"], figures["helper_vce_on_v"])
    # The stages' bases are fed from low impedance, so their figures gate nothing.
    for stage in ("q1", "q2") if stages else ():
        current = data["ic" + stage[1]].real
        value, amps, _, _ = measure.vce_while_conducting(time, data[f"{stage}_vce"].real, current, ON_AMPERE)
        figures[f"{stage}_vce_on_v"] = value
        figures[f"{stage}_vce_on_ma"] = amps * 1e3
    return figures


def pd(folder):
    return fed_vce(folder / "pd_vce.dat")


def function(folder):
    data = measure.read_table(folder / "function.dat", ["time", "enable", "ready", "rf_out"])
    time = data["time"].real
    enabled = measure.crossing_time(time, data["enable"].real, logic_midpoint())
    ready = measure.crossing_time(time, data["ready"].real, logic_midpoint(), after=enabled)
    start = max(ready, time[-1] - 2e-9)
    output = measure.tone_amplitude(time, data["rf_out"].real, CENTRE, start, time[-1])
    # Transducer gain: the available source voltage of a matched 50 ohm source is half its EMF.
    emf = np.sqrt(8 * SOURCE_OHM * 10 ** (TONE_DBM / 10) * 1e-3)
    return {"ready_ns": (ready - enabled) * 1e9, "tone_gain_db": 20 * np.log10(2 * output / emf)}


def bias_loop(folder):
    figures = {}
    for case in ("low", "high"):
        data = measure.read_table(folder / f"bias_loop_{case}.dat", ["time", "step", "vb"])
        time = data["time"].real
        step = measure.crossing_time(time, data["step"].real, 0.5)
        figures[f"overshoot_{case}_pct"] = measure.overshoot_pct(time, data["vb"].real, step, 50e-9)
    figures["overshoot_pct"] = max(figures.values())
    return figures


BENCHES = {"sp": sp, "noise": noise, "wake": wake, "pd": pd, "function": function, "bias_loop": bias_loop}


def print_figures(folder, compute):
    """Prints the figures that compute(folder) returns; the exit code of a post script."""
    folder = Path(folder or os.environ.get("SIGNOFF_DIR", ""))
    if not str(folder) or not folder.is_dir():
        print(f"error: no run folder {folder}", file=sys.stderr)
        return 2
    try:
        figures = compute(folder)
    except measure.DataError as error:
        print(f"error: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    return print_figures(argv[2] if len(argv) == 3 else None, BENCHES[argv[1]])


if __name__ == "__main__":
    sys.exit(main(sys.argv))
