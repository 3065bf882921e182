import numpy as np
import pytest

from hulda import top

T = top.LO_PERIOD
STEP = 5e-12
VCCD = 1.8


def time_axis(samples):
    stop = top.FIRST_EDGE + (samples + top.LATENCY + 2) * top.CODE_PERIOD
    return np.arange(0, stop, STEP)


def enable_wave(t, edge, vccd=VCCD):
    return np.clip((t - edge) / 100e-12 + 0.5, 0, 1) * vccd


def carrier(t, amplitude):
    return amplitude * np.sin(2 * np.pi * top.LO_HZ * t + 0.3)


def synthetic_run(codes, amplitudes, enable_delay=150e-12, network_delay=60e-12, first_cycle=1.0):
    """A run whose load holds a known amplitude in each code period, after known delays.

    The load is the rf node delayed as a whole, carrier and envelope alike.
    Through a real network the envelope's 50% point also moves with the
    carrier's phase at the step, by up to tens of ps, and that part enters
    the trimmed and reference runs of a corner alike.

    The first LO cycle of each sample carries first_cycle times that sample's
    amplitude, as the output network's transition would.
    """
    t = time_axis(len(codes))
    first = next(index for index, code in enumerate(codes) if code > 0)
    edge = top.FIRST_EDGE + (first + top.LATENCY) * top.CODE_PERIOD + enable_delay
    sample_starts = top.FIRST_EDGE + (np.arange(len(codes)) + top.LATENCY) * top.CODE_PERIOD + enable_delay

    def envelope_at(times):
        index = np.searchsorted(sample_starts, times, side="right") - 1
        level = np.where(index >= 0, np.asarray(amplitudes)[np.clip(index, 0, None)], amplitudes[0])
        in_first = (index >= 0) & (times - sample_starts[np.clip(index, 0, None)] < T)
        return np.where(in_first, level * first_cycle, level)

    rf = carrier(t, envelope_at(t))
    load = carrier(t - network_delay, envelope_at(t - network_delay))
    leaf = np.where(np.sin(2 * np.pi * top.LO_HZ * t) > 0, 1.8, 0.0)
    return {"t": t, "load": load, "rf": rf, "enable": enable_wave(t, edge), "leaf": leaf}


CODES = [0, 0, 0, 0, 8, 8, 40, 40, 63, 63]
LEVELS = [0.01, 0.01, 0.01, 0.01, 0.10, 0.11, 0.50, 0.52, 0.80, 0.81]


# ENABLE AND NETWORK DELAY
@pytest.mark.parametrize("delay", [80e-12, 160e-12])
def test_enable_delay_known(delay):
    result = synthetic_run(CODES, LEVELS, enable_delay=delay)
    assert top.enable_delay(result, CODES, VCCD) == pytest.approx(delay, abs=2e-12)


def test_enable_delay_refuses_late_edge():
    result = synthetic_run(CODES, LEVELS, enable_delay=top.ENABLE_WINDOW + 0.2e-9)
    with pytest.raises(top.BenchError):
        top.enable_delay(result, CODES, VCCD)


# The routed logic at the slow corner takes up to about 2.3 ns, beyond a
# quarter code period (2.19 ns).
def test_enable_delay_accepts_a_slow_corner_edge():
    result = synthetic_run(CODES, LEVELS, enable_delay=3.0e-9)
    assert top.enable_delay(result, CODES, VCCD) == pytest.approx(3.0e-9, abs=5e-12)


def test_enable_delay_needs_a_code():
    result = synthetic_run(CODES, LEVELS)
    with pytest.raises(top.BenchError):
        top.enable_delay(result, [0] * len(CODES), VCCD)


@pytest.mark.parametrize("delay", [40e-12, 120e-12, -30e-12])
def test_network_delay_known(delay):
    result = synthetic_run(CODES, LEVELS, network_delay=delay)
    enable = top.enable_delay(result, CODES, VCCD)
    assert top.network_delay(result, CODES, enable) == pytest.approx(delay, abs=6e-12)


