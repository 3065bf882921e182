import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

LO_HZ = 915e6
GOOD_CYCLES = 16
RAIL_SHARE = 0.9  # of vdd, where the start-up clock starts
SWING = 0.9  # a full-swing cycle reaches 90% and 10% of the local rail
DUTY_RANGE = (0.45, 0.55)
PERIOD_TOLERANCE = 0.1  # cycles further than 10% from the LO period are not counted
SKEW_CYCLES = 16
DUTY_CYCLES = 8
TIME_SLACK = 1e-12  # a segment end given in ns may round past the record's last sample
STATIC_BAND = (0.3, 0.7)  # of the rail, the hysteresis of a toggle while the LO is stopped
# One transition is allowed in a static window. With the LO stopped the
# receiver parks at its trip point, and a leaf settles to its final side
# several bias time constants after the last LO edge.
SETTLING_TRANSITIONS = 1


class RecordError(ValueError):
    pass


# START-UP
def startup_ns(t, rail, leaf, vdd, reference=None, until=None, lo_hz=LO_HZ, cycles=GOOD_CYCLES):
    """Nanoseconds from the reference time to the point after which the leaf keeps good LO cycles.

    rail and leaf are taken against the macro's own vss. The reference is a
    time in seconds, or by default the moment the rail reaches 90% of vdd.
    Only cycles that begin at or after the reference and end by `until`
    (default: the end of the record) are looked at. A cycle runs from one
    rising crossing of half the rail to the next. It is good when its period
    is within 10% of the LO period, it has exactly one falling crossing, its
    duty lies in 45 to 55%, and it reaches 90% and 10% of the mean rail over
    the cycle. The start-up ends where the last run of good cycles begins.
    Returns None when that run is shorter than `cycles`, when the leaf stops
    toggling more than two periods before `until`, or when the rail never
    reaches 90% of vdd.
    """
    t, rail, leaf = _checked(t, rail, leaf)
    if not (math.isfinite(vdd) and vdd > 0):
        raise RecordError(f"vdd must be a positive number, not {vdd}")
    if not (math.isfinite(lo_hz) and lo_hz > 0) or cycles < 1:
        raise RecordError("the LO frequency and the number of cycles must be positive")
    until = t[-1] if until is None else until
    if t[-1] < until <= t[-1] + TIME_SLACK:
        until = t[-1]
    if not (math.isfinite(until) and t[0] < until <= t[-1]):
        raise RecordError(f"the segment end {until} lies outside the record")

    # reference
    if reference is None:
        level = RAIL_SHARE * vdd
        if rail[0] >= level:
            raise RecordError("the record begins after the rail reached 90% of vdd, so the start cannot be timed")
        above = np.nonzero(rail >= level)[0]
        if above.size == 0:
            return None
        k = above[0]
        reference = t[k - 1] + (level - rail[k - 1]) * (t[k] - t[k - 1]) / (rail[k] - rail[k - 1])
    elif not (math.isfinite(reference) and t[0] <= reference < until):
        raise RecordError(f"the reference time {reference} lies outside the segment")

    # half-rail crossings
    offset = leaf - rail / 2
    rising, falling = _crossings(t, offset)
    rising = rising[(rising >= reference) & (rising <= until)]
    period = 1 / lo_hz
    if rising.size < cycles + 1 or until - rising[-1] > 2 * period:
        return None

    # cycle checks
    good = np.zeros(rising.size - 1, dtype=bool)
    for n, (start, stop) in enumerate(zip(rising[:-1], rising[1:])):
        if abs(stop - start - period) > PERIOD_TOLERANCE * period:
            continue
        falls = falling[(falling > start) & (falling < stop)]
        if falls.size != 1:
            continue
        duty = (falls[0] - start) / (stop - start)
        inside = (t >= start) & (t <= stop)
        local_rail = rail[inside].mean()
        if not DUTY_RANGE[0] <= duty <= DUTY_RANGE[1]:
            continue
        if leaf[inside].max() < SWING * local_rail or leaf[inside].min() > (1 - SWING) * local_rail:
            continue
        good[n] = True

    # last run of good cycles
    bad = np.nonzero(~good)[0]
    first = 0 if bad.size == 0 else bad[-1] + 1
    if good.size - first < cycles:
        return None
    return (rising[first] - reference) * 1e9


