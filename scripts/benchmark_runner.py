"""ngspice runner benchmark"""

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

from taprow.characterise.cells import cell_spec, combinational_arcs
from taprow.characterise.engine import Setup, cell_circuit
from taprow.characterise.grid import geometric
from taprow.characterise.tables import DEFAULT_COUNT, DEFAULT_LOADS, DEFAULT_SLEWS, candidate_point, comb_candidates
from taprow.corners import corner as find_corner
from taprow.kit import open_kit
from taprow.liberty.header import read_header
from taprow.spice.runner import Session, SpiceError, processes_started, run_batch

from kept_section import kept_section

ROOT = Path(__file__).resolve().parents[1]
RUN_FOLDER = ROOT / "build" / "bench" / "runner"
REPORT = ROOT / "reports" / "runner_benchmark.md"
COMMAND = ".venv/bin/python scripts/benchmark_runner.py"

# Everything from this line on is kept when the report is renewed, because it holds figures
# that were measured by hand.
KEPT_MARKER = "<!-- Kept by scripts/benchmark_runner.py: edit the report from this line on by hand. -->"

CELL = "sky130_fd_sc_hd__inv_1"
PIN = "A"
OUTPUT = "Y"
INPUT_EDGE = "rise"
CORNER = "tt"
BENCH = "combinational"
MEASURES = ("delay", "slew")
TOLERANCE = 1e-6


class BenchmarkError(RuntimeError):
    pass


def progress(text: str):
    print(text, flush=True)


def build_points():
    """Circuit and points of the arc, built the way the kit-cell stage builds them."""
    kit = open_kit()
    corner = find_corner(CORNER)
    header = read_header(kit.cell_liberty(corner.kit_header))
    setup = Setup(kit, corner, header, RUN_FOLDER)

    # Pick the arc and its rising-input candidate
    spec = cell_spec(CELL)
    arc = next((arc for arc in combinational_arcs(spec) if arc.pin == PIN and arc.output == OUTPUT), None)
    if arc is None:
        raise BenchmarkError(f"{CELL} has no arc {PIN} to {OUTPUT}")
    candidates = [c for c in comb_candidates(setup, spec, arc) if c.input_edge == INPUT_EDGE]
    if len(candidates) != 1:
        raise BenchmarkError(f"{CELL} {PIN} {INPUT_EDGE}: {len(candidates)} candidates, expected 1")
    candidate = candidates[0]

    # Build the circuit and the grid's points
    circuit = cell_circuit(setup, spec, BENCH)
    slews = geometric(*DEFAULT_SLEWS, DEFAULT_COUNT)
    loads = geometric(*DEFAULT_LOADS, DEFAULT_COUNT)
    points = [candidate_point(setup, spec, candidate, slew, load) for slew in slews for load in loads]
    return kit, candidate, slews, loads, circuit, points


def run_batched(circuit, points, spinit) -> list:
    return run_batch(circuit, points, RUN_FOLDER / "batched", spinit)


def run_single(circuit, points, spinit) -> list:
    results = []
    start = time.monotonic()
    for index, point in enumerate(points):
        results += run_batch(circuit, [point], RUN_FOLDER / "single", spinit, deck_name=f"{BENCH}_{index:02d}")
        progress(f"  single {index + 1}/{len(points)}: {point.label}, {time.monotonic() - start:.1f} s so far")
    return results


def run_session(circuit, points, spinit) -> tuple:
    """Results of the points sent one at a time to one open process, and the seconds it took to open."""
    results = []
    start = time.monotonic()
    with Session(circuit, RUN_FOLDER / "session", spinit) as session:
        opened = time.monotonic() - start
        progress(f"  session: circuit loaded in {opened:.1f} s")
        for index, point in enumerate(points):
            results.append(session.run(point))
            if (index + 1) % 5 == 0:
                progress(f"  session {index + 1}/{len(points)}: {point.label}, "
                         f"{time.monotonic() - start:.1f} s so far")
    return results, opened


