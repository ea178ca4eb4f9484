"""ngspice deck runner."""

import math
import os
import re
import shutil
import signal
import subprocess
import time
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

BENCH_DIR = Path(__file__).resolve().parents[3] / "spice" / "benches"

RESULT_TAG = "taprow_point"
SYNC_TAG = "taprow_sync"
DONE_TAG = "taprow_done"
POINTS_TAG = "taprow_points"

# Cap every transient at this many times the time points that its largest step needs, plus a floor.
# ngspice shortens its step at every edge, so a healthy run takes a few times the bare count, while a
# run that crawls at a tiny step would otherwise go on for hours.
POINT_FACTOR = 20
POINT_FLOOR = 5000

# seed and threads of every ngspice run
SPICEINIT_EXTRA = ("set num_threads=1", "set rndseed=1")

_MEAS = re.compile(r"^(\s*meas\s+\w+\s+)(\w+)(\s.*)$", re.IGNORECASE)
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")
_BLOCK = re.compile(r"^\*\s*block\s+(\w+)\s*$", re.IGNORECASE)
_PARAM_LINE = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)
_PARAM = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|[^\s=]+)")
_TRAN = re.compile(r"^\s*tran\s+(.*)$", re.IGNORECASE)


class SpiceError(RuntimeError):
    """An ngspice run that gave no usable result."""


_started = 0


def processes_started() -> int:
    """ngspice processes that this Python process has started so far."""
    return _started


def _count_start():
    global _started
    _started += 1


@dataclass
class Point:
    """One transient of a circuit: its label, its .param values, its fields and its measurement block."""

    label: str
    params: dict = field(default_factory=dict)
    fields: dict = field(default_factory=dict)
    block: str | None = None


@dataclass
class Bench:
    """A deck template split into its circuit and its named measurement blocks."""

    name: str
    circuit: str
    blocks: dict

    def block(self, name: str | None) -> str:
        if name is None:
            if len(self.blocks) != 1:
                raise SpiceError(f"bench {self.name}: a point must name one of the blocks {sorted(self.blocks)}")
            return next(iter(self.blocks.values()))
        if name not in self.blocks:
            raise SpiceError(f"bench {self.name} has no block '{name}'")
        return self.blocks[name]

    def transients(self, block: str | None = None) -> int:
        return sum(1 for line in self.block(block).splitlines() if _TRAN.match(line))

    def measures(self, block: str | None = None) -> list[str]:
        names = []
        for line in self.block(block).splitlines():
            match = _MEAS.match(line)
            if match:
                names.append(match.group(2))
        return names


@dataclass
class Circuit:
    """A bench with its circuit fields filled in: the text that one ngspice process loads."""

    bench: Bench
    fields: dict

    def __post_init__(self):
        self.text = _substitute(self.bench.circuit, self.fields, f"bench {self.bench.name}")
        self.parameters = circuit_parameters(self.text)


def load_bench(name: str, folder: Path = BENCH_DIR) -> Bench:
    """Read spice/benches/NAME.sp and split it at its .control block."""
    path = Path(folder) / f"{name}.sp"
    if not path.is_file():
        raise SpiceError(f"bench {name}: no template {path}")
    return parse_bench(name, path.read_text())


def parse_bench(name: str, text: str) -> Bench:
    """Split a template at .control; '* block NAME' lines divide the control lines into blocks."""
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise SpiceError(f"bench {name}: template has no .control ... .endc block") from None
    if end < start:
        raise SpiceError(f"bench {name}: .endc stands before .control")
    circuit = "\n".join(lines[:start]) + "\n"

    # divide the control lines at block markers
    blocks, current = {}, None
    for line in lines[start + 1 : end]:
        marker = _BLOCK.match(line.strip())
        if marker:
            current = marker.group(1)
            if current in blocks:
                raise SpiceError(f"bench {name}: block '{current}' stands twice")
            blocks[current] = []
            continue
        if line.lstrip().startswith("*") or not line.strip():
            continue
        if current is None:
            current = "main"
            blocks[current] = []
        blocks[current].append(line)

    bench = Bench(name, circuit, {key: "\n".join(body) + "\n" for key, body in blocks.items()})
    if not bench.blocks:
        raise SpiceError(f"bench {name}: the .control block measures nothing")
    for block in bench.blocks:
        if not bench.measures(block):
            raise SpiceError(f"bench {name}: block '{block}' measures nothing")
    return bench


