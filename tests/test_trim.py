import dataclasses
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hulda import measure, predistorter, top, trim

ROOT = Path(__file__).resolve().parents[1]


def load_case(name):
    return json.loads((ROOT / "tests" / "cases" / f"trim_{name}.json").read_text())


CASE = load_case("synthetic_droop")
BYPASS = predistorter.Registers(1, 0, 0, (0, 0, 0, 0), 0)


# SYNTHETIC SUPPLY
# A case gives g1, g2 and h directly, or a supply current polynomial in mA
# and the rail's step response in ohm a sample, which holds its settled value
# after the listed samples.
def coefficients(case):
    if "current_ma" not in case:
        return case["g1"], case["g2"], np.array(case["h"], dtype=float)
    response = np.array(case["step_response_ohm"] + [case["settled_ohm"]])
    taps = np.diff(response, prepend=0.0)
    return case["current_ma"][0], case["current_ma"][1], taps / (1000 * case["vdd"])


def droop(levels, case):
    g1, g2, h = coefficients(case)
    x = np.asarray(levels, dtype=float)
    padded = np.concatenate((np.zeros(len(h) - 1), x))  # code 0 before the capture
    total = np.zeros(len(x))
    for tap, value in enumerate(h):
        past = padded[len(h) - 1 - tap:len(h) - 1 - tap + len(x)]
        total += value * (g1 * past + g2 * past**2)
    return total


# The envelope is built per LO cycle where the case gives cycles. The rail
# then ramps linearly from the previous sample's droop over the first
# ramp_cycles and holds the sample's droop after them. A tester reads the
# cycles after the first, and the step error reads whole samples.
def synthetic_envelope(codes, case, truncation=False, window="whole", stiff=False, levels=None):
    x = np.asarray(codes, dtype=float)
    applied = x if levels is None else np.asarray(levels, dtype=float)
    rail = np.zeros(len(x)) if stiff else droop(applied, case)
    c1, c2 = case.get("bow", (0.0, 0.0))
    bow = c1 * applied + c2 * applied**2

    cycles, ramp = case.get("cycles", 1), case.get("ramp_cycles", 0)
    before = np.concatenate(([0.0], rail[:-1]))
    per_cycle = [rail if cycle >= ramp else before + (rail - before) * (cycle + 0.5) / ramp
                 for cycle in range(cycles)]
    read = per_cycle[1:] if window == "tester" and cycles > 1 else per_cycle
    envelope = case["gain"] * applied * (1 - np.mean(read, axis=0) - bow)

    if truncation:
        previous = np.concatenate(([0.0], x[:-1]))
        following = np.concatenate((x[1:], x[-1:]))
        envelope += case["b1"] * (x - previous) + case["b2"] * (following - x)
    return envelope


def normalised_truth(case):
    g1, g2, h = coefficients(case)
    full = g1 * 63 + g2 * 63**2
    return (g1 / full, g2 / full), tuple(h * full)


def within(recovered, expected, tolerance=0.02):
    return all(abs(r - e) <= tolerance * abs(e) for r, e in zip(recovered, expected, strict=True))


def step_errors(case, codes, registers, truncation=True, window="whole"):
    start = trim.step_window(codes)
    envelope = synthetic_envelope(codes, case, truncation, window=window)
    reference = synthetic_envelope(codes, case, truncation, stiff=True)[start:start + trim.STEP_WINDOW]
    return trim.predicted_step_error(codes, envelope, registers, reference)


@pytest.fixture(scope="module")
def plan():
    return trim.capture_plan()


@pytest.fixture(scope="module")
def result(plan):
    return trim.trim(plan.codes, synthetic_envelope(plan.codes, CASE))


def write_capture(path, codes, envelope):
    lines = ["sample,code,envelope_v"]
    lines += [f"{index},{code},{value:.12g}" for index, (code, value) in enumerate(zip(codes, envelope))]
    path.write_text("\n".join(lines) + "\n")


