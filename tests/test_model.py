import math
from pathlib import Path

import numpy as np
import pytest

from hulda import model, model_bench, predistorter

CASES = Path(__file__).parent / "cases"
T = model.CODE_PERIOD
VDD = 1.8
SHORT_L = 1e-14  # inductances that settle within femtoseconds
OPEN_C = 1e-18


def network(**changes):
    values = dict(regulator_r=1.0, regulator_shunt_r=4.0, regulator_l=SHORT_L, vdd_leg_l=SHORT_L, vdd_leg_r=0.3,
                  vss_leg_l=SHORT_L, vss_leg_r=0.3, substrate_c=OPEN_C, substrate_r=10.0,
                  decap_c=OPEN_C, decap_esr=1e-6)
    values.update(changes)
    return model.Network(**values)


def linear_table():
    return model.read_table(CASES / "model_table_linear.csv")


# SUPPLY NETWORK
def test_resistive_network_droops_by_its_resistance():
    whole, tester = model.Supply(network(), VDD).run([2e-3] * 3 + [8e-3] * 3)

    assert whole == pytest.approx([VDD - 1.6 * 2e-3] * 3 + [VDD - 1.6 * 8e-3] * 3, abs=1e-6)
    assert tester == pytest.approx(whole, abs=1e-6)


def test_rc_network_relaxes_with_its_time_constant():
    capacitance = 3e-9
    tau = 1.6 * capacitance
    whole, tester = model.Supply(network(decap_c=capacitance), VDD).run([2e-3] * 3 + [8e-3] * 3)

    def mean(start, stop):
        return VDD - 1.6 * 8e-3 + 1.6 * 6e-3 * tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)

    assert whole[:3] == pytest.approx([VDD - 1.6 * 2e-3] * 3, abs=1e-6)
    assert whole[3:] == pytest.approx([mean(k * T, (k + 1) * T) for k in range(3)], abs=1e-6)
    assert tester[3:] == pytest.approx([mean(k * T + T / 8, (k + 1) * T) for k in range(3)], abs=1e-6)
    assert tester[3] < whole[3]


def test_regulator_shows_five_ohm_at_a_step_and_one_ohm_settled():
    inductance = 63.7e-9
    tau = inductance / 4.0
    whole, _ = model.Supply(network(regulator_l=inductance), VDD).run([2e-3] * 3 + [8e-3] * 6)

    def mean(start, stop):
        return VDD - 1.6 * 8e-3 - 4.0 * 6e-3 * tau * (math.exp(-start / tau) - math.exp(-stop / tau)) / (stop - start)

    assert whole[3:] == pytest.approx([mean(k * T, (k + 1) * T) for k in range(6)], abs=1e-6)
    assert (VDD - 1.6 * 2e-3 - whole[3]) / 6e-3 > 4.0


def test_bench_network_reads_the_bench_supply():
    bench = model.bench_network(300e-12, 0.07)

    assert (bench.regulator_r, bench.regulator_shunt_r, bench.regulator_l) == pytest.approx((1, 4, 63.7e-9))
    assert (bench.vdd_leg_l, bench.vdd_leg_r, bench.vss_leg_l, bench.vss_leg_r) == pytest.approx((1e-9, 0.3, 1e-9, 0.3))
    assert (bench.substrate_c, bench.substrate_r) == pytest.approx((5e-12, 10))


def test_bench_network_refuses_a_moved_leg():
    with pytest.raises(model.ModelError, match="rpkg_vss"):
        model.bench_network(300e-12, 0.07, CASES / "model_supply_leg_moved.spice")


def test_bench_network_refuses_a_missing_file():
    with pytest.raises(model.ModelError, match="cannot read"):
        model.bench_network(300e-12, 0.07, CASES / "no_such_bench.spice")


@pytest.mark.parametrize("text, value", [("63.7n", 63.7e-9), ("5p", 5e-12), ("0.3", 0.3), ("2meg", 2e6), ("1e-3", 1e-3)])
def test_spice_values(text, value):
    assert model.spice_value(text) == pytest.approx(value)


# TABLE
def test_table_interpolates_over_quarter_lsb():
    table = linear_table()

    assert table.envelope_at(4 * 32 + 2) == pytest.approx(0.32 + 0.5 * 0.38 / 31)
    assert table.current_at(4 * 63) == pytest.approx(7.3e-3)
    assert table.current_at(4 * 16) == pytest.approx(2.6e-3)


