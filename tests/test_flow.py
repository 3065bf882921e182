import random
import shutil
from pathlib import Path

import pytest

from hulda import flow, logic
from hulda.flow import FlowReportError

CASES = Path(__file__).resolve().parent / "cases"
CASE = CASES / "flow_routed"


# A short activity dump of the clock, the code and one cell pin, which the
# fixture writes into both power runs' folders, so that no dump is kept as
# a file.
ACTIVITY_DUMP = """\
$timescale
	1ps
$end
$scope module hulda_logic_power $end
$scope module dut $end
$var wire 1 ! clk_code $end
$var wire 6 " code [5:0] $end
$var wire 1 # _0412_ $end
$upscope $end
$upscope $end
$enddefinitions $end
#0
$dumpvars
0!
b000000 "
0#
$end
#4371
1!
b010000 "
#5371
1#
#8743
1!
"""


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASE, folder)
    for run in ("power", flow.FULL_CODE_FOLDER):
        (folder / run / "activity.vcd").write_text(ACTIVITY_DUMP)
    return folder


def _edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN REPORT
# Two routing violations, one antenna net and one slew violator. Setup binds
# at slow and cold, hold at fast and hot. The enables are earliest at fast
# (cell_en[0]) and latest at slow (half_en).

def test_known_report(work):
    found = flow.figures(work)
    assert found["drc_violations"] == 2
    assert found["antenna_nets"] == 1
    assert found["slew_violators"] == 1
    assert found["capacitance_violators"] == 0
    assert found["fanout_violators"] == 0
    assert found["violations"] == 4
    assert found["unconnected_drivers"] == 0
    assert found["slack_slow_ns"] == pytest.approx(0.212)
    assert found["slack_cold_ns"] == pytest.approx(0.034)
    assert found["slack_fast_ns"] == pytest.approx(0.151)
    assert found["slack_hot_ns"] == pytest.approx(0.166)
    assert found["cells"] == 9120
    assert found["flip_flops"] == 412
    assert found["area_um2"] == pytest.approx(61234.5)
    assert found["runtime_min"] == pytest.approx(9.0)
    assert found["report_min"] == pytest.approx(1.5)


def test_known_enable_delays(work):
    found = flow.figures(work)
    assert found["enable_min_tt_ns"] == pytest.approx(0.9)
    assert found["enable_max_tt_ns"] == pytest.approx(1.6)
    assert found["enable_min_slow_ns"] == pytest.approx(1.5)
    assert found["enable_max_slow_ns"] == pytest.approx(2.4)
    assert found["enable_min_fast_ns"] == pytest.approx(0.6)
    assert found["enable_max_fast_ns"] == pytest.approx(1.0)
    assert found["enable_min_ns"] == pytest.approx(0.6)
    assert found["enable_max_ns"] == pytest.approx(2.4)


def test_known_power(work):
    found = flow.figures(work)
    assert found["logic_power_mw"] == pytest.approx(6.05)
    assert found["logic_power_clock_mw"] == pytest.approx(2.5)
    assert found["logic_power_register_mw"] == pytest.approx(2.25)
    assert found["logic_power_combinational_mw"] == pytest.approx(1.3)


def test_worst_slack_in_the_other_order(work):
    report = work / flow.ROUTED_REPORT
    _edit(report, "setup_slow_ns 0.2120\nhold_slow_ns 0.3870", "setup_slow_ns 0.3870\nhold_slow_ns 0.2120")
    _edit(report, "setup_fast_ns 4.9930\nhold_fast_ns 0.1510", "setup_fast_ns 0.1510\nhold_fast_ns 4.9930")
    found = flow.figures(work)
    assert found["slack_slow_ns"] == pytest.approx(0.212)
    assert found["slack_fast_ns"] == pytest.approx(0.151)


def test_negative_slack_is_kept(work):
    _edit(work / flow.ROUTED_REPORT, "hold_hot_ns 0.1660", "hold_hot_ns -0.0420")
    assert flow.figures(work)["slack_hot_ns"] == pytest.approx(-0.042)


def test_enable_extremes_in_the_other_order(work):
    report = work / flow.ROUTED_REPORT
    _edit(report, "enable tt quarter_en 1.1000 1.6000", "enable tt quarter_en 1.1000 2.9000")
    _edit(report, "enable tt cell_en[5] 0.9000 1.3000", "enable tt cell_en[5] 0.4000 1.3000")
    found = flow.figures(work)
    assert found["enable_max_ns"] == pytest.approx(2.9)
    assert found["enable_max_slow_ns"] == pytest.approx(2.4)
    assert found["enable_min_ns"] == pytest.approx(0.4)
    assert found["enable_min_fast_ns"] == pytest.approx(0.6)


