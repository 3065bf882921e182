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


def record(duty_before, duty_after, switch_time, stop=1.0e-6 + 60e-9, swing=1.0, delay=0.0, centre=0.5,
           held=None):
    """A square LO on a ramping rail, with one duty before switch_time and another from the next rising edge on.

    delay may be a function of the cycle number. held is a (start, stop)
    window in which the leaf holds the level it had at its start.
    """
    t = np.arange(0.8e-6, stop, STEP)
    rail = VDD * np.minimum(t / RAMP, 1.0)
    cycle = np.floor((t - FIRST_RISE + EDGE / 2) / PERIOD)
    shift = delay(cycle) if callable(delay) else delay
    phase = t - (FIRST_RISE + shift - EDGE / 2) - cycle * PERIOD
    rise_time = FIRST_RISE + cycle * PERIOD
    duty = np.where(rise_time >= switch_time, duty_after, duty_before)
    fall_start = duty * PERIOD
    shape = np.clip(phase / EDGE, 0, 1) - np.clip((phase - fall_start) / EDGE, 0, 1)
    if held is not None:
        inside = (t >= held[0]) & (t < held[1])
        shape[inside] = shape[np.nonzero(inside)[0][0]]
    leaf = rail * (centre + swing * (shape - 0.5))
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


def test_leaf_that_reaches_ninety_percent_but_never_ten():
    t, rail, leaf = record(0.50, 0.50, 0.0, swing=0.8, centre=0.55)
    assert leaf.max() > 0.9 * rail.max() and (leaf / rail)[t > RAIL_AT_90].min() > 0.12

    assert lorx.startup_ns(t, rail, leaf, VDD) is None


def test_reference_time_counts_from_given_time():
    switch = RAIL_AT_90 + 37e-9
    reference = RAIL_AT_90 + 20e-9
    t, rail, leaf = record(0.30, 0.50, switch)

    found = lorx.startup_ns(t, rail, leaf, VDD, reference=reference)

    assert found == pytest.approx((first_rise_after(switch) - reference) * 1e9, abs=0.02)
    assert found < lorx.startup_ns(t, rail, leaf, VDD) - 19


def test_reference_time_on_a_settled_rail():
    t, rail, leaf = record(0.50, 0.50, 0.0)
    settled = t > RAMP + 1e-9
    reference = RAMP + 5e-9

    found = lorx.startup_ns(t[settled], rail[settled], leaf[settled], VDD, reference=reference)

    assert found == pytest.approx((first_rise_after(reference) - reference) * 1e9, abs=0.02)


@pytest.mark.parametrize("reference", [0.5e-6, 2e-6, float("nan")])
def test_reference_time_outside_record(reference):
    t, rail, leaf = record(0.50, 0.50, 0.0)
    with pytest.raises(lorx.RecordError):
        lorx.startup_ns(t, rail, leaf, VDD, reference=reference)


def test_startup_is_after_the_last_bad_cycle():
    early = RAIL_AT_90 + 5e-9
    late = RAIL_AT_90 + 30e-9
    _, _, clean = record(0.30, 0.50, early)
    t, rail, _ = record(0.30, 0.50, early)
    _, _, relapse = record(0.40, 0.50, late)
    leaf = np.where(t < early + 20e-9, clean, relapse)  # good from 5 ns, one bad run near 30 ns

    found = lorx.startup_ns(t, rail, leaf, VDD)

    assert found == pytest.approx((first_rise_after(late) - RAIL_AT_90) * 1e9, abs=0.02)


def test_segment_end_leaves_out_later_cycles():
    until = RAIL_AT_90 + 40e-9
    t, rail, leaf = record(0.50, 0.30, until)

    assert lorx.startup_ns(t, rail, leaf, VDD) is None
    found = lorx.startup_ns(t, rail, leaf, VDD, until=until)
    assert found == pytest.approx((first_rise_after(RAIL_AT_90) - RAIL_AT_90) * 1e9, abs=0.02)


def test_leaf_that_stops_before_segment_end():
    stopped = (RAIL_AT_90 + 30e-9, 2e-6)
    t, rail, leaf = record(0.50, 0.50, 0.0, held=stopped)
    assert lorx.startup_ns(t, rail, leaf, VDD) is None


