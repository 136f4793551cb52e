# ============================================================================
# measure.py  figures from ngspice data files
# ============================================================================

import math
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0


class DataError(ValueError):
    """A data file that is missing, empty or garbled."""


# ---------------------------------------------------------------- data files

def read_table(path, wanted):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale.

    A complex vector appears as two columns of one name, real then imaginary, and is
    returned complex. Every wanted name must be present and every entry finite.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise DataError(f"{path}: a row does not have {len(names)} columns")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise DataError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: a value is not finite")

    columns = {}
    for name in wanted:
        places = [index for index, header in enumerate(names) if header.lower() == name.lower()]
        if len(places) == 1:
            columns[name] = data[:, places[0]]
        elif len(places) == 2:
            columns[name] = data[:, places[0]] + 1j * data[:, places[1]]
        else:
            raise DataError(f"{path}: no column {name}")
    return columns


# ---------------------------------------------------------------- band edges

def band_worst(frequency, values, low, high, worst):
    """The worst value between low and high inclusive, and its frequency.

    worst is "min" or "max". The points may come in any order, but the band must be
    sampled at both of its edges, so that a short sweep can't pass.
    """
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.shape != values.shape or frequency.ndim != 1:
        raise DataError("frequency and values differ in shape")
    if worst not in ("min", "max"):
        raise ValueError(f"worst is min or max, not {worst!r}")
    tolerance = 1e-6 * high
    inside = (frequency >= low - tolerance) & (frequency <= high + tolerance)
    if not inside.any() or frequency[inside].min() > low + tolerance or frequency[inside].max() < high - tolerance:
        raise DataError(f"the sweep does not cover {low:g} to {high:g} Hz")
    if not np.all(np.isfinite(values[inside])):
        raise DataError("a value in the band is not finite")
    places = np.flatnonzero(inside)
    pick = places[np.argmin(values[places]) if worst == "min" else np.argmax(values[places])]
    return float(values[pick]), float(frequency[pick])


def at_frequency(frequency, values, target):
    """Linear interpolation at one frequency inside the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    order = np.argsort(frequency)
    if not frequency.min() <= target <= frequency.max():
        raise DataError(f"{target:g} Hz lies outside the sweep")
    return float(np.interp(target, frequency[order], np.asarray(values)[order]))


# ---------------------------------------------------------------- two-ports

def mu_factor(s11, s21, s12, s22):
    """Edwards-Sinsky stability factor mu, seen from the input. mu > 1 is unconditional."""
    s11, s21, s12, s22 = (np.asarray(s, dtype=complex) for s in (s11, s21, s12, s22))
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def loop_margins(frequency, ratio):
    """Crossover frequency and phase margin of a return ratio, at its worst crossover.

    The phase is unwrapped from the first point, where the return ratio of a
    negative-feedback loop lies near 0 degrees. Every downward crossing of unity
    is judged and the one with the least margin is returned.
    """
    frequency = np.asarray(frequency, dtype=float)
    ratio = np.asarray(ratio, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != ratio.shape or len(frequency) < 3:
        raise DataError("a loop gain needs one complex value at each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(ratio))) or np.any(np.diff(frequency) <= 0):
        raise DataError("frequencies must rise and every value must be finite")
    magnitude = np.abs(ratio)
    phase = np.degrees(np.unwrap(np.angle(ratio)))
    if magnitude[0] <= 1:
        raise DataError("the loop gain is under unity at the start of the sweep")
    if abs(phase[0]) > 90:
        raise DataError(f"the loop gain starts at {phase[0]:.0f} degrees, so the loop is not negative feedback there")
    crossings = np.flatnonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))
    if len(crossings) == 0:
        raise DataError("the loop gain does not fall to unity within the sweep")
    worst = None
    for index in crossings:
        # Interpolate on log frequency and log magnitude.
        share = math.log(magnitude[index]) / math.log(magnitude[index] / magnitude[index + 1])
        log_f = math.log(frequency[index]) + share * math.log(frequency[index + 1] / frequency[index])
        margin = 180 + phase[index] + share * (phase[index + 1] - phase[index])
        if worst is None or margin < worst[1]:
            worst = (math.exp(log_f), float(margin))
    return worst


def db20(value):
    return 20 * np.log10(np.abs(value))


# ---------------------------------------------------------------- noise

def noise_figure_db(input_noise, source_ohm):
    """Noise figure from the added noise referred to the source, in V^2/Hz.

    The source resistor must have been noiseless, so that input_noise holds only the
    circuit's own noise. The reference is a source at 290 K whatever the circuit's
    temperature.
    """
    input_noise = np.asarray(input_noise, dtype=float)
    if np.any(input_noise < 0) or source_ohm <= 0:
        raise DataError("noise power and source resistance must be positive")
    return 10 * np.log10(1 + input_noise / (4 * BOLTZMANN * T0 * source_ohm))


def passive_noise_factor(loss, kelvin):
    """Noise factor of a matched passive network of power loss factor loss at kelvin, against a 290 K source."""
    if loss < 1:
        raise ValueError("a passive network has a loss of 1 or more")
    return 1 + (loss - 1) * kelvin / T0


# ---------------------------------------------------------------- waveforms

def waveform(time, value, least=0):
    """time and value as float arrays, one value at each of least or more rising time points."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < least:
        raise DataError(f"a waveform needs one value at each of {least} or more time points")
    if np.any(np.diff(time) <= 0):
        raise DataError("time points do not rise")
    return time, value