# STATIC LEAVES
def toggles(t, rail, leaf, start, stop):
    """Number of times the leaf passes from below 30% of the rail to above 70%, or back, between start and stop."""
    t, rail, leaf = _checked(t, rail, leaf)
    if t[-1] < stop <= t[-1] + TIME_SLACK:
        stop = t[-1]
    if not (math.isfinite(start) and math.isfinite(stop) and t[0] <= start < stop <= t[-1]):
        raise RecordError(f"the static window {start} to {stop} lies outside the record")
    inside = (t >= start) & (t <= stop)
    share = leaf[inside] / rail[inside]
    state = np.where(share < STATIC_BAND[0], -1, np.where(share > STATIC_BAND[1], 1, 0))
    settled = state[state != 0]
    return int(np.count_nonzero(settled[1:] != settled[:-1]))


# DUTY
def leaf_duty(t, rail, leaf, lo_hz=LO_HZ, cycles=DUTY_CYCLES):
    """Duty of each of the last `cycles` whole LO cycles at the leaf, from rising to rising half-rail crossing.

    Returns None when the leaf holds fewer such cycles, stops toggling more
    than two periods before the end of the record, or one of the cycles is
    not a single LO period with exactly one falling crossing.
    """
    t, rail, leaf = _checked(t, rail, leaf)
    rising, falling = _crossings(t, leaf - rail / 2)
    period = 1 / lo_hz
    if rising.size < cycles + 1 or t[-1] - rising[-1] > 2 * period:
        return None
    duties = []
    for start, stop in zip(rising[-cycles - 1:-1], rising[-cycles:]):
        falls = falling[(falling > start) & (falling < stop)]
        if falls.size != 1 or abs(stop - start - period) > PERIOD_TOLERANCE * period:
            return None
        duties.append((falls[0] - start) / (stop - start))
    return np.array(duties)


def worst_duty(duties):
    """The duty furthest from 50%."""
    duties = np.asarray(duties, dtype=float)
    if duties.size == 0:
        raise RecordError("no duty to judge")
    return float(duties[np.abs(duties - 0.5).argmax()])


# SKEW
def skew_ps(t, rail, leaves, lo_hz=LO_HZ, cycles=SKEW_CYCLES):
    """Largest spread in picoseconds of the leaves' rising half-rail crossings over the last `cycles` LO cycles.

    Each rising edge of the first leaf is matched with the nearest rising edge
    of every other leaf. Returns None when a leaf has no edge within a quarter
    period of the first leaf's, or the record holds fewer edges than asked.
    """
    if leaves is None or len(leaves) < 2:
        raise RecordError("skew needs at least two leaves")
    checked = [_checked(t, rail, leaf) for leaf in leaves]
    t, rail = checked[0][0], checked[0][1]
    edges = [_crossings(t, leaf - rail / 2)[0] for _, _, leaf in checked]
    if edges[0].size < cycles + 1:
        return None
    reference = edges[0][-cycles - 1:-1]
    times = [reference]
    for rising in edges[1:]:
        if rising.size == 0:
            return None
        nearest = rising[np.abs(rising[None, :] - reference[:, None]).argmin(axis=1)]
        if np.any(np.abs(nearest - reference) > 0.25 / lo_hz):
            return None
        times.append(nearest)
    times = np.array(times)
    spread = times.max(axis=0) - times.min(axis=0)
    return spread.max() * 1e12


def _checked(t, *signals):
    arrays = []
    for name, values in zip(("time", "rail", "leaf"), (t, *signals)):
        if values is None:
            raise RecordError(f"{name} is missing")
        try:
            array = np.asarray(values, dtype=float)
        except (TypeError, ValueError) as error:
            raise RecordError(f"{name} is not numeric: {error}") from None
        if array.ndim != 1 or array.size < 3:
            raise RecordError(f"{name} needs at least three samples in one column")
        if not np.all(np.isfinite(array)):
            raise RecordError(f"{name} holds a value that is not finite")
        arrays.append(array)
    if len({array.size for array in arrays}) != 1:
        raise RecordError("time, rail and leaf differ in length")
    if np.any(np.diff(arrays[0]) <= 0):
        raise RecordError("time must increase from sample to sample")
    return arrays


def _crossings(t, offset):
    """Times where offset passes zero upwards and downwards, by linear interpolation."""
    below = offset < 0
    change = np.nonzero(below[:-1] != below[1:])[0]
    fraction = offset[change] / (offset[change] - offset[change + 1])
    times = t[change] + fraction * (t[change + 1] - t[change])
    upward = below[change]
    return times[upward], times[~upward]


