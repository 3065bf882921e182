import json
import math
import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from hulda import logic, measure, predistorter, trim

ROOT = Path(__file__).resolve().parent.parent

# TIMING
LO_HZ = 915e6
LO_PERIOD = 1 / LO_HZ
CODE_PERIOD = 8 * LO_PERIOD
LATENCY = 2  # clk_code edges from code register to enables
# The trim's capture is read as a tester would, over the last seven LO cycles
# of each sample. The first cycle after a code change holds the output
# network's transition, which is several times the droop that the fit is
# after. The figures themselves are read over whole samples.
TESTER_SKIP_CYCLES = 1
# The clk_code rising edge sits this long after an LO rising edge at lo_in.
# It was set once at typical, from the LO phase at the NAND inputs, so that
# the enables change in the middle of the LO-low half there. Other corners
# keep it, and the bench prints the phase that results.
CLOCK_PHASE = 0.504e-9
FIRST_EDGE = CODE_PERIOD + CLOCK_PHASE  # edge that samples codes[0]
CLOCK_EDGE = 100e-12

# SEQUENCES
# A trimmed run opens with SETTLE_EDGES codes of 0, while the logic's
# refresh loads every coefficient. The logic's synchroniser drops the first
# two codes after release, so a bypass run opens with BYPASS_LEAD codes of 0
# and its first enable edge follows a code that the logic has taken. Capture
# and trimmed runs open with the staircase, whose first level is code 0, so
# that level counts toward them. The capture keeps its three leading samples
# of code 0, which the trim's studies were run with.
BYPASS_LEAD = predistorter.SYNCHRONISER_STAGES + 1
CAPTURE_LEAD = 3
STARTUP_SAMPLES = logic.SETTLE_EDGES - trim.INL_PLATEAU_SAMPLES
REFERENCE_LEAD = 8
STEP_WINDOW = 12
STEP_LOW, STEP_HIGH = 16, trim.FULL_CODE
FULL_CODE = trim.FULL_CODE

# BENCH
SERIES_INDUCTANCE = 13.3e-9  # resonates about 2.27 pF on rf_out
ENABLE_RESISTANCE = 1e3  # sky130_fd_sc_hd__buf_2 output
BRIDGE_EDGE = 100e-12
# XSPICE devices force trtol to 1, and xtrtol sets it back to the default.
SIMULATOR_OPTIONS = ".option klu reltol=2e-3 abstol=1e-10 vntol=1e-5 xtrtol=7"
# 30 ps against 20 ps moved Pout by 0.009 dB and the first sample after a
# step by 0.02% of full scale, less than 20 against 10 ps did, and saved a
# quarter of the run (short runs at tt, CPU note).
MAX_STEP = 30e-12
# The first enable edge is accepted up to the greatest routed clk_code to
# enable delay that the flow bench's own row allows.
ENABLE_WINDOW = 3.5e-9
# The probe sits in the tree, because an extracted array is flat and its
# devices are renumbered.
PROBE_DEVICE = "@m.xcore.xtree.xroot_n.msky130_fd_pr__nfet_01v8[delvto]"


class BenchError(RuntimeError):
    pass


# CORNER
def corner():
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vccd": float(os.environ["SIGNOFF_VCCD"]),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        }
    except (KeyError, ValueError) as error:
        raise BenchError(f"the sign-off environment is incomplete: {error}") from None


# CODE SEQUENCES
def staircase():
    return [code for code in trim.INL_CODES for _ in range(trim.INL_PLATEAU_SAMPLES)]


def step_codes():
    return [STEP_LOW] * trim.PLATEAU_SAMPLES + [STEP_HIGH] * STEP_WINDOW


def capture_codes():
    return [0] * CAPTURE_LEAD + list(trim.capture_plan().codes)


def trimmed_codes(mismatch):
    return [0] * STARTUP_SAMPLES + staircase() + ([] if mismatch else step_codes())


def reference_codes():
    return [0] * BYPASS_LEAD + [STEP_LOW] * REFERENCE_LEAD + [STEP_HIGH] * STEP_WINDOW


# DECK
def enable_nodes():
    return [f"en{index}" for index in range(63)] + ["en_half", "en_quarter"]


