# ============================================================================
# tone_envelope.py  tone gain against time through the wake
# ============================================================================
"""Usage: python3 -m model.tone_envelope [FOLDER]

FOLDER defaults to $SIGNOFF_DIR. Figures are printed as "name = number".
"""

import math
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from model import measure, post

WINDOW_PERIODS    = 28
WINDOW_STEP       = 0.25e-9
POINTS_PER_PERIOD = 32
BAND_DB           = 1.0
FINAL_WINDOW      = 10e-9


# ---------------------------------------------------------------- demodulation

def demodulate(time, value, frequency, periods=WINDOW_PERIODS, step=WINDOW_STEP):
    """Tone amplitude over sliding windows of whole periods, at each window's centre.

    Each window is fitted with a sine, a cosine, an offset and a slope. The slope
    keeps the bias transients at the output, which pass the output coupling
    capacitor during the wake, from leaking into the tone.
    """
    time, value = measure.waveform(time, value, least=4)
    if not np.all(np.isfinite(value)):
        raise measure.DataError("a value is not finite")
    length = periods / frequency
    if time[-1] - time[0] < length:
        raise measure.DataError("the run is shorter than one window")

    starts = np.arange(time[0], time[-1] - length * (1 - 1e-9), step)
    count = periods * POINTS_PER_PERIOD
    local = np.arange(count) * (length / count)
    phase = 2 * math.pi * frequency * local
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones(count), local / length - 0.5])
    fit = np.linalg.pinv(basis)

    samples = CubicSpline(time, value)(starts[:, None] + local[None, :])
    coefficients = samples @ fit.T
    return starts + length / 2, np.hypot(coefficients[:, 0], coefficients[:, 1])


def gain_db(amplitude, source_dbm=post.TONE_DBM, ohm=post.SOURCE_OHM):
    """Transducer gain into the load from a matched source of source_dbm available power."""
    emf = math.sqrt(8 * ohm * 10 ** (source_dbm / 10) * 1e-3)
    amplitude = np.asarray(amplitude, dtype=float)
    if np.any(amplitude <= 0):
        raise measure.DataError("a window holds no tone at all")
    return 20 * np.log10(2 * amplitude / emf)


# ---------------------------------------------------------------- settling

def band_times(time, gain, start, final_window=FINAL_WINDOW, band=BAND_DB):
    """Final gain, settling time and first entry into a band of band dB around it.

    The final gain is the mean over the last final_window seconds. The settling time
    runs from start until the gain last enters the band, the first entry from start
    until it first does. Crossings are interpolated between windows.
    """
    time = np.asarray(time, dtype=float)
    gain = np.asarray(gain, dtype=float)
    settle = measure.settle_time(time, gain, start, band, final_window, relative=False)
    final = measure.tail_mean(time, gain, final_window)
    inside = (np.abs(gain - final) <= band) & (time >= start)
    index = np.flatnonzero(inside)[0]
    if index == 0 or time[index - 1] < start:
        return final, settle, float(time[index] - start)
    edge = final + math.copysign(band, gain[index - 1] - final)
    t0, t1, g0, g1 = time[index - 1], time[index], gain[index - 1], gain[index]
    return final, settle, float(t0 + (edge - g0) * (t1 - t0) / (g1 - g0) - start)


# ---------------------------------------------------------------- bench

def gain_trace(folder):
    """Times, gain in dB and the enable, release and ready times of an envelope run."""
    data = measure.read_table(Path(folder) / "envelope.dat", ["time", "enable", "precharge", "ready", "rf_out"])
    time = data["time"].real
    middle = post.logic_midpoint()
    enabled = measure.crossing_time(time, data["enable"].real, middle)
    released = measure.crossing_time(time, data["precharge"].real, middle, rising=False, after=enabled)
    ready = measure.crossing_time(time, data["ready"].real, middle, after=enabled)
    centres, amplitude = demodulate(time, data["rf_out"].real, post.CENTRE)
    events = {"enable": enabled, "release": released, "ready": ready}
    return centres, gain_db(amplitude), events


def figures(folder):
    centres, gain, events = gain_trace(folder)
    enabled = events["enable"]
    final, settle, first = band_times(centres, gain, enabled)
    before = centres < enabled - WINDOW_PERIODS / post.CENTRE / 2
    if not before.any():
        raise measure.DataError("no whole window lies before enable")
    return {
        "gain_final_db": final,
        "gain_off_db": float(np.mean(gain[before])),
        "tone_settle_ns": settle * 1e9,
        "tone_first_ns": first * 1e9,
        "release_ns": (events["release"] - enabled) * 1e9,
        "ready_ns": (events["ready"] - enabled) * 1e9,
        "ready_margin_ns": (events["ready"] - enabled - settle) * 1e9,
    }


def main(argv):
    if len(argv) > 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    return post.print_figures(argv[1] if len(argv) == 2 else None, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