def test_model_of_a_known_table_on_a_resistive_network():
    # The logic's synchroniser drops the first two codes after release.
    envelope = model.Model(linear_table(), network()).run([9, 9, 0, 32, 32, 63, 63], model.bypass_registers())

    assert envelope.levels == pytest.approx([0, 0, 0, 128, 128, 252, 252])
    assert envelope.whole[4] == pytest.approx(0.32 * (VDD - 1.6 * 4.2e-3) / VDD, rel=1e-6)
    assert envelope.whole[6] == pytest.approx(0.70 * (VDD - 1.6 * 7.3e-3) / VDD, rel=1e-6)


def test_played_levels_follow_the_predistorter():
    bare = predistorter.Registers(0, 900, 300, (600, 300, 150, 80), 0)
    registers = predistorter.Registers(0, 900, 300, (600, 300, 150, 80), -(-predistorter.max_droop(bare) // 16))
    codes = [0, 16, 63, 63, 63, 63, 63, 40]

    expected = predistorter.run(codes + [40, 40], registers)[2:]

    assert list(model.played_levels(codes, registers)) == expected
    assert expected != [4 * code for code in codes]


@pytest.mark.parametrize("name", ["model_table_text_field.csv", "model_table_no_full_code.csv",
                                  "model_table_falling_codes.csv", "model_table_short_row.csv",
                                  "model_table_two_supplies.csv", "model_table_no_header.csv", "no_such_table.csv"])
def test_garbled_or_missing_tables_fail(name):
    with pytest.raises(model.ModelError):
        model.read_table(CASES / name)


def test_table_round_trip(tmp_path):
    table = linear_table()
    model.write_table(tmp_path / "table.csv", table)

    assert model.read_table(tmp_path / "table.csv") == table


# TRIM ON THE MODEL
def test_trim_on_the_model_flattens_the_step():
    codes = np.arange(64)
    table = model.Table(tuple(codes), VDD, tuple(1.2e-3 + 7e-3 * (codes / 63) ** 1.5), tuple(0.011 * codes),
                        tuple(np.zeros(64)))
    bench = model.bench_network(300e-12, 0.07)
    envelope_model = model.Model(table, bench)
    capture_codes, capture = envelope_model.capture()
    registers = model.trim.trim(capture_codes, capture).registers
    step = [16] * 6 + [63] * 12

    def error(registers):
        whole = envelope_model.run(step, registers).whole[6:]
        return np.max(np.abs(whole / whole[-1] - 1))

    assert error(model.bypass_registers()) > 0.005
    assert error(registers) < error(model.bypass_registers()) / 3


# FIGURES
def test_sideband_of_a_known_envelope():
    k = np.arange(model.AM_SAMPLES)
    envelope = 1 + 0.5 * np.cos(2 * np.pi * 8 * k / 915) + 0.01 * np.cos(2 * np.pi * 16 * k / 915 + 0.3)

    assert model.sideband_dbc(envelope) == pytest.approx(20 * math.log10(0.01 / 0.5), abs=1e-6)
    assert model.sideband_dbc(1 + 0.01 * np.cos(2 * np.pi * 8 * k / 915) + 0.5 * np.cos(2 * np.pi * 16 * k / 915)) \
        == pytest.approx(20 * math.log10(50), abs=1e-6)


@pytest.mark.parametrize("envelope", [[], [1.0] * 20, [1.0] * 914 + [math.nan], [1.0] * 915])
def test_sideband_refuses_short_garbled_or_flat_records(envelope):
    with pytest.raises(model.ModelError):
        model.sideband_dbc(envelope)


def test_am_codes_span_the_test_signal():
    codes = model.am_codes()

    assert len(codes) == 915
    assert (codes[0], min(codes), max(codes)) == (63, 7, 63)
    assert (codes[29], codes[57], codes[114]) == (34, 7, 63)


@pytest.mark.parametrize("modelled, transistor, expected", [(1.03, 1.0, 3.0), (0.97, 1.0, 3.0), (1.0, 1.03, 2.91262)])
def test_agreement_in_both_directions(modelled, transistor, expected):
    assert model.agreement_pct(modelled, transistor) == pytest.approx(expected, rel=1e-5)


@pytest.mark.parametrize("modelled, transistor", [(0.0, 1.0), (1.0, -1.0), (math.nan, 1.0), (1.0, None)])
def test_agreement_refuses_bad_amplitudes(modelled, transistor):
    with pytest.raises((model.ModelError, TypeError)):
        model.agreement_pct(modelled, transistor)


# BENCH MEASUREMENTS
@pytest.mark.parametrize("phase", [0.4, -0.4])
def test_phasor_of_known_sinusoid(phase):
    lo = model.LO_HZ
    t = np.arange(0, 4 * T, 1e-12)
    v = 0.7 * np.cos(2 * np.pi * lo * t + phase)

    values = model_bench.phasors(t, v, [T / 8, T + T / 8], 7 * T / 8, lo)

    assert np.abs(values) == pytest.approx([0.7, 0.7], rel=1e-3)
    assert np.angle(values) == pytest.approx([phase, phase], abs=1e-3)


def test_phasor_refuses_a_window_past_the_data():
    t = np.arange(0, 2 * T, 1e-12)

    with pytest.raises(ValueError):
        model_bench.phasors(t, np.sin(t), [1.5 * T], T, model.LO_HZ)


def test_decap_fingers_from_the_netlist():
    text = (Path(__file__).parent.parent / "spice" / "decap_grid.spice").read_text()

    fingers = model_bench.decap_fingers(text)

    assert [(finger["w"], finger["l"], finger["m"]) for finger in fingers] == [("5", "1.5", "4960")]


def test_decap_fingers_refuse_a_netlist_without_the_grid():
    with pytest.raises(model_bench.BenchError):
        model_bench.decap_fingers(".subckt other a b\nr1 a b 1\n.ends\n")


@pytest.mark.parametrize("text", ["", "decap_pf = 1\ndecap_pf = 2\n", "decap_pf = nan-ish\n"])
def test_printed_value_must_be_single_and_numeric(text):
    with pytest.raises(model_bench.BenchError):
        model_bench.printed(text, "decap_pf")


def test_printed_value():
    assert model_bench.printed("x\ndecap_pf = 3.000e+02\n", "decap_pf") == 300


# LONGER RECORDS
def test_am_am_pm_of_a_known_table():
    codes = np.arange(64)
    bow = 0.5 * np.sin(np.pi * codes / 63)
    table = model.Table(tuple(codes), VDD, tuple(np.full(64, 1e-3)), tuple(0.01 * (codes + bow)),
                        tuple(0.02 * codes))

    inl, phase = model_bench.am_am_pm(table)

    assert inl == pytest.approx(bow, abs=1e-9)
    assert phase[0] == pytest.approx(-1.26) and phase[-1] == 0


def test_sidebands_of_a_known_envelope():
    k = np.arange(2 * 915)
    envelope = 1 + 0.5 * np.cos(2 * np.pi * 16 * k / 1830) + 0.005 * np.cos(2 * np.pi * 48 * k / 1830)

    second, third = model_bench.sidebands_dbc(envelope, 16, orders=(2, 3))

    assert second < -200
    assert third == pytest.approx(-40, abs=1e-6)


def test_model_step_error_of_a_known_droop():
    table = model.Table((0, 63), VDD, (1e-3, 7.25e-3), (0.0, 0.7), (0.0, 0.0))
    envelope_model = model.Model(table, network(regulator_l=63.7e-9))

    step = model_bench.model_step_pct(envelope_model, model.bypass_registers())

    # The regulator inductor lags each current step with tau = L/4, so the
    # rail carries 4 ohm times each step, decaying, over its 1.6 ohm droop.
    tau, current, low = 63.7e-9 / 4, 7.25e-3, 1e-3 + 6.25e-3 * 16 / 63
    steps = ((4 * T, low - 1e-3), (10 * T, current - low))

    def rail(k):
        start, stop = (10 + k) * T, (11 + k) * T
        tail = sum(4 * size * tau * (math.exp(-(start - at) / tau) - math.exp(-(stop - at) / tau)) / T
                   for at, size in steps)
        return VDD - 1.6 * current - tail

    settled = (rail(10) + rail(11)) / 2
    expected = max(abs(rail(k) / settled - 1) for k in range(12)) * 100
    assert expected > 0.8
    assert step == pytest.approx(expected, rel=1e-4)


def test_bench_refuses_unknown_arguments(monkeypatch):
    with pytest.raises(model_bench.BenchError):
        model_bench.main(["--record"])
