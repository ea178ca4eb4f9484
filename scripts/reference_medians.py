"""Reference medians by cell."""

import argparse
import csv
import statistics
import sys
from pathlib import Path

TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def medians(path: Path) -> dict:
    """Median relative error of delays and slews against the kit, for all cells and for each."""
    if not path.is_file():
        raise SystemExit(f"reference_medians: {path} does not exist")
    errors = {}
    with open(path) as stream:
        for number, row in enumerate(csv.DictReader(stream), start=2):
            try:
                if row["table"] not in TABLES:
                    continue
                own, kit = float(row["own_ps"]), float(row["kit_ps"])
            except (KeyError, TypeError, ValueError):
                raise SystemExit(f"reference_medians: {path} line {number} is garbled") from None
            if kit == 0.0:
                raise SystemExit(f"reference_medians: {path} line {number} has a kit value of zero")
            errors.setdefault(row["cell"], []).append(abs(own - kit) / abs(kit) * 100.0)
    if not errors:
        raise SystemExit(f"reference_medians: {path} holds no delay or slew entry")
    every = [error for cell in errors.values() for error in cell]
    result = {"all cells": (len(every), statistics.median(every))}
    for cell in sorted(errors):
        result[cell] = (len(errors[cell]), statistics.median(errors[cell]))
    return result


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="median error against the kit's tables, by cell")
    parser.add_argument("runs", nargs="+", help="signoff out folders, such as build/signoff/kit_cells")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)

    print("| run | cells | entries | median error % |")
    print("|---|---|---|---|")
    for run in args.runs:
        path = Path(run) / "models" / f"reference.{args.corner}.csv"
        for cell, (count, median) in medians(path).items():
            print(f"| {run} | {cell} | {count} | {median:.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
