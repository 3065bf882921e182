import random
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hulda import predistorter
from hulda.predistorter import RegisterFileError, Registers

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "hulda_logic.sv"
CHECK_BENCH = ROOT / "tb" / "hulda_logic_check.sv"
COSIM_WRAPPER = ROOT / "tb" / "hulda_cosim.sv"

# Hand-computed case: Ac = h, Bc = h/2, so for the history (40, 20, 10, 63)
# T = 3440640, 757760, -176640, 770112 and S = 4791872 (2^-28).
KNOWN = Registers(bypass=0, g1=512, g2=256, h=(1024, 512, -256, 128), dref=100)
KNOWN_HISTORY = (40, 20, 10, 63)
KNOWN_DROOP = 1169                 # floor(4791872 / 4096)
KNOWN_NUMERATOR = 10416800         # 160 (65536 - 1600 + 1169)
KNOWN_LEVEL = 159                  # floor((10416800 + 32768) / 65536)


# REGISTERS

@pytest.mark.parametrize("fields", [
    dict(bypass=2),
    dict(bypass=-1),
    dict(g1=2048),
    dict(g1=-2049),
    dict(g2=4095),
    dict(h=(0, 0, 0)),
    dict(h=(0, 0, 0, 2048)),
    dict(h=(-2049, 0, 0, 0)),
    dict(dref=1024),
    dict(dref=-1),
    dict(g1=1.5),
])
def test_registers_reject_out_of_range(fields):
    values = dict(bypass=0, g1=0, g2=0, h=(0, 0, 0, 0), dref=0)
    values.update(fields)
    with pytest.raises(ValueError):
        Registers(**values)


def test_registers_accept_limits():
    regs = Registers(bypass=1, g1=-2048, g2=2047, h=[2047, -2048, 0, 1], dref=1023)
    assert regs.h == (2047, -2048, 0, 1)


# DROOP ESTIMATE

def test_tap_coefficients_floor():
    regs = Registers(bypass=0, g1=513, g2=-513, h=(1, -1, 1000, -1000), dref=0)
    ac, bc = predistorter.tap_coefficients(regs)
    assert ac == [1, -2, 1001, -1002]
    assert bc == [-2, 1, -1002, 1001]


def test_known_droop():
    assert predistorter.tap_coefficients(KNOWN) == ([1024, 512, -256, 128], [512, 256, -128, 64])
    assert predistorter.droop(KNOWN_HISTORY, KNOWN) == KNOWN_DROOP


def test_droop_tap_order():
    # T = 6160896, 353280, -378880, 430080, S = 6565376
    assert predistorter.droop(KNOWN_HISTORY[::-1], KNOWN) == 1602


def test_droop_negative_floors():
    negative = Registers(bypass=0, g1=512, g2=256, h=(-1024, -512, 256, -128), dref=100)
    assert predistorter.droop(KNOWN_HISTORY, negative) == -KNOWN_DROOP - 1


def test_droop_rejects_bad_history():
    with pytest.raises(ValueError):
        predistorter.droop((1, 2, 3), KNOWN)
    with pytest.raises(ValueError):
        predistorter.droop((64, 0, 0, 0), KNOWN)


# The taps peak at different codes: T0 = 4094 n (64 - n) peaks at n = 32 and
# T1 = -2048 n (64 - n) at n = 0, so the worst history is (32, 0, 0, 0).
@pytest.mark.parametrize("taps", [(2047, -1024, 0, 0), (-1024, 2047, 0, 0)])
def test_max_droop_takes_each_tap_at_its_own_worst(taps):
    regs = Registers(bypass=0, g1=1024, g2=-1024, h=taps, dref=0)
    assert predistorter.max_droop(regs) == 1023
    worst = (32, 0, 0, 0) if taps[0] > 0 else (0, 32, 0, 0)
    assert predistorter.droop(worst, regs) == 1023


