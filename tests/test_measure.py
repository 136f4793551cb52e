# ============================================================================
# test_measure.py  known-answer cases for the bench measurements
# ============================================================================

import math
import shutil

import numpy as np
import pytest

from model import measure, post

CASES = __import__("pathlib").Path(__file__).parent / "cases"


# ---------------------------------------------------------------- resistive attenuator

def attenuator_added_noise(kelvin, loss=4.0, z0=50.0):
    """Added noise of a matched T pad, referred to its source, by nodal analysis.

    The source and load resistors are noiseless, as in the noise bench.
    """
    ratio = math.sqrt(loss)
    series = z0 * (ratio - 1) / (ratio + 1)
    shunt = 2 * z0 * ratio / (ratio**2 - 1)
    # Nodes: 0 input, 1 middle, 2 output.
    admittance = np.zeros((3, 3))
    branches = [(0, None, z0), (0, 1, series), (1, None, shunt), (1, 2, series), (2, None, z0)]
    for a, b, ohm in branches:
        admittance[a, a] += 1 / ohm
        if b is not None:
            admittance[b, b] += 1 / ohm
            admittance[a, b] -= 1 / ohm
            admittance[b, a] -= 1 / ohm
    impedance = np.linalg.inv(admittance)
    gain = impedance[2, 0] / z0  # output per volt of source EMF
    noisy = [(0, 1, series), (1, None, shunt), (1, 2, series)]
    output = 0.0
    for a, b, ohm in noisy:
        transfer = impedance[2, a] - (impedance[2, b] if b is not None else 0.0)
        output += 4 * measure.BOLTZMANN * kelvin / ohm * transfer**2
    return output / gain**2


# Figures of a factor-4 pad against a 290 K source, as worked in the design review (DR-5).
@pytest.mark.parametrize("kelvin, expected_db", [(290.0, 6.02), (358.15, 6.73), (233.15, 5.33)])
def test_attenuator_noise_figure(kelvin, expected_db):
    figure = measure.noise_figure_db(attenuator_added_noise(kelvin), 50.0)
    assert figure == pytest.approx(expected_db, abs=0.01)
    factor = measure.passive_noise_factor(4.0, kelvin)
    assert 10 * math.log10(factor) == pytest.approx(expected_db, abs=0.01)


def test_attenuator_noise_figure_equals_loss_at_290():
    for loss in (2.0, 4.0, 10.0):
        figure = measure.noise_figure_db(attenuator_added_noise(290.0, loss), 50.0)
        assert figure == pytest.approx(10 * math.log10(loss), abs=1e-9)


def test_noise_figure_rejects_negative_noise():
    with pytest.raises(measure.DataError):
        measure.noise_figure_db([-1e-18], 50.0)


# ---------------------------------------------------------------- stability

def shunt_two_port(ohm, z0=50.0):
    """S-parameters of one resistor across a through line."""
    normalised = z0 / ohm
    s11 = -normalised / (2 + normalised)
    s21 = 2 / (2 + normalised)
    return s11, s21, s21, s11


def test_mu_of_unstable_two_port():
    # A shunt of -100 ohm: mu = 1/3 by hand.
    assert measure.mu_factor(*shunt_two_port(-100.0)) == pytest.approx(1 / 3, rel=1e-9)


def test_mu_of_matched_attenuator():
    assert measure.mu_factor(0, 0.5, 0.5, 0) == pytest.approx(4.0)


def test_mu_of_known_amplifier():
    # S11 = S22 = 0.5, S12 = 0.5, S21 = 2: delta = -0.75, mu = 0.75 / 1.875.
    assert measure.mu_factor(0.5, 2.0, 0.5, 0.5) == pytest.approx(0.4)
    assert measure.mu_factor(0.5, 0.5, 2.0, 0.5) == pytest.approx(0.4)


# ---------------------------------------------------------------- band-worst search

