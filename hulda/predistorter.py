import operator
import re
from collections import deque
from dataclasses import dataclass
from pathlib import Path

CODE_MAX = 63
TAPS = 4
LATENCY = 2

# Pin widths
GAIN_BITS = 12
TAP_BITS = 12
DREF_BITS = 10

# Fixed-point scaling
PRODUCT_SHIFT = 9      # h g to units of 2^-16
DROOP_SHIFT = 12       # 2^-28 to 2^-16
UNITY = 1 << 16        # 1.0 in units of 2^-16
DREF_WEIGHT = 16       # dref LSB 2^-12 in units of 2^-16
ROUND_SHIFT = 16


class RegisterFileError(ValueError):
    pass


def _signed_range(bits):
    return -(1 << (bits - 1)), (1 << (bits - 1)) - 1


def _integer(name, value):
    try:
        return operator.index(value)
    except TypeError:
        raise ValueError(f"{name} must be an integer, got {value!r}") from None


def _check_range(name, value, low, high):
    value = _integer(name, value)
    if not low <= value <= high:
        raise ValueError(f"{name} = {value} is outside {low} .. {high}")
    return value


def _check_code(code):
    return _check_range("code", code, 0, CODE_MAX)


@dataclass(frozen=True)
class Registers:
    bypass: int
    g1: int
    g2: int
    h: tuple
    dref: int

    def __post_init__(self):
        gain_low, gain_high = _signed_range(GAIN_BITS)
        tap_low, tap_high = _signed_range(TAP_BITS)
        object.__setattr__(self, "bypass", _check_range("bypass", self.bypass, 0, 1))
        object.__setattr__(self, "g1", _check_range("g1", self.g1, gain_low, gain_high))
        object.__setattr__(self, "g2", _check_range("g2", self.g2, gain_low, gain_high))
        try:
            taps = tuple(self.h)
        except TypeError:
            raise ValueError(f"h must be a sequence of {TAPS} taps") from None
        if len(taps) != TAPS:
            raise ValueError(f"h has {len(taps)} taps, not {TAPS}")
        taps = tuple(_check_range(f"h{m}", tap, tap_low, tap_high) for m, tap in enumerate(taps))
        object.__setattr__(self, "h", taps)
        object.__setattr__(self, "dref", _check_range("dref", self.dref, 0, (1 << DREF_BITS) - 1))


# DROOP ESTIMATE
# d[k] = sum over m of h_m g(n[k-m]) with g(n) = g1 n/64 + g2 (n/64)^2, the
# Hammerstein form of "A Circuit-Inspired Digital Predistortion of Supply
# Network Effects for Capacitive RF-DACs" (Section III-C). Python's >> is a
# floor, as is the arithmetic shift in the RTL.

def tap_coefficients(regs):
    ac = [(h * regs.g1) >> PRODUCT_SHIFT for h in regs.h]
    bc = [(h * regs.g2) >> PRODUCT_SHIFT for h in regs.h]
    return ac, bc


def _tap_term(ac, bc, n):
    return 64 * ac * n + bc * n * n


def droop(history, regs):
    history = tuple(history)
    if len(history) != TAPS:
        raise ValueError(f"history has {len(history)} codes, not {TAPS}")
    ac, bc = tap_coefficients(regs)
    total = sum(_tap_term(ac[m], bc[m], _check_code(n)) for m, n in enumerate(history))
    return total >> DROOP_SHIFT


def max_droop(regs):
    ac, bc = tap_coefficients(regs)
    total = sum(max(_tap_term(ac[m], bc[m], n) for n in range(CODE_MAX + 1)) for m in range(TAPS))
    return total >> DROOP_SHIFT


# SCALE, ROUND AND CLAMP

def scaled_numerator(code, d, regs):
    code = _check_code(code)
    return 4 * code * (UNITY - DREF_WEIGHT * regs.dref + _integer("d", d))


def output_code(code, d, regs):
    code = _check_code(code)
    full_level = 4 * code
    if regs.bypass:
        return full_level
    level = (scaled_numerator(code, d, regs) + (1 << (ROUND_SHIFT - 1))) >> ROUND_SHIFT
    return min(max(level, 0), full_level)


def enables(y):
    y = _check_range("y", y, 0, 4 * CODE_MAX)
    return (1 << (y >> 2)) - 1, (y >> 1) & 1, y & 1


# CYCLE MODEL

def run(codes, regs, resets=None):
    """Output level after each rising edge of clk_code.

    codes[i] is the code sampled at edge i. resets[i] true means rst_n is
    held low across edge i, which clears the history and the pipeline. The
    run starts from the reset state.
    """
    codes = list(codes)
    resets = [False] * len(codes) if resets is None else [bool(r) for r in resets]
    if len(resets) != len(codes):
        raise ValueError(f"{len(resets)} reset flags for {len(codes)} codes")

    history = deque([0] * (TAPS - 1), maxlen=TAPS - 1)
    pipeline = deque([0] * LATENCY)
    levels = []
    for code, reset in zip(codes, resets):
        if reset:
            history = deque([0] * (TAPS - 1), maxlen=TAPS - 1)
            pipeline = deque([0] * LATENCY)
            levels.append(0)
            continue

        code = _check_code(code)
        d = droop((code, *history), regs)
        pipeline.append(output_code(code, d, regs))
        levels.append(pipeline.popleft())
        history.appendleft(code)
    return levels


# TRIM REGISTER FILE

_FIELDS = (
    ("bypass", 1),
    ("g1", GAIN_BITS),
    ("g2", GAIN_BITS),
    ("h0", TAP_BITS),
    ("h1", TAP_BITS),
    ("h2", TAP_BITS),
    ("h3", TAP_BITS),
    ("dref", DREF_BITS),
)

_HEX = re.compile(r"[0-9a-fA-F]+")


def _field_values(regs):
    return (regs.bypass, regs.g1, regs.g2, *regs.h, regs.dref)


def write_register_file(path, regs):
    lines = []
    for (name, bits), value in zip(_FIELDS, _field_values(regs)):
        digits = (bits + 3) // 4
        lines.append(f"{value & ((1 << bits) - 1):0{digits}x}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_register_file(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RegisterFileError(f"cannot read register file {path}: {error}") from error

    lines = [line.strip() for line in text.splitlines()]
    lines = [line for line in lines if line]
    if len(lines) != len(_FIELDS):
        raise RegisterFileError(f"register file {path} has {len(lines)} values, not {len(_FIELDS)}")

    values = {}
    for number, ((name, bits), line) in enumerate(zip(_FIELDS, lines), start=1):
        if not _HEX.fullmatch(line):
            raise RegisterFileError(f"register file {path} value {number} ({name}): {line!r} is not hex")
        raw = int(line, 16)
        if raw >= 1 << bits:
            raise RegisterFileError(f"register file {path} value {number} ({name}): {line!r} exceeds {bits} bits")
        signed = name not in ("bypass", "dref")
        if signed and raw >= 1 << (bits - 1):
            raw -= 1 << bits
        values[name] = raw

    return Registers(
        bypass=values["bypass"],
        g1=values["g1"],
        g2=values["g2"],
        h=(values["h0"], values["h1"], values["h2"], values["h3"]),
        dref=values["dref"],
    )