def deck(run, settings, codes):
    vdd, vccd = settings["vdd"], settings["vccd"]
    stop = FIRST_EDGE + (len(codes) + LATENCY + 1) * CODE_PERIOD + 1e-9
    reset_release = FIRST_EDGE - CODE_PERIOD / 2
    enables = enable_nodes()

    # Output bits of hulda_cosim: cell_en[62] first, quarter_en last.
    outputs = [f"bit_en{index}" for index in range(62, -1, -1)] + ["bit_en_half", "bit_en_quarter"]
    drivers = "\n".join(
        f"abridge_{node} [bit_{node}] [drive_{node}] enable_bridge\n"
        f"rdrive_{node} drive_{node} {node} {ENABLE_RESISTANCE:g}"
        for node in enables
    )
    if run == "reference":
        supply = "vsrc vdd 0 {vdd}\nvgnd vss 0 0"
    else:
        supply = "vsrc src 0 {vdd}\nxsupply src vdd vss bench_supply"

    return f"""* hulda top, {run} run
.include "{settings['header']}"
.include "{settings['netlist']}"
.include "{ROOT / 'spice' / 'hulda_core.spice'}"
.include "{ROOT / 'tb' / 'bench_parts.spice'}"
{SIMULATOR_OPTIONS}
.param vccd={vccd}

* SUPPLY
{supply}

* LO AND LOAD
xlo lo_in bench_lo
xload rf_out load bench_load ls={SERIES_INDUCTANCE:.4g}

* CORE
xcore lo_in rf_out {' '.join(enables)} vdd vss hulda_core

* LOGIC
vclock clock 0 pulse(0 {vccd} {FIRST_EDGE - CLOCK_EDGE / 2:.6e} {CLOCK_EDGE:g} {CLOCK_EDGE:g} {CODE_PERIOD / 2 - CLOCK_EDGE:.6e} {CODE_PERIOD:.6e})
vreset reset 0 pwl(0 0 {reset_release:.6e} 0 {reset_release + CLOCK_EDGE:.6e} {vccd})
aclock_in [clock reset] [clock_bit reset_bit] logic_input
.model logic_input adc_bridge(in_low={vccd / 2:g} in_high={vccd / 2:g} rise_delay=1e-12 fall_delay=1e-12)
alogic [clock_bit reset_bit] [{' '.join(outputs)}] hulda_logic_cosim
* d_cosim's own output delay defaults to 1 ns, so it is set to 1 ps.
.model hulda_logic_cosim d_cosim simulation="ivlng" sim_args=["./hulda_cosim.vvp"] delay=1e-12
.model enable_bridge dac_bridge(out_low=0 out_high={vccd} out_undef={vccd / 2:g} t_rise={BRIDGE_EDGE:g} t_fall={BRIDGE_EDGE:g})
{drivers}

.save v(load) i(vsrc) v(xcore.leaf0) v(en0) v(en_quarter) v(rf_out)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {MAX_STEP:g} {stop:.6e} 0 {MAX_STEP:g}
print {PROBE_DEVICE}
wrdata {run}.dat v(load) i(vsrc) v(xcore.leaf0) v(en0) v(rf_out)
rusage totiter
.endc
.end
"""


# SIMULATION
def write_inputs(folder, codes, registers):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "codes.hex").write_text("".join(f"{code:02x}\n" for code in codes))
    predistorter.write_register_file(folder / "trim.hex", registers)
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(folder / "hulda_cosim.vvp"),
         str(ROOT / "rtl" / "hulda_logic.sv"), str(ROOT / "tb" / "hulda_cosim.sv")],
        capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed for {folder.name}: {build.stderr.strip()}")


