# ============================================================================
# test_tone_envelope.py  known-answer cases for the envelope measurement
# ============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from model import measure, tone_envelope, tone_envelope_plot

CASES = Path(__file__).parent / "cases"
TONE = 28e9
# Output amplitude of a -40 dBm matched source through 20 dB of transducer gain.
FINAL_AMPLITUDE = 10 * math.sqrt(8 * 50 * 1e-7) / 2


def uneven_time(stop, seed=11):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 1.5e-12, int(stop / 0.8e-12))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop - 0.1e-12], stop)


def write_run(folder, time, output, enable_at=10e-9, release_at=55e-9, ready_at=100e-9):
    enable = np.where(time >= enable_at, 1.2, 0.0)
    precharge = np.where((time >= enable_at + 15e-9) & (time < release_at), 1.2, 0.0)
    ready = np.where(time >= ready_at, 1.2, 0.0)
    np.savetxt(folder / "envelope.dat", np.column_stack([time, enable, precharge, ready, output]),
               header="time enable precharge ready rf_out", comments="")


def rising_envelope(time, start, tau):
    """The tone grows as 1 - exp(-t / tau) from start, over a slow offset ramp."""
    grown = np.where(time > start, 1 - np.exp(-(time - start) / tau), 0.0) + 1e-3
    drift = 0.2 * np.exp(-np.maximum(time - start, 0) / 20e-9) * (time > start)
    return FINAL_AMPLITUDE * grown * np.sin(2 * math.pi * TONE * time) + drift


# ---------------------------------------------------------------- bench figures

