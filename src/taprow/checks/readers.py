"""Liberty reader check."""

import os
import re
import shutil
import signal
import subprocess
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

TIME_LIMIT = 300.0  # seconds for one tool read

OPENSTA_SENTINEL = "taprow-readers: cells"
YOSYS_BEGIN = "taprow-readers: modules begin"
YOSYS_END = "taprow-readers: modules end"

TOOLS = ("opensta", "yosys")

# warning lines quoted in a message
QUOTED = 5

# Yosys reports a cell given twice only as a replaced module, so that line counts as a warning.
_MARKER = re.compile(r"Warning|WARNING|Error|ERROR|Replacing existing")
_OPENSTA_COUNT = re.compile(r"^taprow-readers: cells (\d+)$")
_YOSYS_COUNT = re.compile(r"^(\d+) modules?:$")


class ReaderError(RuntimeError):
    """A Liberty file that OpenSTA or Yosys rejects, or a read that could not run."""


@dataclass
class Reading:
    """What one tool made of one Liberty file."""

    tool: str
    path: Path
    cells: int
    warnings: list[str] = field(default_factory=list)
    log: str = ""


def check_liberty(path) -> list[Reading]:
    """Read PATH with OpenSTA and Yosys, and fail unless both read the same cells without a warning."""
    readings = [read_with_opensta(path), read_with_yosys(path)]

    # fail on any warning or an empty read
    for reading in readings:
        if reading.warnings:
            raise ReaderError(f"{reading.tool} warns reading {reading.path}:\n{_quote(reading.warnings)}")
        if reading.cells == 0:
            raise ReaderError(f"{reading.tool} read no cells from {reading.path}")

    # compare the two counts
    opensta, yosys = readings
    if opensta.cells != yosys.cells:
        raise ReaderError(
            f"{opensta.path}: opensta read {opensta.cells} cells but yosys read {yosys.cells} modules"
        )
    return readings


def read_with_opensta(path) -> Reading:
    """Read PATH with read_liberty in a fresh OpenSTA and count its library cells."""
    path = _liberty_path(path)
    with tempfile.TemporaryDirectory(prefix="taprow-readers-") as folder:
        # pass the path through the environment because Tcl would expand brackets and dollars in it
        script = Path(folder) / "read.tcl"
        script.write_text(
            "read_liberty $::env(TAPROW_LIBERTY)\n"
            f'puts "{OPENSTA_SENTINEL} [llength [get_lib_cells -quiet */*]]"\n'
        )
        log, code = _run("opensta", ["sta", "-no_init", "-no_splash", "-exit", str(script)], path, folder)
    return _reading("opensta", path, log, code)


def read_with_yosys(path) -> Reading:
    """Read PATH with read_liberty -lib in a fresh Yosys and count the blackbox modules it made."""
    path = _liberty_path(path)
    if '"' in str(path) or "\n" in str(path):
        raise ReaderError(f"yosys: the path {path!r} cannot be quoted in a Yosys command")

    # list the modules between two marker lines
    script = "; ".join(
        (
            f'read_liberty -lib "{path}"',
            f"log {YOSYS_BEGIN}",
            "ls =A:blackbox",
            f"log {YOSYS_END}",
        )
    )
    with tempfile.TemporaryDirectory(prefix="taprow-readers-") as folder:
        log, code = _run("yosys", ["yosys", "-Q", "-T", "-p", script], path, folder)
    return _reading("yosys", path, log, code)


def parse_cell_count(tool: str, log: str, path="the file") -> int:
    """Number of cells that TOOL reports in the output LOG of one of the reads above."""
    if tool == "opensta":
        return _opensta_count(log, path)
    if tool == "yosys":
        return _yosys_count(log, path)
    raise ReaderError(f"unknown reader '{tool}', expected one of {', '.join(TOOLS)}")


def warning_lines(log: str, path) -> list[str]:
    """Lines of LOG that hold a warning or error word once the file's own path is taken out."""
    # drop the path so that a folder name cannot pass for a warning
    name = str(path)
    return [line.rstrip() for line in log.splitlines() if _MARKER.search(line.replace(name, ""))]


