import pytest

from scripts import logic_power
from scripts.logic_power import PowerError

NETLIST = r"""
module \clock_gate$rx_top.counter.count_gate (clk, enable, gated);
  input clk;
  output gated;
  sky130_fd_sc_hd__dlclkp_4 latch_gate (
    .CLK(clk),
    .GATE(enable),
    .GCLK(gated)
  );
endmodule

module \counter$rx_top.counter (clk, rst_n, count);
  \clock_gate$rx_top.counter.count_gate  count_gate  (
    .clk(clk),
    .enable(_01_),
    .gated(count_clock)
  );
  sky130_fd_sc_hd__dfrtp_1 _10_ (
    .CLK(clk),
    .D(_02_),
    .Q(low),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _11_ (
    .CLK(count_clock),
    .D(_03_),
    .Q(count[0]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfstp_1 _12_ (
    .CLK(count_clock),
    .D(_04_),
    .Q(count[1]),
    .SET_B(rst_n)
  );
endmodule

module rx_top (ckl, rst_n);
  sky130_fd_sc_hd__dfrtp_1 _20_ (
    .CLK(ckl),
    .D(_05_),
    .Q(sync[0]),
    .RESET_B(rst_n)
  );
endmodule
"""

REPORT = """
Group                    Internal    Switching      Leakage        Total
Sequential           1.000000e-03 0.000000e+00 0.000000e+00 1.000000e-03  25.0%
Total                3.000000e-03 1.000000e-03 0.000000e+00 4.000000e-03 100.0%

     Internal    Switching      Leakage        Total
        Power        Power        Power        Power (Watts)
----------------------------------------------------
 2.000000e-03 1.000000e-03 0.000000e+00 3.000000e-03 rx_logic
 5.000000e-04 0.000000e+00 0.000000e+00 5.000000e-04 registers
"""


def test_flops_count_by_module_and_clock():
    assert logic_power.flops_by_module(NETLIST) == {
        "counter": {"clk": 1, "count_gate": 2},
        "rx_top": {"ckl": 1},
    }


def test_flop_without_clock_fails():
    with pytest.raises(PowerError):
        logic_power.flops_by_module(NETLIST.replace("    .CLK(ckl),\n", ""))


def test_gate_without_output_fails():
    with pytest.raises(PowerError):
        logic_power.flops_by_module(NETLIST.replace("    .gated(count_clock)\n", ""))


def test_netlist_without_module_fails():
    with pytest.raises(PowerError):
        logic_power.flops_by_module("// nothing here\n")


@pytest.mark.parametrize("swap", [False, True])
def test_instance_rows_and_total(swap):
    report = REPORT
    if swap:
        lines = report.splitlines()
        lines[-1], lines[-2] = lines[-2], lines[-1]
        report = "\n".join(lines)
    total, rows = logic_power.instance_power(report)
    assert total == pytest.approx(4e-3)
    assert rows == {"rx_logic": pytest.approx(3e-3), "registers": pytest.approx(5e-4)}


def test_row_that_does_not_add_up_fails():
    with pytest.raises(PowerError):
        logic_power.instance_power(REPORT.replace("3.000000e-03 rx_logic", "6.000000e-03 rx_logic"))


def test_report_without_total_fails():
    report = "\n".join(line for line in REPORT.splitlines() if not line.startswith("Total"))
    with pytest.raises(PowerError):
        logic_power.instance_power(report)


def test_report_without_any_instance_fails():
    report = "\n".join(line for line in REPORT.splitlines()
                       if not line.endswith(("rx_logic", "registers")))
    with pytest.raises(PowerError):
        logic_power.instance_power(report)