def test_rising_tone_settles_at_the_known_time(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.2")
    time = uneven_time(160e-9)
    write_run(tmp_path, time, rising_envelope(time, 10e-9, 8e-9))
    figures = tone_envelope.figures(tmp_path)
    # 1 - exp(-t / tau) reaches -1 dB at t = tau ln(1 / (1 - 10^(-1/20))) = 2.2164 tau.
    assert figures["tone_settle_ns"] == pytest.approx(8 * 2.2164, abs=0.3)
    assert figures["tone_first_ns"] == pytest.approx(figures["tone_settle_ns"], abs=1e-9)
    assert figures["gain_final_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["gain_off_db"] == pytest.approx(20 - 60, abs=0.5)
    assert figures["release_ns"] == pytest.approx(45.0, abs=0.01)
    assert figures["ready_ns"] == pytest.approx(90.0, abs=0.01)
    assert figures["ready_margin_ns"] == pytest.approx(figures["ready_ns"] - figures["tone_settle_ns"], abs=1e-9)


def test_falling_tone_settles_at_the_known_time(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.2")
    time = uneven_time(160e-9)
    # Twice the final amplitude at enable, decaying with tau: +1 dB at tau ln(1 / (10^(1/20) - 1)).
    excess = np.where(time > 10e-9, np.exp(-(time - 10e-9) / 8e-9), 1.0)
    write_run(tmp_path, time, FINAL_AMPLITUDE * (1 + excess) * np.sin(2 * math.pi * TONE * time))
    figures = tone_envelope.figures(tmp_path)
    assert figures["tone_settle_ns"] == pytest.approx(8 * math.log(1 / (10 ** (1 / 20) - 1)), abs=0.3)
    assert figures["gain_off_db"] == pytest.approx(20 + 6.02, abs=0.05)


def test_demodulation_ignores_a_steep_offset_ramp():
    time = uneven_time(20e-9)
    ramp = 0.5 * time / 20e-9
    centres, amplitude = tone_envelope.demodulate(time, 0.02 * np.cos(2 * math.pi * TONE * time + 1.0) + ramp, TONE)
    assert np.allclose(amplitude, 0.02, rtol=1e-3)
    assert centres[0] == pytest.approx(0.5e-9)
    assert np.allclose(np.diff(centres), 0.25e-9)


def test_gain_of_known_amplitude():
    assert tone_envelope.gain_db(FINAL_AMPLITUDE) == pytest.approx(20.0, abs=1e-9)
    assert tone_envelope.gain_db(FINAL_AMPLITUDE / 2) == pytest.approx(20 - 6.0206, abs=1e-4)


# ---------------------------------------------------------------- band times

@pytest.mark.parametrize("sign", [1, -1])
def test_band_times_after_an_excursion(sign):
    # Out at 3 s, in at 4 and 5 s, out at 6 and 7 s on either side, in for good from 8 s.
    time = np.arange(0.0, 21.0)
    gain = np.full(21, 10.0)
    gain[:4] = 10 - sign * np.array([8.0, 6.0, 4.0, 2.0])
    gain[6:8] = 10 + sign * 2.0
    final, settle, first = tone_envelope.band_times(time, gain, 0.0, final_window=5.0, band=1.0)
    assert final == pytest.approx(10.0)
    assert first == pytest.approx(3.5)
    assert settle == pytest.approx(7.5)


def test_band_times_count_from_start():
    time = np.arange(0.0, 21.0)
    gain = np.where(time < 5, 0.0, 10.0)
    assert tone_envelope.band_times(time, gain, 2.0, final_window=5.0)[1] == pytest.approx(2.9)
    assert tone_envelope.band_times(time, gain, 7.0, final_window=5.0) == (10.0, 0.0, 0.0)


def test_unsettled_gain_fails():
    time = np.arange(0.0, 21.0)
    gain = np.full(21, 10.0)
    gain[-1] = 14.0
    with pytest.raises(measure.DataError, match="end of the run"):
        tone_envelope.band_times(time, gain, 0.0, final_window=5.0)


# ---------------------------------------------------------------- bad input

def test_short_row_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.2")
    shutil.copy(CASES / "envelope_short_row.dat", tmp_path / "envelope.dat")
    with pytest.raises(measure.DataError):
        tone_envelope.figures(tmp_path)
    assert tone_envelope.main(["tone_envelope", str(tmp_path)]) == 1


def test_missing_file_fails(tmp_path):
    assert tone_envelope.main(["tone_envelope", str(tmp_path)]) == 1
    assert tone_envelope.main(["tone_envelope", str(tmp_path / "absent")]) == 2


def test_run_without_ready_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.2")
    time = uneven_time(60e-9)
    write_run(tmp_path, time, rising_envelope(time, 10e-9, 2e-9), ready_at=1.0)
    with pytest.raises(measure.DataError, match="crossing"):
        tone_envelope.figures(tmp_path)


# ---------------------------------------------------------------- plot

def write_run_files(folder, cells):
    (folder / "run.sp").write_text("* run at ss_hot, 1.35 V, 85 C\n.temp 85\n")
    (folder / "cells.spice").write_text(cells)


def test_plot_title_names_the_run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.2")
    time = uneven_time(60e-9)
    write_run(tmp_path, time, rising_envelope(time, 10e-9, 2e-9), ready_at=50e-9)
    write_run_files(tmp_path, "* The cells of bench envelope\n* bw_core, extracted by the project\n.subckt bw_core a\n")
    assert tone_envelope_plot.run_title(tmp_path) == "bench envelope, corner ss_hot, extracted core"
    tone_envelope_plot.plot(tmp_path, tmp_path / "gain.png")
    assert 0 < (tmp_path / "gain.png").stat().st_size < 100e3


@pytest.mark.parametrize("first, cells", [
    ("* run somewhere\n", "* bw_core, extracted by the project\n"),
    ("* run at tt, 1.5 V, 27 C\n", "* sg13g2_buf_2, extracted by Magic\n"),
])
def test_plot_title_of_an_unknown_run_fails(tmp_path, first, cells):
    (tmp_path / "run.sp").write_text(first)
    (tmp_path / "cells.spice").write_text(cells)
    with pytest.raises(measure.DataError):
        tone_envelope_plot.run_title(tmp_path)
    assert tone_envelope_plot.main(["tone_envelope_plot", str(tmp_path), str(tmp_path / "gain.png")]) == 1
