import numpy as np
import pytest

from hulda import staircase, trim

T = staircase.LO_PERIOD


def record(levels, first_cycle=1.0):
    t = np.arange(0, staircase.START + 9 * staircase.CODE_PERIOD + 1e-9, 4e-12)
    index = np.clip(((t - staircase.START) // staircase.CODE_PERIOD).astype(int), -1, 8)
    amplitude = np.where(index < 0, levels[0], np.asarray(levels)[np.clip(index, 0, 8)])
    # a disturbed first cycle of each code period must not reach the window
    start = staircase.START + np.clip(index, 0, 8) * staircase.CODE_PERIOD
    amplitude = np.where((index >= 0) & (t - start < T), amplitude * first_cycle, amplitude)
    return t, amplitude * np.sin(2 * np.pi * staircase.LO_HZ * t + 1.1)


def test_levels_of_known_staircase():
    levels = [0.01 + 0.0108 * code for code in trim.INL_CODES]
    levels[4] += 0.0054  # half an LSB at code 32
    t, load = record(levels, first_cycle=0.7)
    assert staircase.levels(t, load) == pytest.approx(levels, rel=1e-3)


def write_logs(folder, values):
    paths = []
    for index, (inl, full) in enumerate(values):
        path = folder / f"post{index}.log"
        path.write_text(f"inl_lsb = {inl}\nfull_code_v = {full}\nlsb_mv = 10.8\n")
        paths.append(path)
    return paths


@pytest.mark.parametrize("order", [1, -1])
def test_spread_known_answer(tmp_path, order):
    values = [(0.1, 0.68), (0.3, 0.70), (0.2, 0.69)][::order]
    count, summary = staircase.spread(write_logs(tmp_path, values))
    assert count == 3
    assert summary["inl_lsb"]["mean"] == pytest.approx(0.2)
    assert summary["inl_lsb"]["greatest"] == pytest.approx(0.3)
    assert summary["inl_lsb"]["sigma"] == pytest.approx(0.1)
    assert summary["full_code_v"]["least"] == pytest.approx(0.68)


@pytest.mark.parametrize("text", ["", "inl_lsb = 0.1\n", "inl_lsb = x\nfull_code_v = 0.7\n"])
def test_spread_refuses_a_bad_log(tmp_path, text):
    good = write_logs(tmp_path, [(0.1, 0.68)])
    bad = tmp_path / "bad.log"
    bad.write_text(text)
    with pytest.raises(ValueError):
        staircase.spread(good + [bad])


def test_spread_refuses_no_logs(tmp_path):
    with pytest.raises(ValueError):
        staircase.spread([])
    with pytest.raises(ValueError):
        staircase.spread([tmp_path / "missing.log"])


def test_record_refuses_garbled_file(tmp_path):
    path = tmp_path / "garbled.dat"
    path.write_text("time v(load)\n1 2 3\n")
    with pytest.raises(ValueError):
        staircase.read(path)
