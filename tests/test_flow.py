from pathlib import Path

import pytest

from flow import flow
from flow import retiming_window as window
from flow.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# timing reports

def test_worst_setup_and_hold():
    text = case("timing_slow.txt")
    assert flow.worst_slack(text, "max") == pytest.approx(-0.2425)
    assert flow.worst_slack(text, "min") == pytest.approx(-0.05)


def test_group_slacks_keep_each_group():
    slacks = flow.group_slacks(case("timing_slow.txt"), "max")
    assert slacks == pytest.approx({"asynchronous": 0.9801, "ckl": -0.2425, "ckl_ring": 0.15,
                                    "clk_half": 0.38, "ref_clk": 27.726})


def test_ring_counter_clock_is_judged():
    text = case("timing_slow.txt").replace("1.9166    0.1500 (MET)", "2.5166   -0.4500 (VIOLATED)")
    assert flow.worst_slack(text, "max") == pytest.approx(-0.45)


@pytest.mark.parametrize("order", [(0.25, -0.75), (-0.75, 0.25)])
def test_worst_in_either_order(order):
    lines = ["max_delay/setup group ckl", ""]
    for slack in order:
        verdict = "(VIOLATED)" if slack < 0 else "(MET)"
        lines.append(f"a/D (sky130_fd_sc_hd__dfrtp_1)    2.0000    1.0000   {slack:.4f} {verdict}")
    assert flow.worst_slack("\n".join(lines), "max", groups=("ckl",)) == -0.75


def test_swapped_sign_is_caught():
    text = case("timing_slow.txt").replace("-0.2425 (VIOLATED)", "0.2425 (VIOLATED)")
    with pytest.raises(FlowError, match="disagree"):
        flow.worst_slack(text, "max")


@pytest.mark.parametrize("group", ["clk_half", "ckl_ring"])
def test_missing_clock_group_fails(group):
    text = case("timing_slow.txt").replace(f"group {group}\n", "group other\n")
    with pytest.raises(FlowError, match=group):
        flow.worst_slack(text, "max")


def test_garbled_slack_fails():
    text = case("timing_slow.txt").replace("27.7260 (MET)", "27.7x60 (MET)")
    with pytest.raises(FlowError, match="unparsed"):
        flow.worst_slack(text, "max")


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError, match="missing"):
        flow.read_report(tmp_path / "timing_slow.log")
    (tmp_path / "empty.log").write_text("")
    with pytest.raises(FlowError, match="empty"):
        flow.read_report(tmp_path / "empty.log")


# routing and antennas

def test_route_violations_take_the_last_count():
    assert flow.route_violations(case("route.log")) == 3


def test_unfinished_last_route_fails():
    text = case("route.log").rpartition("[INFO DRT-0198]")[0]
    with pytest.raises(FlowError):
        flow.route_violations(text)


def test_route_log_without_counts_fails():
    with pytest.raises(FlowError):
        flow.route_violations("[INFO DRT-0194] Start detail routing.\n")


def test_full_path_reports_do_not_count():
    text = case("timing_slow.txt") + """
Startpoint: a (rising edge-triggered flip-flop clocked by ckl)
Endpoint: b (rising edge-triggered flip-flop clocked by ckl)
Path Group: ckl
            -1.0598   slack (VIOLATED)
"""
    assert flow.worst_slack(text, "min") == pytest.approx(-0.05)


def test_antenna_count():
    assert flow.antenna_violations(case("layout.log")) == 2


def test_missing_antenna_count_fails():
    with pytest.raises(FlowError):
        flow.antenna_violations(case("layout.log").replace("ANT-0002", "ANT-0000"))


# power and size

def test_total_power():
    assert flow.total_power_w(case("layout.log")) == pytest.approx(1.25e-3)


def test_power_row_that_does_not_add_up_fails():
    text = case("layout.log").replace("1.250000e-03", "2.500000e-03")
    with pytest.raises(FlowError, match="add up"):
        flow.total_power_w(text)


def test_annotated_share():
    assert flow.annotated_share(case("layout.log")) == pytest.approx(300 / 400)


