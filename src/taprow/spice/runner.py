"""ngspice deck runner."""

import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path
from string import Template

BENCH_DIR = Path(__file__).resolve().parents[3] / "spice" / "benches"

RESULT_TAG = "taprow_point"
SYNC_TAG = "taprow_sync"
DONE_TAG = "taprow_done"

# seed and threads of every ngspice run
SPICEINIT_EXTRA = ("set num_threads=1", "set rndseed=1")

_MEAS = re.compile(r"^(\s*meas\s+\w+\s+)(\w+)(\s.*)$", re.IGNORECASE)
_NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class SpiceError(RuntimeError):
    """An ngspice run that gave no usable result."""


@dataclass
class Point:
    """One transient of a bench: its label, its .param values and its fields."""

    label: str
    params: dict = field(default_factory=dict)
    fields: dict = field(default_factory=dict)


@dataclass
class Bench:
    """A deck template split into its circuit and its per-point block."""

    name: str
    circuit: str
    block: str

    @property
    def measures(self) -> list[str]:
        names = []
        for line in self.block.splitlines():
            match = _MEAS.match(line)
            if match:
                names.append(match.group(2))
        return names


def load_bench(name: str, folder: Path = BENCH_DIR) -> Bench:
    """Read spice/benches/NAME.sp and split it at its .control block."""
    path = Path(folder) / f"{name}.sp"
    if not path.is_file():
        raise SpiceError(f"bench {name}: no template {path}")
    return parse_bench(name, path.read_text())


def parse_bench(name: str, text: str) -> Bench:
    lines = text.splitlines()
    try:
        start = next(i for i, line in enumerate(lines) if line.strip().lower() == ".control")
        end = next(i for i, line in enumerate(lines) if line.strip().lower() == ".endc")
    except StopIteration:
        raise SpiceError(f"bench {name}: template has no .control ... .endc block") from None
    if end < start:
        raise SpiceError(f"bench {name}: .endc stands before .control")
    circuit = "\n".join(lines[:start]) + "\n"
    block = "\n".join(line for line in lines[start + 1 : end] if not line.lstrip().startswith("*"))
    bench = Bench(name, circuit, block + "\n")
    if not bench.measures:
        raise SpiceError(f"bench {name}: the .control block measures nothing")
    return bench


def spice_number(value) -> str:
    """Format a float for ngspice with no loss and no unit suffix."""
    number = float(value)
    if not math.isfinite(number):
        raise SpiceError(f"value {value!r} is not a finite number")
    return repr(number)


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


def render_circuit(bench: Bench, fields: dict) -> str:
    return _substitute(bench.circuit, fields, f"bench {bench.name}")


def render_point(bench: Bench, index: int, point: Point, fields: dict) -> str:
    """Write the control lines of one point, its measures suffixed by its index."""
    where = f"bench {bench.name}, point {point.label}"
    lines = [f"alterparam {name}={spice_number(value)}" for name, value in point.params.items()]
    lines.append("reset")
    for line in _substitute(bench.block, {**fields, **point.fields}, where).splitlines():
        match = _MEAS.match(line)
        if match:
            line = f"{match.group(1)}{match.group(2)}_{index}{match.group(3)}"
        lines.append(line)
    values = " ".join(f"{name}=$&{name}_{index}" for name in bench.measures)
    lines.append(f'echo "{RESULT_TAG} {index} {values}"')
    lines.append("destroy all")
    return "\n".join(lines) + "\n"


def render_batch(bench: Bench, fields: dict, points: list[Point]) -> str:
    text = render_circuit(bench, fields)
    text += ".control\nset noaskquit\n"
    for index, point in enumerate(points):
        text += render_point(bench, index, point, fields)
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


def parse_results(bench: Bench, points: list[Point], log: str, deck: str, optional=(), first: int = 0) -> list[dict]:
    """Read the echoed result lines; every point and every measure must be there."""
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
        for name in bench.measures:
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


def run_batch(bench: Bench, fields: dict, points: list[Point], folder: Path, spinit: Path,
              deck_name: str | None = None, optional=()) -> list[dict]:
    """Run all points of a bench in one ngspice process and return their measures."""
    if not points:
        raise SpiceError(f"bench {bench.name}: no points to run")
    folder = prepare_folder(folder, spinit)
    deck_name = deck_name or bench.name
    deck = folder / f"{deck_name}.sp"
    deck.write_text(render_batch(bench, fields, points))
    log_path = folder / f"{deck_name}.log"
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
    """One ngspice process that runs points of a bench one at a time, for searches."""

    def __init__(self, bench: Bench, fields: dict, folder: Path, spinit: Path, deck_name: str | None = None):
        self.bench = bench
        self.fields = dict(fields)
        self.folder = prepare_folder(folder, spinit)
        self.deck = self.folder / f"{deck_name or bench.name}.sp"
        self.deck.write_text(render_circuit(bench, fields) + ".end\n")
        self.log = open(self.folder / f"{self.deck.stem}.log", "w")
        self.count = 0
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
        index = self.count
        self.count += 1
        output = self._send(render_point(self.bench, index, point, self.fields))
        return parse_results(self.bench, [point], output, str(self.deck), optional, first=index)[0]

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()