def test_max_droop_bounds_random_histories():
    rng = random.Random(11)
    for _ in range(20):
        regs = _random_registers(rng)
        peak = predistorter.max_droop(regs)
        for _ in range(50):
            history = [rng.randrange(64) for _ in range(4)]
            assert predistorter.droop(history, regs) <= peak


# SCALE, ROUND AND CLAMP

def test_known_output():
    assert predistorter.scaled_numerator(40, KNOWN_DROOP, KNOWN) == KNOWN_NUMERATOR
    assert predistorter.output_code(40, KNOWN_DROOP, KNOWN) == KNOWN_LEVEL
    assert predistorter.enables(KNOWN_LEVEL) == ((1 << 39) - 1, 1, 1)


def test_rounding_half_up():
    # 4 n (65536 - 256 + d) is 127.5 quarter LSB at d = 0
    regs = Registers(bypass=0, g1=0, g2=0, h=(0, 0, 0, 0), dref=16)
    assert predistorter.output_code(32, 0, regs) == 128
    assert predistorter.output_code(32, -1, regs) == 127


def test_clamp():
    regs = Registers(bypass=0, g1=0, g2=0, h=(0, 0, 0, 0), dref=0)
    assert predistorter.output_code(63, 0, regs) == 252
    assert predistorter.output_code(63, 129, regs) == 252
    assert predistorter.output_code(63, 1000, regs) == 252
    assert predistorter.output_code(63, -130, regs) == 252
    assert predistorter.output_code(63, -131, regs) == 251
    assert predistorter.output_code(10, -70000, regs) == 0
    assert predistorter.output_code(0, 5000, regs) == 0


def test_bypass():
    regs = Registers(bypass=1, g1=512, g2=256, h=(1024, 512, -256, 128), dref=100)
    assert predistorter.output_code(40, KNOWN_DROOP, regs) == 160
    assert predistorter.output_code(40, -70000, regs) == 160
    codes = [5, 63, 0, 17, 40, 40]
    assert predistorter.run(codes, regs) == [0, 0, 20, 252, 0, 68]


@pytest.mark.parametrize("level, expected", [
    (0, (0, 0, 0)),
    (1, (0, 0, 1)),
    (6, (1, 1, 0)),
    (252, ((1 << 63) - 1, 0, 0)),
])
def test_enables(level, expected):
    assert predistorter.enables(level) == expected


def test_enables_reject_range():
    with pytest.raises(ValueError):
        predistorter.enables(253)
    with pytest.raises(ValueError):
        predistorter.enables(-1)


# CYCLE MODEL

def test_run_latency_and_known_answer():
    levels = predistorter.run([63, 10, 20, 40, 0, 0], KNOWN)
    assert levels[:2] == [0, 0]
    assert levels[5] == KNOWN_LEVEL


def test_run_history_is_zero_after_reset():
    # d = 3440640 / 4096 = 840, y = floor((160 * 64776 + 32768) / 65536)
    assert predistorter.run([40, 0, 0], KNOWN) == [0, 0, 158]


def test_run_reset_in_the_middle():
    rng = random.Random(5)
    codes = [rng.randrange(64) for _ in range(40)]
    resets = [False] * 40
    resets[20] = True
    levels = predistorter.run(codes, KNOWN, resets)
    assert predistorter.run(codes[:20], KNOWN) == levels[:20]
    assert levels[20] == 0
    assert levels[21:] == predistorter.run(codes[21:], KNOWN)
    assert levels[21:23] == [0, 0]


def test_run_rejects_mismatched_resets():
    with pytest.raises(ValueError):
        predistorter.run([1, 2, 3], KNOWN, [False, False])


# TRIM REGISTER FILE

def test_register_file_text(tmp_path):
    path = tmp_path / "trim.hex"
    regs = Registers(bypass=1, g1=-1, g2=-2048, h=(2047, -2, 0, 1), dref=1023)
    predistorter.write_register_file(path, regs)
    assert path.read_text().split() == ["1", "fff", "800", "7ff", "ffe", "000", "001", "3ff"]


