"""Liberty read and write benchmark"""

import argparse
import gc
import importlib.metadata
import os
import platform
import resource
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from liberty.parser import parse_liberty

from taprow.corners import corner as find_corner
from taprow.kit import open_kit
from taprow.liberty.model import difference
from taprow.liberty.reader import read
from taprow.liberty.writer import write

from kept_section import kept_section

ROOT = Path(__file__).resolve().parents[1]
REPORT = ROOT / "reports" / "liberty_benchmark.md"
COMMAND = ".venv/bin/python scripts/benchmark_liberty.py"
DEFAULT_REPEAT = 3
CORNER = "tt"
STA = ["sta", "-no_init", "-no_splash", "-exit"]
MEGABYTE = 1e6

# Everything from this line on is kept when the report is renewed, because it is written by hand.
KEPT_MARKER = "<!-- Kept by scripts/benchmark_liberty.py: edit the report from this line on by hand. -->"

# Steps in the order that each round runs them
TAPROW_PARSE = "taprow parse of the kit file"
TAPROW_WRITE = "taprow write"
PARSER_ALONE = "liberty-parser parse alone"
TAPROW_REPARSE = "taprow parse of its own output"
STA_READ = "OpenSTA read_liberty, whole process"
STA_START = "OpenSTA start-up and exit"
STA_READ_ONLY = "OpenSTA read_liberty, start-up taken off"

STEPS = [
    (TAPROW_PARSE, "`read(path)`: reading the file, liberty-parser, conversion and checks", "read"),
    (TAPROW_WRITE, "`write(model, path)`: `render` and writing the text to a temporary folder", "written"),
    (PARSER_ALONE, "`parse_liberty(text)` on the text read before the timing", "none"),
    (TAPROW_REPARSE, "`read(path)` of the file that taprow wrote", "read"),
    (STA_READ, "`sta` with a script that reads the library and prints the cell count", "read"),
    (STA_START, "`sta` with a script that only exits", "none"),
]


class BenchmarkError(RuntimeError):
    pass


def progress(text: str):
    print(text, flush=True)


def output(*command) -> str:
    # Keep git from refreshing the index, because other engineers edit this tree at the same time.
    if command[0] == "git":
        command = ("git", "--no-optional-locks", *command[1:])
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True).stdout.strip()


def python_step(work):
    """Wall and CPU seconds of one call in this process, and its result."""
    gc.collect()
    wall, cpu = time.perf_counter(), time.process_time()
    result = work()
    return time.perf_counter() - wall, time.process_time() - cpu, result


def sta_step(script: Path):
    """Wall seconds of one OpenSTA process, its CPU seconds and its output."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall = time.perf_counter()
    done = subprocess.run([*STA, str(script)], capture_output=True, text=True)
    wall = time.perf_counter() - wall
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if done.returncode != 0:
        raise BenchmarkError(f"sta {script.name} failed with code {done.returncode}:\n{done.stderr}")
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return wall, cpu, done.stdout


def sta_cells(text: str) -> int:
    words = text.split()
    if not words or not words[-1].isdigit():
        raise BenchmarkError(f"sta printed no cell count:\n{text}")
    return int(words[-1])


def check(kit_liberty: Path, text: str, written: Path, read_script: Path) -> int:
    """Cell count of the kit file, after taprow's output is checked against it. Nothing here is timed."""

    # Compare taprow's output with the model it was written from
    model = read(kit_liberty)
    write(model, written)
    reason = difference(model, read(written))
    if reason:
        raise BenchmarkError(f"taprow's output differs from the kit file it was written from: {reason}")

    # Count the cells three ways
    counts = {
        "taprow": len(model.children("cell")),
        "liberty-parser": sum(group.group_name == "cell" for group in parse_liberty(text).groups),
        "OpenSTA": sta_cells(sta_step(read_script)[2]),
    }
    if len(set(counts.values())) != 1:
        raise BenchmarkError(f"the cell counts disagree: {counts}")
    return counts["taprow"]


def measure(repeat: int, kit_liberty: Path, text: str, written: Path, scripts: dict) -> dict:
    """Wall and CPU seconds of every step, round by round in a fixed order."""
    figures = {step: [] for step, _, _ in STEPS}

    def record(round_number, step, figure):
        figures[step].append(figure[:2])
        progress(f"  round {round_number}, {step}: {figure[0]:.3f} s wall, {figure[1]:.3f} s CPU")
        return figure[2]

    for number in range(1, repeat + 1):
        progress(f"round {number} of {repeat}")
        model = record(number, TAPROW_PARSE, python_step(lambda: read(kit_liberty)))
        record(number, TAPROW_WRITE, python_step(lambda: write(model, written)))
        del model
        record(number, PARSER_ALONE, python_step(lambda: parse_liberty(text)))
        record(number, TAPROW_REPARSE, python_step(lambda: read(written)))
        record(number, STA_READ, sta_step(scripts["read"]))
        record(number, STA_START, sta_step(scripts["exit"]))

    # Take off the start-up round by round, so that both halves of a difference saw the same load
    pairs = zip(figures[STA_READ], figures[STA_START])
    figures[STA_READ_ONLY] = [(whole[0] - start[0], whole[1] - start[1]) for whole, start in pairs]
    return figures


def results_table(figures: dict, sizes: dict) -> str:
    table = ["| step | MB | median wall s | wall range s | median CPU s | CPU of | MB/s |",
             "|---|---|---|---|---|---|---|"]
    for step, runs in figures.items():
        walls = [wall for wall, _ in runs]
        median = statistics.median(walls)
        size = sizes.get(step)
        clock = "OpenSTA child" if step.startswith("OpenSTA") else "Python process"
        megabytes = f"{size / MEGABYTE:.2f}" if size else ""
        rate = f"{size / MEGABYTE / median:.2f}" if size else ""
        table.append(f"| {step} | {megabytes} | {median:.3f} | {min(walls):.3f} to {max(walls):.3f} | "
                     f"{statistics.median(cpu for _, cpu in runs):.3f} | {clock} | {rate} |")
    return "\n".join(table)


