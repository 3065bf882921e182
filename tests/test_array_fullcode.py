import math
import pathlib
import re
import subprocess

import pytest

DECK = pathlib.Path(__file__).resolve().parent.parent / "tb" / "array_fullcode.sp"
LO_HZ = 915e6


def measurement_lines():
    """The deck's own tran line and LO-bin measurement."""
    lines = DECK.read_text().splitlines()
    tran = next(line for line in lines if line.startswith("tran "))
    start = lines.index("linearize v(load)")
    end = lines.index("print pout_dbm")
    return tran, lines[start:end + 1]


def run(source, tmp_path, tran=None):
    deck_tran, measurement = measurement_lines()
    text = "\n".join(["known signal", source, ".control", "set num_threads=1", "save all",
                      tran or deck_tran, *measurement, ".endc", ".end", ""])
    deck = tmp_path / "known.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120)
    found = re.findall(r"^pout_dbm\s*=\s*(\S+)", result.stdout, re.M)
    if not found:
        return None
    try:
        return float(found[-1])
    except ValueError:
        return None


# A pure sine takes the 40 ps largest step, and the linear interpolation
# between those points reads 0.03 to 0.04 dB low.
TOLERANCE_DB = 0.1


def expected_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * 50) / 1e-3)


@pytest.mark.parametrize("phase", [0, 90, 180])
def test_known_sine(tmp_path, phase):
    value = run(f"vsig load 0 sin(0 1 {LO_HZ} 0 0 {phase})", tmp_path)
    assert value == pytest.approx(expected_dbm(1.0), abs=TOLERANCE_DB)


def test_half_amplitude(tmp_path):
    value = run(f"vsig load 0 sin(0 0.5 {LO_HZ})", tmp_path)
    assert value == pytest.approx(expected_dbm(0.5), abs=TOLERANCE_DB)


def test_start_up_left_out(tmp_path):
    # 3 V for the first six cycles, then 1 V
    source = f"bsig load 0 v = (time < 6.4e-9 ? 3 : 1) * sin(2*pi*{LO_HZ}*time)"
    value = run(source, tmp_path)
    assert value == pytest.approx(expected_dbm(1.0), abs=TOLERANCE_DB)


def test_other_harmonics_left_out(tmp_path):
    source = f"bsig load 0 v = sin(2*pi*{LO_HZ}*time) + 0.5*sin(2*pi*{2 * LO_HZ}*time) + 0.3"
    value = run(source, tmp_path)
    assert value == pytest.approx(expected_dbm(1.0), abs=TOLERANCE_DB)


def test_missing_load_fails(tmp_path):
    assert run(f"vsig other 0 sin(0 1 {LO_HZ})", tmp_path) is None


def test_run_shorter_than_window_fails(tmp_path):
    value = run(f"vsig load 0 sin(0 1 {LO_HZ})", tmp_path, tran="tran 10p 5n")
    assert value is None or not math.isfinite(value)
