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


class RecordError(ValueError):
    pass


# START-UP
def startup_ns(t, rail, leaf, vdd, lo_hz=LO_HZ, cycles=GOOD_CYCLES):
    """Nanoseconds from the rail reaching 90% of vdd to the first of `cycles` good LO cycles at the leaf.

    rail and leaf are taken against the macro's own vss. A cycle runs from one
    rising crossing of half the rail to the next. It counts when its period is
    within 10% of the LO period, it has exactly one falling crossing, its duty
    lies in 45 to 55%, and it reaches 90% and 10% of the mean rail over the
    cycle. Only cycles that begin once the rail has reached 90% are counted,
    so a receiver that already runs gives the wait for the next rising edge.
    Returns None when the rail never reaches 90% or no such run of cycles
    follows.
    """
    t, rail, leaf = _checked(t, rail, leaf)
    if not (math.isfinite(vdd) and vdd > 0):
        raise RecordError(f"vdd must be a positive number, not {vdd}")
    if not (math.isfinite(lo_hz) and lo_hz > 0) or cycles < 1:
        raise RecordError("the LO frequency and the number of cycles must be positive")

    # rail at 90%
    level = RAIL_SHARE * vdd
    if rail[0] >= level:
        raise RecordError("the record begins after the rail reached 90% of vdd, so the start cannot be timed")
    above = np.nonzero(rail >= level)[0]
    if above.size == 0:
        return None
    k = above[0]
    t_rail = t[k - 1] + (level - rail[k - 1]) * (t[k] - t[k - 1]) / (rail[k] - rail[k - 1])

    # half-rail crossings
    offset = leaf - rail / 2
    rising, falling = _crossings(t, offset)
    rising = rising[rising >= t_rail]
    if rising.size < cycles + 1:
        return None

    # cycle checks
    period = 1 / lo_hz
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

    # first run of good cycles
    run = np.convolve(good.astype(int), np.ones(cycles, dtype=int), mode="valid")
    first = np.nonzero(run == cycles)[0]
    if first.size == 0:
        return None
    return (rising[first[0]] - t_rail) * 1e9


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


def startup_of_files(paths, vdd):
    """The latest start-up over every leaf of every file, each leaf's own start-up, and each file's skew."""
    found, skews = {}, []
    for path in paths:
        record = read_record(path)
        names = list(record)
        rail = record[names[1]]
        leaves = [record[name] for name in names[2:]]
        for name, leaf in zip(names[2:], leaves):
            found[f"{Path(path).name}:{name}"] = startup_ns(record["time"], rail, leaf, vdd)
        if len(leaves) > 1:
            skews.append(skew_ps(record["time"], rail, leaves))
    worst = None if any(value is None for value in found.values()) else max(found.values())
    return worst, found, skews


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulda.lorx")
    commands = parser.add_subparsers(dest="command", required=True)
    startup = commands.add_parser("startup", help="LO start-up time from wrdata records of the rail and tree leaves")
    startup.add_argument("files", nargs="+")
    startup.add_argument("--vdd", type=float, help="corner supply in volts (default: $SIGNOFF_VDD)")
    arguments = parser.parse_args(argv)

    vdd = arguments.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            parser.error("give --vdd or set SIGNOFF_VDD")
    try:
        worst, found, skews = startup_of_files(arguments.files, vdd)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for name, value in found.items():
        print(f"# {name}: " + ("no start-up" if value is None else f"{value:.3f} ns"))
    print(f"startup_ns = {'nan' if worst is None else f'{worst:.4g}'}")
    if skews:
        skew = None if None in skews else max(skews)
        print(f"skew_ps = {'nan' if skew is None else f'{skew:.3g}'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