def circuit_parameters(text: str) -> dict:
    """Numeric .param values of a circuit, which every point resets; expressions are derived and left alone."""
    parameters = {}
    for line in text.splitlines():
        match = _PARAM_LINE.match(line)
        if not match:
            continue
        for name, value in _PARAM.findall(match.group(1)):
            if _NUMBER.match(value):
                parameters[name.lower()] = float(value)
    return parameters


def spice_number(value) -> str:
    """Format a float for ngspice with no loss and no unit suffix."""
    number = float(value)
    if not math.isfinite(number):
        raise SpiceError(f"value {value!r} is not a finite number")
    return repr(number)


def largest_step(step: float, stop: float, start: float = 0.0, max_step: float | None = None) -> float:
    """The largest internal step ngspice takes: tmax when given, else the smaller of tstep and a 50th of
    the span."""
    if max_step:
        return max_step
    return min(step, (stop - start) / 50.0)


def point_cap(step: float, stop: float, start: float = 0.0, max_step: float | None = None) -> int:
    """The most time points a transient may take before it counts as stopped by its cap."""
    if not (step > 0 and stop > start >= 0) or (max_step is not None and max_step < 0):
        raise SpiceError(f"transient step {step!r}, stop {stop!r}, start {start!r} and largest step "
                         f"{max_step!r} do not describe a transient")

    # round a quotient such as 2e-3 / 1e-6 that lands a hair above a whole number down to it
    steps = math.ceil((stop - start) / largest_step(step, stop, start, max_step) * (1 - 1e-12))
    return POINT_FACTOR * steps + POINT_FLOOR


def transient_lines(step: float, stop: float, start: float = 0.0, max_step: float | None = None,
                    cap: int | None = None, index: int = 0) -> list[str]:
    """Control lines of one transient that stops at its point cap and echoes its point count.

    ngspice forgets a breakpoint set before reset, so the stop line must follow the reset of a point.
    """
    cap = point_cap(step, stop, start, max_step) if cap is None else cap
    if isinstance(cap, bool) or not isinstance(cap, int) or cap < 2:
        raise SpiceError(f"a transient point cap must be a whole number of at least 2, not {cap!r}")
    words = [spice_number(step), spice_number(stop)]
    if start or max_step:
        words.append(spice_number(start))
    if max_step:
        words.append(spice_number(max_step))
    return [
        f"stop after {cap}",
        f"tran {' '.join(words)}",
        "let taprow_count = length(time)",
        f'echo "{POINTS_TAG} {index} $&taprow_count {cap}"',
        "delete all",
    ]


def capped_tran(line: str, index: int, where: str) -> list[str]:
    """A template's tran line, with its numbers filled in, as capped transient lines."""
    match = _TRAN.match(line)
    words = match.group(1).split() if match else []
    if words and words[-1].lower() == "uic":
        raise SpiceError(f"{where}: a transient with uic is not run by the runner: '{line.strip()}'")
    if not 2 <= len(words) <= 4 or not all(_NUMBER.match(word) for word in words):
        raise SpiceError(f"{where}: cannot read the transient '{line.strip()}'")
    values = [float(word) for word in words] + [0.0] * (4 - len(words))
    step, stop, start, max_step = values
    return transient_lines(step, stop, start, max_step or None, index=index)


def check_points(log: str, deck, where: dict, counts: dict | None = None) -> dict:
    """The point count of every transient in a log, by index; a transient that reached its cap, a garbled
    count line, or an index in WHERE with fewer counts than COUNTS asks for fails.

    WHERE names each index for the message, such as the label of a point.
    """
    found = {}
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != POINTS_TAG:
            continue
        try:
            if len(words) != 4:
                raise ValueError
            index, points, cap = int(words[1]), int(float(words[2])), int(words[3])
        except ValueError:
            raise SpiceError(f"{deck}: garbled point count '{line.strip()}'") from None
        name = where.get(index, f"index {index}")
        if points >= cap:
            raise SpiceError(f"{deck}, {name}: the transient reached its cap of {cap} time points")
        found.setdefault(index, []).append(points)
    for index, wanted in (counts or {}).items():
        if len(found.get(index, [])) < wanted:
            raise SpiceError(f"{deck}, {where.get(index, f'index {index}')}: ngspice gave no point count "
                             f"for a transient{_last_error(log)}")
    return found