# STATIC LEAVES
def test_static_leaf_and_one_settling_transition():
    window = (RAIL_AT_90 + 20e-9, RAIL_AT_90 + 40e-9)
    t, rail, leaf = record(0.50, 0.50, 0.0, held=window)
    assert lorx.toggles(t, rail, leaf, *window) == 0

    settle = RAIL_AT_90 + 30e-9
    leaf = np.where((t >= settle) & (t < window[1]), rail - leaf, leaf)
    assert lorx.toggles(t, rail, leaf, *window) == 1


def test_leaf_that_toggles_while_lo_is_stopped():
    window = (RAIL_AT_90 + 20e-9, RAIL_AT_90 + 40e-9)
    t, rail, leaf = record(0.50, 0.50, 0.0)

    assert lorx.toggles(t, rail, leaf, *window) == pytest.approx(2 * 20e-9 / PERIOD, abs=2)


def test_mid_rail_wobble_is_no_toggle():
    window = (RAIL_AT_90 + 20e-9, RAIL_AT_90 + 40e-9)
    t, rail, _ = record(0.50, 0.50, 0.0)
    leaf = rail * (0.5 + 0.15 * np.sin(2 * np.pi * LO * t))
    assert lorx.toggles(t, rail, leaf, *window) == 0


def test_static_window_outside_record():
    t, rail, leaf = record(0.50, 0.50, 0.0)
    with pytest.raises(lorx.RecordError):
        lorx.toggles(t, rail, leaf, RAIL_AT_90, 3e-6)


# DUTY
@pytest.mark.parametrize("duty", [0.42, 0.50, 0.57])
def test_known_duty(duty):
    t, rail, leaf = record(duty, duty, 0.0)
    duties = lorx.leaf_duty(t, rail, leaf)
    assert duties.size == lorx.DUTY_CYCLES
    assert duties == pytest.approx(duty, abs=0.002)


def test_duty_needs_whole_cycles():
    t, rail, leaf = record(0.50, 0.50, 0.0, stop=FIRST_RISE + 5.5 * PERIOD)
    assert lorx.leaf_duty(t, rail, leaf) is None
    t, rail, leaf = record(0.50, 0.50, 0.0, held=(RAIL_AT_90 + 50e-9, 2e-6))
    assert lorx.leaf_duty(t, rail, leaf) is None


@pytest.mark.parametrize("values, expected", [([0.47, 0.54], 0.54), ([0.54, 0.47], 0.54),
                                              ([0.46, 0.53], 0.46), ([0.53, 0.46], 0.46)])
def test_worst_duty_in_either_order(values, expected):
    assert lorx.worst_duty(values) == expected


def test_worst_duty_of_nothing():
    with pytest.raises(lorx.RecordError):
        lorx.worst_duty([])


# SKEW
def test_known_skew():
    t, rail, leaf = record(0.50, 0.50, 0.0)
    _, _, late = record(0.50, 0.50, 0.0, delay=3e-12)
    _, _, early = record(0.50, 0.50, 0.0, delay=-4e-12)

    assert lorx.skew_ps(t, rail, [leaf, late, early]) == pytest.approx(7.0, abs=0.1)


def test_skew_that_varies_per_cycle():
    per_cycle = [0.0, 2e-12, 9e-12, 3e-12, 1e-12]
    t, rail, leaf = record(0.50, 0.50, 0.0)
    _, _, wander = record(0.50, 0.50, 0.0, delay=lambda cycle: np.take(per_cycle, cycle.astype(int) % 5))

    assert lorx.skew_ps(t, rail, [leaf, wander]) == pytest.approx(9.0, abs=0.1)
    assert lorx.skew_ps(t, rail, [wander, leaf]) == pytest.approx(9.0, abs=0.1)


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


@pytest.mark.parametrize("late_first", [False, True])
def test_command_line_prints_latest_leaf(tmp_path, capsys, late_first):
    early = RAIL_AT_90 + 10e-9
    late = RAIL_AT_90 + 50e-9
    t, rail, leaf_early = record(0.30, 0.50, early)
    _, _, leaf_late = record(0.30, 0.50, late)
    leaves = (leaf_late, leaf_early) if late_first else (leaf_early, leaf_late)
    write_record(tmp_path / "lorx_startup.dat", t, rail, *leaves)

    assert lorx.main(["startup", str(tmp_path / "lorx_startup.dat"), "--vdd", str(VDD)]) == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    expected = (first_rise_after(late) - RAIL_AT_90) * 1e9
    assert float(printed["startup_ns"]) == pytest.approx(expected, abs=0.02)
    assert float(printed["skew_ps"]) == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("order", [("early", "late"), ("late", "early")])
