# ============================================================================
# test_loop_gain.py  known-answer cases for the helper loop gain bench
# ============================================================================

import math

import numpy as np
import pytest

from model import loop_gain, measure


# ---------------------------------------------------------------- a loop of two known poles

def probe_runs(frequency, gm1=2e-3, gm2=1e-3, r1=50e3, c1=2e-12, r2=20e3, c2=0.5e-12, c_load=1.5e-12):
    """Both injections of Tian's probe on a two-stage loop, by nodal analysis.

    y (the split side) drives gm1 into node a (r1, c1), a drives gm2 into the
    drive side x (r2, c2), and x returns to y through the probe. y is loaded by
    c_load, so the drive side sees a real load, as the MPH gates load helper_c.
    The return ratio is gm1 gm2 r1 r2 / ((1 + s r1 c1)(1 + s r2 (c2 + c_load))).
    """
    runs = []
    for source_v, source_i in ((1.0, 0.0), (0.0, 1.0)):
        drive, probe = [], []
        for f in frequency:
            s = 2j * math.pi * f
            # Unknowns: v_x, v_y, v_a, i_probe (from x through the source to y).
            matrix = np.array([
                [1 / r2 + s * c2, 0, -gm2, 1],
                [0, s * c_load, 0, -1],
                [0, gm1, 1 / r1 + s * c1, 0],
                [1, -1, 0, 0],
            ], dtype=complex)
            solution = np.linalg.solve(matrix, np.array([source_i, 0, 0, source_v], dtype=complex))
            drive.append(solution[0])
            probe.append(solution[3])
        runs.append((np.array(drive), np.array(probe)))
    poles = (1 / (2 * math.pi * r1 * c1), 1 / (2 * math.pi * r2 * (c2 + c_load)))
    return runs, gm1 * gm2 * r1 * r2, poles


def two_pole_margins(gain, pole1, pole2):
    """Crossover and phase margin of gain / ((1 + jf/p1)(1 + jf/p2)) in closed form."""
    a, b = 1 / pole1**2 + 1 / pole2**2, 1 / (pole1 * pole2) ** 2
    square = (-a + math.sqrt(a * a - 4 * b * (1 - gain**2))) / (2 * b)
    crossover = math.sqrt(square)
    return crossover, 180 - math.degrees(math.atan(crossover / pole1) + math.atan(crossover / pole2))


def test_tian_return_ratio_of_a_loaded_two_pole_loop():
    frequency = np.logspace(3, 10, 701)
    (voltage, current), gain, (pole1, pole2) = probe_runs(frequency)
    ratio = loop_gain.return_ratio(voltage, current)
    expected = gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    assert np.allclose(ratio, expected, rtol=1e-9)
    crossover, margin = measure.loop_margins(frequency, ratio)
    known_crossover, known_margin = two_pole_margins(gain, pole1, pole2)
    assert crossover == pytest.approx(known_crossover, rel=0.01)
    assert margin == pytest.approx(known_margin, abs=0.3)


def test_voltage_injection_alone_misreads_the_loaded_loop():
    # Middlebrook's voltage ratio ignores the load on x, so it lands on the wrong pole.
    frequency = np.logspace(3, 10, 701)
    (voltage, _), gain, (pole1, pole2) = probe_runs(frequency)
    drive, _ = voltage
    naive = -drive / (drive - 1)
    expected = gain / ((1 + 1j * frequency / pole1) * (1 + 1j * frequency / pole2))
    assert not np.allclose(naive, expected, rtol=0.05)


# ---------------------------------------------------------------- margins