def test_network_delay_refuses_flat_record():
    result = synthetic_run(CODES, [0.5] * len(CODES))
    enable = top.enable_delay(result, CODES, VCCD)
    with pytest.raises(top.BenchError):
        top.network_delay(result, CODES, enable)


# ENVELOPE WINDOWS
# Neighbouring samples differ by at least 1%, so a window one code period off
# reads the wrong sample.
def test_windows_read_each_sample():
    result = synthetic_run(CODES, LEVELS)
    amplitudes, _, _ = top.envelopes(result, CODES, VCCD)
    assert amplitudes[4:] == pytest.approx(LEVELS[4:], rel=2e-3)


def test_tester_window_leaves_out_the_first_cycle():
    result = synthetic_run(CODES, LEVELS, first_cycle=0.6)
    whole, _, _ = top.envelopes(result, CODES, VCCD)
    tester, _, _ = top.envelopes(result, CODES, VCCD, top.TESTER_SKIP_CYCLES)
    assert tester[4:] == pytest.approx(LEVELS[4:], rel=2e-3)
    assert whole[4:] == pytest.approx(np.array(LEVELS[4:]) * (0.6 + 7) / 8, rel=5e-3)


# ENABLE PHASE
@pytest.mark.parametrize("degrees", [270, 90, 45])
def test_enable_phase_known(degrees):
    t = time_axis(4)
    edge = top.FIRST_EDGE + top.LATENCY * top.CODE_PERIOD + 150e-12
    rise = edge - degrees / 360 * T
    leaf = np.where(((t - rise) / T) % 1 < 0.5, 1.8, 0.0)
    result = {"t": t, "leaf": leaf}
    assert top.enable_phase(result, 150e-12, 1.8) == pytest.approx(degrees, abs=1.0)


# STEP SEARCH AND PLATEAUS
def test_step_search_takes_the_last_step():
    codes = [16] * 6 + [63] * 12 + [16] * 6 + [63] * 12
    amplitudes = np.arange(len(codes), dtype=float)
    window, full, index = top.step_figures(list(amplitudes), codes)
    assert index == 24
    assert window[0] == 24 and full == pytest.approx(34.5)


def test_step_search_with_the_step_first():
    codes = [16] + [63] * 12 + [0] * 3
    amplitudes = np.arange(len(codes), dtype=float)
    window, full, index = top.step_figures(list(amplitudes), codes)
    assert index == 1 and len(window) == top.STEP_WINDOW and full == pytest.approx(11.5)


def test_step_search_refuses_a_short_step():
    with pytest.raises(top.BenchError):
        top.step_figures([1.0] * 18, [16] * 7 + [63] * 11)


def test_plateau_levels_first_and_last():
    codes = [0] * 6 + [8] * 6 + [63] * 6
    amplitudes = np.concatenate((np.linspace(0, 1, 6), np.linspace(2, 3, 6), np.linspace(4, 5, 6)))
    levels = top.plateau_levels(amplitudes, codes, (0, 63))
    assert levels == pytest.approx([0.9, 4.9])


# RUN SEQUENCES
# Trimmed runs wait for every coefficient, and bypass runs only for the
# synchroniser, before their first nonzero code.
@pytest.mark.parametrize("codes, zeros", [
    (top.capture_codes(), top.BYPASS_LEAD),
    (top.reference_codes(), top.BYPASS_LEAD),
    (top.trimmed_codes(False), top.logic.SETTLE_EDGES),
    (top.trimmed_codes(True), top.logic.SETTLE_EDGES),
])
def test_runs_hold_code_0_while_the_logic_settles(codes, zeros):
    first = next(index for index, code in enumerate(codes) if code != 0)
    assert first >= zeros


def test_run_lengths():
    assert top.STARTUP_SAMPLES == 6
    assert len(top.capture_codes()) == 3 + 45 + 24 + 24
    assert len(top.trimmed_codes(False)) == 6 + 45 + 6 + 12
    assert len(top.trimmed_codes(True)) == 6 + 45
    assert top.reference_codes() == [0] * 3 + [16] * 8 + [63] * 12
    assert top.trimmed_codes(False)[-18:] == [16] * 6 + [63] * 12
