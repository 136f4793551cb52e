# ============================================================================
# test_model.py  known-answer cases for the noise, gain and wake model
# ============================================================================

import math

import numpy as np
import pytest
import skrf

from model import cascade, envelope, linearity, measure, stages

CASES = __import__("pathlib").Path(__file__).parent / "cases"
BOLTZMANN = measure.BOLTZMANN
FREQUENCY = np.array([26e9, 28e9, 30e9])


# ---------------------------------------------------------------- passive pads

def pad_as_ngspice(loss, kelvin, z0=50.0):
    """A matched T pad's S-parameters and its noise parameters referred to kelvin, as ngspice gives them.

    The noise follows Bosma's rule, Cz = 4 k T Re(Z), carried to the chain form.
    """
    ratio = math.sqrt(loss)
    series = z0 * (ratio - 1) / (ratio + 1)
    shunt = 2 * z0 * ratio / (loss - 1)
    z11, z21 = series + shunt, shunt
    a11, a21 = z11 / z21, 1 / z21
    transform = np.array([[1, -a11], [0, -a21]])
    impedance_noise = 4 * BOLTZMANN * kelvin * np.array([[z11, z21], [z21, z11]])
    chain = transform @ impedance_noise @ transform.conj().T
    rn = chain[0, 0].real / (4 * BOLTZMANN * kelvin)
    imaginary = chain[0, 1].imag
    y_opt = math.sqrt(chain[1, 1].real / chain[0, 0].real - (imaginary / chain[0, 0].real) ** 2) + 1j * imaginary / chain[0, 0].real
    fmin = 1 + (chain[0, 1].real + math.sqrt(chain[0, 0].real * chain[1, 1].real - imaginary ** 2)) / (2 * BOLTZMANN * kelvin)
    gamma_opt = (1 / z0 - y_opt) / (1 / z0 + y_opt)
    s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 0, 1] = s[:, 1, 0] = 1 / ratio
    count = len(FREQUENCY)
    return s, np.full(count, 10 * math.log10(fmin)), np.full(count, rn), np.full(count, gamma_opt)


def pad(loss, kelvin):
    return cascade.network(FREQUENCY, *pad_as_ngspice(loss, kelvin), circuit_kelvin=kelvin)


def test_pad_noise_figure_equals_its_loss_at_290_kelvin():
    assert cascade.noise_figure_db(pad(4.0, 290.0)) == pytest.approx(10 * math.log10(4.0), abs=0.01)


@pytest.mark.parametrize("kelvin, expected_db", [(290.0, 6.02), (358.15, 6.73), (233.15, 5.33)])
def test_pad_referred_to_290_kelvin(kelvin, expected_db):
    # ngspice gives the pad F = L at its own temperature, 6.02 dB at every one of them.
    assert cascade.noise_figure_db(pad(4.0, kelvin))[1] == pytest.approx(expected_db, abs=0.01)


def test_two_pads_multiply_their_losses():
    total = cascade.chain(pad(2.0, 290.0), pad(4.0, 290.0))
    assert 10 ** (cascade.noise_figure_db(total) / 10) == pytest.approx(np.full(3, 8.0), rel=1e-3)
    assert cascade.transducer_gain_db(total) == pytest.approx(np.full(3, -10 * math.log10(8.0)), abs=1e-6)


def test_pad_maximum_available_gain_is_its_loss():
    s, _, _, _ = pad_as_ngspice(4.0, 290.0)
    assert cascade.maximum_available_gain_db(s) == pytest.approx(np.full(3, -10 * math.log10(4.0)), abs=1e-6)


def test_unstable_two_port_has_no_maximum_available_gain():
    s = np.zeros((1, 2, 2), dtype=complex)
    s[0] = [[0.9, 0.5], [5.0, 0.9]]
    with pytest.raises(measure.DataError):
        cascade.maximum_available_gain_db(s)


# ---------------------------------------------------------------- active two-ports

def matched_stage(factor, gain, rn_ohm=20.0, gamma_opt=0.0, kelvin=290.0):
    s = np.zeros((len(FREQUENCY), 2, 2), dtype=complex)
    s[:, 1, 0] = math.sqrt(gain)
    count = len(FREQUENCY)
    return cascade.network(FREQUENCY, s, np.full(count, 10 * math.log10(factor)), np.full(count, rn_ohm),
                           np.full(count, gamma_opt), kelvin)


@pytest.mark.parametrize("first, second", [((2.0, 10.0), (4.0, 100.0)), ((4.0, 100.0), (2.0, 10.0))])
def test_cascade_follows_friis_in_both_orders(first, second):
    total = cascade.chain(matched_stage(*first), matched_stage(*second, rn_ohm=35.0))
    friis = first[0] + (second[0] - 1) / first[1]
    assert 10 ** (cascade.noise_figure_db(total) / 10) == pytest.approx(np.full(3, friis), rel=1e-6)