def test_empty_drc_report_counts_none(work):
    (work / flow.DRC_REPORT).write_text("")
    assert flow.figures(work)["violations"] == 2


@pytest.mark.parametrize("kind", ["slew", "capacitance", "fanout"])
def test_each_violator_counts(work, kind):
    report = work / flow.ROUTED_REPORT
    _edit(report, "slew_violators 1", "slew_violators 0")
    _edit(report, f"{kind}_violators 0", f"{kind}_violators 3")
    found = flow.figures(work)
    assert found[f"{kind}_violators"] == 3
    assert found["violations"] == 6


# TIMING THAT CAN'T BE TRUSTED

def test_unannotated_driver_fails(work):
    _edit(work / flow.ROUTED_REPORT, "Found 0 unannotated drivers.",
          "Found 2 unannotated drivers.\n _0412_/X\n _0977_/Y")
    with pytest.raises(FlowReportError, match="2 unannotated drivers"):
        flow.figures(work)


def test_partially_unannotated_driver_fails(work):
    _edit(work / flow.ROUTED_REPORT, "Found 0 partially unannotated drivers.",
          "Found 1 partially unannotated drivers.\n _0412_/X")
    with pytest.raises(FlowReportError, match="1 partially unannotated drivers"):
        flow.figures(work)


def test_unannotated_drivers_without_a_net_pass(work):
    _edit(work / flow.ROUTED_REPORT, "Found 0 unannotated drivers.",
          "Found 2 unannotated drivers.\n clkload0/Y\n tie\\[3\\]/LO\n"
          "unconnected_driver clkload0/Y\nunconnected_driver tie\\[3\\]/LO")
    assert flow.figures(work)["unconnected_drivers"] == 2


def test_unannotated_driver_beside_unconnected_ones_fails(work):
    _edit(work / flow.ROUTED_REPORT, "Found 0 unannotated drivers.",
          "Found 2 unannotated drivers.\n clkload0/Y\n _0412_/X\nunconnected_driver clkload0/Y")
    with pytest.raises(FlowReportError, match="1 unannotated drivers after reading the SPEF \\(_0412_/X\\)"):
        flow.figures(work)


def test_unannotated_count_must_match_its_list(work):
    _edit(work / flow.ROUTED_REPORT, "Found 0 unannotated drivers.", "Found 2 unannotated drivers.\n _0412_/X")
    with pytest.raises(FlowReportError, match="2 unannotated drivers, 1 listed"):
        flow.figures(work)


def test_missing_annotation_report_fails(work):
    _edit(work / flow.ROUTED_REPORT, "Found 0 partially unannotated drivers.\n", "")
    with pytest.raises(FlowReportError, match="no parasitic annotation report"):
        flow.figures(work)


def test_unannotated_power_run_fails(work):
    _edit(work / flow.POWER_REPORT, "Found 0 unannotated drivers.", "Found 1 unannotated drivers.\n _0977_/Y")
    with pytest.raises(FlowReportError, match="power.log: 1 unannotated drivers"):
        flow.figures(work)


def test_unconstrained_slack_fails(work):
    _edit(work / flow.ROUTED_REPORT, "setup_cold_ns 0.0340", "setup_cold_ns 1e+39")
    with pytest.raises(FlowReportError, match="setup_cold_ns = 1e\\+39 is not below the clock period"):
        flow.figures(work)


def test_slack_of_a_whole_period_fails(work):
    _edit(work / flow.ROUTED_REPORT, "hold_fast_ns 0.1510", "hold_fast_ns 8.7430")
    with pytest.raises(FlowReportError, match="hold_fast_ns = 8.743 is not below"):
        flow.figures(work)


def test_infinite_slack_fails(work):
    _edit(work / flow.ROUTED_REPORT, "setup_slow_ns 0.2120", "setup_slow_ns inf")
    with pytest.raises(FlowReportError, match="not finite"):
        flow.figures(work)


# ENABLE DELAYS

def test_missing_enable_fails(work):
    _edit(work / flow.ROUTED_REPORT, "enable fast cell_en[17] 0.7000 0.9000\n", "")
    with pytest.raises(FlowReportError, match="no enable delay at fast for cell_en\\[17\\]"):
        flow.figures(work)