def simulate(run, settings, codes, registers):
    folder = settings["folder"] / run
    write_inputs(folder, codes, registers)
    (folder / f"{run}.sp").write_text(deck(run, settings, codes))
    started = time.monotonic()
    with open(folder / f"{run}.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", f"{run}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.monotonic() - started
    text = (folder / f"{run}.log").read_text(errors="replace")
    # Icarus reports a fatal error and ngspice runs on with every enable low,
    # so the log is searched for the wrapper's own words and its start line.
    errors = [line for line in text.splitlines()
              if re.search(r"^\s*(Error|ERROR|Fatal|FATAL)|FATAL:|simulation\(s\) aborted|Timestep too small|"
                           r"mismatched XSPICE|hulda_cosim: .*(cannot|garbled|must|out of range)", line)]
    if not re.search(rf"^hulda_cosim: {len(codes)} codes", text, re.M):
        errors.append(f"the logic did not report loading {len(codes)} codes")
    if done.returncode != 0 or errors:
        raise BenchError(f"ngspice {run} run failed ({errors[:2] or 'exit ' + str(done.returncode)}); see {folder / (run + '.log')}")
    return read_run(folder, run, text, seconds)


def read_run(folder, run, text, seconds):
    probe = re.search(r"^\S*delvto\S*\s*=\s*(\S+)", text, re.M)
    if not probe:
        raise BenchError(f"the {run} run printed no device parameter; see {folder / (run + '.log')}")
    try:
        data = measure.read_columns(folder / f"{run}.dat", 6)
    except ValueError as error:
        raise BenchError(str(error)) from None
    return {
        "t": data[:, 0], "load": data[:, 1], "current": -data[:, 2], "leaf": data[:, 3], "enable": data[:, 4],
        "rf": data[:, 5], "probe": float(probe[1]), "seconds": seconds,
    }


# MEASUREMENTS
def crossings(t, v, level, rising=True):
    above = v > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    return t[index] + (level - v[index]) * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def enable_delay(result, codes, vccd):
    """Measured delay from a clk_code edge to the en0 edge that it launches."""
    first = next((index for index, code in enumerate(codes) if code > 0), None)
    if first is None:
        raise BenchError("no code turns cell 0 on, so the enable delay can't be measured")
    edges = crossings(result["t"], result["enable"], vccd / 2)
    expected = FIRST_EDGE + (first + LATENCY) * CODE_PERIOD
    late = edges[edges > expected - CODE_PERIOD / 2]
    if not len(late) or not 0 < late[0] - expected < ENABLE_WINDOW:
        raise BenchError(f"en0 did not rise within {ENABLE_WINDOW * 1e9:.1f} ns of {expected * 1e9:.3f} ns")
    return late[0] - expected


def network_delay(result, codes, enable_delay):
    """Envelope delay from rf_out to the load, from the 50% points of the first code step."""
    first = next((index for index, code in enumerate(codes) if code > 0), None)
    edge = FIRST_EDGE + (first + LATENCY) * CODE_PERIOD + enable_delay
    # The windowed amplitude is not linear in the window's start, so the
    # hop is kept short to hold the interpolation error to a few ps.
    hop = LO_PERIOD / 64
    # The first 32 windows end before the edge, so that the low level holds
    # none of the step.
    times = edge + np.arange(-96, 192) * hop
    middles = []
    for name in ("rf", "load"):
        levels = measure.envelope(result["t"], result[name], times, LO_PERIOD, LO_HZ)
        low, high = levels[:32].mean(), levels[-32:].mean()
        above = np.nonzero(levels > (low + high) / 2)[0]
        if not high > 2 * low or not len(above) or above[0] == 0:
            raise BenchError(f"no clean code step on {name} near {edge * 1e9:.3f} ns")
        index = above[0]
        fraction = ((low + high) / 2 - levels[index - 1]) / (levels[index] - levels[index - 1])
        middles.append(times[index - 1] + fraction * hop)
    return middles[1] - middles[0]


def envelopes(result, codes, vccd, skip_cycles=0):
    """Envelope per sample from the enable edge plus the network delay, less the first skip_cycles LO cycles."""
    delay = enable_delay(result, codes, vccd)
    result["network_delay"] = network_delay(result, codes, delay)
    starts = FIRST_EDGE + (np.arange(len(codes)) + LATENCY) * CODE_PERIOD + delay + result["network_delay"]
    skip = skip_cycles * LO_PERIOD
    amplitudes = measure.envelope(result["t"], result["load"], starts + skip, CODE_PERIOD - skip, LO_HZ)
    return amplitudes, starts, delay


def enable_phase(result, delay, vdd):
    """Phase of the enable edge in the LO cycle at the NAND input, 0 at its rising edge."""
    rises = crossings(result["t"], result["leaf"], vdd / 2)
    edge = FIRST_EDGE + LATENCY * CODE_PERIOD + delay
    before = rises[rises < edge]
    if not len(before):
        raise BenchError("no LO edge at the NAND inputs before the first enable edge")
    return ((edge - before[-1]) / LO_PERIOD % 1) * 360


def plateau_levels(amplitudes, codes, wanted):
    """Settled level of the first plateau of each wanted code."""
    levels = []
    for code in wanted:
        index = codes.index(code)
        stop = index
        while stop < len(codes) and codes[stop] == code:
            stop += 1
        levels.append(measure.settled_level(amplitudes[index:stop]))
    return np.array(levels)


def step_figures(amplitudes, codes):
    """Twelve samples from the last 16 to 63 step, and the settled full-code level."""
    for index in range(len(codes) - STEP_WINDOW, 0, -1):
        if codes[index - 1] == STEP_LOW and codes[index:index + STEP_WINDOW] == [STEP_HIGH] * STEP_WINDOW:
            window = amplitudes[index:index + STEP_WINDOW]
            return window, measure.settled_level(window), index
    raise BenchError("the run holds no 16 to 63 step with twelve samples at 63")


def full_code_figures(result, amplitudes, starts, codes, vdd):
    window, full, index = step_figures(amplitudes, codes)
    last = index + STEP_WINDOW - trim.SETTLED_SAMPLES
    start, stop = starts[last], starts[last] + trim.SETTLED_SAMPLES * CODE_PERIOD
    power = measure.supply_mw(result["t"], vdd, result["current"], start, stop)
    return window, full, measure.pout_dbm(amplitudes[last:last + trim.SETTLED_SAMPLES]), power


def inl(amplitudes, codes):
    levels = plateau_levels(amplitudes, codes, trim.INL_CODES)
    return measure.inl_lsb(trim.INL_CODES, levels)


# RUNS
def bypass_registers():
    return predistorter.Registers(1, 0, 0, (0, 0, 0, 0), 0)


def write_capture(folder, codes, amplitudes):
    lines = ["sample,code,envelope_v"]
    lines += [f"{index},{code},{value:.9e}" for index, (code, value) in enumerate(zip(codes, amplitudes))]
    (folder / "capture.csv").write_text("\n".join(lines) + "\n")


def main():
    settings = corner()
    folder, vdd, vccd = settings["folder"], settings["vdd"], settings["vccd"]
    mismatch = bool(settings["seed"])
    figures, started = {}, resource.getrusage(resource.RUSAGE_CHILDREN)

    # capture and stiff reference
    runs = {"capture": capture_codes()}
    if not mismatch:
        runs["reference"] = reference_codes()
    with ThreadPoolExecutor(len(runs)) as pool:
        futures = {run: pool.submit(simulate, run, settings, codes, bypass_registers()) for run, codes in runs.items()}
        results = {run: future.result() for run, future in futures.items()}

    # trim
    capture = results["capture"]
    amplitudes, starts, delay = envelopes(capture, runs["capture"], vccd)
    tester, _, _ = envelopes(capture, runs["capture"], vccd, TESTER_SKIP_CYCLES)
    plan = slice(CAPTURE_LEAD, None)
    write_capture(folder, runs["capture"][plan], tester[plan])
    try:
        trimmed_result = trim.trim(runs["capture"][plan], tester[plan])
    except trim.TrimError as error:
        raise BenchError(f"the trim refused the capture: {error}") from None
    trim.write_trim(trimmed_result, folder / "trim")

    # trimmed run
    runs["trimmed"] = trimmed_codes(mismatch)
    results["trimmed"] = simulate("trimmed", settings, runs["trimmed"], trimmed_result.registers)
    trimmed_amplitudes, trimmed_starts, trimmed_delay = envelopes(results["trimmed"], runs["trimmed"], vccd)

    figures["inl_lsb"] = inl(trimmed_amplitudes, runs["trimmed"])
    figures["inl_lsb_bypass"] = inl(amplitudes, runs["capture"])
    if not mismatch:
        reference = results["reference"]
        reference_amplitudes, _, _ = envelopes(reference, runs["reference"], vccd)
        reference_window, reference_full, _ = step_figures(reference_amplitudes, runs["reference"])
        window, full, figures["pout_dbm"], figures["supply_mw"] = full_code_figures(
            results["trimmed"], trimmed_amplitudes, trimmed_starts, runs["trimmed"], vdd)
        bypass_window, bypass_full, figures["pout_dbm_bypass"], figures["supply_mw_bypass"] = full_code_figures(
            capture, amplitudes, starts, runs["capture"], vdd)
        figures["step_pct"] = measure.step_error_pct(window, reference_window, full, reference_full)
        figures["step_pct_bypass"] = measure.step_error_pct(bypass_window, reference_window, bypass_full, reference_full)
        figures["step_cut"] = figures["step_pct_bypass"] / figures["step_pct"] if figures["step_pct"] > 0 else math.inf
        samples = {
            "trimmed": 100 * (window / full - reference_window / reference_full),
            "bypass": 100 * (bypass_window / bypass_full - reference_window / reference_full),
            "trimmed_envelope": window / full,
            "bypass_envelope": bypass_window / bypass_full,
            "reference_envelope": reference_window / reference_full,
        }
        (folder / "step_samples.json").write_text(
            json.dumps({run: [round(float(value), 6) for value in values] for run, values in samples.items()}) + "\n")

    # run records
    figures["enable_phase_deg"] = enable_phase(results["trimmed"], trimmed_delay, vdd)
    figures["enable_delay_ps"] = trimmed_delay * 1e12
    figures["network_delay_ps"] = results["trimmed"]["network_delay"] * 1e12
    for run, result in results.items():
        figures[f"wall_s_{run}"] = result["seconds"]
    probes = {run: result["probe"] for run, result in results.items()}
    if len(set(probes.values())) != 1:
        raise BenchError(f"the runs of one sample drew different mismatch: delvto of one device {probes}")
    figures["probe_delvto_mv"] = next(iter(probes.values())) * 1e3
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s_total"] = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime

    (folder / "figures.json").write_text(json.dumps(figures, indent=2) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, ValueError) as error:
        print(f"top bench failed: {error}", file=sys.stderr)
        sys.exit(1)
