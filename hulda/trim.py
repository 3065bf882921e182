import csv
import json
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
# The burst plateaus and the low level ahead of every step are six samples,
# so that the 63 to 16 transition has settled before the 16 to 63 step. The
# staircase steps by 8 codes at most, so its levels are shorter. The logic's
# four taps see the new code from the fourth sample of a level, and the last
# two samples of a level are read, so a level takes five.
PLATEAU_SAMPLES = 6
INL_PLATEAU_SAMPLES = 5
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
# step-response samples that the step error reads count most. On the budget's
# synthetic droop with a tail past four taps and envelope noise of 1e-4 of
# full scale, the mean predicted step error over capture seeds 1 to 20 was
# 0.209, 0.212 and 0.233% of full scale at weights of 0.1, 0.3 and 1.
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
    past_ratio: float
    current_residue: tuple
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
        plateau(code, burst=False, length=INL_PLATEAU_SAMPLES)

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
# is a run of at least five equal codes, and a plateau entered by a step of at
# least 16 codes starts at a burst edge.
def sample_weights(codes):
    codes = np.asarray(codes)
    weights = np.full(len(codes), OTHER_WEIGHT)
    start = 0
    while start < len(codes):
        stop = start
        while stop < len(codes) and codes[stop] == codes[start]:
            stop += 1
        if stop - start >= INL_PLATEAU_SAMPLES:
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


def delayed_codes(x, rows):
    return [x[rows - tap] for tap in range(TAPS)]


def regressors(codes):
    x = np.asarray(codes, dtype=float)
    rows = np.arange(TAPS - 1, len(x) - 1)
    current = x[rows]
    columns = [current]
    for order in ORDERS:
        for column in delayed_codes(x, rows):
            columns.append(-current * column**order)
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


# FACTORISATION
# The past taps a_j1 to a_j3 hold the supply network alone. The current tap
# also holds the array's own static shape, which no capture can tell apart
# from h_0 g, so g is taken from the past taps only. The rest of the current
# tap is static shape that the logic cannot apply, and it is reported.
#
# The SVD is taken on a_jm 63^j, in full-scale units, so that both orders count
# by their droop at full code. In code units the j = 2 row counts 63 times
# less than its share of the droop, and synthetic fits with capacitor mismatch
# then more often gave no positive droop.
#
# g is scaled to g(63) = 1 where that fits the pins and gives a positive
# settled full-code droop. Where g(63) is near zero that scale would overflow
# g1 and g2, so g is then scaled to put its larger coefficient at G_HEADROOM
# of full scale, with the sign that makes h_0 positive. The products h_m g_j,
# which are all that the logic uses, are the same either way.
G_LIMIT = 1.9  # full-scale units, inside the pins' +-2
G_HEADROOM = 1.5


@dataclass(frozen=True)
class Factors:
    g: tuple  # g1 per code, g2 per code squared
    h: tuple
    past_ratio: float  # second over first singular value of the past taps
    current_residue: tuple  # current tap off g, full-scale units, j = 1, 2


def factor(droop):
    full_scale = np.array([FULL_CODE ** order for order in ORDERS], dtype=float)
    block = np.asarray(droop, dtype=float) * full_scale[:, None]
    if block.shape != (len(ORDERS), TAPS) or not np.all(np.isfinite(block)):
        raise TrimError(f"droop must be {len(ORDERS)} x {TAPS} finite values")
    current, past = block[:, 0], block[:, 1:]

    left, singular, _ = np.linalg.svd(past)
    if not singular[0] > 0:
        raise TrimError("the fitted droop of the past taps is zero")
    direction = left[:, 0]

    # h_0 is fitted at the INL codes to the endpoint-corrected residue
    # n r(n) - n r(63), where r = c - h_0 g and c is the current tap. A
    # projection of c on g puts the bow's share along g into the static
    # correction, and that left the trimmed INL worse than bypass.
    level = np.array(INL_CODES, dtype=float) / FULL_CODE
    endpoint = level[:, None] * (level[:, None] ** np.array(ORDERS) - 1)
    bowed = endpoint @ current

    def taps(g):
        shape = endpoint @ g
        return (bowed @ shape) / (shape @ shape), (past.T @ g) / (g @ g)

    full = float(np.sum(direction))
    g = direction / full if abs(full) > 1e-12 else None
    if g is not None:
        h0, h_past = taps(g)
        if np.max(np.abs(g)) > G_LIMIT or not h0 + np.sum(h_past) > 0:
            g = None
    if g is None:
        g = direction * G_HEADROOM / np.max(np.abs(direction))
        h0, h_past = taps(g)
        if h0 < 0:
            g = -g
            h0, h_past = taps(g)

    return Factors(
        g=tuple((g / full_scale).tolist()),
        h=(float(h0), *h_past.tolist()),
        past_ratio=float(singular[1] / singular[0]),
        current_residue=tuple((current - h0 * g).tolist()),
    )


# REFINEMENT
# The past block of the free fit is rank 1 only where the capture holds the
# droop exactly. A tail past the last tap leaks into it unevenly between the
# two orders, because the x and x^2 columns are nearly collinear over 0..63,
# and its singular vector then misses g. On a synthetic droop with the
# budget's step response and a tail halving each sample, the singular vector
# alone cut the predicted step error only from 0.78% to 0.38% of full scale.
# So g and h_1..h_3 are refitted on the capture, alternately with the other
# held, starting from the singular vector, with the current tap, the gain and
# the b terms free in every solve. This is the weighted least-squares fit
# with the past taps held to rank 1, and it gave 0.21% on that droop.
#
# On that droop with envelope noise of 3e-4 of full scale, capture seeds 1 to
# 20 settled to 1e-9 within 12 passes.
REFINE_PASSES = 50
REFINE_TOLERANCE = 1e-9  # change of g in the last pass, full-scale units


