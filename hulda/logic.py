import os
import random
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hulda import predistorter
from hulda.predistorter import Registers

ROOT = Path(__file__).resolve().parent.parent
RTL_SOURCES = (ROOT / "rtl" / "hulda_logic.sv",)
CHECK_BENCH = ROOT / "tb" / "hulda_logic_check.sv"
RESET_BENCH = ROOT / "tb" / "hulda_logic_reset.sv"

# STIMULUS CONTRACT
# The register pins change only while rst_n is low, and the code stays 0 for
# SETTLE_EDGES edges after release, while the RTL forms the pin products.
# The reset is asynchronous, and the bench holds it for RESET_EDGES
# edges of a running clk_code. In bypass the outputs do not depend on the
# products, so a bypass run (the top bench's stiff reference) may play codes
# from the first edge.
RESET_EDGES = 16
SETTLE_EDGES = 8

# VECTORS
SEED = 7
STREAM_CODES = 260
STREAM_RESETS = 2                # resets in the middle of each random stream
PIN_FIELDS = 8                   # bypass g1 g2 h0 h1 h2 h3 dref, after rst_n and code

# RESET TEST
UNKNOWN_EDGES = 4                # edges in reset before the pins and code are driven
RUN_EDGES = 96
RESET_SEEDS = (11, 12, 13)

COMPILE_SECONDS = 120
RUN_SECONDS = 300
LISTED = 20                      # contract errors printed


class BenchError(RuntimeError):
    pass


@dataclass
class Segment:
    label: str
    regs: Registers
    codes: list
    resets: list


# REGISTER SETS

def random_registers(rng, bypass=0):
    return Registers(
        bypass=bypass,
        g1=rng.randrange(-2048, 2048),
        g2=rng.randrange(-2048, 2048),
        h=tuple(rng.randrange(-2048, 2048) for _ in range(predistorter.TAPS)),
        dref=rng.randrange(1024),
    )