@pytest.mark.parametrize("order", [1, -1])
def test_band_worst_both_orders(order):
    frequency = np.array([25e9, 26e9, 27e9, 28e9, 29e9, 30e9, 31e9])[::order]
    values = np.array([-1.0, 7.0, 3.0, 9.0, 2.0, 5.0, -4.0])[::order]
    assert measure.band_worst(frequency, values, 26e9, 30e9, "max") == (9.0, 28e9)
    assert measure.band_worst(frequency, values, 26e9, 30e9, "min") == (2.0, 29e9)


def test_band_worst_needs_both_edges():
    frequency = [26e9, 27e9, 28e9, 29e9]
    with pytest.raises(measure.DataError):
        measure.band_worst(frequency, [1, 2, 3, 4], 26e9, 30e9, "min")


# ---------------------------------------------------------------- garbled input

@pytest.mark.parametrize("name", ["sp_garbled.dat", "sp_short_row.dat"])
def test_garbled_sp_file_fails(name, tmp_path):
    shutil.copy(CASES / name, tmp_path / "sp.dat")
    with pytest.raises(measure.DataError):
        post.sp(tmp_path)
    assert post.main(["post", "sp", str(tmp_path)]) != 0


def test_missing_column_fails(tmp_path):
    shutil.copy(CASES / "noise_no_column.dat", tmp_path / "noise.dat")
    assert post.main(["post", "noise", str(tmp_path)]) != 0


def test_missing_file_fails(tmp_path):
    assert post.main(["post", "sp", str(tmp_path)]) != 0


# ---------------------------------------------------------------- waveforms

def test_settle_time_of_exponential():
    tau = 10e-9
    time = np.linspace(0, 400e-9, 4001)
    for sign in (1, -1):
        value = 1 + sign * np.exp(-time / tau)
        assert measure.settle_time(time, value, 0.0, 0.02, 20e-9) == pytest.approx(tau * math.log(50), rel=0.01)


def test_settle_time_counts_from_start():
    tau = 10e-9
    time = np.linspace(0, 400e-9, 4001)
    value = np.where(time < 50e-9, 0.0, 1 - np.exp(-(time - 50e-9) / tau))
    assert measure.settle_time(time, value, 20e-9, 0.02, 20e-9) == pytest.approx(30e-9 + tau * math.log(50), rel=0.01)


def test_crossing_edges():
    time = np.linspace(0, 10, 11)
    value = np.array([0, 0, 1, 1, 1, 0, 0, 0, 1, 1, 1], dtype=float)
    assert measure.crossing_time(time, value, 0.5) == pytest.approx(1.5)
    assert measure.crossing_time(time, value, 0.5, rising=False) == pytest.approx(4.5)
    assert measure.crossing_time(time, value, 0.5, after=4.0) == pytest.approx(7.5)


def test_overshoot_of_second_order_step():
    zeta, natural = 0.5, 2 * math.pi * 30e6
    time = np.linspace(0, 600e-9, 20001)
    step = 100e-9
    after = np.clip(time - step, 0, None)
    damped = natural * math.sqrt(1 - zeta**2)
    response = 1 - np.exp(-zeta * natural * after) * (np.cos(damped * after) + zeta / math.sqrt(1 - zeta**2) * np.sin(damped * after))
    value = 0.9 + 0.1 * response
    expected = 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta**2))
    assert measure.overshoot_pct(time, value, step, 50e-9) == pytest.approx(expected, rel=0.02)


def test_tone_amplitude_on_uneven_steps():
    rng = np.random.default_rng(7)
    time = np.sort(np.concatenate([[0.0, 2e-9], rng.uniform(0, 2e-9, 6000)]))
    value = 0.3 * np.sin(2 * math.pi * 28e9 * time + 0.4) + 0.05
    assert measure.tone_amplitude(time, value, 28e9, 0.5e-9, 2e-9) == pytest.approx(0.3, rel=0.01)


