import random
import shutil
from pathlib import Path

import pytest

from hulda import logic, predistorter
from hulda.logic import BenchError
from hulda.predistorter import Registers

CASES = Path(__file__).resolve().parent / "cases"

# Code 40 after a cleared history gives
# y = floor((256 40 15984 + 1024 1600 + 512 1000 + 2^19) / 2^20) = 158
# (hand calculation), which is 39 cells and the half cell.
KNOWN = Registers(bypass=0, g1=512, g2=256, h=(1024, 512, -256, 128), dref=100)
KNOWN_PINS = "0 200 100 400 200 f00 80 64"


def _known_lines():
    writer = logic.SegmentWriter("known", random.Random(1), KNOWN)
    writer.reset()
    writer.play([0] * logic.SETTLE_EDGES + [40, 0, 0])
    return logic.vector_lines([writer.segment()])


def _require_icarus():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not found on PATH")


# VECTOR FILE

def test_vector_writer_known_answer():
    lines, origins = _known_lines()
    reset, settle = logic.RESET_EDGES, logic.SETTLE_EDGES
    assert len(lines) == reset + settle + 3
    for line in lines[:reset]:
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
    assert origins[reset + 1] == ("known", reset + 1, None)
    assert origins[reset + 4][2] == 0


def test_full_vectors_cover_the_integration_order():
    found = logic.segments()
    lines, origins = logic.vector_lines(found)
    assert len(lines) > 10000
    labels = {part.label for part in found}
    assert {"random bypass", "limits bypass", "bypass toggled", "pins changing"} <= labels
    assert {f"retrim at edge {edge}" for edge in logic.RETRIM_EDGES} <= labels
    assert {"trim written at edge 1", "trim written at edge 10"} <= labels
    assert sum(label.startswith("limit code") for label in labels) > 100
    late = next(part for part in found if part.label == "trim written at edge 10")
    release = late.resets.index(False)
    assert late.pins[release] == logic.ZERO_PINS and late.pins[-1] == logic.TRIMMED
    assert late.codes[release:release + 10] != [0] * 10


def test_retrims_fall_on_every_pointer_phase():
    phases = {(edge - predistorter.SYNCHRONISER_STAGES) % predistorter.TAPS for edge in logic.RETRIM_EDGES}
    assert phases == set(range(predistorter.TAPS))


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


# LIMITS

def test_limit_cases_sit_on_both_sides_of_the_clamps():
    cases = logic.limit_cases()
    levels = {(code, level) for _, code, level in cases}
    assert (4, 17) in levels and (63, 253) in levels and (1, 4) in levels
    assert any(level == -1 for _, level in levels) and any(level == 0 for _, level in levels)
    for regs, code, level in cases[::7]:
        assert logic.settled_unclamped(code, regs) == level
        played = predistorter.run([0] * logic.SETTLE_EDGES + [code] * 6, regs)
        assert played[-1] == min(max(level, 0), 4 * code)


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
        logic.simulate(tmp_path, image, [f"+trim={tmp_path / 'none.hex'}", "+reset_edges=16", "+trim_edge=0",
                                         "+unknown_edges=4", "+run_edges=8", "+seed=1"])


# A pointer that stops after one sweep loads the coefficients once, as a
# logic that forms its products only after reset would, and misses a trim
# written after release.
def test_late_trim_needs_the_free_running_refresh(tmp_path):
    _require_icarus()
    once = tmp_path / "hulda_logic_once.sv"
    text = logic.RTL_SOURCES[0].read_text()
    sweep = "            pointer <= pointer + 2'd1;"
    assert text.count(sweep) == 1
    once.write_text(text.replace("logic [1:0]  pointer;", "logic [1:0]  pointer;\n    logic        swept;")
                    .replace(sweep, "            if (!swept)\n                pointer <= pointer + 2'd1;")
                    .replace("    always_ff @(posedge clk_code) begin\n        operand_tap <= pointer;",
                             "    always_ff @(posedge clk_code or negedge reset_n)\n"
                             "        if (!reset_n) swept <= 1'b0; else if (pointer == 2'd3) swept <= 1'b1;\n\n"
                             "    always_ff @(posedge clk_code) begin\n        operand_tap <= pointer;"))
    rng = random.Random(2)
    parts = [logic.late_trim_segment("late", logic.TRIMMED, rng, 10)]
    lines, origins = logic.vector_lines(parts)
    free, _ = logic.run_check(tmp_path, lines, origins)
    stopped, _ = logic.run_check(tmp_path, lines, origins, [once])
    assert free["mismatches"] == 0
    assert stopped["mismatches"] > 100 and stopped["unknown_outputs"] == 0


# Without the synchroniser the logic takes the two codes after each release
# that the model drops.
def test_check_bench_finds_a_missing_synchroniser(tmp_path):
    _require_icarus()
    early = tmp_path / "hulda_logic_early.sv"
    text = logic.RTL_SOURCES[0].read_text()
    release = "    assign reset_n = release_sync[1];"
    assert text.count(release) == 1
    early.write_text(text.replace(release, "    assign reset_n = rst_n;"))
    parts = [logic.stream_segment("stream", logic.TRIMMED, random.Random(4))]
    lines, origins = logic.vector_lines(parts)
    synchronised, _ = logic.run_check(tmp_path, lines, origins)
    unsynchronised, listed = logic.run_check(tmp_path, lines, origins, [early])
    assert synchronised["mismatches"] == 0
    assert unsynchronised["mismatches"] > 0
    assert ", row 18, " in listed[0] or ", row 19, " in listed[0]