def test_two_files_give_the_later_startup_and_larger_skew(tmp_path, capsys, order):
    times = {"early": RAIL_AT_90 + 10e-9, "late": RAIL_AT_90 + 50e-9}
    skews = {"early": 2e-12, "late": 6e-12}
    paths = []
    for name in order:
        t, rail, leaf = record(0.30, 0.50, times[name])
        _, _, shifted = record(0.30, 0.50, times[name], delay=skews[name])
        write_record(tmp_path / f"{name}.dat", t, rail, leaf, shifted)
        paths.append(str(tmp_path / f"{name}.dat"))

    assert lorx.main(["startup", *paths, "--vdd", str(VDD)]) == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["startup_ns"]) == pytest.approx((first_rise_after(times["late"]) - RAIL_AT_90) * 1e9, abs=0.02)
    assert float(printed["skew_ps"]) == pytest.approx(6.0, abs=0.1)


def stop_and_restart(tmp_path, toggling):
    """A record whose LO runs from the ramp, stops, and restarts at 1.04 us with a bad first 12 ns."""
    stop, restart = RAIL_AT_90 + 60e-9, RAIL_AT_90 + 140e-9
    t, rail, leaf = record(0.30, 0.50, RAIL_AT_90 + 10e-9, stop=RAIL_AT_90 + 200e-9)
    _, _, restarted = record(0.30, 0.50, restart + 12e-9, stop=RAIL_AT_90 + 200e-9)
    leaf = np.where(t < restart, leaf, restarted)
    if not toggling:
        leaf = np.where((t >= stop) & (t < restart), leaf[np.searchsorted(t, stop)], leaf)
    write_record(tmp_path / "lorx_startup.dat", t, rail, leaf)
    windows = ["--start", f"rail:{stop * 1e9}", "--static", f"{(stop + 5e-9) * 1e9}:{restart * 1e9}",
               "--start", f"{restart * 1e9}:{(RAIL_AT_90 + 200e-9) * 1e9}"]
    return [str(tmp_path / "lorx_startup.dat"), "--vdd", str(VDD), *windows], restart


def test_command_line_stop_and_restart(tmp_path, capsys):
    arguments, restart = stop_and_restart(tmp_path, toggling=False)

    assert lorx.main(["startup", *arguments]) == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["startup_ns"]) == pytest.approx((first_rise_after(restart + 12e-9) - restart) * 1e9, abs=0.02)


def test_command_line_fails_when_a_leaf_toggles_with_lo_stopped(tmp_path, capsys):
    arguments, _ = stop_and_restart(tmp_path, toggling=True)

    assert lorx.main(["startup", *arguments]) == 0

    output = capsys.readouterr().out
    assert "startup_ns = nan" in output
    assert "transitions with the LO stopped" in output


@pytest.mark.parametrize("window", ["rail", "5:", "a:b", "40:30", "1:2:3"])
def test_command_line_refuses_bad_window(tmp_path, window):
    t, rail, leaf = record(0.50, 0.50, 0.0)
    write_record(tmp_path / "lorx_startup.dat", t, rail, leaf)
    with pytest.raises(SystemExit):
        lorx.main(["startup", str(tmp_path / "lorx_startup.dat"), "--vdd", str(VDD), "--start", window])


@pytest.mark.parametrize("order", [(0.47, 0.545), (0.545, 0.47)])
def test_command_line_duty_in_either_order(tmp_path, capsys, order):
    t, rail, first = record(order[0], order[0], 0.0)
    _, _, second = record(order[1], order[1], 0.0)
    write_record(tmp_path / "lorx_duty.dat", t, rail, first, second)

    assert lorx.main(["duty", str(tmp_path / "lorx_duty.dat")]) == 0

    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(printed["leaf_duty_pct"]) == pytest.approx(54.5, abs=0.2)


def test_command_line_duty_of_a_dead_leaf(tmp_path, capsys):
    t, rail, leaf = record(0.50, 0.50, 0.0)
    write_record(tmp_path / "lorx_duty.dat", t, rail, leaf, np.zeros_like(t))

    assert lorx.main(["duty", str(tmp_path / "lorx_duty.dat")]) == 0

    assert "leaf_duty_pct = nan" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["lorx_garbled.dat", "lorx_ragged.dat", "lorx_header_only.dat", "lorx_no_leaf.dat", "lorx_absent.dat"])
def test_command_line_duty_refuses_bad_file(name, capsys):
    assert lorx.main(["duty", str(CASES / name)]) != 0
    assert "leaf_duty_pct" not in capsys.readouterr().out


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
