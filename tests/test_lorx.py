from pathlib import Path

import numpy as np
import pytest

from hulda import lorx

CASES = Path(__file__).parent / "cases"
LO = 915e6
PERIOD = 1 / LO
VDD = 1.8
RAMP = 1e-6
RAIL_AT_90 = 0.9 * RAMP
STEP = 5e-12
EDGE = 40e-12
FIRST_RISE = 0.8e-6 + 0.3e-9  # mid-ramp time of the first rising edge


def record(duty_before, duty_after, switch_time, stop=1.0e-6 + 60e-9, swing=1.0, delay=0.0):
    """A square LO on a ramping rail, with one duty before switch_time and another from the next rising edge on."""
    t = np.arange(0.8e-6, stop, STEP)
    rail = VDD * np.minimum(t / RAMP, 1.0)
    first_rise = FIRST_RISE + delay
    cycle = np.floor((t - first_rise + EDGE / 2) / PERIOD)
    phase = t - (first_rise - EDGE / 2) - cycle * PERIOD
    rise_time = first_rise + cycle * PERIOD
    duty = np.where(rise_time >= switch_time, duty_after, duty_before)
    fall_start = duty * PERIOD
    shape = np.clip(phase / EDGE, 0, 1) - np.clip((phase - fall_start) / EDGE, 0, 1)
    leaf = rail * (0.5 + swing * (shape - 0.5))
    return t, rail, leaf


def first_rise_after(time):
    return FIRST_RISE + np.ceil((time - FIRST_RISE) / PERIOD) * PERIOD


# START-UP TIME
def test_known_startup_time():
    switch = RAIL_AT_90 + 37e-9
    t, rail, leaf = record(0.30, 0.50, switch)

    found = lorx.startup_ns(t, rail, leaf, VDD)

    expected = (first_rise_after(switch) - RAIL_AT_90) * 1e9
    assert 37 < expected < 38.2
    assert found == pytest.approx(expected, abs=0.02)


def test_running_receiver_waits_only_for_next_edge():
    t, rail, leaf = record(0.50, 0.50, 0.0)

    found = lorx.startup_ns(t, rail, leaf, VDD)

    assert found == pytest.approx((first_rise_after(RAIL_AT_90) - RAIL_AT_90) * 1e9, abs=0.02)
    assert 0 < found < PERIOD * 1e9


def test_receiver_that_never_starts():
    t, rail, leaf = record(0.30, 0.30, 0.0)
    assert lorx.startup_ns(t, rail, leaf, VDD) is None

    assert lorx.startup_ns(t, rail, np.zeros_like(t), VDD) is None


def test_half_swing_is_not_counted():
    t, rail, leaf = record(0.50, 0.50, 0.0, swing=0.6)
    assert lorx.startup_ns(t, rail, leaf, VDD) is None


@pytest.mark.parametrize("duty", [0.43, 0.57])
def test_duty_outside_window_is_not_counted(duty):
    switch = RAIL_AT_90 + 20e-9
    t, rail, leaf = record(duty, 0.50, switch)

    found = lorx.startup_ns(t, rail, leaf, VDD)

    assert found == pytest.approx((first_rise_after(switch) - RAIL_AT_90) * 1e9, abs=0.02)


@pytest.mark.parametrize("duty", [0.46, 0.54])
def test_duty_inside_window_is_counted(duty):
    t, rail, leaf = record(duty, duty, 0.0)
    found = lorx.startup_ns(t, rail, leaf, VDD)
    assert found == pytest.approx((first_rise_after(RAIL_AT_90) - RAIL_AT_90) * 1e9, abs=0.02)


def test_fifteen_good_cycles_are_not_enough():
    t, rail, leaf = record(0.50, 0.50, 0.0, stop=first_rise_after(RAIL_AT_90) + 15.5 * PERIOD)
    assert lorx.startup_ns(t, rail, leaf, VDD) is None


def test_rail_that_never_reaches_ninety_percent():
    t, rail, leaf = record(0.50, 0.50, 0.0)
    assert lorx.startup_ns(t, 0.85 * rail, 0.85 * leaf, VDD) is None


