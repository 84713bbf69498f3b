import os

import pytest

import ctrl_flow

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    return ctrl_flow.read(case(name))


def test_clean_route_reads_the_last_iteration():
    # earlier iterations logged 111 and 20 violations
    violations = ctrl_flow.route_violations(text("ctrl_flow_route_clean.log"), text("ctrl_flow_drc_clean.rpt"))
    assert violations == 0


def test_dirty_route_counts_the_final_report():
    violations = ctrl_flow.route_violations(text("ctrl_flow_route_dirty.log"), text("ctrl_flow_drc_dirty.rpt"))
    assert violations == 3


def test_route_log_and_report_must_agree():
    with pytest.raises(ctrl_flow.FlowError, match="DRC report 3"):
        ctrl_flow.route_violations(text("ctrl_flow_route_clean.log"), text("ctrl_flow_drc_dirty.rpt"))


def test_unfinished_route_fails():
    with pytest.raises(ctrl_flow.FlowError, match="did not complete"):
        ctrl_flow.route_violations(text("ctrl_flow_route_unfinished.log"), "")


def test_garbled_route_log_fails():
    with pytest.raises(ctrl_flow.FlowError, match="no violation count"):
        ctrl_flow.route_violations(text("ctrl_flow_route_garbled.log"), "")


def test_setup_worst_at_slow_and_hold_worst_at_fast():
    setup, hold = ctrl_flow.worst_slacks(ctrl_flow.corner_slacks(text("ctrl_flow_timing_slow_setup.rpt")))
    assert setup == pytest.approx(0.1873, abs=1e-4)
    assert hold == pytest.approx(0.1769, abs=1e-4)


def test_setup_worst_at_fast_and_hold_worst_at_slow():
    setup, hold = ctrl_flow.worst_slacks(ctrl_flow.corner_slacks(text("ctrl_flow_timing_fast_setup.rpt")))
    assert setup == pytest.approx(0.1873, abs=1e-4)
    assert hold == pytest.approx(0.1769, abs=1e-4)


def test_negative_slacks_keep_their_sign():
    slacks = ctrl_flow.corner_slacks(text("ctrl_flow_timing_negative.rpt"))
    assert slacks[("slow", "max")] == pytest.approx(-0.25, abs=1e-4)
    assert slacks[("fast", "min")] == pytest.approx(-0.042, abs=1e-4)
    setup, hold = ctrl_flow.worst_slacks(slacks)
    assert setup == pytest.approx(-0.25, abs=1e-4)
    assert hold == pytest.approx(-0.042, abs=1e-4)


def test_picoseconds_are_scaled_to_nanoseconds():
    setup, hold = ctrl_flow.worst_slacks(ctrl_flow.corner_slacks(text("ctrl_flow_timing_ps.rpt")))
    assert setup == pytest.approx(0.1873, abs=1e-4)
    assert hold == pytest.approx(0.1769, abs=1e-4)


@pytest.mark.parametrize("name, message", [
    ("ctrl_flow_timing_garbled.rpt", "unreadable slack"),
    ("ctrl_flow_timing_no_fast_hold.rpt", "no slack for fast min"),
    ("ctrl_flow_timing_unconstrained.rpt", "unconstrained"),
    ("ctrl_flow_timing_no_parasitics.rpt", "287 driven nets"),
    ("ctrl_flow_timing_no_unit.rpt", "time unit"),
])
def test_bad_timing_report_fails(name, message):
    with pytest.raises(ctrl_flow.FlowError, match=message):
        ctrl_flow.corner_slacks(text(name))


def test_derate_read_back():
    assert ctrl_flow.derate_pct(text("ctrl_flow_session.sdc")) == pytest.approx(5.0, abs=1e-3)


def test_uneven_derate_gives_the_smaller_side():
    assert ctrl_flow.derate_pct(text("ctrl_flow_session_uneven.sdc")) == pytest.approx(3.0, abs=1e-3)


def test_nets_without_derate_give_zero():
    assert ctrl_flow.derate_pct(text("ctrl_flow_session_cells_only.sdc")) == 0


@pytest.mark.parametrize("name, message", [
    ("ctrl_flow_session_none.sdc", "no set_timing_derate"),
    ("ctrl_flow_session_garbled.sdc", "unreadable derate"),
])
def test_bad_derate_fails(name, message):
    with pytest.raises(ctrl_flow.FlowError, match=message):
        ctrl_flow.derate_pct(text(name))


def test_figures_of_a_clean_run():
    values = ctrl_flow.figures(case("ctrl_flow_route_clean.log"), case("ctrl_flow_drc_clean.rpt"),
                               case("ctrl_flow_timing_slow_setup.rpt"), case("ctrl_flow_session.sdc"))
    assert values == {"route_violations": 0, "setup_slack_ns": pytest.approx(0.1873, abs=1e-4),
                      "hold_slack_ns": pytest.approx(0.1769, abs=1e-4), "derate_pct": pytest.approx(5.0, abs=1e-3)}


@pytest.mark.parametrize("missing", range(4))
def test_missing_report_fails(missing):
    paths = [case("ctrl_flow_route_clean.log"), case("ctrl_flow_drc_clean.rpt"),
             case("ctrl_flow_timing_slow_setup.rpt"), case("ctrl_flow_session.sdc")]
    paths[missing] = case("ctrl_flow_absent.rpt")
    with pytest.raises(ctrl_flow.FlowError, match="cannot read"):
        ctrl_flow.figures(*paths)
