"""Report of the macro's functional benches."""

import argparse
import datetime
import json
import sys
from pathlib import Path

from taprow.wire.tile import commit_words

BENCH_RUNS = Path("build/runs/macro_bench")
MARGIN_RUNS = Path("build/runs/margins")
REPORT = Path("reports/macro_benches.md")

TITLES = {
    "read": "Read bench",
    "falling": "Falling-edge bench",
    "stopped": "Stopped-clock bench",
    "step": "Transient-step study",
}


def _size(record: dict) -> str:
    return f"R {record['rows']}, W {record['width']}"


def _ps(seconds) -> str:
    return "" if seconds is None else f"{seconds * 1e12:.1f}"


def _run_line(record: dict) -> str:
    state = commit_words(record["commit"])
    again = (", judged again from the deck, log and waves that an earlier run of the same deck left"
             if record.get("judged_again") else "")
    return f"`{record['command']}` {state}{again}"


def _verdict(record: dict) -> str:
    return "fail" if record["failures"] else "pass"


def read_section(records: list) -> list:
    lines = ["## Read bench", "",
             "Each point reads X, its complement and X again, with Q starting at the complement of X. The access "
             "time is CLK at half VDD to Q at half VDD, and the slower of Q[0] and Q[W-1] is the one to quote.", "",
             "| size | corner | result | Q[0] slowest (ps) | Q[W-1] slowest (ps) | time points a point | seconds a "
             "transient | lowest quiet line (V) |", "|---|---|---|---|---|---|---|---|"]
    for record in records:
        width = record["width"]
        points = record["points"]
        quiet = min(read["quiet_v"] for point in points for read in point["reads"] if read["cycle"] >= 0)
        lines.append(
            f"| {_size(record)} | {record['corner']} | {_verdict(record)} | {_ps(record['slowest_access_q0_s'])} | "
            f"{_ps(record[f'slowest_access_q{width - 1}_s'])} | "
            f"{max(point['time_points'] for point in points)} | "
            f"{max(point['transient_s'] for point in points):.1f} | {quiet:.3f} |")
    lines += ["", "Access times of each read, in ps, Q[0] and then Q[W-1], with the edge of Q:", ""]
    for record in records:
        width = record["width"]
        lines.append(f"- {_size(record)} at {record['corner']}:")
        for point in record["points"]:
            reads = []
            for read in point["reads"]:
                if read["cycle"] < 0:
                    continue
                access = read["access_s"]
                if not access:
                    reads.append(f"address {read['address']} held Q[0] and Q[W-1]")
                    continue
                first, last = access.get("0"), access.get(str(width - 1))
                reads.append(f"{first['edge']} {_ps(first['delay_s'])} and {_ps(last['delay_s'])}")
            lines.append(f"  - {point['label']}: " + ", ".join(reads) + ".")
    lines.append("")
    return lines


def quiet_section(records: list) -> list:
    lines = ["## Quiet line of the all-zero read", "",
             "The lowest BLB with a falling neighbour in the all-zero read is played back on a reduced deck of that "
             "one line (its wire C, coupling, cells, precharge and sense stage) driven by the bench's own CLK and "
             "neighbour waves. The two droops must agree within 30%, and the bench's minimum must stay above the "
             "sense inverter's trip.", "",
             "| size | corner | line | bench minimum (V) | bench droop (V) | playback droop (V) | difference | "
             "sense trip (V) | margin (V) |", "|---|---|---|---|---|---|---|---|---|"]
    for record in records:
        quiet = record.get("quiet_line")
        if quiet is None:
            continue
        lines.append(
            f"| {_size(record)} | {record['corner']} | {quiet['victim']} beside {quiet['aggressor']} | "
            f"{quiet['bench_min_v']:.3f} | {record['vdd'] - quiet['bench_min_v']:.3f} | "
            f"{quiet['playback_droop_v']:.3f} | {quiet['difference'] * 100:+.1f}% | {quiet['trip_v']:.3f} | "
            f"{quiet['margin_v']:.3f} |")
    lines.append("")
    return lines


def falling_section(records: list) -> list:
    lines = ["## Falling-edge bench", "",
             "A moves in the high phase at four points of it, the last just before the falling edge, through the "
             "all-zero, all-one, mixed and complement rows. Every row that was touched is then read again with A "
             "moved in the low phase, and every cell is compared with its stored bit at the end.", "",
             "| size | corner | result | cycles | cells moved | time points | seconds a transient |",
             "|---|---|---|---|---|---|---|"]
    for record in records:
        for point in record["points"]:
            cycles = len([read for read in point["reads"] if read["cycle"] >= 0])
            lines.append(f"| {_size(record)} | {record['corner']} | {_verdict(record)} | {cycles} | "
                         f"{point['cells_moved']} | {point['time_points']} | {point['transient_s']:.1f} |")
    lines.append("")
    return lines


