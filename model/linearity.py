# ============================================================================
# linearity.py  input IP3 from each stage's third-order term
# ============================================================================
"""Input IP3 of the amplifier at 28 GHz from its stages' nonlinearity.

Each stage's collector current is fitted as a polynomial of its
base-emitter voltage about the operating point, from a DC sweep of a small
current injected into its base (self-heating off, since the junction
temperature cannot follow 28 GHz):

    ic = ic0 + g1 v + g2 v^2 + g3 v^3 + ...

The linear part lives in the amplifier's small-signal network, and the rest
is a current source between the stage's collector and emitter. With two
tones of source EMF amplitude Vs, stage k sees v_k = H_k Vs at each tone. To
third order (Volterra), its current at 2 f1 - f2 is

    I3_k = 3/4 H_k^2 conj(H_k) Vs^3 (g3_k + 2/3 g2_k^2 (2 F_k(f2 - f1) + F_k(2 f1)))

where F_k is the base-emitter voltage that a current injected between the
collector and emitter makes: the square term's products at the difference
frequency, seen through the bias network, and at the second harmonic, mix
once more with the tones. I3_k reaches the output through Z_k, found by the
same injection at the tones. The tones' output is A Vs, so the intercept
lies where

    |A| Vs = |sum_k Z_k I3_k| / Vs^2,

and IIP3 is the available power of that Vs from the 50 ohm source. Products
of one stage that reach the other stage's junction are left out.
"""

from pathlib import Path

import numpy as np

from model import loop_gain, measure, stages

SWEEP_AMPERE = 30e-6
SWEEP_STEPS = 30
FIT_ORDER = 5
SOURCE_OHM = 50.0
TONE_SPACING = 100e6

STAGES = {1: ("b1", "e1", "c1", "-i(l.xt2.lpri)"), 2: ("b2", "e2", "c2", "-i(l.xld2.lcoil)")}


