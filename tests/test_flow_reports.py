"""Report reading of the flow bench, on excerpts of the flow's reports and logs."""
from pathlib import Path

import pytest
from bench_module import load_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "flow"


def bench():
    return load_bench("flow")


flow = bench()


def case(name):
    return (CASES / name).read_text()


# worst slack

def test_known_worst_is_the_fast_removal():
    assert flow.worst_slack(case("corners.rpt")) == (0.0872, "hold", "fast")


def test_every_path_of_a_section_counts():
    text = case("corners.rpt")
    sections = flow.read_sections(text)
    assert flow.path_slacks(sections["finish report_checks -path_delay max -scenes slow"], "slow") == [134.09, 136.0613]
    assert flow.path_slacks(sections["finish report_checks -path_delay min -scenes fast"], "fast") == [0.0872, 0.1025]


def test_worse_hold_corner_in_both_orders():
    # fast 0.0872 against slow 0.3139, then slow 0.0436 against fast 0.0872
    assert flow.worst_slack(case("corners.rpt")) == (0.0872, "hold", "fast")
    assert flow.worst_slack(case("corners_slow_hold.rpt")) == (0.0436, "hold", "slow")


def test_worse_setup_corner_in_both_orders():
    # slow -0.8125 against fast 135.5713, then fast -0.625 against slow -0.4062
    assert flow.worst_slack(case("corners_setup_slow.rpt")) == (-0.8125, "setup", "slow")
    assert flow.worst_slack(case("corners_setup_fast.rpt")) == (-0.625, "setup", "fast")


def test_corner_order_in_the_file_does_not_matter():
    assert flow.worst_slack(case("corners_setup_fast.rpt"), ["fast", "slow"]) == (-0.625, "setup", "fast")


def test_missing_corner_section_fails():
    with pytest.raises(flow.BenchFailure, match="min -scenes fast"):
        flow.worst_slack(case("corners_no_fast_hold.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(flow.BenchFailure, match="unreadable slack"):
        flow.worst_slack(case("corners_garbled.rpt"))


def test_slack_against_its_verdict_fails():
    text = case("corners.rpt").replace("  0.0872   slack (MET)", " -0.0872   slack (MET)")
    with pytest.raises(flow.BenchFailure, match="disagree"):
        flow.worst_slack(text)


def test_path_of_another_corner_fails():
    text = case("corners.rpt")
    fast_hold = text.index("-path_delay min -scenes fast")
    text = text[:fast_hold] + text[fast_hold:].replace("Corner: fast", "Corner: slow", 1)
    with pytest.raises(flow.BenchFailure, match="corners"):
        flow.worst_slack(text)


def test_section_without_paths_fails():
    text = case("corners.rpt")
    fast_hold = text.index("finish report_checks -path_delay min -scenes fast")
    text = text[:fast_hold] + "finish report_checks -path_delay min -scenes fast\n" + "-" * 74 + "\nNo paths found.\n"
    with pytest.raises(flow.BenchFailure, match="no path"):
        flow.worst_slack(text)


# violations

def test_clean_route_and_final_report():
    counts = flow.count_violations(case("route_clean.log"), "", case("final_clean.rpt"))
    assert counts == {"routing": 0, "antenna": 0, "max_slew_violation_count": 0, "max_fanout_violation_count": 0,
                      "max_cap_violation_count": 0, "setup_violation_count": 0, "hold_violation_count": 0}


def test_last_routing_pass_and_last_antenna_check_count():
    # the log also holds an earlier pass with 79 and an earlier antenna check with 3 nets
    log = case("route_dirty.log")
    assert flow.routing_violations(log, case("route_dirty_drc.rpt")) == 3
    assert flow.antenna_violations(log) == 2


def test_every_final_count_is_read():
    counts = flow.count_violations(case("route_dirty.log"), case("route_dirty_drc.rpt"), case("final_dirty.rpt"))
    assert counts["max_slew_violation_count"] == 1
    assert counts["max_fanout_violation_count"] == 2
    assert counts["max_cap_violation_count"] == 3
    assert counts["setup_violation_count"] == 4
    assert counts["hold_violation_count"] == 5
    assert sum(counts.values()) == 3 + 2 + 15


def test_drc_report_that_disagrees_with_the_router_fails():
    short = "\n".join(case("route_dirty_drc.rpt").splitlines()[:6])
    with pytest.raises(flow.BenchFailure, match="counted 3 violations and its DRC report lists 2"):
        flow.routing_violations(case("route_dirty.log"), short)


def test_route_log_without_counts_fails():
    log = case("route_clean.log")
    with pytest.raises(flow.BenchFailure, match="routing violations"):
        flow.routing_violations(log.replace("Number of violations", "Number of"), "")
    with pytest.raises(flow.BenchFailure, match="antenna violations"):
        flow.antenna_violations(log.replace("[INFO ANT-0002]", "[INFO ANT-0009]"))


def test_missing_final_count_fails():
    text = case("final_clean.rpt")
    text = text[:text.index("\n" + "=" * 74 + "\nfinish hold_violation_count")]
    with pytest.raises(flow.BenchFailure, match="hold_violation_count"):
        flow.final_violations(text)


def test_garbled_final_count_fails():
    text = case("final_clean.rpt").replace("max cap violation count 0", "max cap violation count O")
    with pytest.raises(flow.BenchFailure, match="max_cap_violation_count"):
        flow.final_violations(text)