def test_noise_post_squares_the_spectrum(tmp_path):
    # A flat added noise of three times the source's: noise factor 4, 6.02 dB.
    density = math.sqrt(3 * 4 * measure.BOLTZMANN * measure.T0 * 50.0)
    rows = [f"{26e9 + step * 0.5e9:.6e} {density:.6e}" for step in range(9)]
    (tmp_path / "noise.dat").write_text("frequency inoise_spectrum\n" + "\n".join(rows) + "\n")
    figures = post.noise(tmp_path)
    assert figures["nf_band_db"] == pytest.approx(6.02, abs=0.01)
    assert figures["nf_28g_db"] == pytest.approx(6.02, abs=0.01)


def write_wake_run(folder, ready_at=90e-9, with_release=True):
    """A wake run with known settling, residuals and release departures."""
    time = np.linspace(0, 420e-9, 42001)
    after = np.clip(time - 20e-9, 0, None)
    enable = np.where(time >= 20e-9, 1.2, 0.0)
    precharge = np.where((time >= 20e-9) & (time < 65e-9), 1.2, 0.0)
    ic1 = 3.2e-3 * (1 - np.exp(-after / 10e-9))
    # ic2 dips by 10 % at 75 ns, iref rises by 4 mV at 70 ns, both inside the 30 ns after release.
    ic2 = 4.0e-3 * (1 - np.exp(-after / 5e-9)) * (1 - 0.1 * np.exp(-(((time - 75e-9) / 1e-9) ** 2)))
    iref = 0.76 + 4e-3 * np.exp(-(((time - 70e-9) / 1e-9) ** 2))
    since = np.clip(time - 65e-9, 0, None)
    vb1 = 0.92 + 4e-3 * np.exp(-since / 10e-9)
    vb2 = 0.93 - 2e-3 * np.exp(-since / 10e-9)
    np.savetxt(folder / "wake.dat", np.column_stack([time, enable, ic1, ic2, vb1, vb2, precharge]),
               header="time enable ic1 ic2 vb1 vb2 precharge", comments="")
    # Qref at 400 uA from 70 ns, QH from 80 ns; both sit at Vce 1.5 V while off.
    qref_ve = np.where(time >= 70e-9, 51.2e-3, 0.0)
    helper_ve = np.where(time >= 80e-9, 21.5e-3, 0.0)
    qref_vce = np.where(time >= 70e-9, 0.8, 1.5)
    helper_vce = np.where(time >= 80e-9, 0.9 - 0.1 * (time >= 90e-9), 1.5)
    helper_vbe = np.where(time >= 80e-9, 0.8, 0.0)
    q1_vce = 1.5 - 100.0 * ic1
    q2_vce = 1.5 - 80.0 * ic2
    columns = np.column_stack([time, qref_vce, qref_ve, helper_vce, helper_ve, helper_vbe, q1_vce, ic1, q2_vce, ic2])
    np.savetxt(folder / "wake_vce.dat", columns, comments="",
               header="time qref_vce qref_ve helper_vce helper_ve helper_vbe q1_vce ic1 q2_vce ic2")
    if with_release:
        ready = np.where(time >= ready_at, 1.2, 0.0) if ready_at else np.zeros_like(time)
        np.savetxt(folder / "wake_release.dat", np.column_stack([time, ready, iref]),
                   header="time ready iref", comments="")