def run_entry(capture, folder):
    return subprocess.run(
        [sys.executable, "-m", "hulda.trim", str(capture), str(folder)],
        cwd=ROOT, capture_output=True, text=True, timeout=120,
    )


# CAPTURE PLAN
def test_plan_layout(plan):
    codes = plan.codes
    assert len(codes) == 9 * 5 + 4 * 6 + 24
    assert codes[:45] == tuple(code for code in trim.INL_CODES for _ in range(5))
    assert codes[45:69] == (16,) * 6 + (63,) * 12 + (16,) * 6
    assert all(0 <= code <= 63 for code in codes[69:])
    assert trim.capture_plan().codes == codes
    assert trim.capture_plan(seed=2).codes[69:] != codes[69:]

    assert sum(plan.settled) == 12 * 2
    assert sum(plan.after_burst_edge) == 3 * 3
    assert [index for index, edge in enumerate(plan.after_burst_edge) if edge] == [
        45, 46, 47, 51, 52, 53, 63, 64, 65
    ]


def test_staircase_reads_settled_logic():
    # the two samples read must both follow TAPS samples of the level's code
    assert trim.INL_PLATEAU_SAMPLES - trim.SETTLED_SAMPLES >= trim.TAPS - 1


@pytest.mark.parametrize("seed", [trim.DEFAULT_SEED, *range(2, 12), 195, 196])
def test_weights_read_from_codes_match_plan(seed):
    plan = trim.capture_plan(seed)
    assert plan.codes[69] != plan.codes[68]
    assert np.array_equal(trim.sample_weights(plan.codes), plan.weights())


# RECOVERY
def test_recovers_synthetic_droop(result):
    g, h = normalised_truth(CASE)
    assert within(result.g, g)
    assert within(result.h, h)
    assert within([result.gain], [CASE["gain"]])
    assert result.past_ratio < 1e-6
    assert np.allclose(result.current_residue, 0, atol=1e-9)


def test_reversed_taps_fail_the_check(result):
    _, h = normalised_truth(CASE)
    assert not within(result.h, tuple(reversed(h)))


def test_fit_recovers_droop_coefficients(plan):
    fitted = trim.fit(plan.codes, synthetic_envelope(plan.codes, CASE, truncation=True))
    g1, g2, h = coefficients(CASE)
    assert within(np.ravel(fitted.droop), np.outer((g1, g2), h).ravel())
    assert within([fitted.gain, fitted.b1, fitted.b2], [CASE["gain"], CASE["b1"], CASE["b2"]])


# The refit recovers g and h_1..h_3 from any start, so the tap order is
# reversed where both the free fit and the refit take their columns.
def test_reversed_tap_order_trim_fails_the_check(plan, monkeypatch):
    forward = trim.delayed_codes
    monkeypatch.setattr(trim, "delayed_codes", lambda x, rows: forward(x, rows)[::-1])
    envelope = synthetic_envelope(plan.codes, CASE)
    fitted = trim.fit(plan.codes, envelope)
    result = trim.trim(plan.codes, envelope)

    g1, g2, h = coefficients(CASE)
    assert not within(np.ravel(fitted.droop), np.outer((g1, g2), h).ravel())
    _, h = normalised_truth(CASE)
    assert not within(result.h, h)
    assert within(result.h, tuple(reversed(h)))


def test_truncation_terms_leave_droop_in_place(plan):
    clean = trim.trim(plan.codes, synthetic_envelope(plan.codes, CASE))
    cut = trim.trim(plan.codes, synthetic_envelope(plan.codes, CASE, truncation=True))

    assert within(cut.g, clean.g)
    assert within(cut.h, clean.h)
    assert within([cut.b1, cut.b2], [CASE["b1"], CASE["b2"]])
    assert abs(clean.b1) < 1e-9 and abs(clean.b2) < 1e-9


