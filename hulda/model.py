import csv
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hulda import predistorter, trim

ROOT = Path(__file__).resolve().parent.parent
BENCH_PARTS = ROOT / "tb" / "bench_parts.spice"

# TIMING
LO_HZ = 915e6
CODE_PERIOD = 8 / LO_HZ
TESTER_SKIP = CODE_PERIOD / 8  # the tester reads the last seven LO cycles
STARTUP_SAMPLES = predistorter.SETTLE_EDGES  # codes of 0 while the logic loads its coefficients

# AM TEST SIGNAL
AM_HZ = 1e6
AM_CENTRE = 35
AM_DEPTH = 0.8
AM_SAMPLES = 915  # eight AM periods at LO/8
AM_PERIODS = 8


class ModelError(ValueError):
    pass


# BLOCK TABLE
# I(level) and A(level) come from a run of the receiver, tree and array on a
# stiff supply at the table's codes. Between codes both are interpolated
# linearly over the played level y in quarter LSB.
TABLE_FIELDS = ["code", "supply_v", "current_a", "envelope_v", "phase_deg"]


@dataclass(frozen=True)
class Table:
    codes: tuple
    supply: float  # V, the stiff supply of the table run
    current: tuple  # A, mean supply current
    envelope: tuple  # V, LO-bin amplitude at the load
    phase: tuple  # deg, LO-bin phase at the load

    def __post_init__(self):
        codes = np.asarray(self.codes, dtype=float)
        columns = [np.asarray(column, dtype=float) for column in (self.current, self.envelope, self.phase)]
        if codes.ndim != 1 or len(codes) < 2 or any(column.shape != codes.shape for column in columns):
            raise ModelError("the table needs at least two codes and one current, envelope and phase a code")
        if not np.all(np.isfinite(codes)) or not all(np.all(np.isfinite(column)) for column in columns):
            raise ModelError("the table holds non-finite values")
        if np.any(codes != np.round(codes)) or np.any(np.diff(codes) <= 0):
            raise ModelError("the table's codes must be integers in rising order")
        if codes[0] != 0 or codes[-1] != trim.FULL_CODE:
            raise ModelError(f"the table must span codes 0 to {trim.FULL_CODE}")
        if not math.isfinite(self.supply) or not self.supply > 0:
            raise ModelError(f"the table's supply {self.supply} V is not positive")
        current, envelope = columns[0], columns[1]
        if np.any(current <= 0) or np.any(envelope < 0):
            raise ModelError("the table's currents must be positive and its envelopes not negative")
        if not envelope[-1] > envelope[0]:
            raise ModelError("the table's full-code envelope is not above code 0")

    @property
    def levels(self):
        return 4 * np.asarray(self.codes, dtype=float)

    def current_at(self, y):
        return np.interp(y, self.levels, self.current)

    def envelope_at(self, y):
        return np.interp(y, self.levels, self.envelope)

    def phase_at(self, y):
        return np.interp(y, self.levels, self.phase)


def write_table(path, table):
    lines = [",".join(TABLE_FIELDS)]
    for row in zip(table.codes, table.current, table.envelope, table.phase):
        code, current, envelope, phase = row
        lines.append(f"{int(code)},{table.supply:.6g},{current:.9e},{envelope:.9e},{phase:.6f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise ModelError(f"cannot read table {path}: {error}") from None
    rows = [row for row in rows if row]
    if not rows or [field.strip() for field in rows[0]] != TABLE_FIELDS:
        raise ModelError(f"table {path} does not start with the header {','.join(TABLE_FIELDS)}")
    if len(rows) < 3:
        raise ModelError(f"table {path} holds fewer than two codes")
    values = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(TABLE_FIELDS):
            raise ModelError(f"table {path} line {number} has {len(row)} fields")
        try:
            values.append([float(field) for field in row])
        except ValueError:
            raise ModelError(f"table {path} line {number} is not numeric: {row}") from None
    values = np.array(values)
    supplies = values[:, 1]
    if np.any(supplies != supplies[0]):
        raise ModelError(f"table {path} holds more than one supply")
    return Table(tuple(values[:, 0].astype(int)), float(supplies[0]), tuple(values[:, 2]),
                 tuple(values[:, 3]), tuple(values[:, 4]))


# SUPPLY NETWORK
# Element values are read from the bench supply, whose topology must be
# exactly the one that the state equations below are written for.
SUPPLY_ELEMENTS = {
    "rreg_dc": ("src", "reg_mid"),
    "rreg_hf": ("reg_mid", "reg_out"),
    "lreg": ("reg_mid", "reg_out"),
    "lpkg_vdd": ("reg_out", "pkg_vdd"),
    "rpkg_vdd": ("pkg_vdd", "vdd_pin"),
    "lpkg_vss": ("0", "pkg_vss"),
    "rpkg_vss": ("pkg_vss", "vss_pin"),
    "csubstrate": ("vss_pin", "substrate"),
    "rsubstrate": ("substrate", "0"),
}
SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.I)