def test_wake_post_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.2")
    write_wake_run(tmp_path)
    figures = post.wake(tmp_path)
    assert figures["qref_vce_on_v"] == pytest.approx(0.8)
    assert figures["helper_vce_on_v"] == pytest.approx(0.9)
    assert figures["helper_vce_on_ua"] == pytest.approx(50.0)
    assert figures["vce_fed_max_v"] == pytest.approx(0.9)
    assert figures["q1_vce_on_v"] == pytest.approx(1.5, abs=1e-3)
    # The first sample past enable carries 3.2 uA, the highest Vce while on.
    assert figures["q1_vce_on_ma"] == pytest.approx(3.2e-3, rel=0.01)
    # ic2 leaves its 2 % band again in the dip, until about 76.6 ns.
    assert figures["settle_ic1_ns"] == pytest.approx(10 * math.log(50), rel=0.01)
    assert 55 < figures["settle_ic2_ns"] < 58
    assert figures["settle_ns"] == pytest.approx(figures["settle_ic2_ns"])
    assert figures["release_ns"] == pytest.approx(45, abs=0.02)
    assert figures["residual_vb1_mv"] == pytest.approx(4.0, rel=0.01)
    assert figures["residual_vb2_mv"] == pytest.approx(-2.0, rel=0.01)
    assert figures["residual_mv"] == pytest.approx(4.0, rel=0.01)
    # ic1 is still exp(-4.5) low at release.
    assert figures["ic1_release_pct"] == pytest.approx(-100 * math.exp(-4.5), rel=0.02)
    assert figures["ic2_release_pct"] == pytest.approx(-10.0, rel=0.01)
    assert figures["iref_release_mv"] == pytest.approx(4.0, rel=0.01)
    assert figures["ready_ns"] == pytest.approx(70.0, abs=0.02)
    assert figures["ready_margin_ns"] == pytest.approx(70.0 - figures["settle_ns"], abs=1e-9)