def refine(codes, envelope, weights, g):
    codes, envelope = check_capture(codes, envelope)
    x = codes.astype(float)
    rows = np.arange(TAPS - 1, len(x) - 1)
    current = x[rows]
    own, *past = delayed_codes(x, rows)
    free = [current] + [-current * own**order for order in ORDERS]
    free += [current - x[rows - 1], x[rows + 1] - current]
    root = np.sqrt(np.asarray(weights, dtype=float)[rows])
    full_scale = np.array([FULL_CODE ** order for order in ORDERS], dtype=float)

    def solve(columns):
        matrix = np.column_stack(free + columns) * root[:, None]
        solution = np.linalg.lstsq(matrix, envelope[rows] * root, rcond=None)[0]
        if not solution[0] > 0:
            raise TrimError(f"gain {solution[0]:.3g} is not positive in the rank-1 refit")
        return solution[len(free):] / solution[0], solution[1:1 + len(ORDERS)] / solution[0]

    def tap_columns(g):
        return [-current * sum(g[i] * column**order for i, order in enumerate(ORDERS)) for column in past]

    g = np.asarray(g, dtype=float)
    g = g / np.linalg.norm(g * full_scale)
    for _ in range(REFINE_PASSES):
        h_past, _ = solve(tap_columns(g))
        following, _ = solve([-current * sum(h * column**order for h, column in zip(h_past, past)) for order in ORDERS])
        size = np.linalg.norm(following * full_scale)
        if not size > 0:
            raise TrimError("the rank-1 refit lost the droop of the past taps")
        following = following / size
        if following @ (g * full_scale**2) < 0:
            following = -following
        change = np.linalg.norm((following - g) * full_scale)
        g = following
    if not change <= REFINE_TOLERANCE:
        raise TrimError(f"the rank-1 refit did not settle in {REFINE_PASSES} passes (last change {change:.1e})")

    h_past, current_tap = solve(tap_columns(g))
    return np.column_stack((current_tap, np.outer(g, h_past)))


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
    return predistorter.settled_level(FULL_CODE, regs)


def dref_covers(regs):
    return DREF_STEP * regs.dref >= predistorter.max_droop(regs)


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
    if weights is None:
        weights = sample_weights(check_capture(codes, envelope)[0])
    result = fit(codes, envelope, weights)
    start = factor(result.droop)
    factors = factor(refine(codes, envelope, weights, start.g))
    g1, g2, taps = quantise(factors.g, factors.h)
    regs, steps, output, on_step = choose_dref(g1, g2, taps)
    return TrimResult(regs, result.gain, result.b1, result.b2, factors.g, factors.h,
                      start.past_ratio, factors.current_residue, steps, output, on_step)


# PREDICTED STEP ERROR
# The trimmed envelope is taken as the bypass envelope times y/(4 code). That
# leaves out the change in supply current that the trim itself makes, which
# is the droop times the correction, near 1e-4 of full scale.
STEP_WINDOW = BURST_PLATEAUS[1][1]


def step_window(codes):
    low, high = BURST_CODES[0], BURST_CODES[1]
    for start in range(PLATEAU_SAMPLES, len(codes) - STEP_WINDOW + 1):
        if (all(code == low for code in codes[start - PLATEAU_SAMPLES:start])
                and all(code == high for code in codes[start:start + STEP_WINDOW])):
            return start
    raise TrimError(f"capture holds no step from {low} to {high} held for {STEP_WINDOW} samples")


def predicted_step_error(codes, envelope, registers, reference):
    codes, envelope = check_capture(codes, envelope)
    try:
        reference = np.asarray(reference, dtype=float)
    except (TypeError, ValueError) as error:
        raise TrimError(f"reference is not numeric: {error}") from None
    if reference.shape != (STEP_WINDOW,) or not np.all(np.isfinite(reference)) or not np.all(reference > 0):
        raise TrimError(f"reference must be {STEP_WINDOW} finite positive envelope values")
    start = step_window(codes)

    levels = predistorter.run(codes.tolist(), registers)
    window = slice(start, start + STEP_WINDOW)
    applied = np.array(levels[predistorter.LATENCY:] + [0] * predistorter.LATENCY, dtype=float)
    trimmed = envelope[window] * applied[window] / (4 * codes[window])

    settled = slice(-SETTLED_SAMPLES, None)
    return trimmed / np.mean(trimmed[settled]) - reference / np.mean(reference[settled])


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
        "past_singular_ratio": result.past_ratio,
        "current_tap_residue": list(result.current_residue),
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
          f"(raised {result.dref_raise}), past singular ratio {result.past_ratio:.2%}, "
          f"current tap residue {result.current_residue[0]:.2e} {result.current_residue[1]:.2e}")
    if not result.on_step:
        print(f"settled full-code output {result.settled_output:.3f} is more than "
              f"{STEP_TOLERANCE} from a quarter-LSB step after {DREF_RAISE_STEPS} raises")
    return 0


if __name__ == "__main__":
    sys.exit(main())