def deck(header, netlist, frequency):
    step = 2 * SWEEP_AMPERE / SWEEP_STEPS
    lines = ["beam-wake model: stage nonlinearity and transfers", stages.includes(header, netlist),
             "* The fit's third derivative needs the sweep far tighter than the sign-off's tolerances.",
             ".option reltol=1e-6 vntol=1e-10 abstol=1e-15",
             stages.BIAS.format(reference=stages.REFERENCE_AMPERE), stages.T2,
             "* ---------------------------------------------------------------- source, load and injections",
             ".param source_ac=1 inject1_ac=0 inject2_ac=0",
             "vsrc  src 0 dc 0 ac {source_ac}", f"rsrc  src rf_in {SOURCE_OHM:g}", f"rload rf_out 0 {SOURCE_OHM:g}"]
    for stage, (base, emitter, collector, _) in STAGES.items():
        lines += [f"ibase{stage} 0 {base} dc 0", f"icube{stage} {collector} {emitter} dc 0 ac {{inject{stage}_ac}}"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for stage, (base, emitter, collector, current) in STAGES.items():
        lines += [f"dc ibase{stage} {-SWEEP_AMPERE:g} {SWEEP_AMPERE:g} {step:g}",
                  f"let vbe = v({base})-v({emitter})", f"let ic = {current}",
                  f"wrdata sweep{stage}.dat vbe ic"]
    def at(hertz):
        return f"ac lin 1 {hertz:g} {hertz:g}"

    lines += [at(frequency), "let h1 = v(b1)-v(e1)", "let h2 = v(b2)-v(e2)", "let out = v(rf_out)",
              "wrdata transfer_source.dat h1 h2 out"]
    for stage, (base, emitter, _, _) in STAGES.items():
        lines += ["alterparam source_ac=0", f"alterparam inject{stage}_ac=1",
                  *[f"alterparam inject{other}_ac=0" for other in STAGES if other != stage], "reset"]
        lines += [at(frequency), "let out = v(rf_out)", f"wrdata transfer_inject{stage}.dat out"]
        for label, hertz in (("difference", TONE_SPACING), ("harmonic", 2 * frequency)):
            lines += [at(hertz), f"let vbe = v({base})-v({emitter})", f"wrdata feedback{stage}_{label}.dat vbe"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def cubic_term(vbe, ic, order=FIT_ORDER):
    """g1, g2, g3 of ic against vbe about the sweep's middle point, by a least-squares polynomial."""
    vbe = np.asarray(vbe, dtype=float)
    ic = np.asarray(ic, dtype=float)
    if vbe.shape != ic.shape or vbe.ndim != 1 or len(vbe) < order + 3:
        raise measure.DataError(f"a sweep of at least {order + 3} points is needed for an order {order} fit")
    if np.any(np.diff(vbe) <= 0):
        raise measure.DataError("base-emitter voltage does not rise along the sweep")
    middle = len(vbe) // 2
    coefficients = np.polynomial.polynomial.polyfit(vbe - vbe[middle], ic, order)
    return coefficients[1], coefficients[2], coefficients[3]


def effective_cube(g2, g3, difference, harmonic):
    """The third-order coefficient with the square term's products fed back to the junction.

    difference and harmonic are F(f2 - f1) and F(2 f1), in volts per ampere.
    """
    return g3 + 2 / 3 * g2 ** 2 * (2 * difference + harmonic)


def intercept_dbm(gain, drives, transfers, cubes, source_ohm=SOURCE_OHM):
    """Input IP3 in dBm of available power.

    gain: output per volt of source EMF; drives: H_k, base-emitter volts per
    volt of EMF; transfers: Z_k, output volts per ampere injected between
    collector and emitter; cubes: effective third-order coefficients in A/V^3.
    """
    distortion = sum(transfer * 0.75 * cube * drive ** 2 * np.conj(drive)
                     for drive, transfer, cube in zip(drives, transfers, cubes))
    if abs(distortion) == 0 or gain == 0:
        raise measure.DataError("no gain or no third-order term, so the intercept is not defined")
    emf_squared = abs(gain) / abs(distortion)
    return float(10 * np.log10(emf_squared / (8 * source_ohm) / 1e-3))


def input_ip3(folder, header, netlist, frequency):
    folder = Path(folder)
    isothermal, count = loop_gain.without_self_heating(Path(netlist).read_text())
    if count == 0:
        raise measure.DataError("the netlist holds no npn13G2")
    (folder / "isothermal.spice").write_text(isothermal)
    stages.run_deck(folder, "linearity", deck(header, folder / "isothermal.spice", frequency))

    source = measure.read_table(folder / "transfer_source.dat", ["h1", "h2", "out"])
    gain = source["out"][0]
    drives, transfers, cubes, figures = [], [], [], {}
    for stage in STAGES:
        sweep = measure.read_table(folder / f"sweep{stage}.dat", ["vbe", "ic"])
        order = np.argsort(sweep["vbe"].real)
        g1, g2, g3 = cubic_term(sweep["vbe"].real[order], sweep["ic"].real[order])
        difference, harmonic = (measure.read_table(folder / f"feedback{stage}_{label}.dat", ["vbe"])["vbe"][0]
                                for label in ("difference", "harmonic"))
        drives.append(source[f"h{stage}"][0])
        transfers.append(measure.read_table(folder / f"transfer_inject{stage}.dat", ["out"])["out"][0])
        cubes.append(effective_cube(g2, g3, difference, harmonic))
        figures[f"g2_over_g1_stage{stage}"] = g2 / g1
        figures[f"g3_over_g1_stage{stage}"] = g3 / g1

    figures["iip3_dbm"] = intercept_dbm(gain, drives, transfers, cubes)
    for index, stage in enumerate(STAGES):
        figures[f"iip3_stage{stage}_only_dbm"] = intercept_dbm(gain, drives[index:index + 1],
                                                               transfers[index:index + 1], cubes[index:index + 1])
    return figures