LISTING = """\
cell clkbuf_0_net65_regs sky130_fd_sc_hd__clkbuf_16 -
cell clkbuf_leaf_3_net65_regs sky130_fd_sc_hd__clkbuf_8 -
cell clkbuf_1_0__f_ckl sky130_fd_sc_hd__clkbuf_8 -
cell capture_clock_buffer sky130_fd_sc_hd__clkbuf_16 -
cell rx_logic.half_gate.latch_gate sky130_fd_sc_hd__dlclkp_4 net65
cell clkload0 sky130_fd_sc_hd__clkinv_1 -
cell rx_logic.fine_phase.window_q[0]$_DFF_PNN_ sky130_fd_sc_hd__dfrtp_1 -
cell rx_logic.elastic_fifo.entries[6].entry[3]$_DFF_PNN_ sky130_fd_sc_hd__dfrtp_1 -
cell loop_dac.sum_high[3]$_DFF_PNN_ sky130_fd_sc_hd__dfrtp_1 -
cell place12 sky130_fd_sc_hd__buf_2 -
cell hold3 sky130_fd_sc_hd__dlygate4sd3_1 -
cell _123_ sky130_fd_sc_hd__nand2_1 -
cell FILLER_0_1 sky130_fd_sc_hd__fill_1 -
"""

ROUTED = """\
 1.0e-04 1.0e-04 0.0e+00 2.0e-04 clkbuf_0_net65_regs
 3.0e-05 2.0e-05 0.0e+00 5.0e-05 clkbuf_leaf_3_net65_regs
 1.0e-05 1.0e-05 0.0e+00 2.0e-05 clkbuf_1_0__f_ckl
 4.0e-05 3.0e-05 0.0e+00 7.0e-05 capture_clock_buffer
 4.0e-06 0.0e+00 0.0e+00 4.0e-06 rx_logic.half_gate.latch_gate
 1.0e-06 0.0e+00 0.0e+00 1.0e-06 clkload0
 8.0e-06 2.0e-06 0.0e+00 1.0e-05 rx_logic.fine_phase.window_q\\[0\\]$_DFF_PNN_
 3.0e-06 0.0e+00 0.0e+00 3.0e-06 rx_logic.elastic_fifo.entries\\[6\\].entry\\[3\\]$_DFF_PNN_
 6.0e-06 0.0e+00 0.0e+00 6.0e-06 loop_dac.sum_high\\[3\\]$_DFF_PNN_
 2.0e-06 1.0e-06 0.0e+00 3.0e-06 place12
 1.0e-06 1.0e-06 0.0e+00 2.0e-06 hold3
 5.0e-06 4.0e-06 0.0e+00 9.0e-06 _123_
 0.0e+00 0.0e+00 0.0e+00 0.0e+00 FILLER_0_1
Total 2.1e-04 1.68e-04 0.0e+00 3.78e-04 100.0%
"""


def test_routed_groups():
    total, groups = logic_power.routed_groups(LISTING, ROUTED)
    assert total == pytest.approx(3.78e-4)
    expected = {
        "clock tree clk_half": (2, 2.5e-4),
        "clock tree ckl": (1, 2e-5),
        "clock tree capture branch": (1, 7e-5),
        "clock gates": (1, 4e-6),
        "clock dummy loads": (1, 1e-6),
        "flip-flops fine_phase": (1, 1e-5),
        "flip-flops elastic_fifo": (1, 3e-6),
        "flip-flops loop_dac": (1, 6e-6),
        "placement buffers": (1, 3e-6),
        "hold buffers": (1, 2e-6),
        "datapath": (1, 9e-6),
    }
    assert groups.keys() == expected.keys()
    for group, (count, power) in expected.items():
        assert groups[group][0] == count, group
        assert groups[group][1] == pytest.approx(power), group


def test_routed_instance_missing_from_the_listing_fails():
    listing = "".join(line for line in LISTING.splitlines(True) if "place12" not in line)
    with pytest.raises(PowerError):
        logic_power.routed_groups(listing, ROUTED)


def test_routed_groups_short_of_the_total_fail():
    report = "".join(line for line in ROUTED.splitlines(True) if not line.endswith("_123_\n"))
    with pytest.raises(PowerError):
        logic_power.routed_groups(LISTING, report)


def test_garbled_listing_fails():
    with pytest.raises(PowerError):
        logic_power.routed_groups(LISTING.replace("cell place12 sky130_fd_sc_hd__buf_2 -",
                                                  "cell place12"), ROUTED)