def settle_time(time, value, start, band, final_window, relative=True):
    """Time from start until value last leaves a band around its final value.

    The final value is the mean over the last final_window seconds, band a fraction of
    it, or with relative=False a width in the value's own unit (for a gain in dB).
    Returns 0 when the value never leaves the band after start.
    """
    time, value = waveform(time, value, least=3)
    if not time[0] <= start < time[-1] - final_window:
        raise DataError("the start or the final window lies outside the run")
    tail = time >= time[-1] - final_window
    final = _time_mean(time[tail], value[tail])
    if relative and final == 0:
        raise DataError("the final value is zero, so a relative band has no meaning")
    width = band * abs(final) if relative else band
    outside = (np.abs(value - final) > width) & (time >= start)
    if not outside.any():
        return 0.0
    last = np.flatnonzero(outside)[-1]
    if last + 1 >= len(time):
        raise DataError("the value is still outside the band at the end of the run")
    # Crossing back into the band, between the last point outside and the next.
    edge = final + math.copysign(width, value[last] - final)
    t0, t1, v0, v1 = time[last], time[last + 1], value[last], value[last + 1]
    crossing = t0 + (edge - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
    return float(crossing - start)


def overshoot_pct(time, value, step_time, final_window):
    """Overshoot of a step response beyond its final value, in percent of the step."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before = time < step_time
    after = time >= step_time
    tail = time >= time[-1] - final_window
    if before.sum() < 2 or after.sum() < 3 or tail.sum() < 2 or step_time >= time[-1] - final_window:
        raise DataError("the step or the final window lies outside the run")
    initial = value[before][-1]
    final = _time_mean(time[tail], value[tail])
    step = final - initial
    if step == 0:
        raise DataError("the response has no step")
    peak = value[after].max() if step > 0 else value[after].min()
    return float(max(0.0, (peak - final) / step * 100))


def tone_amplitude(time, value, frequency, start, stop):
    """Amplitude of one tone over a window, by a least-squares fit of sine, cosine and offset.

    The waveform is resampled uniformly first, since ngspice's time steps are not.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise DataError("the window lies outside the run")
    periods = (stop - start) * frequency
    if periods < 4:
        raise DataError("the window holds fewer than four periods")
    count = int(math.ceil(periods * 64))
    grid = np.linspace(start, stop, count, endpoint=False)
    sampled = np.interp(grid, time, value)
    phase = 2 * math.pi * frequency * grid
    basis = np.column_stack([np.sin(phase), np.cos(phase), np.ones_like(grid)])
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, sampled, rcond=None)
    return float(math.hypot(sine, cosine))


def vce_while_conducting(time, vce, current, threshold):
    """Largest Vce while the current exceeds threshold, the current then, and whether it ever did.

    A device that never carries threshold is judged at the instant of its largest
    current, so the figure is still a measured Vce and never a default.
    """
    time = np.asarray(time, dtype=float)
    vce = np.asarray(vce, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.ndim != 1 or len(time) < 2 or vce.shape != time.shape or current.shape != time.shape:
        raise DataError("a waveform needs one Vce and one current at each time point")
    if not (np.all(np.isfinite(vce)) and np.all(np.isfinite(current))):
        raise DataError("a Vce or current value is not finite")
    if threshold <= 0:
        raise ValueError("the conduction threshold must be positive")
    conducting = current > threshold
    if conducting.any():
        places = np.flatnonzero(conducting)
        pick = places[np.argmax(vce[places])]
    else:
        pick = int(np.argmax(current))
    return float(vce[pick]), float(current[pick]), float(time[pick]), bool(conducting.any())


def largest_departure(time, value, start, stop, final):
    """Signed value - final of the point farthest from final between start and stop."""
    time, value = waveform(time, value)
    if not time[0] <= start < stop <= time[-1]:
        raise DataError("the window lies outside the run")
    window = (time >= start) & (time <= stop)
    if window.sum() < 2:
        raise DataError("the window holds fewer than two points")
    departure = value[window] - final
    return float(departure[np.argmax(np.abs(departure))])


def tail_mean(time, value, window):
    """Time-weighted mean over the last window seconds of a run."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time[-1] - time[0] <= window:
        raise DataError("the run is shorter than the final window")
    tail = time >= time[-1] - window
    return _time_mean(time[tail], value[tail])


def _time_mean(time, value):
    if len(time) < 2:
        return float(value.mean())
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


def crossing_time(time, value, level, rising=True, after=0.0):
    """First time after `after` that value crosses level in the given direction."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if (rising and above[index] and not above[index - 1]) or (not rising and above[index - 1] and not above[index]):
            t0, t1, v0, v1 = time[index - 1], time[index], value[index - 1], value[index]
            return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    raise DataError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
