import math

import numpy as np
import pytest

from hulda import measure

LO = 915e6
CODE_PERIOD = 8 / LO


def uneven_time(stop, points_per_cycle, seed):
    generator = np.random.default_rng(seed)
    mean_step = 1 / (LO * points_per_cycle)
    steps = mean_step * generator.uniform(0.3, 1.7, int(1.2 * stop / mean_step))
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= stop]


# ENVELOPE
def test_envelope_of_known_sinusoid():
    t = uneven_time(10 * CODE_PERIOD, 100, seed=3)
    v = 0.2 + 0.7 * np.cos(2 * np.pi * LO * t + 0.4) + 0.05 * np.cos(6 * np.pi * LO * t)
    starts = 0.3e-9 + CODE_PERIOD * np.arange(8)

    amplitudes = measure.envelope(t, v, starts, CODE_PERIOD, LO)

    assert amplitudes == pytest.approx(np.full(8, 0.7), rel=1e-3)


def test_envelope_sees_doubled_amplitude():
    t = uneven_time(10 * CODE_PERIOD, 100, seed=4)
    edge = 4 * CODE_PERIOD
    amplitude = np.where(t < edge, 0.5, 1.0)
    v = amplitude * np.sin(2 * np.pi * LO * t)
    starts = CODE_PERIOD * np.arange(8)

    amplitudes = measure.envelope(t, v, starts, CODE_PERIOD, LO)

    assert amplitudes[:4] == pytest.approx(np.full(4, 0.5), rel=1e-3)
    assert amplitudes[4:] == pytest.approx(np.full(4, 1.0), rel=1e-3)


def test_envelope_window_outside_data():
    t = uneven_time(4 * CODE_PERIOD, 100, seed=5)
    v = np.sin(2 * np.pi * LO * t)
    with pytest.raises(ValueError, match="outside"):
        measure.envelope(t, v, [3.5 * CODE_PERIOD], CODE_PERIOD, LO)
    with pytest.raises(ValueError, match="outside"):
        measure.envelope(t, v, [-1e-12], CODE_PERIOD, LO)


@pytest.mark.parametrize("change", ["missing", "empty", "nan", "short", "backwards", "period"])
def test_envelope_refuses_bad_input(change):
    t = uneven_time(4 * CODE_PERIOD, 100, seed=6)
    v = np.sin(2 * np.pi * LO * t)
    starts = [0.0]
    period = CODE_PERIOD
    if change == "missing":
        v = None
    elif change == "empty":
        starts = []
    elif change == "nan":
        v = v.copy()
        v[10] = np.nan
    elif change == "short":
        v = v[:-1]
    elif change == "backwards":
        t = t[::-1]
    elif change == "period":
        period = 0.0
    with pytest.raises(ValueError):
        measure.envelope(t, v, starts, period, LO)


# OUTPUT AND SUPPLY POWER
def test_pout_of_known_amplitude():
    assert measure.pout_dbm([0.7, 0.7, 0.7]) == pytest.approx(10 * math.log10(4.9), abs=1e-9)
    assert measure.pout_dbm([1.0], resistance=100.0) == pytest.approx(10 * math.log10(5.0), abs=1e-9)


@pytest.mark.parametrize("amplitudes", [None, [], [0.7, np.inf], [0.7, -0.7], [0.0, 0.0]])
def test_pout_refuses_bad_input(amplitudes):
    with pytest.raises(ValueError):
        measure.pout_dbm(amplitudes)


def test_supply_power_with_known_answer():
    t = uneven_time(20 * CODE_PERIOD, 40, seed=7)
    current = 0.010 + 0.004 * np.sin(2 * np.pi * LO * t)
    stop = 16 / LO

    assert measure.supply_mw(t, 1.8, current, 0.0, stop) == pytest.approx(18.0, rel=1e-4)
    assert measure.supply_mw(t, np.full(len(t), 1.8), current, 0.0, stop) == pytest.approx(18.0, rel=1e-4)


def test_supply_power_refuses_swapped_sign():
    t = uneven_time(20 * CODE_PERIOD, 40, seed=8)
    current = -0.010 * np.ones(len(t))
    with pytest.raises(ValueError, match="sign"):
        measure.supply_mw(t, 1.8, current, 0.0, 16 / LO)


