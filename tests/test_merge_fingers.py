"""Known answers of layout/merge_fingers.py, which merges Magic's MOS fingers."""

import importlib.util
from pathlib import Path

import pytest

HERE = Path(__file__).parent
SPEC = importlib.util.spec_from_file_location("merge_fingers", HERE.parent / "layout" / "merge_fingers.py")
merge_fingers = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(merge_fingers)


def merged_lines():
    lines = (HERE / "cases" / "merge_fingers.spice").read_text().splitlines(keepends=True)
    out, before, after = merge_fingers.merge(lines)
    return out, before, after


def test_three_fingers_on_one_pair_of_nets_become_one_instance():
    out, before, after = merged_lines()
    assert (before, after) == (4, 2)
    pmos = [line.split() for line in out if "sg13_hv_pmos" in line]
    assert len(pmos) == 1
    words = pmos[0]
    # Drain and source in one order (a before vdd); X0 and X2 had vdd as drain.
    assert words[1:5] == ["a", "g", "vdd", "vdd"]
    params = dict(word.split("=") for word in words[6:])
    assert params["m"] == "3"
    assert params["w"] == "10u" and params["l"] == "0.5u" and params["pre_layout"] == "0"
    # On the a side: as of X0 (2p), ad of X1 (3p), as of X2 (0); mean 5/3 p.
    assert float(params["ad"]) == pytest.approx(5e-12 / 3)
    # On the vdd side: 1p + 4p + 5p, mean 10/3 p; perimeters 4u + 10u + 12u.
    assert float(params["as"]) == pytest.approx(10e-12 / 3)
    assert float(params["ps"]) == pytest.approx(26e-6 / 3)
    assert float(params["pd"]) == pytest.approx((6e-6 + 8e-6 + 0.0) / 3)


def test_other_devices_and_kit_cells_are_copied_as_they_are():
    out, _, _ = merged_lines()
    text = "".join(out)
    assert "X4 a b vss vss npn13g2 nx=5\n" in text
    assert "C0 a vss 1.5f\n" in text
    assert text.count("sg13_lv_nmos") == 2   # the kit cell keeps both fingers
    nmos = [line for line in out if "sg13_hv_nmos" in line]
    assert len(nmos) == 1 and nmos[0].rstrip().endswith("m=1")


def test_a_netlist_without_bw_core_fails():
    with pytest.raises(ValueError):
        merge_fingers.merge([".subckt other a b\n", "R1 a b 1k\n", ".ends other\n"])


def test_a_finger_with_an_unreadable_size_fails():
    lines = [".subckt bw_core a b\n", "X0 a b a a sg13_hv_pmos ad=1q pd=1u as=1p ps=1u w=1u l=1u\n", ".ends bw_core\n"]
    with pytest.raises(ValueError):
        merge_fingers.merge(lines)