def stopped_section(records: list) -> list:
    lines = ["## Stopped-clock bench", "",
             "CLK rises twice and then stays high for 2 ms at 100 C with gmin at 1e-15 S. The second edge reads the "
             "same row again, or an address of R or more. The bench puts a breakpoint at every bench step until "
             "the second read has settled, and its largest step is 1 us after that.", "",
             "| size | corner | point | result | lowest quiet line (V) | large steps from (ns) | time points | "
             "seconds a transient |", "|---|---|---|---|---|---|---|---|"]
    for record in records:
        for point in record["points"]:
            held = point["reads"][-1]
            failed = any(read["failures"] for read in point["reads"]) or point["cells_moved"]
            large = point["large_step_from_s"]
            lines.append(
                f"| {_size(record)} | {record['corner']} {record['temperature']:g} C | {point['label']} | "
                f"{'fail' if failed else 'pass'} | {held['quiet_line']} {held['quiet_v']:.3f} | "
                f"{'' if large is None else f'{large * 1e9:.2f}'} | {point['time_points']} | "
                f"{point['transient_s']:.1f} |")
    lines.append("")
    return lines


def step_section(records: list) -> list:
    lines = ["## Transient-step study", ""]
    for record in records:
        reference = record["points"][0]
        lines += [f"The all-zero point of the read bench at {_size(record)}, {record['corner']}, was run at each "
                  f"step. Each step is compared with the {_ps(reference['step_s']).rstrip('0').rstrip('.')} ps run "
                  f"by the worst relative distance of any access time.", "",
                  "| step (ps) | worst distance | time points | seconds a transient |", "|---|---|---|---|",
                  f"| {reference['step_s'] * 1e12:g} | reference | {reference['time_points']} | "
                  f"{reference['transient_s']:.1f} |"]
        for point, error in zip(record["points"][1:], record["step_errors"]):
            lines.append(f"| {point['step_s'] * 1e12:g} | {error['worst'] * 100:.3f}% | {point['time_points']} | "
                         f"{point['transient_s']:.1f} |")
        lines += ["", f"The largest step within 0.2% is {record['chosen_step_s'] * 1e12:g} ps, and every bench "
                  f"runs at it.", ""]
    return lines


def margin_section(records: list) -> list:
    lines = ["## Keeper against cell", "",
             "The DC deck holds a line at a fixed voltage and measures the reading cell's pull-down and the keeper's "
             "pull-up on it. The second simulation discharges a 100 fF line through the cell with the keeper on "
             "and off and takes 1 - slope on / slope off at VDD/2. The two ratios must agree within 30%, and the "
             "sense trip by DC and by a 100 ns ramp within 2%.", "",
             "| corner | sense trip DC (V) | trip by ramp (V) | cell at trip (uA) | keeper at trip (uA) | ratio at "
             "trip | ratio at VDD/2, DC | ratio at VDD/2, slopes |", "|---|---|---|---|---|---|---|---|"]
    for record in records:
        keeper, trip = record["keeper"], record["trip"]
        lines.append(f"| {record['corner']} | {trip['trip_v']:.4f} | {trip['transient_v']:.4f} | "
                     f"{keeper['sense_cell_a'] * 1e6:.2f} | {keeper['sense_keeper_a'] * 1e6:.3f} | "
                     f"{keeper['sense_ratio']:.4f} | {keeper['ratio']:.4f} | {keeper['transient_ratio']:.4f} |")
    lines.append("")
    return lines


def load(folder: Path) -> list:
    records = []
    for path in sorted(folder.glob("*/summary.json")):
        print(f"reading {path}")
        records.append(json.loads(path.read_text()))
    return records


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=str(REPORT), help="report to write")
    args = parser.parse_args(argv)
    benches, margins = load(BENCH_RUNS), load(MARGIN_RUNS)
    if not benches:
        print(f"no bench summaries under {BENCH_RUNS}", file=sys.stderr)
        return 1
    by_kind = {kind: sorted((record for record in benches if record["bench"] == kind),
                            key=lambda record: (record["rows"], record["width"], record["corner"]))
               for kind in TITLES}
    stamp = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    lines = ["# Macro functional benches", "",
             f"Generated by scripts/macro_benches.py on {stamp} from the summary files of the runs below; do not "
             f"edit.", "", "## Runs", ""]
    lines += [f"- {_run_line(record)}" for record in benches]
    lines += [f"- {_run_line(record)}, corner {record['corner']}" for record in margins]
    lines += ["", "Seconds are ngspice's own transient time of each point on one thread. A run that shares the "
              "machine's cores with others takes longer than it would alone.", ""]
    if by_kind["step"]:
        lines += step_section(by_kind["step"])
    if by_kind["read"]:
        lines += read_section(by_kind["read"]) + quiet_section(by_kind["read"])
    if margins:
        lines += margin_section(sorted(margins, key=lambda record: record["corner"]))
    if by_kind["falling"]:
        lines += falling_section(by_kind["falling"])
    if by_kind["stopped"]:
        lines += stopped_section(by_kind["stopped"])
    failures = [text for record in benches for text in record["failures"]]
    lines += ["## Failures", ""] + ([f"- {text}" for text in failures] or ["None of the runs above failed."]) + [""]
    Path(args.out).write_text("\n".join(lines))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
