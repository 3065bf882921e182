import random
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from hulda import predistorter
from hulda.logic import SETTLE_EDGES, random_registers, trimmed_registers
from hulda.predistorter import RegisterFileError, Registers

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "hulda_logic.sv"
COSIM_WRAPPER = ROOT / "tb" / "hulda_cosim.sv"

# Hand-computed case: A = h, B = h/2, so for the history (40, 20, 10, 63)
# T = 3440640, 757760, -176640, 770112 (2^-28), and the past taps with
# 1 - dref sum to 268435456 - 6553600 + 1351232 = 263233088.
KNOWN = Registers(bypass=0, g1=512, g2=256, h=(1024, 512, -256, 128), dref=100)
KNOWN_HISTORY = (40, 20, 10, 63)
KNOWN_DROOP = 1169                 # floor(4791872 / 4096)
KNOWN_SCALE = 16066                # floor(263233088 / 2^14)
KNOWN_SUM = 166666240              # 256 40 16066 + 1024 1600 + 512 1000
KNOWN_LEVEL = 159                  # floor((166666240 + 2^19) / 2^20)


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
        regs = random_registers(rng)
        peak = predistorter.max_droop(regs)
        for _ in range(50):
            history = [rng.randrange(64) for _ in range(4)]
            assert predistorter.droop(history, regs) <= peak


# SCALE, ROUND AND CLAMP

