import random
import shutil
from pathlib import Path

import pytest

from hulda import logic, predistorter
from hulda.logic import BenchError
from hulda.predistorter import Registers

CASES = Path(__file__).resolve().parent / "cases"

# run([40, 0, 0]) from a cleared history gives y = 158 (hand-computed in the
# model tests), which is 39 cells and the half cell.
KNOWN = Registers(bypass=0, g1=512, g2=256, h=(1024, 512, -256, 128), dref=100)
KNOWN_PINS = "0 200 100 400 200 f00 80 64"


def _known_lines():
    part = logic.segment("known", KNOWN, [[40, 0, 0]], random.Random(1))
    return logic.vector_lines([part])


def _require_icarus():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not found on PATH")


# VECTOR FILE

def test_vector_writer_known_answer():
    lines, origins = _known_lines()
    reset, settle = logic.RESET_EDGES, logic.SETTLE_EDGES
    assert len(lines) == reset + settle + 3
    assert lines[0].split()[2:] == ["0"] * 11
    for line in lines[1:reset]:
        assert line.split()[0] == "0"
        assert " ".join(line.split()[2:]) == f"{KNOWN_PINS} 0 0 0"
    for line in lines[reset:reset + settle]:
        assert line == f"1 0 {KNOWN_PINS} 0 0 0"
    assert lines[-3:] == [
        f"1 28 {KNOWN_PINS} 0 0 0",
        f"1 0 {KNOWN_PINS} 0 0 0",
        f"1 0 {KNOWN_PINS} 7fffffffff 1 0",
    ]
    assert origins[-1] == ("known", reset + settle + 2, 40)
    assert origins[1] == ("known", 1, None)


def test_full_vectors_keep_the_contract():
    lines, origins = logic.vector_lines(logic.segments())
    assert len(lines) > 10000
    assert logic.contract_errors(lines) == []
    labels = {label for label, _, _ in origins}
    assert "random bypass" in labels and "limits bypass" in labels
    assert sum(label.startswith("clamp") for label in labels) > 150


def test_vectors_are_seeded():
    first, _ = logic.vector_lines(logic.segments(seed=3)[:5])
    again, _ = logic.vector_lines(logic.segments(seed=3)[:5])
    other, _ = logic.vector_lines(logic.segments(seed=4)[:5])
    assert first == again
    assert first != other


def _with_field(line, index, value):
    fields = line.split()
    fields[index] = value
    return " ".join(fields)


def test_contract_catches_each_rule():
    lines, _ = _known_lines()
    reset = logic.RESET_EDGES
    assert logic.contract_errors(lines) == []

    # Pins change with rst_n high, and on the first edge of a reset.
    changed = list(lines)
    changed[-1] = _with_field(changed[-1], 3, "201")
    assert logic.contract_errors(changed) == [f"line {len(lines)}: the register pins change with rst_n high"]
    following = lines + [_with_field(lines[1], 3, "201")]
    assert logic.contract_errors(following) == [f"line {len(lines) + 1}: the register pins change with rst_n high"]

    # A reset one edge short.
    short = lines[:reset - 1] + lines[reset:]
    assert logic.contract_errors(short) == [f"line {reset}: rst_n rises after {reset - 1} edges low"]

    # A code on the last settling edge, and one edge later.
    last = reset + logic.SETTLE_EDGES - 1
    early = list(lines)
    early[last] = _with_field(early[last], 1, "1")
    assert logic.contract_errors(early) == [f"line {last + 1}: code 1 at edge {logic.SETTLE_EDGES} after release"]
    late = list(lines)
    late[last + 1] = _with_field(late[last + 1], 1, "1")
    assert logic.contract_errors(late) == []


# CLAMP LIMITS

def test_clamp_cases_sit_on_the_limits():
    cases = logic.clamp_cases()
    assert len(cases) > 150
    for regs, code, excess in cases:
        d = predistorter.droop((code, 63, 63, 63), regs)
        assert d - 16 * regs.dref == excess
        level = predistorter.output_code(code, d, regs)
        unclamped = logic.unclamped_level(code, excess)
        assert level == min(max(unclamped, 0), 4 * code)
    kinds = {(code, excess > 0) for _, code, excess in cases}
    assert (1, True) in kinds and (63, False) in kinds


# COUNT READER

def test_check_counts_known_log():
    output = (CASES / "logic_check.log").read_text()
    assert logic.check_counts(output, 6) == {"cycles": 6, "mismatches": 3, "unknown_outputs": 1}
    origins = [("set", row, row + 10) for row in range(6)]
    assert logic.listed_mismatches(output, origins) == [
        "line 3, set, row 2, code 12, after the edge: got y 1, expected y 0",
        "line 5, set, row 4, code 14, before the edge in reset: unknown output " + "0" * 64 + "x",
        "line 6, set, row 5, code 15, after the edge: got y 21, expected y 20",
    ]


def test_check_counts_reject_a_short_run():
    output = (CASES / "logic_check.log").read_text()
    with pytest.raises(BenchError, match="ran 6 cycles of 7"):
        logic.check_counts(output, 7)


@pytest.mark.parametrize("case, message", [
    ("logic_check_no_count.log", "no mismatches count"),
    ("logic_check_garbled.log", "garbled count line 'mismatches = 0'"),
    ("logic_reset.log", "no cycles or mismatches count"),
])
def test_check_counts_reject_logs(case, message):
    with pytest.raises(BenchError, match=message):
        logic.check_counts((CASES / case).read_text(), 6)


