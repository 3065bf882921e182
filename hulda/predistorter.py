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
REFERENCE = 1 << 28    # 1.0 in units of 2^-28
DREF_SHIFT = 16        # dref LSB 2^-12 in units of 2^-28
SCALE_SHIFT = 14       # S from 2^-28 to 2^-14
SCALE_TOTAL_BITS = 29  # 1 - dref + the past taps lies in 0 .. 2^29
SCALE_WEIGHT = 256     # 4 n S in units of 2^-20 of a quarter LSB
CUBE_SHIFT = 6         # n^3 table entries are floor(n^3 / 64)
LEVEL_SHIFT = 20       # Y to quarter LSB
LEVEL_BITS = 30
SYNCHRONISER_STAGES = 2
# Codes of 0 after rst_n rises until every coefficient is loaded, so that
# the next code plays trimmed: two edges of the synchroniser, one of the
# refresh's wait and four taps of two edges, the last written at the
# twelfth edge.
SETTLE_EDGES = 11
# A pin change sampled at edge e is on every enable from edge e + 14: up to
# seven edges until the pointer loads its tap, two to the coefficient
# register, then tap 3's way through the chain, the scale and the two
# stages.
PIN_EDGES = 14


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
# Network Effects for Capacitive RF-DACs" (Section III-C), evaluated as
# sum over m of T_m(n) = 64 A_m n + B_m n^2 with A_m = h_m g1 and
# B_m = h_m g2 cut to units of 2^-16. T is in units of 2^-28. Python's >> is
# a floor, as is the arithmetic shift in the RTL.

def coefficient_pair(tap, g1, g2):
    return (tap * g1) >> PRODUCT_SHIFT, (tap * g2) >> PRODUCT_SHIFT


def tap_coefficients(regs):
    pairs = [coefficient_pair(h, regs.g1, regs.g2) for h in regs.h]
    return [a for a, _ in pairs], [b for _, b in pairs]


def tap_term(a, b, n):
    return 64 * a * n + b * n * n


def droop(history, regs):
    """d in units of 2^-16 for the codes n[k], n[k-1], n[k-2], n[k-3]."""
    history = tuple(history)
    if len(history) != TAPS:
        raise ValueError(f"history has {len(history)} codes, not {TAPS}")
    a, b = tap_coefficients(regs)
    total = sum(tap_term(a[m], b[m], _check_code(n)) for m, n in enumerate(history))
    return total >> DROOP_SHIFT


def max_droop(regs):
    a, b = tap_coefficients(regs)
    total = sum(max(tap_term(a[m], b[m], n) for n in range(CODE_MAX + 1)) for m in range(TAPS))
    return total >> DROOP_SHIFT


# SCALE, ROUND AND CLAMP
# S = 1 - d_ref + the three past taps is formed a cycle ahead and cut to
# units of 2^-14. The output is y = 4 n S + 4 n T_0(n), where
# 4 n T_0(n) = 256 A_0 n^2 + 4 B_0 n^3 in units of 2^-28 of a quarter LSB.
# The sum Y is kept in units of 2^-20 of a quarter LSB, with n^3 cut to
# floor(n^3 / 64), which moves y by at most 0.008 quarter LSB.

def reference(dref):
    """1 - d_ref in units of 2^-28."""
    return REFERENCE - (dref << DREF_SHIFT)


def scale(total):
    """S in units of 2^-14 from 1 - d_ref + the past taps in units of 2^-28."""
    if not 0 <= total < 1 << SCALE_TOTAL_BITS:
        raise ValueError(f"scale sum {total} is outside the {SCALE_TOTAL_BITS} bits that the logic holds")
    return total >> SCALE_SHIFT


def cube_entry(n):
    return (n * n * n) >> CUBE_SHIFT


def level_sum(code, scale_value, a0, b0):
    """Y in units of 2^-20 of a quarter LSB, before the round."""
    code = _check_code(code)
    return (SCALE_WEIGHT * code * scale_value + a0 * code * code + b0 * cube_entry(code))


def rounded_sum(code, scale_value, a0, b0):
    """Y with the round, as stage 1 registers it."""
    total = level_sum(code, scale_value, a0, b0) + (1 << (LEVEL_SHIFT - 1))
    if not -(1 << (LEVEL_BITS - 1)) <= total < 1 << (LEVEL_BITS - 1):
        raise ValueError(f"level sum {total} is outside the {LEVEL_BITS} bits that the logic holds")
    return total


def clamped_level(total, code, bypass=0):
    """y from the rounded sum, clamped to 0 .. 4n, or 4n in bypass."""
    full_level = 4 * code
    if bypass:
        return full_level
    return min(max(total >> LEVEL_SHIFT, 0), full_level)