def test_static_bow_and_transition_leave_g_and_past_taps(plan):
    case = load_case("static_bow")
    result = trim.trim(plan.codes, synthetic_envelope(plan.codes, case, truncation=True))
    g, h = normalised_truth(case)

    assert within(result.g, g)
    assert within(result.h[1:], h[1:])
    assert within([result.b1], [case["b1"]])

    # h_0 is the least-squares minimum of the endpoint-corrected residue at
    # the INL codes, and the rest of the current tap is the residue
    codes = np.array(trim.INL_CODES, dtype=float)
    c1, c2 = case["bow"]

    def squares(h0):
        residue = c1 * codes + c2 * codes**2 + (h[0] - h0) * (g[0] * codes + g[1] * codes**2)
        return np.sum((codes * (residue - residue[-1])) ** 2)

    step = 1e-3 * abs(h[0])
    assert squares(result.h[0]) < squares(result.h[0] - step)
    assert squares(result.h[0]) < squares(result.h[0] + step)

    full_scale = np.array([63.0, 63.0**2])
    expected = (np.array(case["bow"]) + (h[0] - result.h[0]) * np.array(g)) * full_scale
    assert np.allclose(result.current_residue, expected, rtol=0.02, atol=1e-6)
    assert abs(result.current_residue[1]) > 0.01


def test_first_cycle_ramp(plan):
    case = load_case("first_cycle_ramp")
    result = trim.trim(plan.codes, synthetic_envelope(plan.codes, case, window="tester"))
    g, h = normalised_truth(case)
    assert within(result.g, g)
    assert within(result.h[1:], h[1:])

    # Sample 0 is over-corrected by the first cycle's half step: 5.66 mA
    # times 4.33 ohm over 1.8 V, over 16, is 0.085% of full scale.
    whole = step_errors(case, plan.codes, result.registers, truncation=False)
    seven = step_errors(case, plan.codes, result.registers, truncation=False, window="tester")
    over = whole[0] - seven[0]
    assert over == pytest.approx(5.66e-3 * 4.33 / 1.8 / 16, rel=0.05)
    assert over <= 0.001
    assert np.all(np.abs(whole[1:] - seven[1:]) < over / 2)


# In full-scale units with u = n/63, the endpoint-corrected residue is
# n (u - 1) (3 + u - h_0) for g = u and n (u - 1) (3 + u - h_0 (u + 1)) for
# g = u^2, with c = 2u + u^2 in both.
def test_past_ratio_and_residue_of_known_matrices():
    codes = np.array(trim.INL_CODES, dtype=float)
    u = codes / 63
    weight = (codes * (u - 1)) ** 2

    droop = np.array([[2, 1, 0, 0], [1, 0, 0.5, 0]]) / np.array([[63.0], [63.0**2]])
    factors = trim.factor(droop)
    h0 = 3 + np.sum(weight * u) / np.sum(weight)
    assert h0 == pytest.approx(3.50, abs=0.01)
    assert factors.past_ratio == pytest.approx(0.5)
    assert factors.g == pytest.approx((1 / 63, 0.0), abs=1e-15)
    assert factors.h == pytest.approx((h0, 1.0, 0.0, 0.0), abs=1e-12)
    assert factors.current_residue == pytest.approx((2.0 - h0, 1.0), abs=1e-12)

    droop = np.array([[2, 0.5, 0, 0], [1, 0, 1, 0]]) / np.array([[63.0], [63.0**2]])
    factors = trim.factor(droop)
    h0 = np.sum(weight * (3 + u) * (u + 1)) / np.sum(weight * (u + 1) ** 2)
    assert h0 == pytest.approx(2.31, abs=0.01)
    assert factors.past_ratio == pytest.approx(0.5)
    assert factors.g == pytest.approx((0.0, 1 / 63**2), abs=1e-15)
    assert factors.h == pytest.approx((h0, 0.0, 1.0, 0.0), abs=1e-12)
    assert factors.current_residue == pytest.approx((2.0, 1.0 - h0), abs=1e-12)


