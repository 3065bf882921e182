import csv
import json
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hulda import predistorter


class TrimError(ValueError):
    pass


# CAPTURE PLAN
FULL_CODE = 63
INL_CODES = (0, 8, 16, 24, 32, 40, 48, 56, FULL_CODE)
PLATEAU_SAMPLES = 6
# The full-code burst plateau is twice as long, so that the bypass capture
# also holds the twelve-sample step window that the step error reads.
BURST_PLATEAUS = ((16, PLATEAU_SAMPLES), (FULL_CODE, 2 * PLATEAU_SAMPLES), (16, PLATEAU_SAMPLES))
BURST_CODES = tuple(code for code, _ in BURST_PLATEAUS)
SETTLED_SAMPLES = 2
EDGE_SAMPLES = 3
BURST_STEP = 16  # codes; INL steps are 8 at most
RANDOM_SAMPLES = 24
DEFAULT_SEED = 1

# FIT
TAPS = 4
ORDERS = (1, 2)
HELD_WEIGHT = 1.0
# The other samples keep a weight of 0.3. They carry what separates the taps
# and the two polynomial orders, so they stay in, but the settled and
# step-response samples that the step error reads count most. On a synthetic
# droop with a tail past four taps, with noise, bow or capacitor mismatch
# added, the mean trimmed step error over 20 capture seeds changed by at most
# 0.04% of full scale between weights of 0.1 and 1 (lowest at 1), and at 0.1
# more noisy captures gave no positive droop.
OTHER_WEIGHT = 0.3
# Exact dependencies leave the smallest singular value of the column-normalised
# regressors below 1e-15 of the largest, and the capture plan sits near 5e-3.
RANK_TOLERANCE = 1e-9

# PIN FORMATS
COEFFICIENT_LIMITS = (-2048, 2047)
DREF_LIMITS = (0, 1023)
DREF_STEP = 16  # d_ref LSB in units of 2^-16
DREF_RAISE_STEPS = 16
STEP_TOLERANCE = 0.04  # quarter LSB


@dataclass(frozen=True)
class CapturePlan:
    codes: tuple
    settled: tuple  # last two samples of each plateau
    after_burst_edge: tuple  # first three samples after each burst edge

    def weights(self):
        held = np.array(self.settled) | np.array(self.after_burst_edge)
        return np.where(held, HELD_WEIGHT, OTHER_WEIGHT)


@dataclass(frozen=True)
class Fit:
    gain: float  # envelope per code
    droop: tuple  # a_jm, rows j = 1, 2, columns m = 0..3, code units
    b1: float
    b2: float


@dataclass(frozen=True)
class TrimResult:
    registers: predistorter.Registers
    gain: float
    b1: float
    b2: float
    g: tuple  # g1 per code, g2 per code squared
    h: tuple
    rank1_residue: float  # share of a_jm 63^j left out, Frobenius norm
    dref_raise: int
    settled_output: float  # quarter LSB, before rounding
    on_step: bool


def capture_plan(seed=DEFAULT_SEED):
    codes = []
    settled = []
    after_edge = []

    def plateau(code, burst, length=PLATEAU_SAMPLES):
        for index in range(length):
            codes.append(code)
            settled.append(index >= length - SETTLED_SAMPLES)
            after_edge.append(burst and index < EDGE_SAMPLES)

    # INL staircase
    for code in INL_CODES:
        plateau(code, burst=False)

    # bursts
    for code, length in BURST_PLATEAUS:
        plateau(code, burst=True, length=length)

    # random codes
    # A first random code equal to the last burst code would lengthen that
    # plateau and move its settled samples, so it is moved by half of full scale.
    generator = np.random.default_rng(seed)
    random_codes = generator.integers(0, FULL_CODE + 1, RANDOM_SAMPLES)
    if random_codes[0] == BURST_CODES[-1]:
        random_codes[0] = (random_codes[0] + 32) % (FULL_CODE + 1)
    for code in random_codes:
        codes.append(int(code))
        settled.append(False)
        after_edge.append(False)

    return CapturePlan(tuple(codes), tuple(settled), tuple(after_edge))


# A capture file holds no labels, so they are read from the codes. A plateau
# is a run of at least six equal codes, and a plateau entered by a step of at
# least 16 codes starts at a burst edge.
def sample_weights(codes):
    codes = np.asarray(codes)
    weights = np.full(len(codes), OTHER_WEIGHT)
    start = 0
    while start < len(codes):
        stop = start
        while stop < len(codes) and codes[stop] == codes[start]:
            stop += 1
        if stop - start >= PLATEAU_SAMPLES:
            weights[stop - SETTLED_SAMPLES:stop] = HELD_WEIGHT
            if start > 0 and abs(int(codes[start]) - int(codes[start - 1])) >= BURST_STEP:
                weights[start:start + EDGE_SAMPLES] = HELD_WEIGHT
        start = stop
    return weights