def test_missing_annotation_fails():
    with pytest.raises(FlowError):
        flow.annotated_share(case("layout.log").replace("unannotated", "other"))


def test_tagged_values():
    text = case("layout.log")
    assert flow.tagged_value(text, "cell_count") == 5021
    assert flow.tagged_value(text, "core_area_um2") == pytest.approx(122517.504)
    with pytest.raises(FlowError):
        flow.tagged_value(text + "cell_count = 12\n", "cell_count")
    with pytest.raises(FlowError):
        flow.tagged_value(text.replace("122517.504", "122.517.504"), "core_area_um2")


# activity from the VCD

SCOPE = ["activity_bench", "bench", "dut"]


def test_vcd_density_and_duty():
    window, activity = flow.vcd_activity(case("activity.vcd"), SCOPE)
    assert window == pytest.approx(8.0)
    assert activity["ckl"] == pytest.approx((4 / 8, 3 / 8))
    assert activity["band[0]"] == pytest.approx((1 / 8, 4 / 8))
    assert activity["band[1]"] == pytest.approx((1 / 8, 4 / 8))
    assert activity["rx_logic.clk_half"] == pytest.approx((1 / 8, 4 / 8))
    assert "locked" not in activity


def test_vcd_timescale_scales_density():
    text = case("activity.vcd").replace("1ps", "1ns")
    window, activity = flow.vcd_activity(text, SCOPE)
    assert window == pytest.approx(8000.0)
    assert activity["ckl"][0] == pytest.approx(4 / 8000)


def test_vcd_outside_the_scope_fails():
    with pytest.raises(FlowError, match="no variable"):
        flow.vcd_activity(case("activity.vcd"), ["activity_bench", "dut"])


def test_vcd_without_timescale_fails():
    text = case("activity.vcd").replace("$timescale 1ps $end", "")
    with pytest.raises(FlowError, match="timescale"):
        flow.vcd_activity(text, SCOPE)


def test_activity_file(tmp_path):
    _, activity = flow.vcd_activity(case("activity.vcd"), SCOPE)
    flow.write_activity(activity, tmp_path / "activity.tcl")
    lines = (tmp_path / "activity.tcl").read_text().splitlines()
    assert "annotate_net {band[0]} 0.125 0.5000" in lines
    assert "annotate_net {ckl} 0.5 0.3750" in lines


# retiming window to input delays

def windows():
    return [window.read_window(case(f"blocks_{corner}.log")) for corner in ("slow", "fast")]


def test_window_margins_at_slow():
    before, after = window.margins(windows()[0])
    assert before == pytest.approx(5.19147 - 4.37784)
    assert after == pytest.approx(6.20308 - 5.19881)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_budget_takes_the_worst_corner_in_either_order(order):
    before, after = window.input_budget(windows()[order])
    assert before == pytest.approx(0.81363)
    assert after == pytest.approx(0.8144)


def test_capture_edge_outside_the_window_fails():
    late = dict(windows()[0], retiming_capture_early_ns=4.2, retiming_capture_late_ns=4.3)
    with pytest.raises(window.WindowError, match="outside"):
        window.margins(late)


def test_swapped_window_ends_fail():
    swapped = dict(windows()[0], retiming_window_start_ns=6.20308,
                   retiming_window_end_ns=4.37784)
    with pytest.raises(window.WindowError, match="order"):
        window.margins(swapped)


def test_missing_window_figure_fails():
    text = case("blocks_slow.log").replace("retiming_capture_late_ns", "retiming_capture_ns")
    with pytest.raises(window.WindowError, match="missing"):
        window.read_window(text)


def test_committed_budget_matches_the_window():
    text = (Path(flow.ROOT) / "flow" / "retiming_window.tcl").read_text()
    assert text.startswith("# generated by flow/retiming_window.py")
    values = dict(line.split()[1:] for line in text.splitlines()[1:])
    assert set(values) == {"retiming_setup_ns", "retiming_hold_ns"}
    assert all(0 < float(value) < 2 for value in values.values())