def test_factor_takes_g_from_past_taps_only():
    g_true = np.array([1.2 / 63, -0.2 / 63**2])
    h_past = np.array([-0.003, -0.004, -0.002])
    current = np.array([0.03 / 63, 0.01 / 63**2])  # not along g
    factors = trim.factor(np.column_stack((current, np.outer(g_true, h_past))))
    assert factors.g == pytest.approx(tuple(g_true), rel=1e-9)
    assert factors.h[1:] == pytest.approx(tuple(h_past), rel=1e-9)
    assert factors.past_ratio < 1e-12


def test_past_droop_zero_refused():
    with pytest.raises(trim.TrimError, match="past taps is zero"):
        trim.factor([[0.01, 0, 0, 0], [0.0001, 0, 0, 0]])


def test_negative_full_code_droop_keeps_product():
    droop = np.array([[-0.01 / 63, -0.004 / 63, 0, 0], [-0.002 / 63**2, -0.0008 / 63**2, 0, 0]])
    factors = trim.factor(droop)
    assert np.allclose(np.outer(factors.g, factors.h), droop, rtol=1e-9, atol=1e-15)
    assert factors.h[0] > 0
    assert max(abs(factors.g[0]) * 63, abs(factors.g[1]) * 63**2) == pytest.approx(trim.G_HEADROOM)


def test_cancelling_bow_scaled_to_pin_headroom():
    # A static bow that cancels the droop at full code leaves g(63) near zero.
    g_true = np.array([-3.78 / 63, 3.57 / 63**2])
    h_true = np.array([0.0139, 0.0006, 0.0, 0.0004])
    factors = trim.factor(np.outer(g_true, h_true))
    assert np.allclose(np.outer(factors.g, factors.h), np.outer(g_true, h_true), rtol=1e-9, atol=1e-15)
    g1, g2, taps = trim.quantise(factors.g, factors.h)
    assert max(abs(g1), abs(g2)) <= 2047


# g = (1, -0.95) of full scale puts g(63) at 0.05, so g(63) = 1 would leave
# the pins and the trim takes the headroom scale.
def test_fallback_scale_end_to_end(plan):
    case = load_case("fallback_scale")
    result = trim.trim(plan.codes, synthetic_envelope(plan.codes, case))
    g1, g2, h = coefficients(case)

    assert max(abs(result.g[0]) * 63, abs(result.g[1]) * 63**2) == pytest.approx(trim.G_HEADROOM)
    assert within(np.outer(result.g, result.h).ravel(), np.outer((g1, g2), h).ravel())
    assert result.registers.h == (655, -437, -262, -131)

    trimmed = np.max(np.abs(step_errors(case, plan.codes, result.registers, truncation=False)))
    bypass = np.max(np.abs(step_errors(case, plan.codes, BYPASS, truncation=False)))
    assert 3 * trimmed <= bypass


def test_refit_that_does_not_settle_refused(plan, monkeypatch):
    case = load_case("budget_droop")
    envelope = synthetic_envelope(plan.codes, case, truncation=True, window="tester")
    monkeypatch.setattr(trim, "REFINE_PASSES", 1)
    with pytest.raises(trim.TrimError, match="did not settle"):
        trim.trim(plan.codes, envelope)


# STEP ERROR ON THE BUDGET DROOP
@pytest.fixture(scope="module")
def budget():
    return load_case("budget_droop")


def budget_trim(plan, case, weights=None):
    envelope = synthetic_envelope(plan.codes, case, truncation=True, window="tester")
    return trim.trim(plan.codes, envelope, weights)


def test_budget_step_error(plan, budget):
    trimmed = step_errors(budget, plan.codes, budget_trim(plan, budget).registers)
    bypass = step_errors(budget, plan.codes, BYPASS)

    # the budget's 0.86% less the first cycle's half step of 0.085%
    assert np.max(np.abs(bypass)) == pytest.approx(0.0078, abs=0.0002)
    assert np.max(np.abs(trimmed)) < 0.006
    assert 3 * np.max(np.abs(trimmed)) <= np.max(np.abs(bypass))