def test_register_file_round_trip(tmp_path):
    rng = random.Random(3)
    path = tmp_path / "trim.hex"
    for regs in [KNOWN] + [_random_registers(rng) for _ in range(20)]:
        predistorter.write_register_file(path, regs)
        assert predistorter.read_register_file(path) == regs


def test_register_file_missing(tmp_path):
    with pytest.raises(RegisterFileError, match="cannot read"):
        predistorter.read_register_file(tmp_path / "trim.hex")


@pytest.mark.parametrize("text, message", [
    ("", "0 values"),
    ("0\n3e8\ned4\n2bc\n1f4\n12c\n096\n", "7 values"),
    ("0\n3e8\ned4\n2bc\n1f4\n12c\n096\n08c\n000\n", "9 values"),
    ("0\n3e8\nzz\n2bc\n1f4\n12c\n096\n08c\n", "not hex"),
    ("0\n0x3e8\ned4\n2bc\n1f4\n12c\n096\n08c\n", "not hex"),
    ("0\n-1\ned4\n2bc\n1f4\n12c\n096\n08c\n", "not hex"),
    ("2\n3e8\ned4\n2bc\n1f4\n12c\n096\n08c\n", "exceeds 1 bits"),
    ("0\n1000\ned4\n2bc\n1f4\n12c\n096\n08c\n", "exceeds 12 bits"),
    ("0\n3e8\ned4\n2bc\n1f4\n12c\n096\n400\n", "exceeds 10 bits"),
])
def test_register_file_rejects(tmp_path, text, message):
    path = tmp_path / "trim.hex"
    path.write_text(text)
    with pytest.raises(RegisterFileError, match=message):
        predistorter.read_register_file(path)


def test_register_file_rejects_binary(tmp_path):
    path = tmp_path / "trim.hex"
    path.write_bytes(b"\xff\xfe\x00\x01")
    with pytest.raises(RegisterFileError):
        predistorter.read_register_file(path)


# RTL AGAINST THE MODEL

def _random_registers(rng, bypass=0):
    return Registers(
        bypass=bypass,
        g1=rng.randrange(-2048, 2048),
        g2=rng.randrange(-2048, 2048),
        h=tuple(rng.randrange(-2048, 2048) for _ in range(4)),
        dref=rng.randrange(1024),
    )