def compare(points, results) -> float:
    """Largest relative difference of each way against the batched one; raise if any point is over the tolerance."""
    reference = results["batched"]
    counts = {way: len(values) for way, values in results.items()}
    if any(count != len(points) for count in counts.values()):
        raise BenchmarkError(f"{len(points)} points, but results of {counts}")
    worst = 0.0
    disagreements = []
    for way, values in results.items():
        if way == "batched":
            continue
        for point, first, second in zip(points, reference, values):
            for name in MEASURES:
                scale = max(abs(first[name]), abs(second[name]))
                difference = abs(first[name] - second[name]) / scale if scale else 0.0
                worst = max(worst, difference)
                if difference > TOLERANCE:
                    disagreements.append(f"  {point.label} {name}: batched {first[name]!r}, {way} {second[name]!r}")
    if disagreements:
        raise BenchmarkError("the ways disagree, so the timing means nothing:\n" + "\n".join(disagreements))
    return worst


def source() -> str:
    """The commit that the figures were made on, and whether the work tree differed from it."""

    # Keep git from refreshing the index, because another engineer may be working in the same tree.
    def git(*arguments):
        return subprocess.run(["git", "--no-optional-locks", *arguments], cwd=ROOT, capture_output=True,
                              text=True).stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    if not commit:
        return "a tree outside git"
    if git("status", "--porcelain", "--untracked-files=no"):
        return f"the working tree on commit {commit}, with uncommitted changes"
    return f"commit {commit}"


def other_ngspice() -> int:
    """ngspice processes running on the machine; call it only while the benchmark runs none."""
    count = 0
    for comm in Path("/proc").glob("[0-9]*/comm"):
        try:
            count += comm.read_text().strip() == "ngspice"
        except OSError:
            continue
    return count


def listed(values) -> str:
    """Items joined the way a sentence lists them, as in '0.61, 2.49 and 2.25'."""
    values = [str(value) for value in values]
    return " and ".join(filter(None, [", ".join(values[:-1]), values[-1]]))


def averages(load: tuple) -> str:
    return listed(f"{value:.2f}" for value in load)


def counted(count: int, noun: str) -> str:
    """A count with its noun, plural where the count is not one."""
    plural = noun + ("es" if noun.endswith("s") else "s")
    return f"{count} {noun if count == 1 else plural}"


def write_report(rows, slews, loads, cores, machine, worst, opened, made_on) -> str:
    rates = {row["way"]: row for row in rows}
    batched, single, session = rates["batched"], rates["single"], rates["session"]
    overhead = (single["seconds"] - batched["seconds"]) / (single["processes"] - batched["processes"])
    per_point = (session["seconds"] - opened) / session["transients"]
    table = ["| way | processes | transients | seconds | transients a second |", "|---|---|---|---|---|"]
    for row in rows:
        table.append(f"| {row['way']} | {row['processes']} | {row['transients']} | {row['seconds']:.1f} | "
                     f"{row['rate']:.3g} |")
    limit = f"{TOLERANCE:.0e}".replace("e-0", "e-")
    if worst:
        agreement = f"with a largest relative difference of {worst:.1e} against the limit of {limit}"
    else:
        agreement = f"to the last digit, against the limit of {limit} relative"

    text = f"""# ngspice runner benchmark

The part of this report above the marker line is generated by `{COMMAND}`, run from the top of the repository. Run the command again to renew it instead of editing it. The section below the marker is kept as it stands when the report is renewed, and it is edited by hand.

The benchmark compares three ways to run the transients of one delay table of `taprow.spice.runner`. All three load the same `Circuit`. The batched way gives every point to `run_batch` at once, so one ngspice process in batch mode runs them all. The single way calls `run_batch` once a point, so each point starts its own ngspice process and loads the models again. The session way opens one `Session`, as the kit-cell stage does for each cell, and sends the points to that one process by pipe, one at a time.

## Method

All three ways run the arc {PIN} to {OUTPUT} of {CELL} with {PIN} rising at corner {CORNER}. The grid is the default one of {len(slews)} slews from {slews[0]:g} to {slews[-1]:g} ns and {len(loads)} loads from {loads[0]:g} to {loads[-1]:g} pF, which gives {batched['transients']} points. The circuit is built by `cell_circuit` of `taprow.characterise.engine`, and the points by `comb_candidates` and `candidate_point` of `taprow.characterise.tables`. The ways run one after the other in the order of the table below, in one Python process with no pool and one ngspice thread. Wall time is taken with `time.monotonic` around each way, so it includes writing the decks, loading the models and reading the results. The processes are counted by `processes_started` of the runner. The figures below were made on {made_on}.

The Python process and its ngspice processes were allowed {counted(len(cores), 'core')}, numbered {listed(cores)}, while other jobs could use the machine's other cores. At the start, {counted(machine['start_ngspice'], 'other ngspice process')} {'was' if machine['start_ngspice'] == 1 else 'were'} running and the load averages over 1, 5 and 15 minutes were {averages(machine['start_load'])}. At the end, {counted(machine['end_ngspice'], 'other ngspice process')} {'was' if machine['end_ngspice'] == 1 else 'were'} running and the load averages were {averages(machine['end_load'])}. Note that the times hold for that load only.

## Results

{chr(10).join(table)}

The batched way runs {batched['rate'] / single['rate']:.1f} times as many transients a second as the single way. Each extra process of the single way costs about {overhead:.1f} s, which is mostly the model load. The session took {opened:.1f} s to load its circuit and then {per_point:.2f} s a point, so it runs at {session['rate'] / batched['rate']:.2f} times the rate of the batched way. All three ways gave the same delay and slew at every point, {agreement}. The script stops with an error instead of writing this report if any point differs by more.

"""
    text += kept_section(REPORT, KEPT_MARKER, progress)
    REPORT.parent.mkdir(parents=True, exist_ok=True)
    REPORT.write_text(text)
    return text