def test_wake_post_ready_before_settling_is_negative(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.2")
    write_wake_run(tmp_path, ready_at=50e-9)
    figures = post.wake(tmp_path)
    assert figures["ready_margin_ns"] == pytest.approx(30.0 - figures["settle_ns"], abs=1e-9)
    assert figures["ready_margin_ns"] < -20


@pytest.mark.parametrize("ready_at, with_release", [(None, True), (90e-9, False)])
def test_wake_post_without_ready_fails(tmp_path, monkeypatch, ready_at, with_release):
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.2")
    write_wake_run(tmp_path, ready_at=ready_at, with_release=with_release)
    with pytest.raises(measure.DataError):
        post.wake(tmp_path)
    assert post.main(["post", "wake", str(tmp_path)]) != 0


@pytest.mark.parametrize("order", [1, -1])
def test_largest_departure_keeps_sign_in_both_orders(order):
    time = np.linspace(0, 10, 11)
    values = np.array([0, 0, 3, 0, -5, 0, 2, 0, 0, 0, 0], dtype=float)
    assert measure.largest_departure(time, 1.0 + values[::order], 1.0, 9.0, 1.0) == pytest.approx(-5.0)
    assert measure.largest_departure(time, 1.0 - values[::order], 1.0, 9.0, 1.0) == pytest.approx(5.0)
    # A window that leaves out the largest point picks the next one.
    assert measure.largest_departure(time, 1.0 + values, 0.0, 3.5, 1.0) == pytest.approx(3.0)


def test_largest_departure_window_outside_run_fails():
    time = np.linspace(0, 10, 11)
    with pytest.raises(measure.DataError):
        measure.largest_departure(time, np.zeros(11), 5.0, 12.0, 0.0)


def test_tail_mean_weights_by_time():
    time = np.array([0.0, 1.0, 2.0, 2.1, 3.0])
    value = np.array([9.0, 9.0, 1.0, 3.0, 3.0])
    # Over the last second: 1 to 3 between 2.0 and 2.1 s, then 3. The points before 2 s are outside.
    assert measure.tail_mean(time, value, 1.0) == pytest.approx((0.1 * 2.0 + 0.9 * 3.0) / 1.0)
    with pytest.raises(measure.DataError):
        measure.tail_mean(time, value, 5.0)


def test_function_post_known_answer(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD_LOGIC", "1.2")
    time = np.arange(0, 20e-9, 0.5e-12)
    enable = np.where(time >= 2e-9, 1.2, 0.0)
    ready = np.where(time >= 12e-9, 1.2, 0.0)
    # A -40 dBm source has an EMF of 6.32 mV; 20 dB of transducer gain gives 31.6 mV.
    output = 10 * math.sqrt(8 * 50 * 1e-7) / 2 * np.sin(2 * math.pi * 28e9 * time)
    np.savetxt(tmp_path / "function.dat", np.column_stack([time, enable, ready, output]),
               header="time enable ready rf_out", comments="")
    figures = post.function(tmp_path)
    assert figures["tone_gain_db"] == pytest.approx(20.0, abs=0.05)
    assert figures["ready_ns"] == pytest.approx(10.0, abs=0.01)


# ---------------------------------------------------------------- Vce while conducting

@pytest.mark.parametrize("order", [1, -1])
def test_vce_while_conducting_skips_the_off_peak(order):
    time = np.arange(6.0)[::order]
    vce = np.array([1.7, 1.2, 0.9, 1.1, 0.8, 1.6])[::order]
    current = np.array([0.0, 2e-6, 5e-6, 3e-6, 9e-6, 0.5e-6])[::order]
    value, amps, when, conducted = measure.vce_while_conducting(time, vce, current, 1e-6)
    assert (value, amps, when, conducted) == (1.2, 2e-6, 1.0, True)


@pytest.mark.parametrize("order", [1, -1])
def test_vce_while_off_is_taken_at_the_largest_current(order):
    time = np.arange(4.0)[::order]
    vce = np.array([1.65, 1.40, 1.55, 1.62])[::order]
    current = np.array([1e-12, 3e-9, 2e-9, 1e-10])[::order]
    value, amps, _, conducted = measure.vce_while_conducting(time, vce, current, 1e-6)
    assert (value, amps, conducted) == (1.40, 3e-9, False)


@pytest.mark.parametrize("vce, current", [([1.0, 1.1], [2e-6]), ([1.0, float("nan")], [2e-6, 2e-6])])
def test_vce_while_conducting_rejects_garbled_input(vce, current):
    with pytest.raises(measure.DataError):
        measure.vce_while_conducting([0.0, 1.0], vce, current, 1e-6)


def test_fed_vce_reads_currents_through_the_emitter_resistors(tmp_path):
    # QH at 0.8 uA (0.344 mV on 430 ohm) does not conduct; a 215 ohm reading would say 1.6 uA.
    rows = [
        "time qref_vce qref_ve helper_vce helper_ve helper_vbe",
        "0 1.50 0.0 1.70 0.0 0.0",
        "1 1.20 0.128e-3 1.60 0.344e-3 0.70",
        "2 0.90 51.2e-3 0.95 21.5e-3 0.80",
        "3 0.85 51.2e-3 0.90 21.5e-3 0.80",
    ]
    (tmp_path / "pd_vce.dat").write_text("\n".join(rows) + "\n")
    figures = post.pd(tmp_path)
    assert figures["qref_vce_on_v"] == pytest.approx(0.90)
    assert figures["qref_vce_on_ua"] == pytest.approx(400.0)
    assert figures["helper_vce_on_v"] == pytest.approx(0.95)
    assert figures["helper_vce_on_ua"] == pytest.approx(50.0)
    assert figures["vce_fed_max_v"] == pytest.approx(0.95)


def test_fed_vce_takes_charge_on_the_helper_emitter_while_qh_is_off_as_no_current(tmp_path):
    # 2.5 uA through QH's emitter resistor (1.075 mV) at Vce 1.67 V with Vbe 1 mV is
    # coupled charge; at 0.46 V (just above 0.45 V) the same reading counts.
    rows = [
        "time qref_vce qref_ve helper_vce helper_ve helper_vbe",
        "0 1.50 0.0 1.67 1.075e-3 0.001",
        "1 0.90 51.2e-3 0.95 21.5e-3 0.80",
        "2 0.85 51.2e-3 0.90 21.5e-3 0.80",
    ]
    (tmp_path / "pd_vce.dat").write_text("\n".join(rows) + "\n")
    assert post.pd(tmp_path)["helper_vce_on_v"] == pytest.approx(0.95)
    rows[1] = "0 1.50 0.0 1.67 1.075e-3 0.46"
    (tmp_path / "pd_vce.dat").write_text("\n".join(rows) + "\n")
    assert post.pd(tmp_path)["helper_vce_on_v"] == pytest.approx(1.67)


def test_pd_post_without_its_file_fails(tmp_path):
    assert post.main(["post", "pd", str(tmp_path)]) != 0