@pytest.mark.parametrize("order", [1, -1])
def test_loop_margins_picks_the_worse_of_two_crossovers(order):
    # |T| falls through 1 at 1 MHz (phase -100) and again at 100 MHz (phase -150),
    # with a bump above 1 between them. The worse margin, 30 degrees, is the answer
    # whichever crossover is the lower one.
    frequency = np.array([1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
    magnitude = np.array([100.0, 10.0, 1.0, 3.0, 1.0, 0.1])
    phase = np.array([-5.0, -60.0, -100.0, -120.0, -150.0, -200.0])
    if order < 0:
        phase = np.array([-5.0, -60.0, -150.0, -120.0, -100.0, -200.0])
    ratio = magnitude * np.exp(1j * np.radians(phase))
    crossover, margin = measure.loop_margins(frequency, ratio)
    assert margin == pytest.approx(30.0)
    assert crossover == pytest.approx(1e8 if order > 0 else 1e6)


@pytest.mark.parametrize("ratio", [
    np.array([0.5, 0.3, 0.1]),                       # never above unity
    np.array([100.0, 30.0, 10.0]),                   # never down to unity
    np.array([-100.0, -10.0, -0.1]),                 # positive feedback at the start
    np.array([100.0, float("nan"), 0.1]),            # garbled
])
def test_loop_margins_rejects_what_it_cannot_judge(ratio):
    with pytest.raises(measure.DataError):
        measure.loop_margins([1e4, 1e6, 1e8], ratio.astype(complex))


# ---------------------------------------------------------------- split of the netlist

SCHEMATIC = """* bench netlist
.subckt bw_bias iref en vb vdd vss qref_c helper_c helper_e
XQH helper_c qref_c helper_e vss npn13G2 nx=1
XMPHD helper_c helper_c vdd vdd sg13_hv_pmos w=80u l=0.5u ng=8 m=1
XMPH vb helper_c vdd vdd sg13_hv_pmos w=80u l=0.5u
+ ng=8 m=2
XCW5 helper_c vss cparasitic C=3f
.ends bw_bias
.subckt bw_core iref en vdd vss
xbias iref en vb vdd vss qref_c helper_c helper_e bw_bias
.ends bw_core
"""

EXTRACTED = """.subckt bw_core iref en vdd vss
X0 vb helper_c vdd vdd sg13_hv_pmos w=10u l=0.5u
X1 vdd helper_c vb vdd sg13_hv_pmos w=10u l=0.5u
X2 helper_c helper_c vdd vdd sg13_hv_pmos w=10u l=0.5u
X3 helper_c qref_c helper_e vss npn13G2 Nx=1
C0 helper_c vss 2.1f
.ends bw_core
"""


def test_split_in_the_schematic_subcircuit():
    text, owner, count = loop_gain.split_netlist(SCHEMATIC)
    assert (owner, count) == ("bw_bias", 1)
    assert "XMPH vb helper_c_split vdd vdd sg13_hv_pmos" in text
    assert "XMPHD helper_c helper_c vdd" in text
    assert "XCW5 helper_c vss" in text
    body = text.split(".subckt bw_bias")[1].split(".ends")[0]
    assert "vloop_probe helper_c helper_c_split" in body and "iloop_probe 0 helper_c" in body
    assert loop_gain.probe_names(text, owner) == ("xlna.xcore.helper_c", "v.xlna.xcore.xbias.vloop_probe")


def test_split_in_a_flat_extraction():
    # X1 is an MPH finger that extraction wrote with drain and source swapped.
    text, owner, count = loop_gain.split_netlist(EXTRACTED)
    assert (owner, count) == ("bw_core", 2)
    assert "X0 vb helper_c_split vdd" in text and "X1 vdd helper_c_split vb" in text
    assert "X2 helper_c helper_c vdd" in text
    assert "C0 helper_c vss" in text
    assert loop_gain.probe_names(text, owner) == ("xlna.xcore.helper_c", "v.xlna.xcore.vloop_probe")


def test_split_without_the_device_fails():
    with pytest.raises(loop_gain.SplitError):
        loop_gain.split_netlist(SCHEMATIC.replace("XMPH vb helper_c", "XMPH vb other"))


def test_self_heating_is_turned_off_on_every_npn():
    text, count = loop_gain.without_self_heating(SCHEMATIC)
    assert count == 1 and "npn13G2 nx=1 selft=0" in text


def test_command_fails_without_its_environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert loop_gain.main() != 0
