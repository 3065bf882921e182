import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from hulda import predistorter, trim

ROOT = Path(__file__).resolve().parents[1]
CASE = json.loads((ROOT / "tests" / "cases" / "trim_synthetic_droop.json").read_text())


def synthetic_envelope(codes, case, truncation=False):
    x = np.asarray(codes, dtype=float)
    padded = np.concatenate((np.zeros(trim.TAPS - 1), x))  # code 0 before the capture
    droop = np.zeros(len(x))
    for tap, h in enumerate(case["h"]):
        past = padded[trim.TAPS - 1 - tap:trim.TAPS - 1 - tap + len(x)]
        droop += h * (case["g1"] * past + case["g2"] * past**2)
    envelope = case["gain"] * x * (1 - droop)
    if truncation:
        previous = np.concatenate(([0.0], x[:-1]))
        following = np.concatenate((x[1:], x[-1:]))
        envelope += case["b1"] * (x - previous) + case["b2"] * (following - x)
    return envelope


def normalised_truth(case):
    full = case["g1"] * 63 + case["g2"] * 63**2
    g = (case["g1"] / full, case["g2"] / full)
    h = tuple(value * full for value in case["h"])
    return g, h


def within(recovered, expected, tolerance=0.02):
    return all(abs(r - e) <= tolerance * abs(e) for r, e in zip(recovered, expected, strict=True))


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
    assert len(codes) == 9 * 6 + 4 * 6 + 24
    assert codes[:54] == tuple(code for code in trim.INL_CODES for _ in range(6))
    assert codes[54:78] == (16,) * 6 + (63,) * 12 + (16,) * 6
    assert all(0 <= code <= 63 for code in codes[78:])
    assert trim.capture_plan().codes == codes
    assert trim.capture_plan(seed=2).codes[78:] != codes[78:]

    assert sum(plan.settled) == 12 * 2
    assert sum(plan.after_burst_edge) == 3 * 3
    assert [index for index, edge in enumerate(plan.after_burst_edge) if edge] == [
        54, 55, 56, 60, 61, 62, 72, 73, 74
    ]


@pytest.mark.parametrize("seed", [trim.DEFAULT_SEED, *range(2, 12), 195, 196])
def test_weights_read_from_codes_match_plan(seed):
    plan = trim.capture_plan(seed)
    assert plan.codes[78] != plan.codes[77]
    assert np.array_equal(trim.sample_weights(plan.codes), plan.weights())


# RECOVERY
def test_recovers_synthetic_droop(result):
    g, h = normalised_truth(CASE)
    assert within(result.g, g)
    assert within(result.h, h)
    assert within([result.gain], [CASE["gain"]])
    assert result.rank1_residue < 1e-6


def test_reversed_taps_fail_the_check(result):
    _, h = normalised_truth(CASE)
    assert not within(result.h, tuple(reversed(h)))


def test_truncation_terms_leave_droop_in_place(plan):
    clean = trim.fit(plan.codes, synthetic_envelope(plan.codes, CASE))
    cut = trim.fit(plan.codes, synthetic_envelope(plan.codes, CASE, truncation=True))
    clean_g, clean_h, _ = trim.factor(clean.droop)
    cut_g, cut_h, _ = trim.factor(cut.droop)

    assert within(cut_g, clean_g)
    assert within(cut_h, clean_h)
    assert within([cut.b1, cut.b2], [CASE["b1"], CASE["b2"]])
    assert abs(clean.b1) < 1e-9 and abs(clean.b2) < 1e-9


def test_rank1_residue_of_known_matrix():
    droop = [[2 / 63, 0, 0, 0], [0, 1 / 63**2, 0, 0]]
    g, h, residue = trim.factor(droop)
    assert residue == pytest.approx(1 / math.sqrt(5))
    assert g[0] * 63 + g[1] * 63**2 == pytest.approx(1.0)
    assert h == pytest.approx((2.0, 0.0, 0.0, 0.0), abs=1e-12)


def test_negative_full_code_droop_keeps_product():
    droop = np.array([[-0.01 / 63, -0.004 / 63, 0, 0], [-0.002 / 63**2, -0.0008 / 63**2, 0, 0]])
    g, h, _ = trim.factor(droop)
    assert np.allclose(np.outer(g, h), droop, rtol=1e-9, atol=1e-15)
    assert h[0] > 0
    assert max(abs(g[0]) * 63, abs(g[1]) * 63**2) == pytest.approx(trim.G_HEADROOM)


def test_cancelling_bow_scaled_to_pin_headroom():
    # A static bow that cancels the droop at full code leaves g(63) near zero.
    g_true = np.array([-3.78 / 63, 3.57 / 63**2])
    h_true = np.array([0.0139, 0.0006, 0.0, 0.0004])
    g, h, _ = trim.factor(np.outer(g_true, h_true))
    assert np.allclose(np.outer(g, h), np.outer(g_true, h_true), rtol=1e-9, atol=1e-15)
    g1, g2, taps = trim.quantise(g, h)
    assert max(abs(g1), abs(g2)) <= 2047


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


def test_settled_full_code_on_quarter_step(result):
    regs = result.registers
    droop = predistorter.droop((63, 63, 63, 63), regs)
    output = predistorter.scaled_numerator(63, droop, regs) / 65536
    assert abs(output - round(output)) <= 0.04
    assert result.on_step
    assert result.settled_output == output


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