def spice_value(text):
    match = VALUE.fullmatch(text.strip())
    if not match:
        raise ModelError(f"{text!r} is not a SPICE value")
    number = float(match[1])
    return number * SCALES[match[2].lower()] if match[2] else number


@dataclass(frozen=True)
class Network:
    regulator_r: float  # rreg_dc
    regulator_shunt_r: float  # rreg_hf, across the regulator inductor
    regulator_l: float
    vdd_leg_l: float
    vdd_leg_r: float
    vss_leg_l: float
    vss_leg_r: float
    substrate_c: float
    substrate_r: float
    decap_c: float
    decap_esr: float

    def __post_init__(self):
        for name, value in vars(self).items():
            if not math.isfinite(value) or not value > 0:
                raise ModelError(f"network {name} = {value} is not positive")


def bench_network(decap_c, decap_esr, path=BENCH_PARTS):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read the bench supply: {error}") from None
    body = re.search(r"^\.subckt\s+bench_supply\b.*?$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise ModelError(f"{path} holds no bench_supply subcircuit")
    elements = {}
    for line in body[1].splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if len(fields) != 4:
            raise ModelError(f"bench_supply line {line!r} is not NAME NODE NODE VALUE")
        elements[fields[0].lower()] = (tuple(fields[1:3]), spice_value(fields[3]))
    if set(elements) != set(SUPPLY_ELEMENTS):
        raise ModelError(f"bench_supply holds {sorted(elements)}, not {sorted(SUPPLY_ELEMENTS)}")
    for name, nodes in SUPPLY_ELEMENTS.items():
        if set(elements[name][0]) != set(nodes):
            raise ModelError(f"bench_supply {name} connects {elements[name][0]}, not {nodes}")
    value = {name: element[1] for name, element in elements.items()}
    return Network(value["rreg_dc"], value["rreg_hf"], value["lreg"], value["lpkg_vdd"], value["rpkg_vdd"],
                   value["lpkg_vss"], value["rpkg_vss"], value["csubstrate"], value["rsubstrate"],
                   decap_c, decap_esr)


# STATE EQUATIONS
# States: regulator inductor current i_r, vdd leg current i_d (into the vdd
# pin), vss leg current i_g (out of the vss pin), decap voltage v_c and
# substrate capacitor voltage v_b. Inputs: source voltage v_s and array
# current I. Output: the rail v(vdd pin) - v(vss pin).
#
#   rail = v_c + R_esr (i_d - I)
#   v_n  = v_b + R_b (i_d - i_g)               vss pin
#   L_r di_r/dt = R_h (i_d - i_r)
#   L_d di_d/dt = v_s - (R_r + R_h + R_d) i_d + R_h i_r - v_n - rail
#   L_g di_g/dt = v_n - R_g i_g
#   C   dv_c/dt = i_d - I
#   C_b dv_b/dt = i_d - i_g
def state_equations(network):
    n = network
    a = np.zeros((5, 5))
    b = np.zeros((5, 2))
    a[0, :] = [-n.regulator_shunt_r, n.regulator_shunt_r, 0, 0, 0]
    a[0] /= n.regulator_l
    a[1, :] = [n.regulator_shunt_r,
               -(n.regulator_r + n.regulator_shunt_r + n.vdd_leg_r + n.substrate_r + n.decap_esr),
               n.substrate_r, -1, -1]
    b[1, :] = [1, n.decap_esr]
    a[1] /= n.vdd_leg_l
    b[1] /= n.vdd_leg_l
    a[2, :] = [0, n.substrate_r, -(n.substrate_r + n.vss_leg_r), 0, 1]
    a[2] /= n.vss_leg_l
    a[3, :] = [0, 1 / n.decap_c, 0, 0, 0]
    b[3, :] = [0, -1 / n.decap_c]
    a[4, :] = [0, 1 / n.substrate_c, -1 / n.substrate_c, 0, 0]
    c = np.array([[0, n.decap_esr, 0, 1, 0]], dtype=float)
    d = np.array([[0, -n.decap_esr]], dtype=float)
    return a, b, c, d


def expm(matrix):
    """Matrix exponential by scaling and squaring of a Taylor series."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, math.ceil(math.log2(norm / 0.5))) if norm > 0.5 else 0
    scaled = matrix / 2**squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


@dataclass(frozen=True)
class Step:
    """Exact zero-order-hold step over tau: the next state and the mean output."""
    tau: float
    state: np.ndarray
    state_input: np.ndarray
    mean: np.ndarray
    mean_input: np.ndarray


def discretise(a, b, c, d, tau):
    states, inputs, outputs = a.shape[0], b.shape[1], c.shape[0]
    size = states + outputs + inputs
    augmented = np.zeros((size, size))
    augmented[:states, :states] = a
    augmented[:states, states + outputs:] = b
    augmented[states:states + outputs, :states] = c
    augmented[states:states + outputs, states + outputs:] = d
    exponential = expm(augmented * tau)
    return Step(tau, exponential[:states, :states], exponential[:states, states + outputs:],
                exponential[states:states + outputs, :states] / tau,
                exponential[states:states + outputs, states + outputs:] / tau)


class Supply:
    def __init__(self, network, vdd):
        self.network = network
        self.vdd = vdd
        self.a, self.b, self.c, self.d = state_equations(network)
        self.first = discretise(self.a, self.b, self.c, self.d, TESTER_SKIP)
        self.rest = discretise(self.a, self.b, self.c, self.d, CODE_PERIOD - TESTER_SKIP)

    def settled_state(self, current):
        return -np.linalg.solve(self.a, self.b @ [self.vdd, current])

    def run(self, currents):
        """Mean rail over each code period and over its last seven LO cycles."""
        currents = np.asarray(currents, dtype=float)
        state = self.settled_state(currents[0])
        whole = np.empty(len(currents))
        tester = np.empty(len(currents))
        for k, current in enumerate(currents):
            inputs = np.array([self.vdd, current])
            first = (self.first.mean @ state + self.first.mean_input @ inputs)[0]
            state = self.first.state @ state + self.first.state_input @ inputs
            rest = (self.rest.mean @ state + self.rest.mean_input @ inputs)[0]
            state = self.rest.state @ state + self.rest.state_input @ inputs
            tester[k] = rest
            whole[k] = (first * self.first.tau + rest * self.rest.tau) / CODE_PERIOD
        return whole, tester


# ENVELOPE MODEL
@dataclass(frozen=True)
class Envelope:
    levels: np.ndarray  # played level y, quarter LSB
    current: np.ndarray  # A
    rail: np.ndarray  # V, mean over the code period
    whole: np.ndarray  # V, envelope over the code period
    tester: np.ndarray  # V, envelope over the last seven LO cycles


def played_levels(codes, registers):
    """y[k] that the enables hold while sample k plays, from the bit-exact predistorter."""
    codes = list(codes)
    levels = predistorter.run(codes + [codes[-1]] * predistorter.LATENCY, registers)
    return np.array(levels[predistorter.LATENCY:], dtype=float)


class Model:
    def __init__(self, table, network):
        self.table = table
        self.supply = Supply(network, table.supply)

    def run(self, codes, registers):
        if not len(codes):
            raise ModelError("no codes to run")
        y = played_levels(codes, registers)
        current = self.table.current_at(y)
        rail, rail_tester = self.supply.run(current)
        amplitude = self.table.envelope_at(y)
        return Envelope(y, current, rail, amplitude * rail / self.table.supply,
                        amplitude * rail_tester / self.table.supply)

    def capture(self, seed=trim.DEFAULT_SEED):
        """The trim's capture plan as the tester reads it, in bypass."""
        plan = trim.capture_plan(seed)
        codes = [0] * STARTUP_SAMPLES + list(plan.codes)
        envelope = self.run(codes, bypass_registers())
        return list(plan.codes), envelope.tester[STARTUP_SAMPLES:]

    def full_code(self, registers, samples=12):
        """Settled full-code envelope after a step from code 0."""
        envelope = self.run([0] * STARTUP_SAMPLES + [trim.FULL_CODE] * samples, registers)
        return float(np.mean(envelope.whole[-trim.SETTLED_SAMPLES:]))

    def am(self, registers):
        """Envelope over the coherent AM record, after one record as lead-in."""
        codes = am_codes()
        envelope = self.run(codes + codes, registers)
        return envelope.whole[len(codes):]


def bypass_registers():
    return predistorter.Registers(1, 0, 0, (0, 0, 0, 0), 0)


# FIGURES
def am_codes():
    t = np.arange(AM_SAMPLES) * CODE_PERIOD
    return [int(code) for code in np.floor(AM_CENTRE * (1 + AM_DEPTH * np.cos(2 * np.pi * AM_HZ * t)) + 0.5)]


def sideband_dbc(envelope, periods=AM_PERIODS):
    """Second AM harmonic over the first, from a record of whole AM periods."""
    envelope = np.asarray(envelope, dtype=float)
    if envelope.ndim != 1 or len(envelope) < 4 * periods + 1 or not np.all(np.isfinite(envelope)):
        raise ModelError(f"the AM record must be finite and longer than {4 * periods} samples")
    spectrum = np.fft.rfft(envelope)
    first, second = abs(spectrum[periods]), abs(spectrum[2 * periods])
    if not first > 1e-9 * abs(spectrum[0]):
        raise ModelError("the AM record holds no first sideband")
    return 20 * math.log10(max(second, 1e-300) / first)


def agreement_pct(model, transistor):
    if not (math.isfinite(model) and math.isfinite(transistor)) or not model > 0 or not transistor > 0:
        raise ModelError(f"full-code amplitudes {model} and {transistor} must be positive")
    return abs(model / transistor - 1) * 100