ERROR_LINE = re.compile(r"\berror\b|\babort", re.IGNORECASE)


def check_log(log: str, deck, status: int, where: dict, counts: dict, done_tag: str = DONE_TAG,
              errors=ERROR_LINE, at: str = "") -> dict:
    """Judge a hand-written deck's log before its results are read: an exit status, a transient at its cap
    or with no count, an error line and a missing done tag each fail. Returns the point counts as
    check_points does. AT names the corner or case for the message."""
    found = [line.strip() for line in log.splitlines() if errors.search(line)]
    place = f" at {at}" if at else ""
    if status != 0:
        raise SpiceError(f"{deck}: ngspice exited with {status}{place}" + (f" ({found[-1]})" if found else ""))
    counted = check_points(log, deck, where, counts)
    if found:
        raise SpiceError(f"{deck}: ngspice reports an error{place}: {found[0]}")
    if not any(line.strip() == done_tag for line in log.splitlines()):
        raise SpiceError(f"{deck}: ngspice stopped before the last result{place}")
    return counted


def _substitute(text: str, values: dict, where: str) -> str:
    try:
        return Template(text).substitute({key: _text(value) for key, value in values.items()})
    except KeyError as missing:
        raise SpiceError(f"{where}: template field {missing} has no value") from None
    except ValueError as error:
        raise SpiceError(f"{where}: bad template: {error}") from None


def _text(value) -> str:
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return spice_number(value)
    return str(value)


def point_values(circuit: Circuit, point: Point) -> dict:
    """Every numeric .param of the circuit at one point: the point's own values, the declared ones elsewhere."""
    unknown = sorted(set(name.lower() for name in point.params) - set(circuit.parameters))
    if unknown:
        raise SpiceError(f"bench {circuit.bench.name}, point {point.label}: {unknown} are not numeric .param "
                         f"values of the circuit")
    return {**circuit.parameters, **{name.lower(): float(value) for name, value in point.params.items()}}


def render_point(circuit: Circuit, index: int, point: Point, values: dict, held: dict | None = None) -> str:
    """Control lines of one point: its .param values from point_values, a reset, and its block with
    indexed measures. held gives the values that ngspice holds already, which need no alterparam line.
    """
    where = f"bench {circuit.bench.name}, point {point.label}"
    held = held or {}
    lines = [f"alterparam {name}={spice_number(value)}" for name, value in values.items() if held.get(name) != value]
    lines.append("reset")
    block = circuit.bench.block(point.block)
    for line in _substitute(block, {**circuit.fields, **point.fields}, where).splitlines():
        if _TRAN.match(line):
            lines += capped_tran(line, index, where)
            continue
        match = _MEAS.match(line)
        if match:
            line = f"{match.group(1)}{match.group(2)}_{index}{match.group(3)}"
        lines.append(line)
    measured = " ".join(f"{name}=$&{name}_{index}" for name in circuit.bench.measures(point.block))
    lines.append(f'echo "{RESULT_TAG} {index} {measured}"')
    lines.append("destroy all")
    return "\n".join(lines) + "\n"


def render_batch(circuit: Circuit, points: list[Point]) -> str:
    text = circuit.text + ".control\nset noaskquit\n"
    for index, point in enumerate(points):
        text += render_point(circuit, index, point, point_values(circuit, point))
    text += f'echo "{DONE_TAG}"\nquit\n.endc\n.end\n'
    return text


