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
