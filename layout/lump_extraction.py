import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

# Coupling capacitors below this are moved to ground at both of their nodes.
# They are two thirds of Magic's capacitors but 4% of its capacitance, and
# each one stamps off-diagonal entries that the transient solves at every
# step. Moved to ground and summed per node, they keep every node's total.
THRESHOLD_F = 0.1e-15
GROUND = "vss"
SCALE = {"": 1.0, "f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6}
# Fingers of one transistor (same terminals, model, width and length) become
# one instance with m, which the transient evaluates once. mult carries the
# fingers' total area into the kit's mismatch term.
FINGER_SIZES = ("w", "l")
FINGER_AREAS = ("ad", "as", "pd", "ps")


class ExtractionError(ValueError):
    pass


def farads(text):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([a-zA-Z]*)", text)
    if not match or match.group(2).lower()[:1] not in SCALE:
        raise ExtractionError(f"'{text}' is not a capacitance")
    return float(match.group(1)) * SCALE[match.group(2).lower()[:1]]


def lump(lines, threshold=THRESHOLD_F, ground=GROUND):
    kept, to_ground, moved, total = [], defaultdict(float), 0, 0.0
    subcircuits = 0
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            subcircuits += 1
        if not words or words[0][0] not in "cC":
            kept.append(line)
            continue
        if len(words) != 4:
            raise ExtractionError(f"line {number}: a capacitor needs two nodes and a value: {line.strip()}")
        _, first, second, value = words
        capacitance = farads(value)
        total += capacitance
        if capacitance >= threshold or ground in (first, second):
            kept.append(line)
            continue
        moved += 1
        for node in (first, second):
            to_ground[node] += capacitance
    if subcircuits != 1:
        raise ExtractionError(f"the netlist holds {subcircuits} subcircuits, not one")
    end = next((index for index in range(len(kept) - 1, -1, -1) if kept[index].strip().lower() == ".ends" or
                kept[index].strip().lower().startswith(".ends ")), None)
    if end is None:
        raise ExtractionError("the netlist has no .ends")
    added = [f"Clump{index} {node} {ground} {value:.6e}\n" for index, (node, value) in enumerate(sorted(to_ground.items()))]
    return kept[:end] + added + kept[end:], moved, len(added), total


def merge_fingers(lines):
    groups, order, kept = {}, [], []
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if not words or words[0][0] not in "xX" or "fet" not in (words[5] if len(words) > 5 else ""):
            kept.append(line)
            continue
        try:
            values = dict(word.split("=", 1) for word in words[6:])
            sizes = tuple(values[name] for name in FINGER_SIZES)
            areas = [float(values[name]) for name in FINGER_AREAS]
        except (KeyError, ValueError):
            raise ExtractionError(f"line {number}: a transistor needs w, l, ad, as, pd and ps: {line.strip()}") from None
        if set(values) != set(FINGER_SIZES + FINGER_AREAS):
            raise ExtractionError(f"line {number}: unexpected transistor parameters: {line.strip()}")
        drain, gate, source, body, model = words[1:6]
        key = (frozenset((drain, source)), gate, body, model, sizes)
        if key not in groups:
            groups[key] = (words[:6], [])
            order.append((len(kept), key))
            kept.append(None)
        groups[key][1].append(areas)
    for index, key in order:
        head, fingers = groups[key]
        count = len(fingers)
        areas = [sum(finger[i] for finger in fingers) / count for i in range(len(FINGER_AREAS))]
        words = head + [f"{name}={value:.6g}" for name, value in zip(FINGER_AREAS, areas)]
        words += [f"{name}={value}" for name, value in zip(FINGER_SIZES, key[4])]
        if count > 1:
            words += [f"m={count}", f"mult={count}"]
        kept[index] = " ".join(words) + "\n"
    return kept, sum(len(fingers) for _, fingers in groups.values()), len(groups)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lump_extraction.py")
    parser.add_argument("source")
    parser.add_argument("target")
    arguments = parser.parse_args(argv)
    try:
        lines = Path(arguments.source).read_text().splitlines(keepends=True)
        result, moved, added, total = lump(lines)
        result, fingers, transistors = merge_fingers(result)
    except (OSError, ExtractionError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    Path(arguments.target).write_text("".join(result))
    print(f"{moved} coupling capacitors under {THRESHOLD_F * 1e15:g} fF moved to {GROUND} as {added}, "
          f"of {total * 1e15:.1f} fF in all")
    print(f"{fingers} transistor fingers merged into {transistors} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