def test_weighted_fit_beats_uniform_on_tail(plan, budget):
    uniform = np.ones(len(plan.codes))
    weighted = np.max(np.abs(step_errors(budget, plan.codes, budget_trim(plan, budget).registers)))
    flat = np.max(np.abs(step_errors(budget, plan.codes, budget_trim(plan, budget, uniform).registers)))
    assert weighted < flat
    assert not flat <= weighted


def test_prediction_matches_trimmed_run(plan, budget):
    registers = budget_trim(plan, budget).registers
    codes = list(plan.codes)
    levels = predistorter.run(codes + [codes[-1]] * predistorter.LATENCY, registers)[predistorter.LATENCY:]
    applied = np.array(levels) / 4

    start = trim.step_window(codes)
    window = slice(start, start + trim.STEP_WINDOW)
    run = synthetic_envelope(codes, budget, truncation=True, levels=applied)[window]
    reference = synthetic_envelope(codes, budget, truncation=True, stiff=True)[window]
    measured = run / np.mean(run[-2:]) - reference / np.mean(reference[-2:])

    predicted = step_errors(budget, codes, registers)
    assert np.max(np.abs(predicted - measured)) < 2e-4


# INL AFTER TRIM
# The trimmed level at code n is the settled envelope times y/(4n), with y
# from the logic's own rounding.
def settled_inl(case, registers):
    levels = [0.0]
    for code in trim.INL_CODES[1:]:
        envelope = synthetic_envelope([code] * 24, case)[-1]
        y = predistorter.run([0] * 8 + [code] * 6, registers)[-1]
        levels.append(envelope * y / (4 * code))
    return measure.inl_lsb(trim.INL_CODES, levels)


# In bypass the static bow case gives n - a n^2 - b n^3 with a = 3.194e-4 and
# b = -2.726e-6, whose endpoint error peaks at code 16 with 0.0789 LSB (hand
# calculation).
def test_settled_inl_known_answer():
    assert settled_inl(load_case("static_bow"), BYPASS) == pytest.approx(0.0789, abs=5e-4)


TRIMMED_INL_CASES = {
    "static_bow": dict(truncation=True),
    "budget_droop": dict(truncation=True, window="tester"),
    "first_cycle_ramp": dict(window="tester"),
}


@pytest.mark.parametrize("name", list(TRIMMED_INL_CASES))
def test_trimmed_inl(name, plan):
    case = load_case(name)
    result = trim.trim(plan.codes, synthetic_envelope(plan.codes, case, **TRIMMED_INL_CASES[name]))
    assert settled_inl(case, result.registers) <= 0.2


# The top bench reads INL on the trimmed staircase, whose levels must be
# long enough for the logic's taps and the rail to settle.
@pytest.mark.parametrize("name", list(TRIMMED_INL_CASES))
def test_staircase_inl_reads_settled_inl(name, plan):
    case = load_case(name)
    registers = trim.trim(plan.codes, synthetic_envelope(plan.codes, case, **TRIMMED_INL_CASES[name])).registers
    codes = [0] * top.STARTUP_SAMPLES + top.staircase()
    levels = predistorter.run(codes + [codes[-1]] * predistorter.LATENCY, registers)[predistorter.LATENCY:]
    envelope = synthetic_envelope(codes, case, levels=np.array(levels) / 4)
    assert top.inl(envelope, codes) == pytest.approx(settled_inl(case, registers), abs=0.01)


# QUANTISATION AND D_REF
def test_pins_are_rounded_real_values(result):
    regs = result.registers
    assert regs.bypass == 0
    assert regs.g1 == round(result.g[0] * 64 * 2**10)
    assert regs.g2 == round(result.g[1] * 4096 * 2**10)
    assert regs.h == tuple(round(value * 2**15) for value in result.h)


def test_dref_covers_largest_droop(result):
    regs = result.registers
    largest = predistorter.max_droop(regs)
    assert 0 <= result.dref_raise <= 16
    assert 16 * regs.dref >= largest
    assert 16 * (regs.dref - result.dref_raise - 1) < largest