def trimmed_registers(g1, g2, h):
    bare = Registers(bypass=0, g1=g1, g2=g2, h=h, dref=0)
    dref = -(-predistorter.max_droop(bare) // 16)
    return Registers(bypass=0, g1=g1, g2=g2, h=h, dref=dref)


def register_sets(rng):
    sets = [(f"random {index}", random_registers(rng)) for index in range(6)]
    sets += [
        ("random bypass", random_registers(rng, bypass=1)),
        ("trimmed", trimmed_registers(920, -260, (640, 470, 310, 160))),
        ("trimmed strong", trimmed_registers(1023, 0, (2047, 1500, 900, 300))),
        ("zero pins", Registers(bypass=0, g1=0, g2=0, h=(0, 0, 0, 0), dref=0)),
        ("alternating taps", Registers(bypass=0, g1=-2048, g2=2047, h=(2047, -2048, 2047, -2048), dref=512)),
        ("alternating taps reversed", Registers(bypass=0, g1=2047, g2=-2048, h=(-2048, 2047, -2048, 2047), dref=1)),
        ("limits bypass", Registers(bypass=1, g1=-2048, g2=-2048, h=(2047,) * 4, dref=1023)),
    ]
    for g1 in (-2048, 2047):
        for g2 in (-2048, 2047):
            for tap in (-2048, 2047):
                for dref in (0, 1023):
                    sets.append((f"limits g1 {g1} g2 {g2} h {tap} dref {dref}",
                                 Registers(bypass=0, g1=g1, g2=g2, h=(tap,) * 4, dref=dref)))
    return sets


# CODE STREAMS

def code_stream(rng, length):
    codes = list(range(64)) + list(range(63, -1, -1))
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


def segment(label, regs, parts, rng):
    """Each part of the codes follows its own reset, the first one included."""
    codes, resets = [], []
    for part in parts:
        codes += [rng.randrange(64) for _ in range(RESET_EDGES)] + [0] * SETTLE_EDGES + list(part)
        resets += [True] * RESET_EDGES + [False] * (SETTLE_EDGES + len(part))
    return Segment(label, regs, codes, resets)


def stream_segment(label, regs, rng):
    codes = code_stream(rng, STREAM_CODES)
    cuts = sorted(rng.sample(range(STREAM_CODES // 4, STREAM_CODES), STREAM_RESETS))
    parts = [codes[start:end] for start, end in zip([0] + cuts, cuts + [STREAM_CODES])]
    return segment(label, regs, parts, rng)


# CLAMP LIMITS
# The scale 1 - dref + d is placed on both sides of the scale at which y
# first exceeds 4n and of the scale at which y first turns negative, for
# every code that some register set can reach there. The history before
# the code is 63, 63, 63.

def unclamped_level(code, excess):
    return (4 * code * (predistorter.UNITY + excess) + 32768) >> 16


def clamp_targets(code):
    over = next(e for e in range(-1, 70000) if unclamped_level(code, e) > 4 * code)
    under = next(e for e in range(0, -140000, -1) if unclamped_level(code, e) < 0)
    return (over - 1, over, under, under + 1)


def registers_for_excess(code, excess):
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


def clamp_cases():
    cases = []
    for code in range(1, 64):
        for excess in clamp_targets(code):
            regs = registers_for_excess(code, excess)
            if regs is not None:
                cases.append((regs, code, excess))
    return cases


# VECTOR FILE

def segments(seed=SEED):
    rng = random.Random(seed)
    found = [stream_segment(label, regs, rng) for label, regs in register_sets(rng)]
    for regs, code, excess in clamp_cases():
        found.append(segment(f"clamp code {code} excess {excess}", regs, [[63, 63, 63, code, 0, 0]], rng))
    return found


def pin_values(regs):
    return (regs.bypass, regs.g1 & 0xfff, regs.g2 & 0xfff, *(tap & 0xfff for tap in regs.h), regs.dref)


def vector_lines(found):
    """Lines for the check bench, and the segment, row and code behind each output.

    The first row of a segment is in reset and keeps the pins of the one
    before, so that the pins change with rst_n already low.
    """
    lines, origins = [], []
    previous = (0,) * PIN_FIELDS
    for part in found:
        if not part.resets[0]:
            raise BenchError(f"segment '{part.label}' does not start in reset")
        levels = predistorter.run(part.codes, part.regs, part.resets)
        pins = pin_values(part.regs)
        for row, (code, reset, level) in enumerate(zip(part.codes, part.resets, levels)):
            cells, half, quarter = predistorter.enables(level)
            fields = (0 if reset else 1, code, *(previous if row == 0 else pins), cells, half, quarter)
            lines.append(" ".join(f"{value:x}" for value in fields))
            source = row - predistorter.LATENCY
            in_reset = source < 0 or any(part.resets[source:row + 1])
            origins.append((part.label, row, None if in_reset else part.codes[source]))
        previous = pins
    return lines, origins


def contract_errors(lines):
    # The testbench starts in reset with every pin at 0.
    errors = []
    previous_reset, previous_pins = True, (0,) * PIN_FIELDS
    low_edges, high_edges = 0, None
    for number, line in enumerate(lines, start=1):
        fields = [int(field, 16) for field in line.split()]
        reset, code, pins = fields[0] == 0, fields[1], tuple(fields[2:2 + PIN_FIELDS])
        if pins != previous_pins and not (reset and previous_reset):
            errors.append(f"line {number}: the register pins change with rst_n high")
        if reset:
            low_edges += 1
            high_edges = None
        else:
            if high_edges is None:
                if low_edges < RESET_EDGES:
                    errors.append(f"line {number}: rst_n rises after {low_edges} edges low")
                high_edges = 0
            high_edges += 1
            low_edges = 0
            if high_edges <= SETTLE_EDGES and code != 0:
                errors.append(f"line {number}: code {code} at edge {high_edges} after release")
        previous_reset, previous_pins = reset, pins
    return errors


# ICARUS

def _run(command, seconds, folder):
    try:
        result = subprocess.run([str(part) for part in command], capture_output=True, text=True,
                                timeout=seconds, cwd=folder)
    except FileNotFoundError:
        raise BenchError(f"{command[0]} not found on PATH") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {seconds} s") from None
    return result, result.stdout + result.stderr


def compile_bench(folder, name, bench, sources=RTL_SOURCES):
    image = Path(folder) / f"{name}.vvp"
    top = Path(bench).stem
    result, output = _run(["iverilog", "-g2012", "-s", top, "-o", image, *sources, bench], COMPILE_SECONDS, folder)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed on {top}:\n{output}")
    return image


def simulate(folder, image, plusargs):
    result, output = _run(["vvp", "-n", image, *plusargs], RUN_SECONDS, folder)
    (Path(folder) / f"{Path(image).stem}.log").write_text(output)
    if result.returncode != 0:
        raise BenchError(f"vvp stopped with status {result.returncode}:\n{output}")
    return output


def read_counts(text, names):
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in names:
            continue
        if len(words) != 2 or not re.fullmatch(r"[0-9]+", words[1]):
            raise BenchError(f"garbled count line {line!r}")
        if words[0] in counts:
            raise BenchError(f"count '{words[0]}' printed twice")
        counts[words[0]] = int(words[1])
    missing = [name for name in names if name not in counts]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} count in the testbench log")
    return counts


# CHECK BENCH

def level_text(value):
    cells = value >> 2
    if cells & (cells + 1):
        return f"{value:x} (not a thermometer)"
    return f"y {4 * bin(cells).count('1') + (value & 3)}"


def listed_mismatches(output, origins):
    listed = []
    for match in re.finditer(r"^(mismatch|unknown output) at line (\d+) (.*?): got (\S+)(?: expected (\S+))?$",
                             output, re.MULTILINE):
        kind, number, when, got, expected = match.groups()
        label, row, code = origins[int(number) - 1]
        if kind == "mismatch":
            detail = f"got {level_text(int(got, 16))}, expected {level_text(int(expected, 16))}"
        else:
            detail = f"unknown output {got}"
        source = "in reset" if code is None else f"code {code}"
        listed.append(f"line {number}, {label}, row {row}, {source}, {when}: {detail}")
    return listed


def run_check(folder, lines, origins, sources=RTL_SOURCES):
    folder = Path(folder)
    vectors = folder / "vectors.hex"
    vectors.write_text("\n".join(lines) + "\n")
    image = compile_bench(folder, "hulda_logic_check", CHECK_BENCH, sources)
    output = simulate(folder, image, [f"+vectors={vectors}"])
    return check_counts(output, len(lines)), listed_mismatches(output, origins)


def check_counts(output, cycles):
    counts = read_counts(output, ("cycles", "mismatches", "unknown_outputs"))
    if counts["cycles"] != cycles:
        raise BenchError(f"the check bench ran {counts['cycles']} cycles of {cycles} vectors")
    if counts["mismatches"] < counts["unknown_outputs"]:
        raise BenchError("the check bench counts fewer mismatches than unknown outputs")
    return counts


# RESET TEST

def expected_reset_checks(reset_edges=RESET_EDGES):
    return 1 + reset_edges + SETTLE_EDGES + RUN_EDGES


def run_reset(folder, regs, seed, sources=RTL_SOURCES, reset_edges=RESET_EDGES):
    folder = Path(folder)
    name = f"{seed}_{reset_edges}"
    trim = folder / f"reset_trim_{name}.hex"
    predistorter.write_register_file(trim, regs)
    image = compile_bench(folder, f"hulda_logic_reset_{name}", RESET_BENCH, sources)
    unknown_edges = UNKNOWN_EDGES if reset_edges else 0
    output = simulate(folder, image, [
        f"+trim={trim}", f"+reset_edges={reset_edges}", f"+settle_edges={SETTLE_EDGES}",
        f"+unknown_edges={unknown_edges}", f"+run_edges={RUN_EDGES}", f"+seed={seed}",
    ])
    listed = [line for line in output.splitlines() if line.startswith("unknown output")]
    return reset_counts(output, reset_edges), listed


def reset_counts(output, reset_edges=RESET_EDGES):
    counts = read_counts(output, ("reset_checks", "unknown_outputs"))
    if counts["reset_checks"] != expected_reset_checks(reset_edges):
        raise BenchError(f"the reset test made {counts['reset_checks']} checks, not {expected_reset_checks(reset_edges)}")
    if counts["unknown_outputs"] > counts["reset_checks"]:
        raise BenchError("the reset test counts more unknown outputs than checks")
    return counts


def reset_sets():
    return [
        ("trimmed", trimmed_registers(920, -260, (640, 470, 310, 160))),
        ("limits", Registers(bypass=0, g1=-2048, g2=2047, h=(2047, -2048, 2047, -2048), dref=1023)),
        ("bypass", Registers(bypass=1, g1=2047, g2=2047, h=(2047,) * 4, dref=0)),
    ]


# BENCH

def main():
    start = time.monotonic()
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    failed = False

    try:
        found = segments()
        lines, origins = vector_lines(found)
        errors = contract_errors(lines)
        if errors:
            raise BenchError("the vectors break the stimulus contract:\n" + "\n".join(errors[:LISTED]))
        resets = sum(1 for part in found for row in range(1, len(part.resets))
                     if part.resets[row] and not part.resets[row - 1])
        print(f"# {len(lines)} cycles, {len(found)} register sets, {resets} resets in the middle of a stream")
        counts, listed = run_check(folder, lines, origins)
        for text in listed:
            print(f"# {text}")
        if counts["mismatches"] > len(listed):
            print(f"# {counts['mismatches'] - len(listed)} more mismatches not listed")
        print(f"mismatches = {counts['mismatches']}")
    except BenchError as error:
        print(f"logic bench: check failed: {error}", file=sys.stderr)
        failed = True

    try:
        total = 0
        # The whole-circuit bench releases rst_n with no clk_code edge in
        # reset, which leaves the registers without reset unknown until the
        # logic loads them, so both kinds of reset are run.
        for reset_edges in (RESET_EDGES, 0):
            for (label, regs), seed in zip(reset_sets(), RESET_SEEDS):
                counts, listed = run_reset(folder, regs, seed, reset_edges=reset_edges)
                print(f"# reset test, {label} pins, {reset_edges} edges in reset: {counts['reset_checks']} checks, "
                      f"{counts['unknown_outputs']} with an unknown output")
                for text in listed:
                    print(f"# {text}")
                total += counts["unknown_outputs"]
        print(f"unknown_outputs = {total}")
    except BenchError as error:
        print(f"logic bench: reset test failed: {error}", file=sys.stderr)
        failed = True

    print(f"# {time.monotonic() - start:.1f} s")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
