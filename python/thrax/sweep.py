"""Spread of a figure over the mismatch samples that `signoff sim` leaves in spec/values.csv."""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from .measure import MeasureError

SAMPLE = re.compile(r"^(?P<corner>\S+)(?: \S+=\S+)* sample (?P<seed>\d+)$")


def config_rows(config):
    """Row name to (figure, unit) over a configuration and the files it includes."""
    rows = {}
    pending = [Path(config)]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise MeasureError(f"{path} is missing")
        try:
            settings = tomllib.loads(path.read_text())
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path} does not parse ({error})") from None
        include = settings.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for row in settings.get("spec", []):
            rows[row["name"]] = (row["figure"], row.get("unit", ""))
    return rows


def row_of(rows, figure):
    found = [name for name, (full, _) in rows.items() if full == figure or full.split(".", 1)[-1] == figure]
    if not found:
        raise MeasureError(f"no row of the configuration judges {figure}")
    return found


def sample_values(values, row):
    """Seed to (corner, value) for one row of a values.csv."""
    path = Path(values)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    with path.open(newline="") as stream:
        table = list(csv.reader(stream))
    if not table or table[0][:3] != ["row", "where", "value"]:
        raise MeasureError(f"{path} has no header row, value")
    found = {}
    for number, line in enumerate(table[1:], start=2):
        if len(line) < 3:
            raise MeasureError(f"{path}:{number} has {len(line)} fields")
        if line[0] != row:
            continue
        match = SAMPLE.match(line[1])
        if not match:
            continue
        try:
            value = float(line[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {line[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: {row} is {line[2]}")
        seed = int(match["seed"])
        if seed in found:
            raise MeasureError(f"{path}:{number}: sample {seed} of {row} appears twice")
        found[seed] = (match["corner"], value)
    if not found:
        raise MeasureError(f"{path} holds no samples of row {row}")
    return found


def spread(found):
    """rms, then the worst magnitude with its corner and seed."""
    values = [value for _, value in found.values()]
    rms = math.sqrt(sum(value * value for value in values) / len(values))
    seed = max(found, key=lambda key: abs(found[key][1]))
    corner, worst = found[seed]
    return rms, abs(worst), corner, seed


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m thrax.sweep")
    parser.add_argument("config")
    parser.add_argument("values")
    parser.add_argument("figures", nargs="+", help="BENCH.NAME or NAME, found through the rows of the configuration")
    parser.add_argument("--samples", type=int, help="fail unless each figure has exactly this many samples")
    args = parser.parse_args(argv)
    try:
        rows = config_rows(args.config)
        for figure in args.figures:
            for row in row_of(rows, figure):
                found = sample_values(args.values, row)
                if args.samples is not None and len(found) != args.samples:
                    raise MeasureError(f"{row} has {len(found)} samples in {args.values}, not {args.samples}")
                rms, worst, corner, seed = spread(found)
                unit = rows[row][1]
                print(f"{rows[row][0]} ({row}): {len(found)} samples, rms {rms:.3g} {unit}, "
                      f"worst {worst:.3g} {unit} at {corner} sample {seed}")
    except MeasureError as error:
        print(f"thrax.sweep: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