def test_source_at_optimum_gives_fmin_and_fifty_ohm_follows_the_formula():
    gamma_opt = 0.4 * np.exp(1j * math.radians(50))
    block = matched_stage(1.6, 10.0, rn_ohm=12.0, gamma_opt=gamma_opt)
    z_opt = 50 * (1 + gamma_opt) / (1 - gamma_opt)
    assert 10 ** (cascade.noise_figure_db(block, z_opt) / 10) == pytest.approx(np.full(3, 1.6), rel=1e-9)
    y_source, y_opt = 1 / 50, 1 / z_opt
    expected = 1.6 + 12.0 / y_source.real * abs(y_source - y_opt) ** 2
    assert 10 ** (cascade.noise_figure_db(block) / 10) == pytest.approx(np.full(3, expected), rel=1e-9)


def test_hot_stage_is_rescaled_by_temperature():
    hot = matched_stage(2.0, 10.0, kelvin=358.15)
    assert 10 ** (cascade.noise_figure_db(hot) / 10) == pytest.approx(np.full(3, 1 + 358.15 / 290), rel=1e-9)


def test_fmin_below_one_is_refused():
    with pytest.raises(measure.DataError):
        cascade.refer_to_t0([-0.5], [10.0], 300.0)


def test_cascade_needs_noise_on_every_block():
    s = np.zeros((3, 2, 2), dtype=complex)
    s[:, 1, 0] = 1
    with pytest.raises(ValueError):
        cascade.chain(matched_stage(2.0, 10.0), cascade.network(FREQUENCY, s))


# ---------------------------------------------------------------- stage files

def test_stage_file_reads_noise_parameters():
    two_port = stages.read_two_port(CASES / "stage_noise.dat", with_noise=True)
    assert two_port.s[1, 1, 0] == pytest.approx(2.0 - 0.5j)
    assert two_port.s[1, 0, 1] == pytest.approx(0.03 + 0.01j)
    assert two_port.nfmin_db[1] == pytest.approx(1.2)
    assert two_port.gamma_opt[1] == pytest.approx(0.3 + 0.1j)


@pytest.mark.parametrize("name, with_noise", [("missing_stage.dat", False), ("stage_garbled.dat", False),
                                              ("stage_sp_only.dat", True), ("stage_negative_rn.dat", True)])
def test_bad_stage_file_fails(name, with_noise):
    with pytest.raises(measure.DataError):
        stages.read_two_port(CASES / name, with_noise)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(measure.DataError):
        stages.read_operating_points(tmp_path, [1.0])


def test_thevenin_feed_restores_voltage_and_current():
    point = stages.OperatingPoint(scale=1.0, ic1=3.2e-3, vc1=1.05, ib2=5e-6, vb2=0.88, ic2=4e-3,
                                  supply_c1=1.08, supply_b2=0.885, ve1=0.05, ve2=0.05)
    assert point.thevenin_c1 == pytest.approx(1.05 + 50 * 3.2e-3)
    assert point.thevenin_b2 == pytest.approx(0.88 + 50 * 5e-6)
    assert point.sink_c1 == pytest.approx(1.08 - 50 * 3.2e-3)
    assert point.sink_b2 == pytest.approx(0.885 - 50 * 5e-6)


# ---------------------------------------------------------------- wake envelope

def test_connect_agrees_with_scikit_rf():
    generator = np.random.default_rng(7)
    first, second = (generator.normal(size=(3, 2, 2)) * 0.4 + 1j * generator.normal(size=(3, 2, 2)) * 0.4
                     for _ in range(2))
    expected = (skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="Hz"), s=first)
                ** skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="Hz"), s=second)).s
    assert envelope.connect(first, second) == pytest.approx(expected, rel=1e-9)


def proportional_grid(final, points=8):
    """A stage whose S21 is proportional to its collector current, matched."""
    currents = np.linspace(0.1, 2.0, points) * final
    matrices = np.zeros((points, 2, 2), dtype=complex)
    matrices[:, 1, 0] = currents / final * 3.0
    return currents, matrices


def test_gain_settles_at_the_known_time():
    tau, start = 20e-9, 10e-9
    time = np.linspace(0, 400e-9, 40001)
    ic1 = np.where(time > start, 3.2e-3 * (1 - np.exp(-(time - start) / tau)), 0.0)
    ic2 = np.full_like(time, 4e-3)
    grids = [proportional_grid(3.2e-3), proportional_grid(4e-3)]
    through = np.array([[0, 1], [1, 0]], dtype=complex)
    gain = envelope.gain_against_time(*grids, through, ic1, ic2)
    floor = envelope.grid_floor(grids, through)
    settle, final = envelope.gain_settle(time, gain, start, 20e-9, floor)
    # 20 log10(1 - exp(-t / tau)) = -1 dB
    assert settle == pytest.approx(tau * math.log(1 / (1 - 10 ** (-1 / 20))), rel=0.01)
    assert final == pytest.approx(20 * math.log10(9.0), abs=1e-3)