def averages(load: tuple) -> str:
    return ", ".join(f"{value:.2f}" for value in load)


def write_report(command: str, run: dict, figures: dict, sizes: dict):
    steps = ["| step | what is timed | file inside the timing |", "|---|---|---|"]
    steps += [f"| {step} | {timed} | {inside} |" for step, timed, inside in STEPS]
    steps.append(f"| {STA_READ_ONLY} | the whole process less the start-up of the same round | read |")
    environment = ["| item | value |", "|---|---|"] + [f"| {name} | {value} |" for name, value in run.items()]

    text = f"""# Liberty read and write benchmark

The part of this report above the marker line is generated by `{command}`, run from the top of the repository. Run the command again to renew it instead of editing it. The section below the marker is kept as it stands when the report is renewed, and it is edited by hand.

The benchmark measures how long taprow takes to read and write the kit's full tt Liberty with `taprow.liberty.reader` and `taprow.liberty.writer`, side by side with liberty-parser alone and with OpenSTA's `read_liberty` on the same file. Before the timed rounds, the script reads the kit file, writes it, reads the written file back and compares the two models with `difference` of `taprow.liberty.model`. The script stops with an error instead of writing this report if they differ, or if taprow, liberty-parser and OpenSTA count different numbers of cells. That pass also fills the page cache, so no timed step reads the kit file from disk.

## Method

Each round runs the steps below once, in the order of the table, and the rounds are repeated the number of times given by `--repeat`. Interleaving the steps in this way lets a change of load on the machine fall on all of them alike. Wall time is taken with `time.perf_counter`. The CPU time of a Python step is taken with `time.process_time`, and that of an OpenSTA process from the change of `resource.getrusage(RUSAGE_CHILDREN)` across it. The garbage collector is run before each Python step, so that no step pays for the garbage of the one before. OpenSTA is run as `{' '.join(STA)} SCRIPT` with its default thread count. Its read-only figure is the whole process less the start-up and exit of the same round.

{chr(10).join(steps)}

A megabyte is {MEGABYTE:,.0f} bytes. The rate of a step is its size over its median wall time. Note that the machine may have run other jobs during the benchmark, so the times hold for the load given below only.

{chr(10).join(environment)}

## Results

{results_table(figures, sizes)}

"""
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text + kept_section(REPORT, KEPT_MARKER, progress))
    return text


def source() -> str:
    commit = output("git", "rev-parse", "--short", "HEAD")
    if not commit:
        return "a tree outside git"
    if output("git", "status", "--porcelain", "--", "src"):
        return f"{commit}, with uncommitted changes under src"
    return commit


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--repeat", type=int, default=DEFAULT_REPEAT, help="rounds of every step")
    arguments = parser.parse_args()
    if arguments.repeat < 1:
        raise BenchmarkError("--repeat must be at least 1")
    command = COMMAND + (f" --repeat {arguments.repeat}" if arguments.repeat != DEFAULT_REPEAT else "")

    # Record the machine and the tools
    kit = open_kit()
    kit_liberty = kit.cell_liberty(find_corner(CORNER).kit_header)
    start_load = os.getloadavg()
    made_on, date, cores = source(), output("date"), os.cpu_count()
    progress(f"liberty benchmark on {made_on}, {cores} cores, load averages {averages(start_load)}")

    with tempfile.TemporaryDirectory(prefix="liberty_benchmark_") as folder:
        folder = Path(folder)
        written = folder / "written.lib"
        scripts = {"read": folder / "read.tcl", "exit": folder / "exit.tcl"}
        scripts["read"].write_text(f"read_liberty {{{kit_liberty}}}\nputs [llength [get_lib_cells */*]]\nexit\n")
        scripts["exit"].write_text("exit\n")

        # Read the text for liberty-parser alone
        text = kit_liberty.read_text()
        progress(f"kit file: {kit_liberty}, {kit_liberty.stat().st_size / MEGABYTE:.2f} MB")

        # Check the round trip and the cell counts
        progress("check: reading, writing and reading back, untimed")
        cells = check(kit_liberty, text, written, scripts["read"])
        progress(f"check: taprow's output equals the kit file, {cells} cells by taprow, liberty-parser and OpenSTA")

        # Time the steps
        figures = measure(arguments.repeat, kit_liberty, text, written, scripts)
        kit_size, written_size = kit_liberty.stat().st_size, written.stat().st_size

    # Write the report
    run = {
        "commit": made_on,
        "date": date,
        "cores": cores,
        "load averages at the start, 1, 5 and 15 minutes": averages(start_load),
        "load averages at the end": averages(os.getloadavg()),
        "Python": platform.python_version(),
        "liberty-parser": importlib.metadata.version("liberty-parser"),
        "OpenSTA": output("sta", "-version"),
        "kit file": f"`$PDK_ROOT/{kit_liberty.relative_to(kit.root.parent)}`",
        "kit file size": f"{kit_size:,} bytes",
        "size of taprow's output": f"{written_size:,} bytes",
        "cells": cells,
        "rounds": arguments.repeat,
    }
    sizes = {TAPROW_PARSE: kit_size, TAPROW_WRITE: written_size, PARSER_ALONE: kit_size,
             TAPROW_REPARSE: written_size, STA_READ: kit_size, STA_READ_ONLY: kit_size}
    print(write_report(command, run, figures, sizes), flush=True)
    progress(f"wrote {REPORT.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except BenchmarkError as error:
        print(f"liberty benchmark failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
