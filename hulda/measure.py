import math

import numpy as np

FULL_CODE = 63
# ngspice writes non-uniform time points, so every window is interpolated onto
# 128 points per LO cycle. Harmonics below the 127th then do not alias into
# the LO bin. The interpolation is linear and drops the amplitude by about
# 0.05% at 100 time points per LO cycle (11 ps) and 0.2% at 50, so decks keep
# their time step near 10 ps.
POINTS_PER_CYCLE = 128


# INPUT CHECKS
def as_array(name, values):
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional sequence")
    if array.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds non-finite values")
    return array


def as_number(name, value, positive=False):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    if positive and not number > 0:
        raise ValueError(f"{name} = {number:g} is not positive")
    return number


def same_length(first_name, first, second_name, second):
    if len(first) != len(second):
        raise ValueError(f"{first_name} has {len(first)} values but {second_name} has {len(second)}")


def time_series(t, values, name):
    t = as_array("t", t)
    values = as_array(name, values)
    same_length("t", t, name, values)
    if len(t) < 2 or np.any(np.diff(t) < 0) or not t[-1] > t[0]:
        raise ValueError("t must increase")
    return t, values


def check_window(t, start, stop):
    if start < t[0] or stop > t[-1]:
        raise ValueError(f"window {start:.6g} to {stop:.6g} lies outside the data ({t[0]:.6g} to {t[-1]:.6g})")


def window_mean(t, values, start, stop):
    inside = (t > start) & (t < stop)
    points = np.concatenate(([start], t[inside], [stop]))
    samples = np.interp(points, t, values)
    return float(np.sum((samples[1:] + samples[:-1]) * np.diff(points)) / 2 / (stop - start))


def read_columns(path, columns, minimum_rows=100):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        data = np.loadtxt(path, skiprows=1)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != columns or len(data) < minimum_rows:
        raise ValueError(f"{path} does not hold {columns} columns of at least {minimum_rows} rows")
    return data


# FIGURES
def envelope(t, v, starts, period, frequency):
    t, v = time_series(t, v, "v")
    starts = as_array("starts", starts)
    period = as_number("period", period, positive=True)
    frequency = as_number("frequency", frequency, positive=True)

    points = max(POINTS_PER_CYCLE, math.ceil(POINTS_PER_CYCLE * period * frequency))
    offsets = np.arange(points) * (period / points)
    amplitudes = np.empty(len(starts))
    for index, start in enumerate(starts):
        check_window(t, start, start + period)
        grid = start + offsets
        samples = np.interp(grid, t, v)
        phasor = np.sum(samples * np.exp(-2j * np.pi * frequency * grid)) * 2 / points
        amplitudes[index] = abs(phasor)
    return amplitudes


def pout_dbm(amplitudes, resistance=50.0):
    amplitudes = as_array("amplitudes", amplitudes)
    resistance = as_number("resistance", resistance, positive=True)
    if np.any(amplitudes < 0):
        raise ValueError("amplitudes must not be negative")
    power = float(np.mean(amplitudes**2)) / (2 * resistance)
    if not power > 0:
        raise ValueError("output power is zero")
    return 10 * math.log10(power / 1e-3)


def supply_mw(t, voltage, current, start, stop):
    t, current = time_series(t, current, "current")
    start = as_number("start", start)
    stop = as_number("stop", stop)
    if not stop > start:
        raise ValueError("stop must be after start")
    check_window(t, start, stop)

    if np.ndim(voltage) == 0:
        level = as_number("voltage", voltage)
    else:
        voltage = as_array("voltage", voltage)
        same_length("t", t, "voltage", voltage)
        level = window_mean(t, voltage, start, stop)

    power = level * window_mean(t, current, start, stop)
    if not power > 0:
        raise ValueError(f"supply power {power * 1e3:.4g} mW is not positive (current sign swapped?)")
    return power * 1e3


def inl_lsb(codes, levels):
    codes = as_array("codes", codes)
    levels = as_array("levels", levels)
    same_length("codes", codes, "levels", levels)
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > FULL_CODE):
        raise ValueError(f"codes must be integers in 0..{FULL_CODE}")
    if len(np.unique(codes)) != len(codes):
        raise ValueError("codes hold duplicates")
    if 0 not in codes or FULL_CODE not in codes:
        raise ValueError(f"codes must include 0 and {FULL_CODE}")

    low = levels[codes == 0][0]
    high = levels[codes == FULL_CODE][0]
    lsb = (high - low) / FULL_CODE
    if not lsb > 0:
        raise ValueError("full-code level is not above the code-0 level")
    errors = (levels - low - lsb * codes) / lsb
    return float(np.max(np.abs(errors)))


def step_error_pct(trimmed, reference, trimmed_full, reference_full):
    trimmed = as_array("trimmed", trimmed)
    reference = as_array("reference", reference)
    same_length("trimmed", trimmed, "reference", reference)
    trimmed_full = as_number("trimmed_full", trimmed_full, positive=True)
    reference_full = as_number("reference_full", reference_full, positive=True)
    error = trimmed / trimmed_full - reference / reference_full
    return float(100 * np.max(np.abs(error)))


def settled_level(values, count=2):
    values = as_array("values", values)
    if isinstance(count, bool) or not isinstance(count, (int, np.integer)) or count < 1:
        raise ValueError(f"count = {count!r} must be a positive integer")
    if len(values) < count:
        raise ValueError(f"plateau has {len(values)} values, fewer than {count}")
    return float(np.mean(values[-count:]))
