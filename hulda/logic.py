import math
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

# RESETS
# The reset is asynchronous, and the bench holds it for RESET_EDGES edges of
# a running clk_code. Codes follow the release at once. The top and model
# benches still open each trimmed run with SETTLE_EDGES codes of 0, so that
# every coefficient is refreshed before the first nonzero code.
RESET_EDGES = 16
SETTLE_EDGES = 8

# VECTORS
SEED = 7
STREAM_CODES = 260
STREAM_RESETS = 2                # resets in the middle of each random stream
PIN_FIELDS = 8                   # bypass g1 g2 h0 h1 h2 h3 dref, after rst_n and code
RETRIM_EDGES = (9, 10, 11, 12)   # a pin change at each refresh-pointer phase
RETRIM_CODES = 40

# RESET TEST
UNKNOWN_EDGES = 4                # edges in reset before the pins and code are driven
TRIM_EDGE = 10                   # edge after release at which a late trim is written
RUN_EDGES = 104
RESET_SEEDS = (11, 12, 13)

COMPILE_SECONDS = 120
RUN_SECONDS = 300
LISTED = 20                      # mismatches printed


class BenchError(RuntimeError):
    pass


@dataclass
class Segment:
    label: str
    codes: list
    pins: list
    resets: list


ZERO_PINS = Registers(bypass=0, g1=0, g2=0, h=(0, 0, 0, 0), dref=0)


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


TRIMMED = trimmed_registers(920, -260, (640, 470, 310, 160))