# PREDICTED STEP ERROR
def flat_capture(plan):
    codes = list(plan.codes)
    start = trim.step_window(codes)
    return codes, 0.01 * np.array(codes, dtype=float), start


def test_predicted_step_error_known_answer(plan):
    codes, envelope, start = flat_capture(plan)
    assert start == 51
    envelope[start] *= 0.99
    envelope[start + 1] *= 0.995
    reference = np.full(trim.STEP_WINDOW, 0.63)

    error = trim.predicted_step_error(codes, envelope, BYPASS, reference)
    assert error == pytest.approx([-0.01, -0.005] + [0.0] * 10, abs=1e-12)

    reference[0] *= 0.98
    error = trim.predicted_step_error(codes, envelope, BYPASS, reference)
    assert error[0] == pytest.approx(0.01, abs=1e-12)


def test_predicted_step_error_aligns_trimmed_codes(plan, result):
    codes, envelope, start = flat_capture(plan)
    regs = result.registers
    played = predistorter.run(list(codes) + [63] * predistorter.LATENCY, regs)[predistorter.LATENCY:]
    levels = np.array(played[start:start + trim.STEP_WINDOW], dtype=float)
    assert levels[0] != levels[-1]

    error = trim.predicted_step_error(codes, envelope, regs, np.full(trim.STEP_WINDOW, 0.63))
    assert error == pytest.approx(levels / levels[-1] - 1, abs=1e-12)


@pytest.mark.parametrize("kind", ["no_step", "short_plateau", "reference_length", "reference_nan", "lengths"])
def test_predicted_step_error_refuses(kind, plan):
    codes, envelope, start = flat_capture(plan)
    reference = np.full(trim.STEP_WINDOW, 0.63)
    if kind == "no_step":
        codes = [code if code != 63 else 62 for code in codes]
    if kind == "short_plateau":
        codes[start + 5] = 62
    if kind == "reference_length":
        reference = reference[:-1]
    if kind == "reference_nan":
        reference[3] = math.nan
    if kind == "lengths":
        envelope = envelope[:-1]
    with pytest.raises(trim.TrimError):
        trim.predicted_step_error(codes, envelope, BYPASS, reference)


def test_unraised_dref_covers_and_one_lower_fails(plan, budget):
    regs = budget_trim(plan, budget).registers
    unraised = dataclasses.replace(regs, dref=regs.dref - budget_trim(plan, budget).dref_raise)
    lower = dataclasses.replace(unraised, dref=unraised.dref - 1)
    assert trim.dref_covers(regs)
    assert trim.dref_covers(unraised)
    assert not trim.dref_covers(lower)


def test_settled_full_code_on_quarter_step(result):
    regs = result.registers
    played = predistorter.run([0] * 8 + [63] * 6, regs)
    output = predistorter.settled_level(63, regs)
    assert played[-1] == round(output)
    assert abs(output - round(output)) <= 0.04
    assert result.on_step
    assert result.settled_output == output


# The unraised full-code output of this case lies 0.062 quarter LSB from a
# step (run), between the tolerance and twice it.
def test_dref_raise_reaches_step_tolerance(plan):
    result = trim.trim(plan.codes, synthetic_envelope(plan.codes, load_case("dref_offset")))
    regs = result.registers
    unraised = trim.settled_output(dataclasses.replace(regs, dref=regs.dref - result.dref_raise))
    assert 0.04 < abs(unraised - round(unraised)) <= 0.08

    assert result.dref_raise > 0
    assert abs(result.settled_output - round(result.settled_output)) <= 0.04
    assert result.on_step


def test_coefficient_too_wide_refused(plan):
    strong = dict(CASE, h=[20 * value for value in CASE["h"]])
    with pytest.raises(trim.TrimError, match="outside"):
        trim.trim(plan.codes, synthetic_envelope(plan.codes, strong))