def test_known_output():
    past = sum(predistorter.tap_term(h, h // 2, n) for h, n in zip(KNOWN.h[1:], KNOWN_HISTORY[1:]))
    scale = predistorter.scale(predistorter.reference(KNOWN.dref) + past)
    assert scale == KNOWN_SCALE
    assert predistorter.level_sum(40, scale, 1024, 512) == KNOWN_SUM
    assert predistorter.output_code(40, scale, 1024, 512) == KNOWN_LEVEL
    assert predistorter.enables(KNOWN_LEVEL) == ((1 << 39) - 1, 1, 1)


def test_cube_table_floors():
    assert [predistorter.cube_entry(n) for n in (0, 3, 4, 5, 63)] == [0, 0, 1, 1, 3906]


def test_rounding_half_up():
    # 256 n S at n = 1 and S = 2^13 + 2^11 is 2.5 quarter LSB
    assert predistorter.output_code(1, 10240, 0, 0) == 3
    assert predistorter.output_code(1, 10239, 0, 0) == 2


def test_clamp():
    unity = 1 << 14
    assert predistorter.output_code(63, unity, 0, 0) == 252
    assert predistorter.output_code(63, unity + 8, 0, 0) == 252
    assert predistorter.output_code(63, unity - 1, 0, 0) == 252
    assert predistorter.output_code(63, unity - 33, 0, 0) == 251
    assert predistorter.output_code(63, 2 * unity - 1, 0, 0) == 252
    assert predistorter.output_code(10, 0, -8188, -8188) == 0
    assert predistorter.output_code(10, 100, -8188, 0) == 0
    assert predistorter.output_code(0, 2 * unity - 1, 8192, 8192) == 0


def test_scale_range_is_checked():
    with pytest.raises(ValueError):
        predistorter.scale(-1)
    with pytest.raises(ValueError):
        predistorter.scale(1 << 29)


# The full-range pins keep 1 - dref + the past taps inside the 29 bits of
# the logic and the level sum inside its 30 bits.
def test_full_range_pins_stay_in_range():
    low = Registers(bypass=0, g1=2047, g2=2047, h=(-2048,) * 4, dref=1023)
    high = Registers(bypass=0, g1=-2048, g2=-2048, h=(-2048,) * 4, dref=0)
    for regs in (low, high):
        for code in range(64):
            predistorter.run([code] * 12, regs)


def test_bypass():
    regs = Registers(bypass=1, g1=512, g2=256, h=(1024, 512, -256, 128), dref=100)
    assert predistorter.output_code(40, 0, -8188, -8188, bypass=1) == 160
    codes = [1, 2, 5, 63, 0, 17, 40, 40]
    assert predistorter.run(codes, regs) == [0, 0, 0, 0, 20, 252, 0, 68]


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

# Zero codes after release, while the refresh loads every coefficient.
SETTLED = [0] * 8


def test_synchroniser_drops_two_codes():
    regs = Registers(bypass=1, g1=0, g2=0, h=(0, 0, 0, 0), dref=0)
    assert predistorter.run([9, 9, 3, 4, 5, 6], regs) == [0, 0, 0, 0, 12, 16]


def test_coefficients_read_zero_until_refreshed():
    # Tap 3 is written at edge 6. It first enters the chain at edge 7, with
    # the code that edge 9 samples, whose level leaves at edge 11.
    regs = Registers(bypass=0, g1=2047, g2=2047, h=(0, 0, 0, -2048), dref=0)
    levels = predistorter.run([40] * 14, regs)
    assert levels[:4] == [0] * 4
    assert levels[4:11] == [160] * 7
    assert levels[11] < 160


def test_run_known_answer():
    codes = SETTLED + [63, 10, 20, 40, 0, 0]
    levels = predistorter.run(codes, KNOWN)
    assert levels[-1] == KNOWN_LEVEL


def test_run_reset_in_the_middle():
    rng = random.Random(5)
    codes = [rng.randrange(64) for _ in range(40)]
    resets = [False] * 40
    resets[20] = True
    levels = predistorter.run(codes, KNOWN, resets)
    assert predistorter.run(codes[:20], KNOWN) == levels[:20]
    assert levels[20] == 0
    assert levels[21:] == predistorter.run(codes[21:], KNOWN)
    assert levels[21:25] == [0, 0, 0, 0]


def test_pin_change_reaches_every_tap():
    """A change of the pins reaches the outputs of every tap within ten edges."""
    rng = random.Random(9)
    first = random_registers(rng)
    second = random_registers(rng)
    codes = [rng.randrange(64) for _ in range(60)]
    for change in range(30, 34):
        pins = [first] * change + [second] * (60 - change)
        mixed = predistorter.run(codes, pins)
        steady = predistorter.run(codes, second)
        late = [row for row in range(60) if mixed[row] != steady[row]]
        assert max(late, default=change) <= change + predistorter.PIN_EDGES - 1


def test_run_rejects_mismatched_lists():
    with pytest.raises(ValueError):
        predistorter.run([1, 2, 3], KNOWN, [False, False])
    with pytest.raises(ValueError):
        predistorter.run([1, 2, 3], [KNOWN, KNOWN])


# TRIM REGISTER FILE

def test_register_file_text(tmp_path):
    path = tmp_path / "trim.hex"
    regs = Registers(bypass=1, g1=-1, g2=-2048, h=(2047, -2, 0, 1), dref=1023)
    predistorter.write_register_file(path, regs)
    assert path.read_text().split() == ["1", "fff", "800", "7ff", "ffe", "000", "001", "3ff"]


def test_register_file_round_trip(tmp_path):
    rng = random.Random(3)
    path = tmp_path / "trim.hex"
    for regs in [KNOWN] + [random_registers(rng) for _ in range(20)]:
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


# ICARUS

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


# CO-SIMULATION WRAPPER
# A small driver stands in for ngspice: it clocks the wrapper, releases the
# reset after two edges and prints the output vector after every edge.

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
            if (edge_index == 1)
                inputs[0] = 1'b1;
        end
        $finish;
    end
endmodule
"""


def _run_wrapper(tmp_path, edges=0):
    driver = tmp_path / "cosim_driver.sv"
    driver.write_text(COSIM_DRIVER.replace("EDGES", str(edges)))
    image = _compile(tmp_path, "hulda_cosim", [RTL, COSIM_WRAPPER, driver])
    return subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120, cwd=tmp_path)


def _write_codes(tmp_path, codes):
    (tmp_path / "codes.hex").write_text("".join(f"{code:02x}\n" for code in codes))


def test_wrapper_plays_codes(tmp_path):
    regs = trimmed_registers(920, -260, (640, 470, 310, 160))
    codes = [0] * SETTLE_EDGES + [16] * 6 + [63] * 6 + [0, 1, 33, 62, 5]
    predistorter.write_register_file(tmp_path / "trim.hex", regs)
    _write_codes(tmp_path, codes)
    edges = 2 + len(codes) + 6
    result = _run_wrapper(tmp_path, edges)
    assert result.returncode == 0, result.stdout + result.stderr
    assert f"hulda_cosim: {len(codes)} codes" in result.stdout

    played = codes + [codes[-1]] * (edges - 2 - len(codes))
    levels = [0, 0] + predistorter.run(played, regs)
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