# CAPTURE CHECKS
def check_capture(codes, envelope):
    try:
        codes = np.asarray(codes, dtype=float)
        envelope = np.asarray(envelope, dtype=float)
    except (TypeError, ValueError) as error:
        raise TrimError(f"capture is not numeric: {error}") from None
    if codes.ndim != 1 or envelope.ndim != 1:
        raise TrimError("capture must be one code and one envelope value a sample")
    if len(codes) == 0 and len(envelope) == 0:
        raise TrimError("capture is empty")
    if len(codes) != len(envelope):
        raise TrimError(f"capture has {len(codes)} codes but {len(envelope)} envelope values")
    if not np.all(np.isfinite(codes)) or not np.all(np.isfinite(envelope)):
        raise TrimError("capture holds non-finite values")
    if np.any(codes != np.round(codes)):
        raise TrimError("capture holds non-integer codes")
    if np.any(codes < 0) or np.any(codes > FULL_CODE):
        raise TrimError(f"capture holds codes outside 0..{FULL_CODE}")
    return codes.astype(int), envelope


def regressors(codes):
    x = np.asarray(codes, dtype=float)
    rows = np.arange(TAPS - 1, len(x) - 1)
    current = x[rows]
    columns = [current]
    for order in ORDERS:
        for tap in range(TAPS):
            columns.append(-current * x[rows - tap] ** order)
    columns.append(current - x[rows - 1])
    columns.append(x[rows + 1] - current)
    return rows, np.column_stack(columns)


# LEAST-SQUARES FIT
def fit(codes, envelope, weights=None):
    codes, envelope = check_capture(codes, envelope)
    if weights is None:
        weights = sample_weights(codes)
    weights = np.asarray(weights, dtype=float)
    if weights.shape != codes.shape or not np.all(np.isfinite(weights)) or np.any(weights < 0):
        raise TrimError("weights must be finite, non-negative and one a sample")

    rows, matrix = regressors(codes)
    if len(rows) < matrix.shape[1]:
        raise TrimError(f"capture has {len(rows)} usable samples, fewer than the {matrix.shape[1]} unknowns")

    # rank check on equilibrated columns
    root = np.sqrt(weights[rows])
    weighted = matrix * root[:, None]
    scale = np.linalg.norm(weighted, axis=0)
    if np.any(scale == 0):
        raise TrimError("regressors are not of full rank (a column is zero)")
    normalised = weighted / scale
    singular = np.linalg.svd(normalised, compute_uv=False)
    if singular[-1] < RANK_TOLERANCE * singular[0]:
        raise TrimError(
            f"regressors are not of full rank (singular value ratio {singular[-1] / singular[0]:.1e})"
        )

    solution = np.linalg.lstsq(normalised, envelope[rows] * root, rcond=None)[0] / scale
    gain = float(solution[0])
    if not gain > 0:
        raise TrimError(f"gain {gain:.3g} is not positive")
    droop = solution[1:1 + len(ORDERS) * TAPS].reshape(len(ORDERS), TAPS) / gain
    return Fit(gain, tuple(map(tuple, droop.tolist())), float(solution[-2]), float(solution[-1]))


# RANK-1 FACTORISATION
# The SVD is taken on a_jm 63^j, in full-scale units, so that both orders count
# by their droop at full code. In code units the j = 2 row counts 63 times
# less than its share of the droop, and synthetic fits with capacitor mismatch
# then more often gave no positive droop.
#
# g is scaled to g(63) = 1 where the full-code term is large enough for that
# to fit the pins. The array's own static bow is fitted in the current tap
# too, and where it cancels the droop at full code, g(63) is near zero and
# that scale would overflow g1 and g2. g is then scaled so that its larger
# coefficient sits at G_HEADROOM of full scale, with the sign that makes h_0
# positive. The product h_m g_j, which is all that the logic uses, is the same.
G_LIMIT = 1.9  # full-scale units, inside the pins' +-2
G_HEADROOM = 1.5


def factor(droop):
    full_scale = np.array([[FULL_CODE ** order] for order in ORDERS], dtype=float)
    left, singular, right = np.linalg.svd(np.asarray(droop, dtype=float) * full_scale)
    direction = left[:, 0]
    residue = math.sqrt(float(np.sum(singular[1:] ** 2) / np.sum(singular**2)))
    if not singular[0] > 0:
        raise TrimError("the fitted droop is zero")

    full = float(np.sum(direction))
    scale = 1 / full if abs(full) > 1e-12 else math.inf
    if not (np.max(np.abs(direction * scale)) <= G_LIMIT and singular[0] * right[0].sum() / scale > 0):
        scale = G_HEADROOM / np.max(np.abs(direction))
        if right[0][0] * singular[0] / scale < 0:
            scale = -scale
    g = direction * scale / full_scale[:, 0]
    h = singular[0] * right[0] / scale
    return tuple(g.tolist()), tuple(h.tolist()), residue


# QUANTISATION
def to_pin(value, scale, name, limits=COEFFICIENT_LIMITS):
    pin = int(round(value * scale))
    if not limits[0] <= pin <= limits[1]:
        raise TrimError(f"{name} = {value:.4g} gives pin value {pin}, outside {limits[0]}..{limits[1]}")
    return pin