# REFUSALS
def bad_capture(kind, plan):
    codes = list(plan.codes)
    envelope = list(synthetic_envelope(codes, CASE))
    if kind == "empty":
        return [], []
    if kind == "lengths":
        return codes, envelope[:-1]
    if kind == "nan":
        envelope[40] = math.nan
        return codes, envelope
    if kind == "above":
        codes[40] = 64
        return codes, envelope
    if kind == "below":
        codes[40] = -1
        return codes, envelope
    if kind == "fraction":
        codes[40] = 31.5
        return codes, envelope
    if kind == "short":
        return codes[:12], envelope[:12]
    if kind == "two_levels":
        codes = [16] * 6 + [63] * 6
        codes *= 8
        return codes, list(synthetic_envelope(codes, CASE))
    if kind == "constant":
        codes = [40] * 60
        return codes, list(synthetic_envelope(codes, CASE))
    raise AssertionError(kind)


REFUSED = ["empty", "lengths", "nan", "above", "below", "fraction", "short", "two_levels", "constant"]


@pytest.mark.parametrize("kind", REFUSED)
def test_bad_capture_refused(kind, plan):
    codes, envelope = bad_capture(kind, plan)
    with pytest.raises(trim.TrimError):
        trim.trim(codes, envelope)


def test_rank_deficient_reason(plan):
    codes, envelope = bad_capture("two_levels", plan)
    with pytest.raises(trim.TrimError, match="full rank"):
        trim.fit(codes, envelope)


# COMMAND-LINE ENTRY
def test_entry_writes_trim(tmp_path, plan, result):
    capture = tmp_path / "capture.csv"
    write_capture(capture, plan.codes, synthetic_envelope(plan.codes, CASE))
    folder = tmp_path / "out"

    finished = run_entry(capture, folder)

    assert finished.returncode == 0, finished.stderr
    assert sorted(path.name for path in folder.iterdir()) == ["trim.hex", "trim.json"]
    assert predistorter.read_register_file(folder / "trim.hex") == result.registers
    written = json.loads((folder / "trim.json").read_text())
    assert written["registers"]["h"] == list(result.registers.h)
    assert written["registers"]["dref"] == result.registers.dref
    assert written["dref_raise"] == result.dref_raise
    assert written["gain"] == pytest.approx(result.gain, rel=1e-6)
    assert written["h"] == pytest.approx(list(result.h), rel=1e-6)
    assert abs(written["settled_full_code_fraction"]) <= 0.04
    assert written["past_singular_ratio"] == pytest.approx(result.past_ratio, abs=1e-6)
    assert written["current_tap_residue"] == pytest.approx(list(result.current_residue), abs=1e-6)


FILE_REFUSALS = {
    "empty_file": "",
    "header_only": "sample,code,envelope_v\n",
    "wrong_header": "sample,code,envelope\n0,0,0.0\n",
    "text": "sample,code,envelope_v\n0,zero,0.0\n",
    "missing_field": "sample,code,envelope_v\n0,0\n",
    "gap": "sample,code,envelope_v\n0,0,0.0\n2,8,0.08\n",
}


@pytest.mark.parametrize("kind", list(FILE_REFUSALS) + REFUSED)
def test_entry_refuses_and_writes_nothing(kind, tmp_path, plan):
    capture = tmp_path / "capture.csv"
    if kind in FILE_REFUSALS:
        capture.write_text(FILE_REFUSALS[kind])
    else:
        codes, envelope = bad_capture(kind, plan)
        if kind == "lengths":
            lines = ["sample,code,envelope_v"] + [f"{i},{c},{v}" for i, (c, v) in enumerate(zip(codes, envelope))]
            lines.append(f"{len(codes) - 1},{codes[-1]}")
            capture.write_text("\n".join(lines) + "\n")
        else:
            write_capture(capture, codes, envelope)
    folder = tmp_path / "out"
    folder.mkdir()

    finished = run_entry(capture, folder)

    assert finished.returncode != 0
    assert "refused" in finished.stderr
    assert list(folder.iterdir()) == []
