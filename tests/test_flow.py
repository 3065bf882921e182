import shutil
from pathlib import Path

import pytest

from hulda import flow
from hulda.flow import FlowReportError

CASE = Path(__file__).resolve().parent / "cases" / "flow_routed"


@pytest.fixture
def work(tmp_path):
    folder = tmp_path / "flow"
    shutil.copytree(CASE, folder)
    return folder


def _edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# KNOWN REPORT
# Two routing violations and one antenna net. The slow corner's worst is
# its setup slack and the fast corner's worst its hold slack.

def test_known_report(work):
    found = flow.figures(work)
    assert found["drc_violations"] == 2
    assert found["antenna_nets"] == 1
    assert found["violations"] == 3
    assert found["slack_slow_ns"] == pytest.approx(0.212)
    assert found["slack_fast_ns"] == pytest.approx(0.151)
    assert found["cells"] == 9120
    assert found["area_um2"] == pytest.approx(61234.5)
    assert found["runtime_min"] == pytest.approx(9.0)


def test_worst_slack_in_the_other_order(work):
    report = work / flow.ROUTED_REPORT
    _edit(report, "setup_slow_ns 0.2120\nhold_slow_ns 0.3870", "setup_slow_ns 0.3870\nhold_slow_ns 0.2120")
    _edit(report, "setup_fast_ns 4.9930\nhold_fast_ns 0.1510", "setup_fast_ns 0.1510\nhold_fast_ns 4.9930")
    found = flow.figures(work)
    assert found["slack_slow_ns"] == pytest.approx(0.212)
    assert found["slack_fast_ns"] == pytest.approx(0.151)


def test_negative_slack_is_kept(work):
    _edit(work / flow.ROUTED_REPORT, "hold_fast_ns 0.1510", "hold_fast_ns -0.0420")
    assert flow.figures(work)["slack_fast_ns"] == pytest.approx(-0.042)


def test_empty_drc_report_counts_none(work):
    (work / flow.DRC_REPORT).write_text("")
    assert flow.figures(work)["violations"] == 1


# MISSING AND GARBLED INPUT

@pytest.mark.parametrize("name", [flow.ROUTED_REPORT, flow.RUNTIME, flow.DRC_REPORT])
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
    (flow.RUNTIME, "runtime_s 540", "runtime 540", "no line for runtime_s"),
    (flow.DRC_REPORT, "\tsrcs: net:_1300_ net:rst_n", "srcs net:_1300_", "line 5 is not part of a violation"),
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
    assert "violations = 3" in lines
    assert "slack_slow_ns = 0.2120" in lines
    assert "slack_fast_ns = 0.1510" in lines