def quantise(g, h):
    g1 = to_pin(g[0], 64 * 2**10, "g1")
    g2 = to_pin(g[1], 4096 * 2**10, "g2")
    taps = tuple(to_pin(value, 2**15, f"h{tap}") for tap, value in enumerate(h))
    return g1, g2, taps


def settled_output(regs):
    history = (FULL_CODE,) * TAPS
    droop = predistorter.droop(history, regs)
    return predistorter.scaled_numerator(FULL_CODE, droop, regs) / 65536


def choose_dref(g1, g2, h):
    bare = predistorter.Registers(0, g1, g2, h, 0)
    first = max(0, -(-predistorter.max_droop(bare) // DREF_STEP))
    best = None
    for steps in range(DREF_RAISE_STEPS + 1):
        dref = first + steps
        if dref > DREF_LIMITS[1]:
            if best is None:
                raise TrimError(f"d_ref pin value {dref} exceeds {DREF_LIMITS[1]}")
            break
        regs = predistorter.Registers(0, g1, g2, h, dref)
        output = settled_output(regs)
        offset = abs(output - round(output))
        if best is None or offset < best[0]:
            best = (offset, regs, steps, output)
        if offset <= STEP_TOLERANCE:
            break
    offset, regs, steps, output = best
    return regs, steps, output, offset <= STEP_TOLERANCE


def trim(codes, envelope, weights=None):
    result = fit(codes, envelope, weights)
    g, h, residue = factor(result.droop)
    g1, g2, taps = quantise(g, h)
    regs, steps, output, on_step = choose_dref(g1, g2, taps)
    return TrimResult(regs, result.gain, result.b1, result.b2, g, h, residue, steps, output, on_step)


# FILES
def read_capture(path):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise TrimError(f"cannot read capture {path}: {error}") from None
    if not lines:
        raise TrimError(f"capture {path} is empty")
    header = [field.strip() for field in lines[0]]
    if header != ["sample", "code", "envelope_v"]:
        raise TrimError(f"capture {path} header is {lines[0]}, not sample,code,envelope_v")

    samples, codes, envelope = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != 3:
            raise TrimError(f"capture {path} line {number} has {len(line)} fields")
        try:
            samples.append(int(line[0]))
            codes.append(float(line[1]))
            envelope.append(float(line[2]))
        except ValueError:
            raise TrimError(f"capture {path} line {number} is not numeric: {line}") from None
    if not samples:
        raise TrimError(f"capture {path} is empty")
    if samples != list(range(samples[0], samples[0] + len(samples))):
        raise TrimError(f"capture {path} samples are not consecutive")
    return codes, envelope


def summary(result):
    regs = result.registers
    return {
        "registers": {
            "bypass": regs.bypass,
            "g1": regs.g1,
            "g2": regs.g2,
            "h": list(regs.h),
            "dref": regs.dref,
        },
        "gain": result.gain,
        "b1": result.b1,
        "b2": result.b2,
        "g_code_units": list(result.g),
        "h": list(result.h),
        "rank1_residue": result.rank1_residue,
        "dref_raise": result.dref_raise,
        "settled_full_code_output": result.settled_output,
        "settled_full_code_fraction": result.settled_output - round(result.settled_output),
        "settled_full_code_on_step": result.on_step,
    }


def write_trim(result, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = json.dumps(summary(result), indent=2) + "\n"

    # stage both files, then rename, so a failed write leaves no trim behind
    staged = {
        folder / ".trim.hex.part": folder / "trim.hex",
        folder / ".trim.json.part": folder / "trim.json",
    }
    hex_part, json_part = staged
    try:
        predistorter.write_register_file(hex_part, result.registers)
        json_part.write_text(text)
    except OSError:
        for part in staged:
            part.unlink(missing_ok=True)
        raise
    for part, final in staged.items():
        os.replace(part, final)


def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if len(arguments) != 2:
        print("usage: python3 -m hulda.trim CAPTURE.csv OUT_FOLDER", file=sys.stderr)
        return 2
    capture, folder = arguments

    try:
        codes, envelope = read_capture(capture)
        result = trim(codes, envelope)
    except TrimError as error:
        print(f"trim refused: {error}", file=sys.stderr)
        return 1

    try:
        write_trim(result, folder)
    except OSError as error:
        print(f"trim not written: {error}", file=sys.stderr)
        return 1

    regs = result.registers
    print(f"g1 {regs.g1} g2 {regs.g2} h {' '.join(map(str, regs.h))} dref {regs.dref} "
          f"(raised {result.dref_raise}), rank-1 residue {result.rank1_residue:.2%}")
    if not result.on_step:
        print(f"settled full-code output {result.settled_output:.3f} is more than "
              f"{STEP_TOLERANCE} from a quarter-LSB step after {DREF_RAISE_STEPS} raises")
    return 0


if __name__ == "__main__":
    sys.exit(main())