@pytest.mark.parametrize("old, new, message", [
    ("enable slow half_en 1.6000 2.4000", "enable slow half_en 2.4000 1.6000", "earliest arrival"),
    ("enable slow half_en 1.6000 2.4000", "enable slow half_en 1.6000", "not understood"),
    ("enable slow half_en 1.6000 2.4000", "enable slow cell_en[63] 1.6000 2.4000", "unknown output"),
    ("enable slow half_en 1.6000 2.4000", "enable ss half_en 1.6000 2.4000", "unknown corner"),
    ("enable slow half_en 1.6000 2.4000", "enable slow half_en 1.6000 2.4000\nenable slow half_en 1.6000 2.4000",
     "twice"),
])
def test_garbled_enable_fails(work, old, new, message):
    _edit(work / flow.ROUTED_REPORT, old, new)
    with pytest.raises(FlowReportError, match=message):
        flow.figures(work)


# POWER

def test_power_parts_must_add_up(work):
    _edit(work / flow.POWER_REPORT, "Clock                1.000000e-03", "Clock                2.000000e-03")
    with pytest.raises(FlowReportError, match="Clock parts do not add up"):
        flow.figures(work)


def test_power_groups_must_add_up(work):
    _edit(work / flow.POWER_REPORT, "6.050000e-03 100.0%", "7.050000e-03 100.0%")
    _edit(work / flow.POWER_REPORT, "Total                2.700000e-03", "Total                3.700000e-03")
    with pytest.raises(FlowReportError, match="groups do not add up"):
        flow.figures(work)


def test_unannotated_activity_fails(work):
    _edit(work / flow.POWER_REPORT, "unannotated     0", "unannotated    12")
    with pytest.raises(FlowReportError, match="12 pins have no activity"):
        flow.figures(work)


def test_clock_period_mismatch_fails(work):
    _edit(work / flow.POWER_REPORT, "Annotated", "Warning: clock clk_code vcd period 17.486 differs from SDC clock "
          "period 8.743\nAnnotated")
    with pytest.raises(FlowReportError, match="differs from the SDC"):
        flow.figures(work)


def test_missing_power_group_fails(work):
    text = (work / flow.POWER_REPORT).read_text()
    lines = [line for line in text.splitlines() if not line.startswith("Combinational")]
    (work / flow.POWER_REPORT).write_text("\n".join(lines) + "\n")
    with pytest.raises(FlowReportError, match="no power line for Combinational"):
        flow.figures(work)


def test_zero_power_fails(work):
    text = (work / flow.POWER_REPORT).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith(("Sequential", "Combinational", "Clock", "Total")):
            name = line.split()[0]
            line = f"{name:<20} 0.000000e+00 0.000000e+00 0.000000e+00 0.000000e+00   0.0%"
        lines.append(line)
    (work / flow.POWER_REPORT).write_text("\n".join(lines) + "\n")
    with pytest.raises(FlowReportError, match="power is 0 mW"):
        flow.figures(work)


def test_unknown_value_in_the_dump_fails(work):
    _edit(work / flow.ACTIVITY, "#8743\n1!\n", "#8743\n1!\nx#\n")
    with pytest.raises(FlowReportError, match="1 changes to an unknown value"):
        flow.figures(work)


def test_unknown_bus_value_counts():
    lines = ["b0101 %", "bx101 %", "b1z01 %", "0&", "z&", "X&", "#100"]
    assert sum(bool(flow._VCD_UNKNOWN.match(line)) for line in lines) == 4


@pytest.mark.parametrize("old, new, message", [
    ("cycles 400", "cycles 399", "399 cycles simulated, not 400"),
    ("unknown_outputs 0", "unknown_outputs 2", "2 cycles with unknown enables"),
    ("unknown_outputs 0", "", "no line for unknown_outputs"),
])
def test_simulation_log_must_be_complete(work, old, new, message):
    _edit(work / flow.SIMULATION_LOG, old, new)
    with pytest.raises(FlowReportError, match=message):
        flow.figures(work)


def test_full_code_stimulus_holds_code_63(tmp_path):
    path = tmp_path / "stimulus.txt"
    flow.write_stimulus(path, full_code=True)
    lines = path.read_text().splitlines()
    flow.write_stimulus(tmp_path / "stream.txt")
    assert lines[0] == (tmp_path / "stream.txt").read_text().splitlines()[0]
    codes = [int(line, 16) for line in lines[1:]]
    assert codes == [0] * logic.SETTLE_EDGES + [63] * (flow.POWER_CODES - logic.SETTLE_EDGES)


