# ============================================================================
# test_flow.py  known-answer cases for the flow's report readers
# ============================================================================

from pathlib import Path

import pytest

from flow.run_flow import (FlowError, bench_figures, read_report, route_violations,
                           timing_slacks, worst_slacks)

# The timing and clean route cases are reports of make flow, with the paths
# cut down to one of each kind. timing_unannotated.rpt is the slow corner
# timed without its SPEF, and route_drc_13.rpt and route_13.log come from
# the same routing stopped after its first pass.
CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# ---------------------------------------------------------------- route violations

def test_route_known_violations():
    assert route_violations(case("route_drc_13.rpt"), case("route_13.log")) == 13


def test_route_clean():
    assert route_violations(case("route_drc_0.rpt"), case("route_0.log")) == 0


def test_route_count_disagrees_with_log():
    with pytest.raises(FlowError, match="route log gives 13"):
        route_violations(case("route_drc_0.rpt"), case("route_13.log"))


def test_route_garbled_report():
    with pytest.raises(FlowError, match="unreadable line"):
        route_violations(case("route_drc_garbled.rpt"), case("route_13.log"))


def test_route_unfinished_log():
    log = case("route_0.log").replace("Complete detail routing", "")
    with pytest.raises(FlowError, match="did not complete"):
        route_violations(case("route_drc_0.rpt"), log)


def test_route_log_without_count():
    log = "\n".join(line for line in case("route_0.log").splitlines()
                    if "Number of violations" not in line)
    with pytest.raises(FlowError, match="no violation count"):
        route_violations(case("route_drc_0.rpt"), log)


# ---------------------------------------------------------------- slacks

def test_slow_corner_known_slacks():
    assert timing_slacks(case("timing_slow.rpt")) == pytest.approx((2.0642, 0.3790), abs=1e-4)


def test_fast_corner_known_slacks():
    assert timing_slacks(case("timing_fast.rpt")) == pytest.approx((2.4999, 0.1245), abs=1e-4)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_over_corners_in_either_order(order):
    known = {"slow": (2.0642, 0.3790), "fast": (2.4999, 0.1245)}
    per_corner = {corner: known[corner] for corner in order}
    assert worst_slacks(per_corner) == (2.0642, 0.1245)


@pytest.mark.parametrize("values", [(-0.3, 0.2), (0.2, -0.3)])
def test_worst_keeps_the_sign(values):
    per_corner = {"slow": (values[0], values[1]), "fast": (values[1], values[0])}
    assert worst_slacks(per_corner) == (-0.3, -0.3)


def test_no_corner_fails():
    with pytest.raises(FlowError):
        worst_slacks({})


def test_truncated_timing_report():
    with pytest.raises(FlowError, match="0 worst min slacks"):
        timing_slacks(case("timing_garbled.rpt"))


def test_unannotated_nets_fail():
    with pytest.raises(FlowError, match="without parasitics"):
        timing_slacks(case("timing_unannotated.rpt"))


@pytest.mark.parametrize("value", ["INF", "-INF", "2.0x64", "nan"])
def test_unreadable_slack(value):
    text = case("timing_slow.rpt").replace("worst slack max 2.0642", f"worst slack max {value}")
    with pytest.raises(FlowError):
        timing_slacks(text)


def test_check_setup_warning_fails():
    text = case("timing_slow.rpt").replace(
        "== check_setup\n", "== check_setup\nWarning: There are 1 unconstrained endpoints.\n")
    with pytest.raises(FlowError, match="check_setup"):
        timing_slacks(text)


@pytest.mark.parametrize("section", ["annotation", "check_setup", "paths", "worst"])
def test_missing_section(section):
    text = case("timing_slow.rpt").replace(f"== {section}\n", "")
    with pytest.raises(FlowError):
        timing_slacks(text)


def test_missing_report(tmp_path):
    with pytest.raises(FlowError, match="left no"):
        read_report(tmp_path / "timing_slow.rpt")


def test_empty_timing_report():
    with pytest.raises(FlowError):
        timing_slacks("")


# ---------------------------------------------------------------- gate-level bench

def test_bench_figures():
    output = "errors = 3\nchecks = 12275\nunknown_outputs = 0\n"
    assert bench_figures(output) == {"errors": 3, "checks": 12275, "unknown_outputs": 0}


def test_bench_figure_missing():
    with pytest.raises(FlowError):
        bench_figures("errors = 0\nchecks = 12275\n")