def test_record_that_starts_too_late():
    t, rail, leaf = record(0.50, 0.50, 0.0)
    late = t > RAIL_AT_90 + 1e-9
    with pytest.raises(lorx.RecordError, match="begins after"):
        lorx.startup_ns(t[late], rail[late], leaf[late], VDD)


@pytest.mark.parametrize("change", ["missing", "short", "nan", "lengths", "backwards", "text", "vdd"])
def test_startup_refuses_bad_input(change):
    t, rail, leaf = record(0.50, 0.50, 0.0)
    vdd = VDD
    if change == "missing":
        leaf = None
    elif change == "short":
        t, rail, leaf = t[:2], rail[:2], leaf[:2]
    elif change == "nan":
        leaf = leaf.copy()
        leaf[100] = np.nan
    elif change == "lengths":
        leaf = leaf[:-1]
    elif change == "backwards":
        t = t[::-1]
    elif change == "text":
        leaf = ["high"] * len(t)
    elif change == "vdd":
        vdd = 0.0
    with pytest.raises(lorx.RecordError):
        lorx.startup_ns(t, rail, leaf, vdd)


# SKEW
def test_known_skew():
    t, rail, leaf = record(0.50, 0.50, 0.0)
    _, _, late = record(0.50, 0.50, 0.0, delay=3e-12)
    _, _, early = record(0.50, 0.50, 0.0, delay=-4e-12)

    assert lorx.skew_ps(t, rail, [leaf, late, early]) == pytest.approx(7.0, abs=0.1)


def test_skew_with_a_dead_leaf():
    t, rail, leaf = record(0.50, 0.50, 0.0)
    assert lorx.skew_ps(t, rail, [leaf, np.zeros_like(t)]) is None


def test_skew_needs_two_leaves():
    t, rail, leaf = record(0.50, 0.50, 0.0)
    with pytest.raises(lorx.RecordError):
        lorx.skew_ps(t, rail, [leaf])


# RECORDS AND COMMAND LINE
def write_record(path, t, rail, *leaves):
    names = ["time", "rail"] + [f"leaf{n}" for n in range(len(leaves))]
    rows = np.column_stack([t, rail, *leaves])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows) + "\n")


def test_command_line_prints_latest_leaf(tmp_path, capsys):
    early = RAIL_AT_90 + 10e-9
    late = RAIL_AT_90 + 50e-9
    t, rail, leaf_early = record(0.30, 0.50, early)
    _, _, leaf_late = record(0.30, 0.50, late)
    write_record(tmp_path / "lorx_startup.dat", t, rail, leaf_early, leaf_late)

    assert lorx.main(["startup", str(tmp_path / "lorx_startup.dat"), "--vdd", str(VDD)]) == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    expected = (first_rise_after(late) - RAIL_AT_90) * 1e9
    assert float(printed["startup_ns"]) == pytest.approx(expected, abs=0.02)
    assert float(printed["skew_ps"]) == pytest.approx(0.0, abs=0.1)


def test_command_line_prints_nan_when_never_started(tmp_path, capsys, monkeypatch):
    t, rail, leaf = record(0.30, 0.30, 0.0)
    write_record(tmp_path / "lorx_startup.dat", t, rail, leaf)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))

    assert lorx.main(["startup", str(tmp_path / "lorx_startup.dat")]) == 0

    assert "startup_ns = nan" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["lorx_garbled.dat", "lorx_ragged.dat", "lorx_header_only.dat", "lorx_no_leaf.dat", "lorx_absent.dat"])
def test_command_line_refuses_bad_file(name, capsys):
    assert lorx.main(["startup", str(CASES / name), "--vdd", str(VDD)]) != 0
    assert "startup_ns" not in capsys.readouterr().out


def test_command_line_needs_vdd(tmp_path, monkeypatch):
    t, rail, leaf = record(0.50, 0.50, 0.0)
    write_record(tmp_path / "lorx_startup.dat", t, rail, leaf)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(SystemExit):
        lorx.main(["startup", str(tmp_path / "lorx_startup.dat")])
