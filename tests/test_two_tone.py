# ============================================================================
# test_two_tone.py  known-answer cases for the two-tone measurement
# ============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import measure, two_tone

CASES = Path(__file__).parent / "cases"
LOW, HIGH = two_tone.F_LOW, two_tone.F_HIGH


def uneven_time(stop=2 * two_tone.WINDOW, seed=7):
    """Time points 0.3 to 0.7 ps apart up to stop, as a variable-step simulator gives them."""
    steps = np.random.default_rng(seed).uniform(0.3e-12, 0.7e-12, int(stop / 0.4e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.1e-12], stop)


def amplitude_of(dbm, ohm=50.0):
    return math.sqrt(2 * ohm * 1e-3 * 10 ** (dbm / 10))


def write_level(folder, level_dbm, output, time):
    np.savetxt(folder / f"two_tone_m{-level_dbm:g}.dat", np.column_stack([time, output]),
               header="time rf_out", comments="")


# ---------------------------------------------------------------- known products

def product_output(time, level_dbm, gain_db, iip3_low, iip3_high):
    """Tones and IM3 products with each side's IIP3 given, referred to the tone beside it."""
    fundamental = level_dbm + gain_db
    output = amplitude_of(fundamental) * (np.cos(2 * math.pi * LOW * time) + np.cos(2 * math.pi * HIGH * time))
    for frequency, iip3 in ((2 * LOW - HIGH, iip3_low), (2 * HIGH - LOW, iip3_high)):
        im3 = fundamental - 2 * (iip3 - level_dbm)
        output += amplitude_of(im3) * np.cos(2 * math.pi * frequency * time + 0.3)
    return output


@pytest.mark.parametrize("iip3_low, iip3_high", [(-9.0, -12.0), (-12.0, -9.0)])
def test_known_products_give_the_worse_side(tmp_path, iip3_low, iip3_high):
    time = uneven_time()
    for level in (-40.0, -30.0):
        write_level(tmp_path, level, product_output(time, level, 18.0, iip3_low, iip3_high), time)
    figures = two_tone.figures(two_tone.read_levels(tmp_path))
    assert figures["iip3_dbm"] == pytest.approx(-12.0, abs=0.02)
    assert figures["oip3_dbm"] == pytest.approx(6.0, abs=0.02)
    assert figures["gain_db"] == pytest.approx(18.0, abs=0.01)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["im3_m40_dbm"] == pytest.approx(-22.0 - 56.0, abs=0.02)
    assert figures["iip3_spread_db"] == pytest.approx(0.0, abs=0.02)
    assert figures["im3_drift_m30_db"] < 0.01
    assert figures["floor_below_im3_m40_db"] > 40


# ---------------------------------------------------------------- cubic amplifier

def test_cubic_amplifier_matches_the_textbook_intercept(tmp_path):
    # y = g1 x - g3 x^3 on the voltage of a matched 50 ohm input, so the input
    # intercept amplitude is sqrt(4 g1 / (3 g3)).
    # g3 puts the intercept at 0 dBm.
    g1 = 8.0
    g3 = 4 * g1 / (3 * 2 * 50 * 1e-3)
    time = uneven_time()
    for level in (-40.0, -30.0, -20.0):
        tones = amplitude_of(level) * (np.cos(2 * math.pi * LOW * time) + np.cos(2 * math.pi * HIGH * time))
        write_level(tmp_path, level, g1 * tones - g3 * tones**3, time)
    figures = two_tone.figures(two_tone.read_levels(tmp_path))
    assert figures["iip3_dbm"] == pytest.approx(0.0, abs=0.1)
    assert figures["oip3_dbm"] == pytest.approx(20 * math.log10(g1), abs=0.1)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(g1), abs=0.05)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.01)
    assert figures["im3_slope_m30_m20"] == pytest.approx(3.0, abs=0.01)
    # The fundamental compresses by 9/4 g3/g1 A^2 at -20 dBm, which lowers the intercept read there.
    compression = 20 * math.log10(1 - 9 / 4 * g3 / g1 * amplitude_of(-20.0) ** 2)
    assert figures["iip3_m20_dbm"] == pytest.approx(compression / 2, abs=0.02)
    assert figures["iip3_spread_db"] == pytest.approx(-compression / 2, abs=0.03)


# ---------------------------------------------------------------- worst picks

@pytest.mark.parametrize("order", [1, -1])
def test_intercepts_pick_the_lower_iip3_in_both_orders(order):
    powers = {"low": -22.0, "high": -22.5, "im3_low": -80.0, "im3_high": -70.0}
    if order < 0:
        powers = {"low": -22.5, "high": -22.0, "im3_low": -70.0, "im3_high": -80.0}
    point = two_tone.intercepts(-40.0, powers)
    assert point["iip3_dbm"] == pytest.approx(-40.0 + (-22.5 + 70.0) / 2)
    assert point["gain_db"] == pytest.approx(17.5)
    assert point["side"] == ("high" if order > 0 else "low")


@pytest.mark.parametrize("slopes, worst", [([2.9, 3.2], 3.2), ([3.2, 2.9], 3.2), ([2.5, 3.1], 2.5), ([3.1, 2.5], 2.5)])
def test_worst_slope_in_both_orders(slopes, worst):
    assert two_tone.worst_slope(slopes) == worst


def test_slope_of_two_levels():
    assert two_tone.im3_slope([-40, -30], [-80, -50]) == pytest.approx(3.0)
    assert two_tone.im3_slope([-30, -40], [-50, -80]) == pytest.approx(3.0)
    with pytest.raises(measure.DataError):
        two_tone.im3_slope([-40, -40], [-80, -50])


# ---------------------------------------------------------------- bad input

def test_linear_output_in_noise_fails(tmp_path):
    time = uneven_time()
    noise = np.random.default_rng(3).normal(0, 1e-4, len(time))
    for level in (-40.0, -30.0):
        write_level(tmp_path, level, product_output(time, level, 18.0, 60.0, 60.0) + noise, time)
    with pytest.raises(measure.DataError, match="numerical floor"):
        two_tone.figures(two_tone.read_levels(tmp_path))


def test_one_level_fails(tmp_path):
    time = uneven_time()
    write_level(tmp_path, -40.0, product_output(time, -40.0, 18.0, -10.0, -10.0), time)
    with pytest.raises(measure.DataError, match="two input levels"):
        two_tone.read_levels(tmp_path)
    assert two_tone.main(["two_tone", str(tmp_path)]) == 1


def test_garbled_level_fails(tmp_path):
    time = uneven_time()
    write_level(tmp_path, -30.0, product_output(time, -30.0, 18.0, -10.0, -10.0), time)
    shutil.copy(CASES / "two_tone_garbled.dat", tmp_path / "two_tone_m40.dat")
    with pytest.raises(measure.DataError):
        two_tone.read_levels(tmp_path)
    assert two_tone.main(["two_tone", str(tmp_path)]) == 1


def test_missing_folder_fails(tmp_path):
    assert two_tone.main(["two_tone", str(tmp_path / "absent")]) == 2


def test_short_run_fails():
    time = uneven_time(5e-9)
    with pytest.raises(measure.DataError, match="outside the run"):
        two_tone.tone_powers(time, np.cos(2 * math.pi * LOW * time), time[-1])


def test_window_of_broken_periods_fails():
    time = uneven_time()
    with pytest.raises(measure.DataError, match="whole number"):
        two_tone.tone_powers(time, np.cos(2 * math.pi * LOW * time), time[-1], window=7.5e-9)