@pytest.mark.parametrize("change", ["missing", "nan", "short", "window", "order"])
def test_supply_power_refuses_bad_input(change):
    t = uneven_time(20 * CODE_PERIOD, 40, seed=9)
    voltage = 1.8
    current = np.full(len(t), 0.01)
    start, stop = 0.0, 16 / LO
    if change == "missing":
        current = None
    elif change == "nan":
        voltage = np.full(len(t), 1.8)
        voltage[3] = np.nan
    elif change == "short":
        current = current[:-2]
    elif change == "window":
        stop = 2 * t[-1]
    elif change == "order":
        start, stop = stop, start
    with pytest.raises(ValueError):
        measure.supply_mw(t, voltage, current, start, stop)


# INL
INL_CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]


def staircase(errors, lsb=0.011, offset=0.002):
    return [offset + lsb * (code + error) for code, error in zip(INL_CODES, errors)]


@pytest.mark.parametrize(
    "errors, worst",
    [
        ([0, 0.10, 0.20, 0.30, -0.45, 0.20, 0.10, 0.05, 0], 0.45),
        ([0, -0.10, -0.20, 0.52, 0.30, 0.20, -0.30, -0.05, 0], 0.52),
        ([0, 0.05, 0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0], 0.35),
        ([0, -0.38, -0.10, -0.15, -0.20, -0.25, -0.30, -0.35, 0], 0.38),
    ],
)
@pytest.mark.parametrize("order", ["ascending", "descending"])
def test_inl_of_bowed_staircase(errors, worst, order):
    codes = list(INL_CODES)
    levels = staircase(errors)
    if order == "descending":
        codes.reverse()
        levels.reverse()
    assert measure.inl_lsb(codes, levels) == pytest.approx(worst, abs=1e-9)


@pytest.mark.parametrize("change", ["missing", "no_zero", "no_full", "duplicate", "short", "nan", "fraction", "flat"])
def test_inl_refuses_bad_input(change):
    codes = list(INL_CODES)
    levels = staircase([0] * 9)
    if change == "missing":
        levels = None
    elif change == "no_zero":
        codes[0] = 4
    elif change == "no_full":
        codes[-1] = 62
    elif change == "duplicate":
        codes[2] = 8
    elif change == "short":
        levels = levels[:-1]
    elif change == "nan":
        levels[4] = math.nan
    elif change == "fraction":
        codes[3] = 24.5
    elif change == "flat":
        levels = [0.3] * 9
    with pytest.raises(ValueError):
        measure.inl_lsb(codes, levels)


# STEP ERROR
@pytest.mark.parametrize(
    "trimmed_ratio, reference_ratio, expected",
    [
        ([0.990, 1.005, 1.000], [1.000, 1.000, 0.999], 1.0),
        ([0.996, 1.012, 1.000], [1.000, 1.000, 0.999], 1.2),
        ([1.001, 0.998, 0.985], [1.000, 1.000, 1.000], 1.5),
    ],
)
def test_step_error_with_known_answer(trimmed_ratio, reference_ratio, expected):
    trimmed = [0.69 * ratio for ratio in trimmed_ratio]
    reference = [0.70 * ratio for ratio in reference_ratio]

    assert measure.step_error_pct(trimmed, reference, 0.69, 0.70) == pytest.approx(expected, rel=1e-9)
    assert measure.step_error_pct(reference, trimmed, 0.70, 0.69) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("change", ["missing", "empty", "short", "nan", "zero_full"])
def test_step_error_refuses_bad_input(change):
    trimmed = [0.69, 0.70]
    reference = [0.70, 0.70]
    trimmed_full = 0.70
    if change == "missing":
        reference = None
    elif change == "empty":
        trimmed, reference = [], []
    elif change == "short":
        reference = [0.70]
    elif change == "nan":
        trimmed = [0.69, math.nan]
    elif change == "zero_full":
        trimmed_full = 0.0
    with pytest.raises(ValueError):
        measure.step_error_pct(trimmed, reference, trimmed_full, 0.70)


# SETTLED LEVEL
def test_settled_level():
    assert measure.settled_level([0.1, 0.5, 0.6, 0.7, 0.80, 0.82]) == pytest.approx(0.81)
    assert measure.settled_level([0.1, 0.5, 0.6], count=3) == pytest.approx(0.4)


@pytest.mark.parametrize("values, count", [(None, 2), ([], 2), ([0.5], 2), ([0.5, math.nan], 2), ([0.5, 0.6], 0)])
def test_settled_level_refuses_bad_input(values, count):
    with pytest.raises(ValueError):
        measure.settled_level(values, count)