@pytest.mark.parametrize("low_first", [True, False])
def test_grid_floor_takes_the_higher_stage_in_both_orders(low_first):
    deep, shallow = proportional_grid(3.2e-3), proportional_grid(3.2e-3)
    shallow[1][:, 1, 0] = np.linspace(2.0, 3.0, len(shallow[0]))
    through = np.array([[0, 1], [1, 0]], dtype=complex)
    grids = [deep, shallow] if low_first else [shallow, deep]
    # The shallow stage at its bottom (2.0) with the deep one at its top (6.0).
    assert envelope.grid_floor(grids, through) == pytest.approx(20 * math.log10(12.0), abs=1e-6)


def test_grid_that_stops_inside_the_band_fails():
    time = np.linspace(0, 200e-9, 2001)
    gain = np.full_like(time, 19.0)
    with pytest.raises(measure.DataError):
        envelope.gain_settle(time, gain, 10e-9, 20e-9, floor_db=18.5)


def test_current_above_the_grid_fails():
    currents, matrices = proportional_grid(3.2e-3)
    with pytest.raises(measure.DataError):
        envelope.stage_table(currents, matrices, np.array([3.2e-3, 7e-3]))


def test_wake_deck_is_localised(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.35\n.param vdd_logic=1.08\n")
    text = envelope.localise(CASES / "wake_deck.sp", tmp_path, header, tmp_path / "cells.spice")
    assert text.splitlines()[0] == "localise case: wake deck"
    assert "sg13g2_stdcell" not in text
    assert "vdd_logic=1.2" not in text and ".param t_enable=20n" in text
    assert "xdrive_case" in text
    assert (tmp_path / "$root").is_symlink()


def test_wake_deck_with_a_missing_include_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.5\n")
    with pytest.raises(measure.DataError):
        envelope.localise(CASES / "wake_deck_missing.sp", tmp_path, header, tmp_path / "cells.spice")


# ---------------------------------------------------------------- linearity

def test_exponential_gives_its_taylor_coefficients():
    thermal = 0.02585
    vbe = np.linspace(-0.01, 0.01, 41)
    ic = 1e-3 * np.exp(vbe / thermal)
    g1, g2, g3 = linearity.cubic_term(vbe + 0.85, ic)
    assert g1 == pytest.approx(1e-3 / thermal, rel=1e-4)
    assert g2 == pytest.approx(1e-3 / (2 * thermal ** 2), rel=1e-3)
    assert g3 == pytest.approx(1e-3 / (6 * thermal ** 3), rel=1e-2)


def test_bare_exponential_intercept():
    # A junction driven straight from the source: IIP3 amplitude sqrt(8) Vt.
    thermal = 0.02585
    g1 = 0.1
    g3 = g1 / (6 * thermal ** 2)
    transfer = 25.0
    level = linearity.intercept_dbm(transfer * g1, [1.0], [transfer], [g3])
    assert level == pytest.approx(10 * math.log10((math.sqrt(8) * thermal) ** 2 / 400 / 1e-3), abs=0.01)


def test_square_term_feedback_adds_to_the_cube():
    assert linearity.effective_cube(0.6, -0.1, -7.0, -10.0) == pytest.approx(-0.1 + 2 / 3 * 0.36 * -24.0)


def test_sweep_that_falls_fails():
    with pytest.raises(measure.DataError):
        linearity.cubic_term(np.linspace(0.9, 0.8, 20), np.linspace(1e-3, 2e-3, 20))


@pytest.mark.parametrize("peak, top", [(1.05, 1.2), (1.6, 1.76), (3.0, 3.3)])
def test_grid_reaches_past_the_peak(peak, top):
    scales = envelope.grid_scales(peak)
    assert max(scales) == pytest.approx(top)
    assert scales[0] == pytest.approx(0.1) and np.all(np.diff(scales) > 0)


def test_grid_refuses_a_bad_peak():
    with pytest.raises(measure.DataError):
        envelope.grid_scales(float("nan"))


def test_nodes_of_an_operating_point():
    nodes = stages.read_nodes(CASES / "nodes_print.txt")
    assert nodes == {"b1": pytest.approx(0.83319263583), "c1": pytest.approx(1.6087458711),
                     "xcore.x33.dt": pytest.approx(0.125)}


@pytest.mark.parametrize("name", ["nodes_garbled.txt", "no_such_nodes.txt"])
def test_bad_node_file_fails(name):
    with pytest.raises(measure.DataError):
        stages.read_nodes(CASES / name)


def test_nodesets_keep_every_node_and_wrap():
    nodes = {f"xcore.n{index}": index / 10 for index in range(30)}
    lines = stages.nodesets(nodes, width=60)
    assert lines[0].startswith(".nodeset") and all(line.startswith("+") for line in lines[1:])
    assert all(len(line) <= 60 for line in lines)
    assert " ".join(lines).count("v(xcore.n") == 30 and "v(xcore.n29)=2.9" in lines[-1]