def timed(way: str, run) -> dict:
    """Run one way and return its row, with its results under 'results'."""
    started = processes_started()
    start = time.monotonic()
    results = run()
    seconds = time.monotonic() - start
    processes = processes_started() - started
    progress(f"{way}: done in {seconds:.1f} s with {processes} ngspice processes")
    return {"way": way, "processes": processes, "seconds": seconds, "results": results}


def main():
    machine = {"start_load": os.getloadavg(), "start_ngspice": other_ngspice()}
    cores = sorted(os.sched_getaffinity(0))
    made_on = source()
    progress(f"runner benchmark on {made_on}: cores {listed(cores)}, {machine['start_ngspice']} other ngspice "
             f"processes, load averages {averages(machine['start_load'])}")

    # Clear the old run folder
    shutil.rmtree(RUN_FOLDER, ignore_errors=True)
    RUN_FOLDER.mkdir(parents=True)

    # Build the points
    start = time.monotonic()
    kit, candidate, slews, loads, circuit, points = build_points()
    progress(f"setup: {CELL} {candidate.label} at {CORNER}, {len(points)} points, "
             f"{time.monotonic() - start:.1f} s")

    # Time the batched way
    progress(f"batched: {len(points)} transients in one process")
    batched = timed("batched", lambda: run_batched(circuit, points, kit.spinit))

    # Time the single way
    progress(f"single: {len(points)} transients, one process each")
    single = timed("single", lambda: run_single(circuit, points, kit.spinit))

    # Time the session way
    progress(f"session: {len(points)} transients sent one at a time to one open process")
    session = timed("session", lambda: run_session(circuit, points, kit.spinit))
    session["results"], opened = session["results"]

    # Check that all ways agree
    rows = [batched, single, session]
    worst = compare(points, {row["way"]: row["results"] for row in rows})
    progress(f"check: delay and slew agree at all {len(points)} points of the three ways, "
             f"largest relative difference {worst:.1e}")

    # Write the report
    for row in rows:
        row["transients"] = len(row["results"])
        row["rate"] = row["transients"] / row["seconds"]
    machine.update(end_load=os.getloadavg(), end_ngspice=other_ngspice())
    progress(f"at the end: {machine['end_ngspice']} other ngspice processes, "
             f"load averages {averages(machine['end_load'])}")
    text = write_report(rows, slews, loads, cores, machine, worst, opened, made_on)
    print(text, flush=True)
    progress(f"wrote {REPORT.relative_to(ROOT)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchmarkError, SpiceError) as error:
        print(f"runner benchmark failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