def test_count_printed_twice():
    with pytest.raises(BenchError, match="printed twice"):
        logic.read_counts("cycles 4\ncycles 4\n", ("cycles",))


def test_reset_counts_known_log():
    output = (CASES / "logic_reset.log").read_text()
    assert logic.expected_reset_checks() == 121
    assert logic.reset_counts(output) == {"reset_checks": 121, "unknown_outputs": 1}


def test_reset_counts_reject_no_checks():
    with pytest.raises(BenchError, match="made 0 checks, not 121"):
        logic.reset_counts((CASES / "logic_reset_no_checks.log").read_text())
    with pytest.raises(BenchError, match="no reset_checks count"):
        logic.reset_counts((CASES / "logic_check.log").read_text())


# ICARUS

def test_check_bench_reports_a_wrong_expectation(tmp_path):
    _require_icarus()
    lines, origins = logic.vector_lines(logic.segments()[:3])
    wrong = 300
    assert lines[wrong].startswith("1 ")
    lines[wrong] = _with_field(lines[wrong], -1, "0" if lines[wrong].endswith(" 1") else "1")
    counts, listed = logic.run_check(tmp_path, lines, origins)
    assert counts == {"cycles": len(lines), "mismatches": 1, "unknown_outputs": 0}
    assert len(listed) == 1 and listed[0].startswith(f"line {wrong + 1}, random 0, row {wrong}, ")


def test_check_bench_rejects_bad_vectors(tmp_path):
    _require_icarus()
    lines, origins = _known_lines()
    short = list(lines)
    short[10] = "0 3f 0"
    with pytest.raises(BenchError, match="line 11: 3 fields read"):
        logic.run_check(tmp_path, short, origins)
    long = list(lines)
    long[10] += " 0"
    with pytest.raises(BenchError, match="line 11: 14 fields read"):
        logic.run_check(tmp_path, long, origins)
    garbled = list(lines)
    garbled[10] = _with_field(garbled[10], 1, "zz")
    with pytest.raises(BenchError, match="line 11 holds a value that is not hex"):
        logic.run_check(tmp_path, garbled, origins)
    image = logic.compile_bench(tmp_path, "check", logic.CHECK_BENCH)
    with pytest.raises(BenchError, match="cannot open vector file"):
        logic.simulate(tmp_path, image, [f"+vectors={tmp_path / 'none.hex'}"])


def test_compile_failure(tmp_path):
    _require_icarus()
    with pytest.raises(BenchError, match="iverilog failed"):
        logic.compile_bench(tmp_path, "check", logic.CHECK_BENCH, [tmp_path / "none.sv"])


def test_reset_test_counts_an_unreset_register(tmp_path):
    # The stand-in's quarter enable samples the code, which is unknown for
    # the first edges in reset, and it is unknown at the first check.
    _require_icarus()
    counts, listed = logic.run_reset(tmp_path, KNOWN, 1, [CASES / "hulda_logic_unreset.sv"])
    assert counts == {"reset_checks": 121, "unknown_outputs": 1 + logic.UNKNOWN_EDGES}
    assert listed[0].startswith("unknown output after rst_n fell")
    assert listed[-1].startswith(f"unknown output after edge {logic.UNKNOWN_EDGES} in reset")


def test_reset_test_rejects_a_missing_trim_file(tmp_path):
    _require_icarus()
    image = logic.compile_bench(tmp_path, "reset", logic.RESET_BENCH)
    with pytest.raises(BenchError, match="did not load"):
        logic.simulate(tmp_path, image, [f"+trim={tmp_path / 'none.hex'}", "+reset_edges=16", "+settle_edges=8",
                                         "+unknown_edges=4", "+run_edges=8", "+seed=1"])


# The tables are loaded over the first seven edges after release, so six
# zero codes are enough and five are not.
@pytest.mark.parametrize("zeros, clean", [(6, True), (5, False)])
def test_tables_ready_from_the_seventh_edge(tmp_path, monkeypatch, zeros, clean):
    _require_icarus()
    monkeypatch.setattr(logic, "SETTLE_EDGES", zeros)
    rng = random.Random(13)
    parts = [logic.segment(label, regs, [[63, 40] + [rng.randrange(64) for _ in range(10)]], rng)
             for label, regs in logic.register_sets(random.Random(7))[:6]]
    lines, origins = logic.vector_lines(parts)
    counts, _ = logic.run_check(tmp_path, lines, origins)
    assert counts["unknown_outputs"] == 0
    assert (counts["mismatches"] == 0) == clean


# Tables that load a cycle early take their entries from registers that only
# hold values when clk_code ran during the reset.
def test_reset_without_edges_finds_an_early_load(tmp_path):
    _require_icarus()
    early = tmp_path / "hulda_logic_early.sv"
    text = logic.RTL_SOURCES[0].read_text()
    assert "load_step == 3'(m + 3)" in text
    early.write_text(text.replace("load_step == 3'(m + 3)", "load_step == 3'(m + 2)"))
    regs = logic.reset_sets()[0][1]
    with_edges, _ = logic.run_reset(tmp_path, regs, 1, [early])
    without_edges, _ = logic.run_reset(tmp_path, regs, 1, [early], reset_edges=0)
    assert with_edges["unknown_outputs"] == 0
    assert without_edges["unknown_outputs"] > 0
