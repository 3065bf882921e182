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


FINGERS = """.subckt cell in out vdd vss
X0 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2.3 l=0.15
X1 out in vdd vdd sky130_fd_pr__pfet_01v8 ad=0.6 pd=5.2 as=0.3 ps=2.6 w=2.3 l=0.15
X2 vdd in out vdd sky130_fd_pr__pfet_01v8 ad=0.3 pd=2.6 as=0.6 ps=5.2 w=2.3 l=0.15
X3 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.9 l=0.15
X4 vss out in vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.9 l=0.15
X5 vss in out vss sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.1 ps=1.2 w=0.45 l=0.15
C0 out vss 1f
.ends cell
"""


def transistors(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_fingers_merge_into_one_instance():
    result, fingers, instances = lump_extraction.merge_fingers(FINGERS.splitlines(keepends=True))
    assert (fingers, instances) == (6, 4)
    merged = transistors(result)[0]
    values = dict(word.split("=") for word in merged[6:])
    assert merged[1:6] == ["vdd", "in", "out", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert float(values["ad"]) == pytest.approx(0.4) and float(values["as"]) == pytest.approx(0.4)
    assert float(values["pd"]) == pytest.approx(3.4667, abs=1e-4)
    assert (values["w"], values["m"], values["mult"]) == ("2.3", "3", "3")


def test_other_gate_or_width_stays_apart():
    result, _, _ = lump_extraction.merge_fingers(FINGERS.splitlines(keepends=True))
    nfets = [words for words in transistors(result) if "nfet" in words[5]]
    assert len(nfets) == 3
    assert not any(word.startswith("m=") for words in nfets for word in words)
    assert result[-2].startswith("C0") and result[-1].startswith(".ends")


@pytest.mark.parametrize("change", ["ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2.3", "ad=0.3 pd=2.6 as=0.3 ps=2.6 w=x"])
def test_fingers_refuse_garbled_transistor(change):
    text = FINGERS.replace("ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2.3", change.replace(" w=2.3", ""), 1)
    if "w=x" in change:
        text = FINGERS.replace("ad=0.3 pd=2.6 as=0.3 ps=2.6 w=2.3", "ad=0.3 pd=2.6 as=x ps=2.6 w=2.3", 1)
    with pytest.raises(lump_extraction.ExtractionError):
        lump_extraction.merge_fingers(text.splitlines(keepends=True))
