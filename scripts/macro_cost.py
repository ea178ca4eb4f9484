"""Cost of a macro transient in both netlist forms."""

import argparse
import datetime
import json
import os
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

from taprow.macro.cost import CASES, RUN_COMMAND, SKIPPED, case_name, read_case, render_report, table
from taprow.wire.tile import commit_state

RUNS = Path("build/runs/macro_cost")
REPORT = Path("reports/macro_cost.md")
TABLE = Path("reports/macro_cost.json")

# Cap each process's address space, so that a form that does not fit stops alone instead of taking the
# memory of every other run beside it.
MEMORY_CAP_GIB = 16


def start(rows: int, width: int, form: str, runs: Path):
    command = [sys.executable, "-m", "taprow", "macro", "bench", "cost", "--rows", str(rows), "--width", str(width),
               "--corner", "tt", "--form", form, "--runs", str(runs), "--out", str(runs / "netlist")]
    cap = MEMORY_CAP_GIB * 1024 ** 3

    def limit():
        resource.setrlimit(resource.RLIMIT_AS, (cap, cap))

    out = open(runs / f"{case_name(rows, width, form)}.out", "w")
    return subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                            preexec_fn=limit), out


def stop(runs: Path, name: str) -> None:
    """Stop the ngspice process of one case that is still running, and record how long it ran and its peak
    resident memory so far beside the case's output."""
    folder = (runs / name).resolve()
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            if (entry / "comm").read_text().strip() == "ngspice" and Path(os.readlink(entry / "cwd")) == folder:
                found.append(int(entry.name))
        except OSError:
            continue
    if len(found) != 1:
        raise SystemExit(f"macro cost: {len(found)} ngspice processes run in {folder}, not one")
    pid = found[0]

    # read the run time and the peak so far before the process ends
    ticks = os.sysconf("SC_CLK_TCK")
    started = int((Path("/proc") / str(pid) / "stat").read_text().rsplit(")", 1)[1].split()[19]) / ticks
    uptime = float(Path("/proc/uptime").read_text().split()[0])
    status = (Path("/proc") / str(pid) / "status").read_text()
    peak_kib = int(next(line.split()[1] for line in status.splitlines() if line.startswith("VmHWM:")))
    record = {"process_s": uptime - started, "peak_bytes": peak_kib * 1024,
              "stopped": f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC"}
    (runs / f"{name}.stopped").write_text(json.dumps(record, indent=1) + "\n")
    os.kill(pid, signal.SIGKILL)
    print(f"macro cost: stopped {name} after {record['process_s']:.0f} s at a peak of "
          f"{record['peak_bytes'] / 2 ** 30:.2f} GiB so far")


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--report-only", action="store_true", help="write the report from the runs already made")
    parser.add_argument("--runs", default=str(RUNS), help="folder of the run folders")
    parser.add_argument("--stop", metavar="CASE",
                        help="stop the running case of this run folder name, recording its time and peak so far")
    args = parser.parse_args()
    runs = Path(args.runs)
    if args.stop:
        stop(runs, args.stop)
        return 0
    runs.mkdir(parents=True, exist_ok=True)
    command = RUN_COMMAND + (" --report-only" if args.report_only else "")

    # start every case at once, one process each
    if not args.report_only:
        commit = commit_state()
        (runs / "commit.json").write_text(json.dumps(commit, indent=1) + "\n")
        started = time.monotonic()
        processes = []
        for rows, width, form in CASES:
            print(f"macro cost: starting R {rows}, W {width}, {form} form", flush=True)
            processes.append(((rows, width, form),) + start(rows, width, form, runs))
        for (rows, width, form), process, out in processes:
            status = process.wait()
            out.close()
            print(f"macro cost: R {rows}, W {width}, {form} form ended with exit {status} after "
                  f"{time.monotonic() - started:.0f} s", flush=True)
        (runs / "finished.txt").write_text(f"{datetime.datetime.now(datetime.timezone.utc):%Y-%m-%d %H:%M} UTC\n")

    # read each case and write the report
    cases = [read_case(runs, rows, width, form) for rows, width, form in CASES]
    commit = json.loads((runs / "commit.json").read_text())
    finished = (runs / "finished.txt").read_text().strip()
    REPORT.write_text(render_report(cases, SKIPPED, command, commit, finished, MEMORY_CAP_GIB))
    TABLE.write_text(json.dumps(table(cases, commit), indent=1) + "\n")
    print(f"macro cost: wrote {REPORT} and {TABLE}")
    return 0 if all(case["outcome"] == "pass" for case in cases) else 1


if __name__ == "__main__":
    sys.exit(main())