def output_code(code, scale_value, a0, b0, bypass=0):
    code = _check_code(code)
    if bypass:
        return 4 * code
    return clamped_level(rounded_sum(code, scale_value, a0, b0), code)


def settled_level(code, regs):
    """y before the round and clamp for a code held long enough to fill the taps."""
    a, b = tap_coefficients(regs)
    past = sum(tap_term(a[m], b[m], code) for m in range(1, TAPS))
    total = level_sum(code, scale(reference(regs.dref) + past), a[0], b[0])
    return total / (1 << LEVEL_SHIFT)


def enables(y):
    y = _check_range("y", y, 0, 4 * CODE_MAX)
    return (1 << (y >> 2)) - 1, (y >> 1) & 1, y & 1


# CYCLE MODEL
# One object a register of the RTL. rst_n reaches the registers through a
# two-stage synchroniser, so the registers stay in reset for the first two
# edges with rst_n high. Every second edge a refresh pointer loads one tap's
# h with g1 and g2 into the operand registers, and writes the products of
# the operands loaded two edges before into that earlier tap's A and B. The
# operands have no reset and load at every edge in reset. The coefficients
# read 0 from reset until their first refresh.

class Logic:
    def __init__(self):
        self.synchroniser = 0          # edges with rst_n high, up to 2
        self.operand = None            # (tap, h, g1, g2)
        self.clear()

    def clear(self):
        self.pointer = 0
        self.refresh_wait = True
        self.a = [0] * TAPS
        self.b = [0] * TAPS
        self.code = 0
        self.bypass = 0
        self.tap3 = REFERENCE          # 1 - d_ref + T_3(n[k-1]), 1 after reset
        self.tap2 = REFERENCE          # T_2(n[k-1]) + 1 - d_ref + T_3(n[k-2]), 1 after reset
        self.scale = 0
        self.stage_sum = 0             # Y of the code in stage 2, with the round
        self.stage_code = 0
        self.stage_bypass = 0
        self.level = 0

    def reset(self, regs):
        """rst_n held low across an edge."""
        self.synchroniser = 0
        self.clear()
        self._load_operand(regs)

    def edge(self, code, regs):
        """A rising edge with rst_n high; returns the level on the enables after it."""
        in_reset = self.synchroniser < SYNCHRONISER_STAGES
        self.synchroniser = min(self.synchroniser + 1, SYNCHRONISER_STAGES)
        if in_reset:
            self.clear()
            self._load_operand(regs)
            return self.level

        code = _check_code(code)
        a, b = self.a, self.b
        level = clamped_level(self.stage_sum, self.stage_code, self.stage_bypass)
        stage_sum = rounded_sum(self.code, self.scale, a[0], b[0])
        scale_value = scale(tap_term(a[1], b[1], self.code) + self.tap2)
        tap2 = tap_term(a[2], b[2], self.code) + self.tap3
        tap3 = reference(regs.dref) + tap_term(a[3], b[3], self.code)

        if not self.refresh_wait:
            tap, h, g1, g2 = self.operand
            self.a[tap], self.b[tap] = coefficient_pair(h, g1, g2)
            self._load_operand(regs)
            self.pointer = (self.pointer + 1) % TAPS
        self.refresh_wait = not self.refresh_wait

        self.level = level
        self.stage_sum, self.stage_code, self.stage_bypass = stage_sum, self.code, self.bypass
        self.scale, self.tap2, self.tap3 = scale_value, tap2, tap3
        self.code, self.bypass = code, regs.bypass
        return level

    def _load_operand(self, regs):
        self.operand = (self.pointer, regs.h[self.pointer], regs.g1, regs.g2)


def run(codes, regs, resets=None):
    """Output level after each rising edge of clk_code.

    codes[i] is the code sampled at edge i, and regs the pins at that edge:
    one Registers for all edges, or one an edge. resets[i] true means rst_n
    is held low across edge i. rst_n rises just before edge 0, so the
    synchroniser holds the logic in reset for edges 0 and 1 and codes[0] and
    codes[1] never enter it.
    """
    codes = list(codes)
    pins = [regs] * len(codes) if isinstance(regs, Registers) else list(regs)
    if len(pins) != len(codes):
        raise ValueError(f"{len(pins)} register sets for {len(codes)} codes")
    resets = [False] * len(codes) if resets is None else [bool(r) for r in resets]
    if len(resets) != len(codes):
        raise ValueError(f"{len(resets)} reset flags for {len(codes)} codes")

    logic = Logic()
    levels = []
    for code, pin, reset in zip(codes, pins, resets):
        if reset:
            logic.reset(pin)
            levels.append(0)
        else:
            levels.append(logic.edge(code, pin))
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
