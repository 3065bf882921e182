import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import lump_extraction  # noqa: E402

NETLIST = """* cell
.subckt cell a b out vdd vss
X0 out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 a b 0.05f
C1 a out 30e-18
C2 a vss 0.02f
C3 out b 2.5e-15
C4 b vdd 0.06f
.ends cell
"""


def capacitors(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0][0] in "cC":
            found[(words[1], words[2])] = found.get((words[1], words[2]), 0) + lump_extraction.farads(words[3])
    return found


def node_totals(found):
    totals = {}
    for (first, second), value in found.items():
        for node in (first, second):
            totals[node] = totals.get(node, 0) + value
    return totals


def test_small_couplings_move_to_ground():
    result, moved, added, total = lump_extraction.lump(NETLIST.splitlines(keepends=True))
    found = capacitors(result)
    assert moved == 3 and added == 4
    assert total == pytest.approx(2.66e-15)
    assert found[("out", "b")] == pytest.approx(2.5e-15)
    assert found[("a", "vss")] == pytest.approx(0.10e-15)
    assert found[("vdd", "vss")] == pytest.approx(0.06e-15)
    assert ("a", "b") not in found and ("b", "vdd") not in found


def test_every_signal_node_keeps_its_total():
    before = node_totals(capacitors(NETLIST.splitlines()))
    result, _, _, _ = lump_extraction.lump(NETLIST.splitlines(keepends=True))
    after = node_totals(capacitors(result))
    for node in ("a", "b", "out"):
        assert after[node] == pytest.approx(before[node])
    assert result[-1].startswith(".ends")


@pytest.mark.parametrize("text, unit", [("0.1f", 1e-16), ("2.5e-15", 2.5e-15), ("3a", 3e-18), ("1p", 1e-12)])
def test_units(text, unit):
    assert lump_extraction.farads(text) == pytest.approx(unit)


@pytest.mark.parametrize("change", ["garbled value", "short line", "no ends", "two subcircuits", "no subcircuit"])
def test_refuses_bad_netlist(change):
    text = NETLIST
    if change == "garbled value":
        text = text.replace("0.05f", "0.05x")
    elif change == "short line":
        text = text.replace("C0 a b 0.05f", "C0 a 0.05f")
    elif change == "no ends":
        text = text.replace(".ends cell", "")
    elif change == "two subcircuits":
        text = text + ".subckt other x\n.ends other\n"
    elif change == "no subcircuit":
        text = text.replace(".subckt cell a b out vdd vss", "")
    with pytest.raises(lump_extraction.ExtractionError):
        lump_extraction.lump(text.splitlines(keepends=True))


def test_missing_file_fails(tmp_path):
    assert lump_extraction.main([str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")]) == 2