def prepare_folder(folder: Path, spinit: Path) -> Path:
    """Make a run folder with the kit's spinit as .spiceinit."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if not Path(spinit).is_file():
        raise SpiceError(f"no ngspice init file {spinit}")
    text = Path(spinit).read_text().rstrip("\n") + "\n" + "\n".join(SPICEINIT_EXTRA) + "\n"
    (folder / ".spiceinit").write_text(text)
    return folder


def _ngspice() -> str:
    path = shutil.which("ngspice")
    if not path:
        raise SpiceError("ngspice is not on PATH")
    return path


@dataclass
class Run:
    """One finished batch process: its exit status, log, seconds and peak resident memory."""

    status: int
    log: str
    seconds: float
    peak_bytes: int


def run_measured(command: list, cwd: Path, log_path: Path, time_limit: float, env: dict | None = None) -> Run:
    """Run a batch program with its output in a log, and read its peak resident memory as it ends.

    At the time limit the whole process group is stopped and subprocess.TimeoutExpired is raised.
    """
    start = time.monotonic()

    # start the program in its own session so that a time-out stops it whole
    with open(log_path, "w") as log_file:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdin=subprocess.DEVNULL, stdout=log_file,
                                   stderr=subprocess.STDOUT, start_new_session=True)

        # Reap the process with wait4, because only it gives the resource use of that one child.
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid == process.pid:
                break
            if time.monotonic() - start > time_limit:
                os.killpg(process.pid, signal.SIGKILL)
                os.wait4(process.pid, 0)
                process.returncode = -signal.SIGKILL
                raise subprocess.TimeoutExpired(command, time_limit)
            time.sleep(0.05 if time.monotonic() - start < 2 else 0.5)
        process.returncode = os.waitstatus_to_exitcode(status)
    return Run(process.returncode, Path(log_path).read_text(errors="replace"), time.monotonic() - start,
               usage.ru_maxrss * 1024)


def run_logged(command: list, cwd: Path, log_path: Path, time_limit: float, env: dict | None = None):
    """Run a batch program with its output in a log; returns the exit status, the log and the seconds taken.

    At the time limit the whole process group is stopped and subprocess.TimeoutExpired is raised.
    """
    run = run_measured(command, cwd, log_path, time_limit, env)
    return run.status, run.log, run.seconds


def run_deck_measured(deck: Path, time_limit: float) -> Run:
    """Run one batch deck in its own folder, its log beside it; see run_measured."""
    deck = Path(deck)
    program = _ngspice()
    _count_start()
    return run_measured([program, "-b", deck.name], deck.parent, deck.with_suffix(".log"), time_limit)


def run_deck(deck: Path, time_limit: float) -> tuple[int, str, float]:
    """Run one batch deck in its own folder, its log beside it; see run_logged."""
    run = run_deck_measured(deck, time_limit)
    return run.status, run.log, run.seconds


def parse_results(bench: Bench, points: list[Point], log: str, deck: str, optional=(), first: int = 0) -> list[dict]:
    """Read the echoed result lines; every point, every measure and every transient's point count must be
    there, and no transient may have reached its cap."""
    where = {index: f"point {point.label}" for index, point in enumerate(points, start=first)}
    check_points(log, deck, where, {index: bench.transients(point.block)
                                    for index, point in enumerate(points, start=first)})
    found = {}
    for line in log.splitlines():
        parts = line.split()
        if len(parts) < 2 or parts[0] != RESULT_TAG:
            continue
        try:
            index = int(parts[1])
        except ValueError:
            raise SpiceError(f"{deck}: garbled result line '{line.strip()}'") from None
        if index in found:
            raise SpiceError(f"{deck}: point {index} reported twice")
        values = {}
        for item in parts[2:]:
            name, _, text = item.partition("=")
            values[name] = text
        found[index] = values
    results = []
    for index, point in enumerate(points, start=first):
        if index not in found:
            raise SpiceError(f"{deck}, point {point.label}: ngspice gave no result{_last_error(log)}")
        values = {}
        for name in bench.measures(point.block):
            text = found[index].get(name)
            if text is None:
                raise SpiceError(f"{deck}, point {point.label}: result line lacks {name}")
            if text == "":
                if name in optional:
                    values[name] = None
                    continue
                raise SpiceError(
                    f"{deck}, point {point.label}: measure {name} failed{_error_near(log, f'{name}_{index}')}"
                )
            if not _NUMBER.match(text):
                raise SpiceError(f"{deck}, point {point.label}: measure {name} gave '{text}'")
            values[name] = float(text)
        results.append(values)
    return results


def _last_error(log: str) -> str:
    errors = [line.strip() for line in log.splitlines() if "error" in line.lower() or "abort" in line.lower()]
    return f" ({errors[-1]})" if errors else ""


def _error_near(log: str, name: str) -> str:
    for line in log.splitlines():
        if name in line and ("error" in line.lower() or "failed" in line.lower()):
            return f" ({line.strip()})"
    return ""


def run_batch(circuit: Circuit, points: list[Point], folder: Path, spinit: Path,
              deck_name: str | None = None, optional=()) -> list[dict]:
    """Run all points of a circuit in one ngspice batch process and return their measures."""
    bench = circuit.bench
    if not points:
        raise SpiceError(f"bench {bench.name}: no points to run")
    folder = prepare_folder(folder, spinit)
    deck_name = deck_name or bench.name
    deck = folder / f"{deck_name}.sp"
    deck.write_text(render_batch(circuit, points))
    log_path = folder / f"{deck_name}.log"
    _count_start()
    with open(log_path, "w") as log_file:
        status = subprocess.run(
            [_ngspice(), "-b", deck.name], cwd=folder, stdout=log_file, stderr=subprocess.STDOUT,
            stdin=subprocess.DEVNULL,
        ).returncode
    log = log_path.read_text(errors="replace")
    if status != 0:
        raise SpiceError(f"{deck}: ngspice exited with {status}{_last_error(log)}")
    if DONE_TAG not in log:
        raise SpiceError(f"{deck}: ngspice stopped before the last point{_last_error(log)}")
    return parse_results(bench, points, log, str(deck), optional)


class Session:
    """One ngspice process in pipe mode that holds one circuit and runs its points one at a time.

    The circuit stays loaded across every point, each taken by alterparam and reset. A second
    netlist is never loaded into the same process, because ngspice 45 loads each further netlist
    of a session slower than the last and keeps the earlier circuits in memory.
    """

    def __init__(self, circuit: Circuit, folder: Path, spinit: Path, deck_name: str | None = None, budget=None):
        self.circuit = None
        self.budget = budget
        self.folder = prepare_folder(folder, spinit)
        self.deck = self.folder / f"{deck_name or circuit.bench.name}.sp"
        self.count = 0
        self.process = None
        self.log = None
        self.load(circuit)

    def load(self, circuit: Circuit):
        if self.circuit is not None:
            raise SpiceError(f"{self.deck}: ngspice already holds this circuit, and a second netlist "
                             f"is never loaded into an open process")
        self.circuit = circuit
        self.held = dict(circuit.parameters)
        self.deck.write_text(circuit.text + ".end\n")
        self.log = open(self.folder / f"{self.deck.stem}.log", "w")
        _count_start()
        self.process = subprocess.Popen(
            [_ngspice(), "-p", self.deck.name], cwd=self.folder, stdin=subprocess.PIPE,
            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1,
        )
        self._send("set noaskquit\n")

    def _send(self, text: str) -> str:
        try:
            self.process.stdin.write(text + f"echo {SYNC_TAG}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"{self.deck}: ngspice has exited") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.log.write("".join(lines))
                self.log.flush()
                raise SpiceError(f"{self.deck}: ngspice exited mid-run{_last_error(''.join(lines))}")
            if line.strip() == SYNC_TAG:
                break
            lines.append(line)
        output = "".join(lines)
        self.log.write(output)
        self.log.flush()
        return output

    def run(self, point: Point, optional=()) -> dict:
        if self.budget is not None:
            self.budget.take(1, point.label)
        index = self.count
        self.count += 1
        values = point_values(self.circuit, point)
        text = render_point(self.circuit, index, point, values, self.held)
        self.held = values
        output = self._send(text)
        return parse_results(self.circuit.bench, [point], output, str(self.deck), optional, first=index)[0]

    def close(self):
        if self.process is not None and self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        if self.log is not None:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