def register_sets(rng):
    sets = [(f"random {index}", random_registers(rng)) for index in range(6)]
    sets += [
        ("random bypass", random_registers(rng, bypass=1)),
        ("trimmed", TRIMMED),
        ("trimmed strong", trimmed_registers(1023, 0, (2047, 1500, 900, 300))),
        ("zero pins", ZERO_PINS),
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


class SegmentWriter:
    """Rows of one segment: each part follows its own reset, the first one included."""

    def __init__(self, label, rng, pins=ZERO_PINS):
        self.label, self.rng, self.pins = label, rng, pins
        self.codes, self.row_pins, self.resets = [], [], []

    def reset(self, edges=RESET_EDGES):
        self.codes += [self.rng.randrange(64) for _ in range(edges)]
        self.row_pins += [self.pins] * edges
        self.resets += [True] * edges

    def play(self, codes, pins=None):
        if pins is not None:
            self.pins = pins
        self.codes += list(codes)
        self.row_pins += [self.pins] * len(codes)
        self.resets += [False] * len(codes)

    def segment(self):
        return Segment(self.label, self.codes, self.row_pins, self.resets)


def stream_segment(label, regs, rng):
    """Pins written during reset, codes from the first edge, resets in the stream."""
    codes = code_stream(rng, STREAM_CODES)
    cuts = sorted(rng.sample(range(STREAM_CODES // 4, STREAM_CODES), STREAM_RESETS))
    writer = SegmentWriter(label, rng, regs)
    for start, end in zip([0] + cuts, cuts + [STREAM_CODES]):
        writer.reset()
        writer.play(codes[start:end])
    return writer.segment()


# INTEGRATION ORDER
# An SoC holds the pins at 0 through reset and writes the trim after
# release while codes already stream, retrims at any edge and toggles the
# bypass in the middle of a stream.

def late_trim_segment(label, regs, rng, write_edge):
    writer = SegmentWriter(label, rng)
    writer.reset()
    stream = code_stream(rng, STREAM_CODES)
    writer.play(stream[:write_edge])
    writer.play(stream[write_edge:], regs)
    return writer.segment()


def retrim_segments(rng):
    found = []
    first, second = TRIMMED, trimmed_registers(1023, 0, (2047, 1500, 900, 300))
    for edge in RETRIM_EDGES:
        writer = SegmentWriter(f"retrim at edge {edge}", rng, first)
        writer.reset()
        writer.play([rng.randrange(64) for _ in range(edge)])
        writer.play([rng.randrange(64) for _ in range(RETRIM_CODES)], second)
        writer.play([63] * 12 + [16] * 12)
        found.append(writer.segment())
    return found


def bypass_toggle_segment(rng):
    writer = SegmentWriter("bypass toggled", rng, TRIMMED)
    writer.reset()
    bypass = Registers(bypass=1, g1=TRIMMED.g1, g2=TRIMMED.g2, h=TRIMMED.h, dref=TRIMMED.dref)
    for pins in (TRIMMED, bypass, TRIMMED, bypass, TRIMMED):
        writer.play(code_stream(rng, 30), pins)
    return writer.segment()


def changing_pins_segment(rng):
    """Pins redrawn at random edges, sometimes on consecutive edges."""
    writer = SegmentWriter("pins changing", rng)
    writer.reset()
    for _ in range(60):
        pins = random_registers(rng, bypass=int(rng.random() < 0.15))
        writer.play([rng.randrange(64) for _ in range(rng.choice((1, 2, 5, 9)))], pins)
    return writer.segment()


# LIMITS
# The unclamped level y of a settled code is placed on both sides of 4n and
# of 0, which the full-range pins reach, and the scale is driven to its ends.

def settled_unclamped(code, regs):
    return math.floor(predistorter.settled_level(code, regs) + 0.5)


def limit_cases():
    cases = []
    for code in range(1, 64):
        wanted = {4 * code: None, 4 * code + 1: None, 0: None, -1: None}
        for g1, g2, tap in ((2047, 2047, 2047), (2047, -2048, 2047), (-2048, -2048, 2047),
                            (-2048, 2047, 2047), (2047, 2047, -2048), (2047, -2048, -2048)):
            for dref in range(0, 1024, 3):
                for h0 in (tap, 0, -tap // 2):
                    regs = Registers(bypass=0, g1=g1, g2=g2, h=(h0, tap, tap, tap), dref=dref)
                    level = settled_unclamped(code, regs)
                    if level in wanted and wanted[level] is None:
                        wanted[level] = regs
            if all(found is not None for found in wanted.values()):
                break
        cases += [(regs, code, level) for level, regs in wanted.items() if regs is not None]
    return cases


def limit_segments(rng):
    found = []
    for regs, code, level in limit_cases():
        writer = SegmentWriter(f"limit code {code} y {level}", rng, regs)
        writer.reset()
        writer.play([0] * SETTLE_EDGES + [code] * 6 + [0, 0])
        found.append(writer.segment())
    return found


# VECTOR FILE

def segments(seed=SEED):
    rng = random.Random(seed)
    found = [stream_segment(label, regs, rng) for label, regs in register_sets(rng)]
    found += [late_trim_segment(f"trim written at edge {edge}", TRIMMED, rng, edge) for edge in (1, 10, 37)]
    found += retrim_segments(rng)
    found.append(bypass_toggle_segment(rng))
    found.append(changing_pins_segment(rng))
    found += limit_segments(rng)
    return found


def pin_values(regs):
    return (regs.bypass, regs.g1 & 0xfff, regs.g2 & 0xfff, *(tap & 0xfff for tap in regs.h), regs.dref)


def vector_lines(found):
    """Lines for the check bench, and the segment, row and code behind each output."""
    lines, origins = [], []
    for part in found:
        if not part.resets[0]:
            raise BenchError(f"segment '{part.label}' does not start in reset")
        levels = predistorter.run(part.codes, part.pins, part.resets)
        for row, (code, pins, reset, level) in enumerate(zip(part.codes, part.pins, part.resets, levels)):
            cells, half, quarter = predistorter.enables(level)
            fields = (0 if reset else 1, code, *pin_values(pins), cells, half, quarter)
            lines.append(" ".join(f"{value:x}" for value in fields))
            source = row - predistorter.LATENCY
            in_reset = source < 0 or any(part.resets[max(0, source - predistorter.SYNCHRONISER_STAGES):row + 1])
            origins.append((part.label, row, None if in_reset else part.codes[source]))
    return lines, origins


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
    return 1 + reset_edges + RUN_EDGES


def run_reset(folder, regs, seed, sources=RTL_SOURCES, reset_edges=RESET_EDGES, trim_edge=0):
    """trim_edge 0 drives the pins in reset, and N holds them at 0 until edge N after release."""
    folder = Path(folder)
    name = f"{seed}_{reset_edges}_{trim_edge}"
    trim = folder / f"reset_trim_{name}.hex"
    predistorter.write_register_file(trim, regs)
    image = compile_bench(folder, f"hulda_logic_reset_{name}", RESET_BENCH, sources)
    unknown_edges = UNKNOWN_EDGES if reset_edges else 0
    output = simulate(folder, image, [
        f"+trim={trim}", f"+reset_edges={reset_edges}", f"+trim_edge={trim_edge}",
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
        ("trimmed", TRIMMED),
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
        resets = sum(1 for part in found for row in range(1, len(part.resets))
                     if part.resets[row] and not part.resets[row - 1])
        print(f"# {len(lines)} cycles, {len(found)} segments, {resets} resets in the middle of a stream")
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
        # reset, which leaves the registers without reset unknown until they
        # load, and an SoC writes the trim after release, so each kind runs.
        kinds = ((RESET_EDGES, 0), (0, 0), (RESET_EDGES, TRIM_EDGE))
        for reset_edges, trim_edge in kinds:
            for (label, regs), seed in zip(reset_sets(), RESET_SEEDS):
                counts, listed = run_reset(folder, regs, seed, reset_edges=reset_edges, trim_edge=trim_edge)
                when = f"written at edge {trim_edge} after release" if trim_edge else "driven in reset"
                print(f"# reset test, {label} pins {when}, {reset_edges} edges in reset: "
                      f"{counts['reset_checks']} checks, {counts['unknown_outputs']} with an unknown output")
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
