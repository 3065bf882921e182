import json
import re
import resource
import subprocess
import sys
import time

import numpy as np

from hulda import logic, measure, model, predistorter, top, trim

# BLOCK TABLE RUN
# The receiver, tree and array on the stiff supply, one code period a code,
# read over the last seven LO cycles. The first sample is a second code 0, so
# that the table's code 0 follows a code 0.
TABLE_CODES = (0, 8, 16, 24, 32, 40, 48, 56, 62, 63)
# Bypass plays 4 code whatever the coefficients hold, so the table run needs
# no warm-up beyond the two codes that the logic's synchroniser drops.
TABLE_LEAD = [0] * (1 + predistorter.SYNCHRONISER_STAGES)

# FULL-CODE TRANSISTOR RUN
AGREEMENT_CODES = [0] * logic.SETTLE_EDGES + [trim.FULL_CODE] * 6

# DECAP RUNS
DECAP_AC_DECK = top.ROOT / "tb" / "decap_ac.sp"
CHANNEL_PROBE_V = 10e-3
# A channel fed from both ends and spread along its length presents R/12.
CHANNEL_SHARE = 12


class BenchError(RuntimeError):
    pass


# NGSPICE
def ngspice(settings, name, deck):
    folder = settings["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    started = time.monotonic()
    with open(folder / f"{name}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    text = (folder / f"{name}.log").read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.search(r"^\s*(Error|ERROR)|simulation\(s\) aborted", line)]
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice {name} run failed ({errors[:2] or 'exit ' + str(done.returncode)})")
    return text, time.monotonic() - started


def printed(text, name):
    values = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if len(values) != 1:
        raise BenchError(f"the run printed {len(values)} values of {name}, not one")
    try:
        return float(values[0])
    except ValueError:
        raise BenchError(f"{name} = {values[0]} is not a number") from None


# DECAP
def decap_ac(settings):
    lines = DECAP_AC_DECK.read_text().splitlines()
    deck = "\n".join([lines[0], f'.include "{settings["header"]}"', f'.include "{settings["netlist"]}"', *lines[1:]])
    text, seconds = ngspice(settings, "decap_ac", deck + "\n")
    return printed(text, "decap_pf") * 1e-12, printed(text, "decap_esr_ohm"), seconds


def decap_fingers(netlist):
    """Drain, gate, source, body and parameters of each MOS capacitor line of decap_grid."""
    body = re.search(r"^\.subckt\s+decap_grid\b.*?$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise BenchError("the netlist holds no decap_grid")
    fingers = []
    for line in body[1].splitlines():
        fields = line.split()
        if len(fields) > 6 and fields[0].lower().startswith("x") and fields[5] == "sky130_fd_pr__nfet_01v8":
            parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
            if not {"w", "l", "m"} <= set(parameters):
                raise BenchError(f"decap_grid line {line!r} lacks w, l or m")
            fingers.append(parameters)
    if not fingers:
        raise BenchError("decap_grid holds no nfet_01v8 capacitor")
    return fingers


def channel_deck(settings, fingers):
    lines = ["* decap finger channel resistance", f'.include "{settings["header"]}"', "vgate gate 0 {vdd}"]
    for index, parameters in enumerate(fingers):
        single = " ".join(f"{key}={value}" for key, value in parameters.items() if key != "m")
        lines += [f"vdrain{index} drain{index} 0 {CHANNEL_PROBE_V:g}",
                  f"xfinger{index} drain{index} gate 0 0 sky130_fd_pr__nfet_01v8 {single}"]
    lines += [".control", "set num_threads=1", "op"]
    for index in range(len(fingers)):
        lines += [f"let finger{index}_ohm = {CHANNEL_PROBE_V:g}/(-i(vdrain{index}))", f"print finger{index}_ohm"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def decap_channel(settings):
    """Channel ESR of the bank from a DC run of one finger of each capacitor line."""
    fingers = decap_fingers(settings["netlist"].read_text())
    text, seconds = ngspice(settings, "decap_channel", channel_deck(settings, fingers))
    conductance, finger_ohms = 0.0, []
    for index, parameters in enumerate(fingers):
        ohm = printed(text, f"finger{index}_ohm")
        if not ohm > 0:
            raise BenchError(f"finger {index} channel resistance {ohm} ohm is not positive")
        finger_ohms.append(ohm)
        conductance += CHANNEL_SHARE * model.spice_value(parameters["m"]) / ohm
    return 1 / conductance, finger_ohms, seconds


def decap(settings):
    capacitance, ac_esr, ac_seconds = decap_ac(settings)
    channel, finger_ohms, dc_seconds = decap_channel(settings)
    return {"c": capacitance, "ac_esr": ac_esr, "channel_esr": channel, "esr": ac_esr + channel,
            "finger_ohm": finger_ohms[0], "seconds": ac_seconds + dc_seconds}


# BLOCK TABLE
def phasors(t, v, starts, period, frequency):
    """Single-bin LO phasor of each window, on the grid that measure.envelope uses."""
    points = max(measure.POINTS_PER_CYCLE, int(np.ceil(measure.POINTS_PER_CYCLE * period * frequency)))
    offsets = np.arange(points) * (period / points)
    values = []
    for start in starts:
        measure.check_window(t, start, start + period)
        grid = start + offsets
        samples = np.interp(grid, t, v)
        values.append(np.sum(samples * np.exp(-2j * np.pi * frequency * grid)) * 2 / points)
    return np.array(values)


def table_from_run(result, codes, settings, table_codes):
    skip = top.TESTER_SKIP_CYCLES * top.LO_PERIOD
    amplitudes, starts, _ = top.envelopes(result, codes, settings["vccd"], top.TESTER_SKIP_CYCLES)
    read = slice(len(TABLE_LEAD), None)
    window = top.CODE_PERIOD - skip
    currents = [measure.window_mean(result["t"], result["current"], start + skip, start + top.CODE_PERIOD)
                for start in starts[read]]
    angles = np.degrees(np.angle(phasors(result["t"], result["load"], starts[read] + skip, window, top.LO_HZ)))
    return model.Table(tuple(table_codes), settings["vdd"], tuple(currents), tuple(amplitudes[read]),
                       tuple(np.unwrap(angles, period=360)))


def table_run(settings, codes=TABLE_CODES, name="table"):
    run_codes = TABLE_LEAD + list(codes)
    # The stiff-supply deck of the top bench is its reference run.
    result = top.simulate("reference", settings, run_codes, top.bypass_registers())
    table = table_from_run(result, run_codes, settings, codes)
    model.write_table(settings["folder"] / f"{name}.csv", table)
    return model.read_table(settings["folder"] / f"{name}.csv"), result["seconds"]


# LONGER RECORDS
RECORD_CODES = tuple(range(trim.FULL_CODE + 1))
RECORD_AM_REPEATS = 8  # 64 AM periods
RECORD_SEEDS = range(1, 21)
STEP_WINDOW = 12


def am_am_pm(table):
    """INL against the endpoint line in LSB, and phase against full code in degrees, per code."""
    envelope = np.asarray(table.envelope)
    codes = np.asarray(table.codes)
    lsb = (envelope[-1] - envelope[0]) / trim.FULL_CODE
    inl = (envelope - envelope[0] - lsb * codes) / lsb
    return inl, np.asarray(table.phase) - table.phase[-1]


def sidebands_dbc(envelope, periods, orders=(2, 3, 4, 5)):
    spectrum = np.abs(np.fft.rfft(np.asarray(envelope, dtype=float)))
    return [20 * np.log10(spectrum[order * periods] / spectrum[periods]) for order in orders]


def model_step_pct(envelope_model, registers):
    """Largest error over twelve samples after a 16 to 63 step, against a stiff supply."""
    codes = [0] * model.STARTUP_SAMPLES + [16] * trim.PLATEAU_SAMPLES + [trim.FULL_CODE] * STEP_WINDOW
    whole = envelope_model.run(codes, registers).whole[-STEP_WINDOW:]
    return 100 * float(np.max(np.abs(whole / measure.settled_level(whole) - 1)))


def records(settings):
    folder = settings["folder"]
    bank = decap(settings)
    table, seconds = table_run(settings, RECORD_CODES, "table_64")
    envelope_model = model.Model(table, model.bench_network(bank["c"], bank["esr"]))
    figures = {"wall_s_table_64": seconds, "decap_pf": bank["c"] * 1e12, "decap_esr_ohm": bank["esr"]}

    # AM-AM and AM-PM
    inl, phase = am_am_pm(table)
    lines = ["code,envelope_v,inl_lsb,phase_deg,current_ma"]
    lines += [f"{code},{envelope:.6e},{error:.4f},{angle:.4f},{current * 1e3:.5f}"
              for code, envelope, error, angle, current in zip(table.codes, table.envelope, inl, phase, table.current)]
    (folder / "am_am_pm.csv").write_text("\n".join(lines) + "\n")
    figures["inl_64_lsb"] = float(np.max(np.abs(inl)))
    figures["dnl_64_lsb"] = float(np.max(np.abs(np.diff(inl))))
    figures["am_pm_span_deg"] = float(np.ptp(phase))

    # trim spread over capture seeds
    spread = []
    for seed in RECORD_SEEDS:
        codes, capture = envelope_model.capture(seed)
        registers = trim.trim(codes, capture).registers
        spread.append((seed, model.sideband_dbc(envelope_model.am(registers)), model_step_pct(envelope_model, registers),
                       registers.dref, envelope_model.run([trim.FULL_CODE] * 8, registers).levels[-1]))
        if seed == trim.DEFAULT_SEED:
            default = registers
    lines = ["seed,am_h2_dbc,step_pct,dref,full_code_level"]
    lines += [f"{seed},{h2:.3f},{step:.4f},{dref},{level:.0f}" for seed, h2, step, dref, level in spread]
    (folder / "seed_spread.csv").write_text("\n".join(lines) + "\n")
    for index, name in ((1, "am_h2_dbc"), (2, "step_pct")):
        values = [row[index] for row in spread]
        figures[f"seeds_{name}_least"], figures[f"seeds_{name}_greatest"] = min(values), max(values)
        figures[f"seeds_{name}_mean"] = float(np.mean(values))
    figures["model_step_pct_bypass"] = model_step_pct(envelope_model, model.bypass_registers())

    # longer AM spectrum
    codes = model.am_codes() * RECORD_AM_REPEATS
    periods = model.AM_PERIODS * RECORD_AM_REPEATS
    for run, registers in (("trimmed", default), ("bypass", model.bypass_registers())):
        whole = envelope_model.run(model.am_codes() + codes, registers).whole[len(model.am_codes()):]
        spectrum = np.abs(np.fft.rfft(whole))
        lines = ["hz,dbc"] + [f"{index / (len(whole) * model.CODE_PERIOD):.1f},"
                               f"{20 * np.log10(max(value, 1e-300) / spectrum[periods]):.2f}"
                               for index, value in enumerate(spectrum[1:], start=1)]
        (folder / f"am_spectrum_{run}.csv").write_text("\n".join(lines) + "\n")
        for order, value in zip((2, 3, 4, 5), sidebands_dbc(whole, periods)):
            figures[f"am_h{order}_dbc_long_{run}"] = value
    return figures


# MAIN
def main(argv=None):
    arguments = sys.argv[1:] if argv is None else list(argv)
    if arguments not in ([], ["--records"]):
        raise BenchError(f"unknown arguments {arguments}; the only option is --records")
    settings = top.corner()
    folder = settings["folder"]
    started = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = records(settings) if arguments == ["--records"] else bench(settings)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s_total"] = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime

    (folder / "figures.json").write_text(json.dumps(figures, indent=2) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def bench(settings):
    folder = settings["folder"]
    figures = {}

    # block runs
    # The decap runs go ahead of the table run, not beside it, so that a
    # model bench run keeps to the one core token that signoff gives it.
    bank = decap(settings)
    table, table_seconds = table_run(settings)
    network = model.bench_network(bank["c"], bank["esr"])
    envelope_model = model.Model(table, network)

    # trim on the model's capture
    capture_codes, capture = envelope_model.capture()
    top.write_capture(folder, capture_codes, capture)
    try:
        trimmed = trim.trim(capture_codes, capture)
    except trim.TrimError as error:
        raise BenchError(f"the trim refused the model's capture: {error}") from None
    trim.write_trim(trimmed, folder / "trim")
    registers = trimmed.registers

    # AM
    figures["am_h2_dbc"] = model.sideband_dbc(envelope_model.am(registers))
    figures["am_h2_dbc_bypass"] = model.sideband_dbc(envelope_model.am(model.bypass_registers()))

    # full code on transistors, trimmed
    result = top.simulate("trimmed", settings, AGREEMENT_CODES, registers)
    amplitudes, _, _ = top.envelopes(result, AGREEMENT_CODES, settings["vccd"])
    transistor = measure.settled_level(amplitudes)
    modelled = envelope_model.run(AGREEMENT_CODES, registers)
    full = measure.settled_level(modelled.whole)
    bypass_full = measure.settled_level(envelope_model.run(AGREEMENT_CODES, model.bypass_registers()).whole)
    figures["agreement_pct"] = model.agreement_pct(full, transistor)
    figures["full_code_model_v"] = full
    figures["full_code_transistor_v"] = transistor
    figures["full_code_model_bypass_v"] = bypass_full
    figures["full_code_level"] = modelled.levels[-1]

    # records
    figures["decap_pf"] = bank["c"] * 1e12
    figures["decap_esr_ohm"] = bank["esr"]
    figures["decap_esr_ac_ohm"] = bank["ac_esr"]
    figures["decap_finger_ohm"] = bank["finger_ohm"]
    figures["table_current_full_ma"] = table.current[-1] * 1e3
    figures["table_current_zero_ma"] = table.current[0] * 1e3
    figures["table_envelope_full_v"] = table.envelope[-1]
    figures["trim_dref"] = registers.dref
    figures["wall_s_table"] = table_seconds
    figures["wall_s_decap"] = bank["seconds"]
    figures["wall_s_trimmed"] = result["seconds"]
    return figures


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, top.BenchError, model.ModelError, predistorter.RegisterFileError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
