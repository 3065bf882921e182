import argparse
import sys
from pathlib import Path

import numpy as np

from hulda import measure, trim

LO_HZ = 915e6
LO_PERIOD = 1 / LO_HZ
CODE_PERIOD = 8 * LO_PERIOD
START = 10e-9  # tstart of tb/array_staircase.sp
READ_CYCLES = 4
# The window ends 0.1 ns before the next code's enables move.
GUARD = 0.1e-9


def levels(t, load):
    ends = START + (np.arange(len(trim.INL_CODES)) + 1) * CODE_PERIOD - GUARD
    return measure.envelope(t, load, ends - READ_CYCLES * LO_PERIOD, READ_CYCLES * LO_PERIOD, LO_HZ)


def read(path):
    data = measure.read_columns(path, 2)
    return data[:, 0], data[:, 1]


# SPREAD OVER SAMPLES
FIGURES = ("inl_lsb", "full_code_v")


def read_figures(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from None
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in FIGURES:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise ValueError(f"{path}: '{line}' is not a number") from None
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise ValueError(f"{path} holds no {', '.join(missing)}")
    return found


def spread(paths):
    if not paths:
        raise ValueError("no sample logs")
    samples = [read_figures(path) for path in paths]
    summary = {}
    for name in FIGURES:
        values = np.array([sample[name] for sample in samples])
        summary[name] = {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)) if len(values) > 1 else 0.0,
                         "least": float(values.min()), "greatest": float(values.max())}
    return len(samples), summary


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hulda.staircase")
    parser.add_argument("record", nargs="?", help="wrdata file of time and v(load)")
    parser.add_argument("--spread", nargs="+", metavar="LOG", help="post logs of mismatch samples to summarise")
    arguments = parser.parse_args(argv)
    if arguments.spread:
        try:
            count, summary = spread(arguments.spread)
        except ValueError as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        print(f"samples = {count}")
        for name, values in summary.items():
            print(" ".join(f"{name}_{key} = {value:.5g}" for key, value in values.items()))
        return 0
    if arguments.record is None:
        parser.error("give a record or --spread")
    try:
        t, load = read(arguments.record)
        found = levels(t, load)
        inl = measure.inl_lsb(trim.INL_CODES, found)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"inl_lsb = {inl:.5g}")
    print(f"full_code_v = {found[-1]:.6g}")
    print(f"lsb_mv = {(found[-1] - found[0]) / trim.FULL_CODE * 1e3:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
