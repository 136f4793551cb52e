# ============================================================================
# two_tone.py  IM3 and IP3 from the two-tone bench
# ============================================================================
"""Usage: python3 -m model.two_tone [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Figures are printed as "name = number".
"""

import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from model import measure, post

F_LOW        = 27.95e9
F_HIGH       = 28.05e9
LOAD_OHM     = 50.0
WINDOW       = 20e-9
RATE         = 1.024e12
FLOOR_BAND   = (26e9, 30e9)
FILE_PATTERN = re.compile(r"two_tone_m(\d+(?:\.\d+)?)\.dat$")
# IM3 must stand this far above the largest empty bin, so that the floor
# moves it by less than 1 dB.
FLOOR_MARGIN_DB = 20.0


# ---------------------------------------------------------------- spectrum

def spectrum(time, value, start, stop, rate=RATE):
    """Bin frequencies and the peak amplitude in each bin of an FFT between start and stop.

    The waveform is resampled on a uniform grid by a cubic spline, since ngspice's
    time steps are not uniform and a linear resampling adds its own distortion.
    """
    time, value = measure.waveform(time, value, least=4)
    if not time[0] <= start < stop <= time[-1] * (1 + 1e-12):
        raise measure.DataError(f"the window {start:g} to {stop:g} s lies outside the run")
    count = int(round((stop - start) * rate))
    grid = start + np.arange(count) / rate
    samples = CubicSpline(time, value)(grid)
    amplitude = 2 * np.abs(np.fft.rfft(samples)) / count
    amplitude[0] /= 2
    return np.fft.rfftfreq(count, 1 / rate), amplitude


def bin_of(frequency, spacing, target):
    """Index of the bin at target, which must lie on a bin."""
    place = target / spacing
    if abs(place - round(place)) > 1e-6:
        raise measure.DataError(f"{target:g} Hz is not a whole number of periods of the window")
    index = int(round(place))
    if index >= len(frequency):
        raise measure.DataError(f"{target:g} Hz lies above the sampled band")
    return index


def power_dbm(amplitude, ohm=LOAD_OHM):
    if amplitude <= 0:
        raise measure.DataError("a tone of zero amplitude has no power in dBm")
    return 10 * math.log10(amplitude**2 / (2 * ohm) / 1e-3)


def tone_powers(time, value, stop, low=F_LOW, high=F_HIGH, window=WINDOW):
    """Output powers in dBm of both tones, both IM3 products and the largest empty bin.

    The window ends at stop and must hold whole periods of both tones. The empty bins
    lie halfway between the products low + k (high - low), where no product of the
    two tones falls.
    """
    frequency, amplitude = spectrum(time, value, stop - window, stop)
    spacing = 1 / window
    places = {
        "low": bin_of(frequency, spacing, low),
        "high": bin_of(frequency, spacing, high),
        "im3_low": bin_of(frequency, spacing, 2 * low - high),
        "im3_high": bin_of(frequency, spacing, 2 * high - low),
    }
    powers = {name: power_dbm(amplitude[index]) for name, index in places.items()}

    offset = (frequency - low) / (high - low)
    empty = np.abs(offset - np.round(offset)) > 0.25
    empty &= (frequency >= FLOOR_BAND[0]) & (frequency <= FLOOR_BAND[1])
    if not empty.any():
        raise measure.DataError("the window has no empty bin in the floor band")
    powers["floor"] = power_dbm(amplitude[empty].max())
    return powers


# ---------------------------------------------------------------- intercepts

def intercepts(level_dbm, powers):
    """IIP3 and OIP3 of the worse side at one input level, per tone available power.

    Each IM3 product is referred to the tone next to it: 2 f_low - f_high to f_low,
    2 f_high - f_low to f_high. The side with the lower IIP3 is returned.
    """
    sides = {}
    for side in ("low", "high"):
        gain = powers[side] - level_dbm
        iip3 = level_dbm + (powers[side] - powers["im3_" + side]) / 2
        sides[side] = {"iip3_dbm": iip3, "oip3_dbm": iip3 + gain, "gain_db": gain, "im3_dbm": powers["im3_" + side]}
    worse = min(sides, key=lambda side: sides[side]["iip3_dbm"])
    return sides[worse] | {"side": worse}


def im3_slope(levels, im3):
    """Least-squares slope of IM3 output power against input level, dB per dB."""
    levels = np.asarray(levels, dtype=float)
    im3 = np.asarray(im3, dtype=float)
    if len(levels) < 2 or levels.shape != im3.shape or np.ptp(levels) == 0:
        raise measure.DataError("a slope needs two or more distinct input levels")
    return float(np.polyfit(levels, im3, 1)[0])


def worst_slope(slopes):
    """The slope farthest from the weak-signal 3, among both sides."""
    return max(slopes, key=lambda slope: abs(slope - 3))


# ---------------------------------------------------------------- bench

def read_levels(folder):
    """Waveforms of every level the deck wrote, keyed by available power per tone in dBm."""
    runs = {}
    for path in sorted(Path(folder).glob("two_tone_m*.dat")):
        match = FILE_PATTERN.search(path.name)
        if not match:
            raise measure.DataError(f"{path}: the name holds no input level")
        data = measure.read_table(path, ["time", "rf_out"])
        runs[-float(match.group(1))] = (data["time"].real, data["rf_out"].real)
    if len(runs) < 2:
        raise measure.DataError(f"{folder}: fewer than two input levels were written")
    return dict(sorted(runs.items()))


def figures(runs):
    """Figures of every level, and the intercepts and IM3 slope of the lowest levels."""
    result = {}
    lowest = None
    names = []
    worst_im3 = {"low": [], "high": []}
    for level, (time, value) in runs.items():
        name = f"m{-level:g}".replace(".", "p")
        names.append(name)
        last = tone_powers(time, value, time[-1])
        previous = tone_powers(time, value, time[-1] - WINDOW)
        point = intercepts(level, last)
        margin = min(last["im3_low"], last["im3_high"]) - last["floor"]
        if margin < FLOOR_MARGIN_DB:
            raise measure.DataError(
                f"at {level:g} dBm the IM3 stands only {margin:.1f} dB above the numerical floor")
        drift = max(abs(last[side] - previous[side]) for side in ("im3_low", "im3_high"))

        result[f"gain_{name}_db"] = point["gain_db"]
        result[f"im3_{name}_dbm"] = point["im3_dbm"]
        result[f"iip3_{name}_dbm"] = point["iip3_dbm"]
        result[f"floor_{name}_dbm"] = last["floor"]
        result[f"floor_below_im3_{name}_db"] = margin
        result[f"im3_drift_{name}_db"] = drift
        for side in worst_im3:
            worst_im3[side].append(last["im3_" + side])
        if lowest is None:
            lowest = point

    levels = list(runs)
    for index in range(len(levels) - 1):
        pair = slice(index, index + 2)
        slope = worst_slope([im3_slope(levels[pair], worst_im3[side][pair]) for side in ("low", "high")])
        result[f"im3_slope_{names[index]}_{names[index + 1]}"] = slope
        if index == 0:
            result["im3_slope"] = slope
    result["gain_db"] = lowest["gain_db"]
    result["iip3_dbm"] = lowest["iip3_dbm"]
    result["oip3_dbm"] = lowest["oip3_dbm"]
    per_level = [result[key] for key in result if key.startswith("iip3_m")]
    result["iip3_spread_db"] = max(per_level) - min(per_level)
    return result


def main(argv):
    if len(argv) > 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    return post.print_figures(argv[1] if len(argv) == 2 else None, lambda folder: figures(read_levels(folder)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