def _trimmed_registers(g1, g2, h):
    bare = Registers(bypass=0, g1=g1, g2=g2, h=h, dref=0)
    dref = -(-predistorter.max_droop(bare) // 16)
    return Registers(bypass=0, g1=g1, g2=g2, h=h, dref=dref)


def _code_sequence(rng, length):
    codes = []
    while len(codes) < length:
        pattern = rng.randrange(4)
        if pattern == 0:
            codes += [rng.randrange(64) for _ in range(rng.randint(1, 20))]
        elif pattern == 1:
            codes += [rng.randrange(64)] * rng.randint(2, 8)
        elif pattern == 2:
            codes += [rng.choice((0, 63))] * rng.randint(1, 6)
        else:
            codes += [16] * 6 + [63] * 6
    return codes[:length]


def _vector_lines(regs, codes, resets):
    levels = predistorter.run(codes, regs, resets)
    pins = (regs.bypass, regs.g1 & 0xfff, regs.g2 & 0xfff, *(tap & 0xfff for tap in regs.h), regs.dref)
    lines = []
    for code, reset, level in zip(codes, resets, levels):
        cells, half, quarter = predistorter.enables(level)
        fields = (0 if reset else 1, code, *pins, cells, half, quarter)
        lines.append(" ".join(f"{value:x}" for value in fields))
    return lines


# The pins change only while rst_n is asserted, rst_n is held low for at
# least 16 edges, and the code stays 0 for the first 8 edges after release.
RESET_EDGES = 16
ZERO_EDGES = 8


def _reset_cycles(codes, resets, start, length):
    for index in range(start, start + length):
        resets[index] = True
        codes[index] = 0
    for index in range(start + length, min(start + length + ZERO_EDGES, len(codes))):
        codes[index] = 0


def _segment(rng, regs, length):
    """Cycles of one register set: reset first, then a reset in the middle."""
    codes = _code_sequence(rng, length)
    resets = [False] * length
    _reset_cycles(codes, resets, 0, RESET_EDGES)
    start = rng.randrange(length // 3, 2 * length // 3)
    _reset_cycles(codes, resets, start, RESET_EDGES + rng.randint(0, 2))
    return _vector_lines(regs, codes, resets)


# CLAMP LIMITS
# The scale 1 - dref + d is placed on both sides of the scale at which y
# first exceeds 4n and of the scale at which y first turns negative, for
# every code that some register set can reach there. The history before
# the code is 63, 63, 63 after a reset and eight zero codes.

def _unclamped_level(code, excess):
    return (4 * code * (predistorter.UNITY + excess) + 32768) >> 16


def _clamp_targets(code):
    over = next(e for e in range(-1, 70000) if _unclamped_level(code, e) > 4 * code)
    under = next(e for e in range(0, -140000, -1) if _unclamped_level(code, e) < 0)
    return (over - 1, over, under, under + 1)


def _registers_for_excess(code, excess):
    """Registers with d - 16 dref equal to excess for this code, or None."""
    h0 = np.arange(-2048, 2048, dtype=np.int64)
    for g1, g2, past in ((2047, 0, 0), (2047, 0, 1024), (2047, 0, 2047), (-2048, -2048, 2047)):
        linear = (h0 * g1) >> 9
        square = (h0 * g2) >> 9
        history = Registers(bypass=0, g1=g1, g2=g2, h=(0, past, past, past), dref=0)
        ac, bc = predistorter.tap_coefficients(history)
        past_sum = sum(64 * ac[m] * 63 + bc[m] * 63 * 63 for m in (1, 2, 3))
        droop = (64 * linear * code + square * code * code + past_sum) >> 12
        dref = droop - excess
        found = np.flatnonzero((dref % 16 == 0) & (dref >= 0) & (dref <= 16 * 1023))
        if found.size:
            index = found[0]
            return Registers(bypass=0, g1=g1, g2=g2, h=(int(h0[index]), past, past, past),
                             dref=int(dref[index]) // 16)
    return None


@pytest.fixture(scope="module")
def clamp_cases():
    cases = []
    for code in range(1, 64):
        for excess in _clamp_targets(code):
            regs = _registers_for_excess(code, excess)
            if regs is not None:
                cases.append((regs, code, excess))
    return cases


def test_clamp_cases_sit_on_the_limits(clamp_cases):
    assert len(clamp_cases) > 150
    for regs, code, excess in clamp_cases:
        d = predistorter.droop((code, 63, 63, 63), regs)
        assert d - 16 * regs.dref == excess
        level = predistorter.output_code(code, d, regs)
        unclamped = _unclamped_level(code, excess)
        assert level == min(max(unclamped, 0), 4 * code)


def _register_sets():
    rng = random.Random(2024)
    return [
        _random_registers(rng),
        _random_registers(rng),
        _random_registers(rng),
        _random_registers(rng, bypass=1),
        _trimmed_registers(920, -260, (640, 470, 310, 160)),
        _trimmed_registers(1023, 0, (2047, 1500, 900, 300)),
        Registers(bypass=0, g1=-2048, g2=-2048, h=(-2048,) * 4, dref=0),
        Registers(bypass=0, g1=2047, g2=-2048, h=(2047,) * 4, dref=1023),
        Registers(bypass=0, g1=-2048, g2=2047, h=(2047, -2048, 2047, -2048), dref=512),
        Registers(bypass=0, g1=-2048, g2=-2048, h=(2047,) * 4, dref=1023),
    ]


def _require_icarus():
    missing = [tool for tool in ("iverilog", "vvp") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not found on PATH")


def _compile(tmp_path, name, sources):
    _require_icarus()
    image = tmp_path / f"{name}.vvp"
    result = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, sources)],
        capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return image


def _run_check(tmp_path, lines):
    image = _compile(tmp_path, "hulda_logic_check", [RTL, CHECK_BENCH])
    vectors = tmp_path / "vectors.hex"
    vectors.write_text("\n".join(lines) + "\n")
    return subprocess.run(
        ["vvp", "-n", str(image), f"+vectors={vectors}"],
        capture_output=True, text=True, timeout=600, cwd=tmp_path,
    )


def _figure(output, name):
    match = re.search(rf"^{name} (\d+)$", output, re.MULTILINE)
    assert match, f"no '{name}' line in the testbench output:\n{output}"
    return int(match.group(1))


@pytest.fixture(scope="module")
def vector_lines(clamp_cases):
    rng = random.Random(7)
    lines = []
    for regs in _register_sets():
        lines += _segment(rng, regs, 560)
    for regs, code, _ in clamp_cases:
        codes = [0] * (RESET_EDGES + ZERO_EDGES) + [63, 63, 63, code, 0, 0]
        lines += _vector_lines(regs, codes, [index < RESET_EDGES for index in range(len(codes))])
    return lines


def test_rtl_matches_model(tmp_path, vector_lines):
    assert len(vector_lines) > 5000
    result = _run_check(tmp_path, vector_lines)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert _figure(output, "cycles") == len(vector_lines)
    assert _figure(output, "mismatches") == 0, output
    assert _figure(output, "unknown_outputs") == 0, output


# The tables are loaded over the first seven edges after release, so six
# zero codes are enough and five are not.
@pytest.mark.parametrize("zeros, clean", [(6, True), (5, False)])
def test_tables_ready_from_the_seventh_edge(tmp_path, zeros, clean):
    rng = random.Random(13)
    lines = []
    for regs in _register_sets()[:6]:
        codes = [0] * (RESET_EDGES + zeros) + [63, 40] + [rng.randrange(64) for _ in range(10)]
        lines += _vector_lines(regs, codes, [index < RESET_EDGES for index in range(len(codes))])
    result = _run_check(tmp_path, lines)
    output = result.stdout + result.stderr
    assert _figure(output, "unknown_outputs") == 0, output
    assert (_figure(output, "mismatches") == 0) == clean, output


def test_check_bench_reports_a_wrong_expectation(tmp_path, vector_lines):
    lines = list(vector_lines[:400])
    fields = lines[300].split()
    fields[-1] = "0" if fields[-1] == "1" else "1"
    lines[300] = " ".join(fields)
    result = _run_check(tmp_path, lines)
    output = result.stdout + result.stderr
    assert result.returncode != 0
    assert _figure(output, "mismatches") == 1
    assert "mismatch at line 301" in output


def test_check_bench_rejects_a_short_line(tmp_path, vector_lines):
    lines = list(vector_lines[:50])
    lines[10] = "1 3f 0"
    result = _run_check(tmp_path, lines)
    assert result.returncode != 0
    assert "line 11: 3 fields read" in result.stdout + result.stderr


def test_check_bench_rejects_a_missing_file(tmp_path):
    image = _compile(tmp_path, "hulda_logic_check", [RTL, CHECK_BENCH])
    result = subprocess.run(
        ["vvp", "-n", str(image), f"+vectors={tmp_path / 'none.hex'}"],
        capture_output=True, text=True, timeout=60, cwd=tmp_path,
    )
    assert result.returncode != 0
    assert "cannot open vector file" in result.stdout


# CO-SIMULATION WRAPPER
# A small driver stands in for ngspice: it clocks the wrapper, releases the
# reset after 16 edges and prints the output vector after every edge.

COSIM_DRIVER = """
`timescale 1ns/1ps
module cosim_driver;
    logic [1:0]  inputs = 2'b00;
    logic [31:0] cells_upper;
    logic [30:0] cells_lower;
    logic [1:0]  fraction;

    hulda_cosim wrapper (.inputs(inputs), .cells_upper(cells_upper),
                         .cells_lower(cells_lower), .fraction(fraction));

    initial begin
        #1;
        for (int edge_index = 0; edge_index < EDGES; edge_index++) begin
            #4 inputs[1] = 1'b1;
            #1 $display("edge %0d %h", edge_index, {cells_upper, cells_lower, fraction});
            #3 inputs[1] = 1'b0;
            if (edge_index == RESET_LAST)
                inputs[0] = 1'b1;
        end
        $finish;
    end
endmodule
"""


def _run_wrapper(tmp_path, edges=0):
    driver = tmp_path / "cosim_driver.sv"
    driver.write_text(COSIM_DRIVER.replace("RESET_LAST", str(RESET_EDGES - 1)).replace("EDGES", str(edges)))
    image = _compile(tmp_path, "hulda_cosim", [RTL, COSIM_WRAPPER, driver])
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120, cwd=tmp_path)


def _write_codes(tmp_path, codes):
    (tmp_path / "codes.hex").write_text("".join(f"{code:02x}\n" for code in codes))


def test_wrapper_plays_codes(tmp_path):
    regs = _trimmed_registers(920, -260, (640, 470, 310, 160))
    codes = [0] * ZERO_EDGES + [16] * 6 + [63] * 6 + [0, 1, 33, 62, 5]
    predistorter.write_register_file(tmp_path / "trim.hex", regs)
    _write_codes(tmp_path, codes)
    edges = RESET_EDGES + len(codes) + 6
    result = _run_wrapper(tmp_path, edges)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"hulda_cosim: {len(codes)} codes" in result.stdout

    played = codes + [codes[-1]] * (edges - RESET_EDGES - len(codes))
    levels = [0] * RESET_EDGES + predistorter.run(played, regs)
    seen = re.findall(r"^edge (\d+) ([0-9a-f]+)$", result.stdout, re.MULTILINE)
    assert len(seen) == edges
    for (index, value), level in zip(seen, levels):
        cells, half, quarter = predistorter.enables(level)
        assert int(value, 16) == cells << 2 | half << 1 | quarter, f"edge {index}"


@pytest.mark.parametrize("trim_text, codes_text, message", [
    (None, "10\n", "cannot open trim.hex"),
    ("0\n3e8\ned4\n2bc\n1f4\n12c\n096\n08c\n", None, "cannot open codes.hex"),
    ("0\n3e8\ned4\n2bc\n1f4\n12c\n096\n", "10\n", "exactly 8 values"),
    ("0\n3e8\nzz\n2bc\n1f4\n12c\n096\n08c\n", "10\n", "trim.hex line 3 is garbled"),
    ("2\n3e8\ned4\n2bc\n1f4\n12c\n096\n08c\n", "10\n", "out of range"),
    ("0\n3e8\ned4\n2bc\n1f4\n12c\n096\n08c\n", "10\n40\n", "codes.hex line 2 is garbled"),
    ("0\n3e8\ned4\n2bc\n1f4\n12c\n096\n08c\n", "10\n3f 1\n", "codes.hex line 2 is garbled"),
    ("0\n3e8\ned4\n2bc\n1f4\n12c\n096\n08c\n", "\n", "must hold 1 to 16384 codes, not 0"),
])
def test_wrapper_rejects_files(tmp_path, trim_text, codes_text, message):
    if trim_text is not None:
        (tmp_path / "trim.hex").write_text(trim_text)
    if codes_text is not None:
        (tmp_path / "codes.hex").write_text(codes_text)
    result = _run_wrapper(tmp_path)
    assert result.returncode != 0
    assert message in result.stdout