def _opensta_count(log, path):
    lines = [line.strip() for line in log.splitlines() if line.strip().startswith(OPENSTA_SENTINEL)]
    if not lines:
        raise ReaderError(f"opensta: no '{OPENSTA_SENTINEL}' line in the output for {path}")
    if len(lines) > 1:
        raise ReaderError(f"opensta: '{OPENSTA_SENTINEL}' stands {len(lines)} times in the output for {path}")
    match = _OPENSTA_COUNT.match(lines[0])
    if not match:
        raise ReaderError(f"opensta: cannot read the cell count in '{lines[0]}' for {path}")
    return int(match.group(1))


def _yosys_count(log, path):
    lines = [line.strip() for line in log.splitlines()]
    if lines.count(YOSYS_BEGIN) != 1 or lines.count(YOSYS_END) != 1:
        raise ReaderError(f"yosys: no single '{YOSYS_BEGIN}' ... '{YOSYS_END}' block in the output for {path}")
    begin, end = lines.index(YOSYS_BEGIN), lines.index(YOSYS_END)
    if end < begin:
        raise ReaderError(f"yosys: '{YOSYS_END}' stands before '{YOSYS_BEGIN}' in the output for {path}")

    # an empty block means that no module was made
    block = [line for line in lines[begin + 1 : end] if line]
    if not block:
        return 0
    match = _YOSYS_COUNT.match(block[0])
    if not match:
        raise ReaderError(f"yosys: cannot read the module count in '{block[0]}' for {path}")
    count = int(match.group(1))
    if count != len(block) - 1:
        raise ReaderError(f"yosys: '{block[0]}' is followed by {len(block) - 1} module names for {path}")
    return count


def _liberty_path(path) -> Path:
    path = Path(path).absolute()
    if not path.exists():
        raise ReaderError(f"Liberty file {path} does not exist")
    if not path.is_file():
        raise ReaderError(f"Liberty file {path} is not a file")
    return path


def _run(tool, command, path, folder):
    """Output and exit code of COMMAND run in FOLDER, with stderr folded into stdout."""
    # keep TMPDIR short because Yosys's abc can hang on a long one
    env = dict(os.environ, TMPDIR="/tmp", TAPROW_LIBERTY=str(path))
    program = shutil.which(command[0], path=env.get("PATH", ""))
    if program is None:
        raise ReaderError(f"{tool}: '{command[0]}' is not on PATH, so {path} was not read")

    # start the tool in its own session so that a time-out can stop its children too
    try:
        process = subprocess.Popen(
            [program, *command[1:]],
            cwd=folder,
            env=env,
            stdin=subprocess.DEVNULL,
            stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT,
            text=True,
            errors="replace",
            start_new_session=True,
        )
    except OSError as error:
        raise ReaderError(f"{tool}: cannot start {program} for {path}: {error}") from None

    # wait for the tool within the time limit
    with process:
        try:
            log, _ = process.communicate(timeout=TIME_LIMIT)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.communicate()
            raise ReaderError(f"{tool}: reading {path} took longer than {TIME_LIMIT:g} s") from None
    return log, process.returncode


def _reading(tool, path, log, code) -> Reading:
    warnings = warning_lines(log, path)

    # fail on a crash or a non-zero exit
    if code != 0:
        how = f"was killed by signal {-code}" if code < 0 else f"exited with code {code}"
        shown = warnings or log.strip().splitlines()[-QUOTED:] or ["(no output)"]
        raise ReaderError(f"{tool} {how} reading {path}:\n{_quote(shown)}")

    return Reading(tool, path, parse_cell_count(tool, log, path), warnings, log)


def _quote(lines):
    text = "\n".join(f"  {line.strip()}" for line in lines[:QUOTED])
    if len(lines) > QUOTED:
        text += f"\n  ... and {len(lines) - QUOTED} more"
    return text