# RECORDS
def read_record(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: no data")
    names = lines[0]
    if len(names) < 3 or names[0] != "time" or len(set(names)) != len(names):
        raise RecordError(f"{path}: the header must name time, the rail and at least one leaf, not {' '.join(names)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise RecordError(f"{path}:{number}: {len(words)} columns where the header has {len(names)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise RecordError(f"{path}:{number}: not a number in '{' '.join(words)}'") from None
    data = np.array(rows)
    return {name: data[:, column] for column, name in enumerate(names)}


def startup_of_files(paths, vdd, starts=((None, None),), statics=()):
    """The latest start-up over every leaf, start and file, each leaf's own start-up, toggles and each file's skew.

    starts holds (reference, until) pairs in seconds, a reference of None
    meaning the rail's 90% point. statics holds (start, stop) windows in
    which the LO is stopped and no leaf may toggle. The latest start-up is
    None when any leaf fails to start or toggles in a static window.
    """
    found, moved, skews = {}, {}, []
    for path in paths:
        record = read_record(path)
        names = list(record)
        rail = record[names[1]]
        leaves = [record[name] for name in names[2:]]
        for name, leaf in zip(names[2:], leaves):
            for number, (reference, until) in enumerate(starts):
                key = f"{Path(path).name}:{name}:start{number}"
                found[key] = startup_ns(record["time"], rail, leaf, vdd, reference, until)
            for start, stop in statics:
                key = f"{Path(path).name}:{name}:static{start * 1e9:g}-{stop * 1e9:g}ns"
                moved[key] = toggles(record["time"], rail, leaf, start, stop)
        if len(leaves) > 1:
            skews.append(skew_ps(record["time"], rail, leaves))
    failed = any(value is None for value in found.values()) or any(count > SETTLING_TRANSITIONS for count in moved.values())
    worst = None if failed else max(found.values())
    return worst, found, moved, skews


def duty_of_files(paths):
    """The duty furthest from 50% over every leaf of every file, and each leaf's own worst."""
    found = {}
    for path in paths:
        record = read_record(path)
        names = list(record)
        rail = record[names[1]]
        for name in names[2:]:
            duties = leaf_duty(record["time"], rail, record[name])
            found[f"{Path(path).name}:{name}"] = None if duties is None else worst_duty(duties)
    if any(value is None for value in found.values()):
        return None, found
    return worst_duty(list(found.values())), found


def _window(text, rail_allowed):
    """A FROM:UNTIL pair in nanoseconds, FROM possibly 'rail', as seconds."""
    parts = text.split(":")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"'{text}' is not FROM:UNTIL in ns")
    try:
        first = None if rail_allowed and parts[0] == "rail" else float(parts[0]) * 1e-9
        second = float(parts[1]) * 1e-9
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not FROM:UNTIL in ns") from None
    if first is not None and first >= second:
        raise argparse.ArgumentTypeError(f"'{text}' ends before it begins")
    return first, second


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulda.lorx")
    commands = parser.add_subparsers(dest="command", required=True)
    startup = commands.add_parser("startup", help="LO start-up time from wrdata records of the rail and tree leaves")
    startup.add_argument("files", nargs="+")
    startup.add_argument("--vdd", type=float, help="corner supply in volts (default: $SIGNOFF_VDD)")
    startup.add_argument("--start", action="append", type=lambda text: _window(text, True), metavar="FROM:UNTIL",
                         help="a start-up counted from FROM (ns, or 'rail' for the rail's 90%% point) within a segment "
                              "that ends at UNTIL (ns); default: from the rail's 90%% point to the end")
    startup.add_argument("--static", action="append", type=lambda text: _window(text, False), metavar="FROM:UNTIL",
                         help="a window (ns) with the LO stopped, in which no leaf may toggle")
    duty = commands.add_parser("duty", help="worst leaf duty over the last LO cycles of wrdata records")
    duty.add_argument("files", nargs="+")
    arguments = parser.parse_args(argv)

    if arguments.command == "duty":
        try:
            worst, found = duty_of_files(arguments.files)
        except RecordError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        for name, value in found.items():
            print(f"# {name}: " + ("no steady LO" if value is None else f"{100 * value:.2f}%"))
        print(f"leaf_duty_pct = {'nan' if worst is None else f'{100 * worst:.4g}'}")
        return 0

    vdd = arguments.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            parser.error("give --vdd or set SIGNOFF_VDD")
    starts = arguments.start or [(None, None)]
    try:
        worst, found, moved, skews = startup_of_files(arguments.files, vdd, starts, arguments.static or ())
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"# {name}: " + ("no start-up" if value is None else f"{value:.3f} ns"))
    for name, count in moved.items():
        if count:
            print(f"# {name}: {count} transitions with the LO stopped")
    print(f"startup_ns = {'nan' if worst is None else f'{worst:.4g}'}")
    if skews:
        skew = None if None in skews else max(skews)
        print(f"skew_ps = {'nan' if skew is None else f'{skew:.3g}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