# The full-code run is read from its own report and folder.
def test_full_code_power_is_its_own(work):
    report = work / flow.FULL_CODE_POWER_REPORT
    _edit(report, "Clock                1.000000e-03 1.500000e-03 0.000000e+00 2.500000e-03",
          "Clock                5.000000e-04 1.500000e-03 0.000000e+00 2.000000e-03")
    _edit(report, "Total                2.700000e-03 3.350000e-03 0.000000e+00 6.050000e-03",
          "Total                2.200000e-03 3.350000e-03 0.000000e+00 5.550000e-03")
    found = flow.figures(work)
    assert found["logic_power_mw"] == pytest.approx(6.05)
    assert found["logic_power_full_code_mw"] == pytest.approx(5.55)
    assert found["logic_power_full_code_clock_mw"] == pytest.approx(2.0)
    assert found["logic_power_clock_mw"] == pytest.approx(2.5)


@pytest.mark.parametrize("name", [flow.FULL_CODE_POWER_REPORT, flow.FULL_CODE_FOLDER + "/simulation.log",
                                  flow.FULL_CODE_FOLDER + "/activity.vcd"])
def test_missing_full_code_run_fails(work, name):
    (work / name).unlink()
    with pytest.raises(FlowReportError):
        flow.figures(work)


def test_stimulus_is_trimmed_and_fixed(tmp_path):
    path = tmp_path / "stimulus.txt"
    flow.write_stimulus(path)
    lines = path.read_text().splitlines()
    regs = logic.trimmed_registers(920, -260, (640, 470, 310, 160))
    assert lines[0].split() == [f"{value:x}" for value in logic.pin_values(regs)]
    assert lines[0].split()[1:3] == ["398", "efc"]
    codes = [int(line, 16) for line in lines[1:]]
    assert len(codes) == flow.POWER_CODES
    assert codes == logic.code_stream(random.Random(flow.POWER_SEED), flow.POWER_CODES)
    assert 0 <= min(codes) and max(codes) == 63
    flow.write_stimulus(tmp_path / "again.txt")
    assert (tmp_path / "again.txt").read_text() == path.read_text()


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("name", [flow.ROUTED_REPORT, flow.RUNTIME, flow.DRC_REPORT, flow.POWER_REPORT,
                                  flow.SIMULATION_LOG, flow.ACTIVITY])
def test_missing_file_fails(work, name):
    (work / name).unlink()
    with pytest.raises(FlowReportError, match="cannot read"):
        flow.figures(work)


@pytest.mark.parametrize("name, old, new, message", [
    (flow.ROUTED_REPORT, "hold_fast_ns 0.1510", "hold_fast_ns 0.15x", "not a number"),
    (flow.ROUTED_REPORT, "hold_fast_ns 0.1510", "hold_fast_ns nan", "not finite"),
    (flow.ROUTED_REPORT, "setup_slow_ns 0.2120\n", "", "no line for setup_slow_ns"),
    (flow.ROUTED_REPORT, "cells 9120", "cells 9120\ncells 9121", "twice"),
    (flow.ROUTED_REPORT, "antenna_nets 1", "antenna_nets 1.5", "not a count"),
    (flow.ROUTED_REPORT, "slew_violators 1\n", "", "no line for slew_violators"),
    (flow.ROUTED_REPORT, "clock_period_ns 8.7430", "clock_period_ns 0", "clock period 0"),
    (flow.ROUTED_REPORT, "fanout_limit 32", "fanout_limit 1e+30", "no fanout limit"),
    (flow.RUNTIME, "runtime_s 540", "runtime 540", "no line for runtime_s"),
    (flow.DRC_REPORT, "\tsrcs: net:_1300_ net:rst_n", "srcs net:_1300_", "line 5 is not part of a violation"),
    (flow.ACTIVITY, "$enddefinitions $end", "", "no \\$enddefinitions"),
    (flow.POWER_REPORT, "vcd          2912", "", "no activity annotation report"),
])
def test_garbled_input_fails(work, name, old, new, message):
    _edit(work / name, old, new)
    with pytest.raises(FlowReportError, match=message):
        flow.figures(work)


def test_main_prints_no_figure_on_failure(work, capsys):
    (work / flow.DRC_REPORT).unlink()
    assert flow.main([str(work)]) == 2
    assert "=" not in capsys.readouterr().out


def test_main_prints_figures(work, capsys):
    assert flow.main([str(work)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 4" in lines
    assert "slack_slow_ns = 0.2120" in lines
    assert "slack_fast_ns = 0.1510" in lines
    assert "enable_max_ns = 2.4000" in lines
    assert "logic_power_mw = 6.0500" in lines
