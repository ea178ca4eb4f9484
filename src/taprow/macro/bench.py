"""Functional benches of the macro."""

import math
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from ..corners import Corner
from ..kit import Kit
from ..spice.runner import SpiceError, check_log, prepare_folder, run_deck_measured, spice_number, transient_lines
from .hold import INSTANCE, RAIL_SHARE, cell_level_lines, moved_cells
from .netlist import FORMS, Netlist, Size, model_lines
from .pattern import StoredPattern

# full 0 to VDD ramp of CLK and of each address bit
CLOCK_RAMP_S = 50e-12
ADDRESS_RAMP_S = 50e-12

# transient step of every bench, from the step study on the read at R 16, W 4, tt
BENCH_STEP_S = 10e-12

# shares of VDD at which Q is judged; a moving bit crosses each once and a steady bit none
LEVELS = (RAIL_SHARE, 0.5, 1 - RAIL_SHARE)

CELL_TAG = "taprow_cell"
SECONDS_TAG = "taprow_seconds"
DONE_TAG = "taprow_done"

# seconds that one bench process may take, far above the slowest bench at R 200
TIME_LIMIT = 4 * 3600.0

_SECONDS = re.compile(r"^\s*Transient analysis time\s*=\s*(\S+)\s*$")


class BenchError(RuntimeError):
    """A bench that failed or could not be judged."""


@dataclass(frozen=True)
class Timing:
    """Clock of a bench: CLK starts low, rises every period, and may stay high after its last edge."""

    high_s: float
    low_s: float
    last_high_s: float | None = None

    def __post_init__(self):
        for name in ("high_s", "low_s"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 2 * CLOCK_RAMP_S):
                raise BenchError(f"the clock's {name[:-2]} phase of {value!r} s is not longer than two ramps")
        if self.last_high_s is not None and not self.last_high_s > self.high_s:
            raise BenchError(f"the last high phase of {self.last_high_s!r} s is not longer than the others")

    @property
    def period_s(self) -> float:
        return self.high_s + self.low_s

    def edge(self, cycle: int) -> float:
        """Start of the rising ramp of CLK that opens a cycle."""
        return self.low_s + cycle * self.period_s

    def stop(self, cycles: int) -> float:
        last = self.edge(cycles - 1)
        return last + (self.last_high_s if self.last_high_s is not None else self.period_s)


@dataclass(frozen=True)
class Point:
    """One transient of a bench: the address of each cycle, the word the output latch holds before the first
    read, and the time step."""

    label: str
    addresses: tuple
    start_q: int
    step_s: float


@dataclass(frozen=True)
class Plan:
    """One circuit of a bench: a size at a corner with its clock, the share of the period after each edge at
    which A moves to the next cycle's address, and the points run on it."""

    kind: str
    size: Size
    corner: Corner
    timing: Timing
    changes: tuple
    points: tuple
    max_step_s: float | None = None
    fine_until_s: float | None = None
    gmin: float | None = None

    def __post_init__(self):
        cycles = len(self.changes) + 1
        if not self.points:
            raise BenchError(f"bench {self.kind}: no points")
        if self.max_step_s is not None:
            if self.fine_until_s is None or not 0 < self.fine_until_s < self.stop_s:
                raise BenchError(f"bench {self.kind}: a largest step of {self.max_step_s!r} s needs the end of "
                                 f"the fine steps inside the transient")
            if len({point.step_s for point in self.points}) != 1:
                raise BenchError(f"bench {self.kind}: the points of a bench with a largest step share one step")
        room = 1 - ADDRESS_RAMP_S / self.timing.period_s
        for share in self.changes:
            if not 0 < share < room:
                raise BenchError(f"bench {self.kind}: A moves at {share!r} of the period, outside 0 to {room:.3f}")
        for point in self.points:
            if len(point.addresses) != cycles:
                raise BenchError(f"bench {self.kind}, point {point.label}: {len(point.addresses)} addresses "
                                 f"for {cycles} cycles")
            for address in point.addresses:
                if not 0 <= address < 1 << self.size.address_bits:
                    raise BenchError(f"bench {self.kind}, point {point.label}: address {address} does not fit "
                                     f"{self.size.address_bits} bits")
            if not 0 <= point.start_q < 1 << self.size.width:
                raise BenchError(f"bench {self.kind}, point {point.label}: start word {point.start_q} does not "
                                 f"fit {self.size.width} bits")

    @property
    def cycles(self) -> int:
        return len(self.changes) + 1

    @property
    def stop_s(self) -> float:
        return self.timing.stop(self.cycles)

    def change_time(self, cycle: int) -> float:
        """Start of the ramp that moves A to a cycle's address, in the cycle before it."""
        return self.timing.edge(cycle - 1) + self.changes[cycle - 1] * self.timing.period_s

    def expected(self, point: Point, pattern: StoredPattern) -> list:
        """The word Q must hold at the end of each cycle; an address of R or more keeps the last word."""
        words, word = [], point.start_q
        for address in point.addresses:
            if address < self.size.rows:
                word = pattern.words[address]
            words.append(word)
        return words


def _pace(step: float, until: float) -> list:
    # Put a breakpoint at every step until the read has settled, because ngspice takes one largest step
    # for the whole transient and the bench's is far too long for the read.
    count = math.ceil(until / step * (1 - 1e-12))
    corners = [f"{spice_number(index * step)} 0" for index in range(count + 1)]
    lines = ["* breakpoints at the bench step until the read has settled"]
    for start in range(0, len(corners), 12):
        lines.append(("Vpace pace 0 pwl(" if start == 0 else "+ ") + " ".join(corners[start:start + 12]))
    lines[-1] += ")"
    lines.append("Rpace pace 0 1k")
    return lines


def _address_name(bit: int, cycle: int) -> str:
    return f"a{bit}_{cycle}"


def _latch_names(column: int) -> tuple[str, str]:
    return f"qi{column}", f"qib{column}"


def point_values(plan: Plan, point: Point) -> dict:
    """The .param values of a point: the level of each address bit in each cycle and the latch's start."""
    vdd = plan.corner.vdd
    values = {}
    for cycle, address in enumerate(point.addresses):
        for bit in range(plan.size.address_bits):
            values[_address_name(bit, cycle)] = vdd if address >> bit & 1 else 0.0
    for column in range(plan.size.width):
        true_name, complement_name = _latch_names(column)
        stored = point.start_q >> column & 1
        values[true_name], values[complement_name] = (vdd, 0.0) if stored else (0.0, vdd)
    return values


def wave_vectors(size: Size, extra=()) -> list:
    """Vectors written for each point: CLK, every Q, both bitlines of every column at the sense stage, and
    then each extra vector that is not among them yet."""
    vectors = ["v(clk)"] + [f"v(q{bit})" for bit in range(size.width)]
    for column in range(size.width):
        vectors += [f"v({INSTANCE}.bl{column})", f"v({INSTANCE}.blb{column})"]
    known = {vector.lower() for vector in vectors}
    for vector in extra:
        if vector.lower() not in known:
            vectors.append(vector)
            known.add(vector.lower())
    return vectors


def wave_file(index: int) -> str:
    return f"point{index}.txt"


def bench_deck(kit: Kit, plan: Plan, netlist: Netlist, pattern: StoredPattern, extra=()) -> str:
    """The deck of one bench circuit with every point in its control block; extra names vectors to write
    besides the bench's own."""
    size, corner = plan.size, plan.corner
    if netlist.path is None:
        raise BenchError(f"the netlist of {size.name} is not written to a file")
    if netlist.size != size:
        raise BenchError(f"the netlist is {netlist.size.name} and the bench {size.name}")
    if (pattern.rows, pattern.width) != (size.rows, size.width):
        raise BenchError(f"the stored pattern is {pattern.rows} by {pattern.width}, and the bench "
                         f"{size.rows} by {size.width}")
    vdd, timing = corner.vdd, plan.timing
    first = point_values(plan, plan.points[0])
    lines = [
        f"* taprow macro bench {plan.kind} of {size.name} at {corner.name}, {corner.temp:g} C",
        "* Generated by taprow.macro.bench; every point is a .param set of this one circuit.",
        *model_lines(kit, netlist, corner),
        f'.include "{Path(netlist.path).resolve()}"',
        f".temp {spice_number(corner.temp)}",
    ]
    if plan.gmin is not None:
        lines.append(f".options gmin={spice_number(plan.gmin)}")
    names = list(first)
    for start in range(0, len(names), 8):
        lines.append(".param " + " ".join(f"{name}={spice_number(first[name])}" for name in names[start:start + 8]))
    lines += ["", "* supplies", f"Vsupply VPWR 0 {spice_number(vdd)}", "Vground VGND 0 0",
              f"Vwell VPB 0 {spice_number(vdd)}", "Vsubstrate VNB 0 0", ""]

    # clock edges, the last held high when the bench stops the clock
    clock = [(0.0, "0")]
    for cycle in range(plan.cycles):
        edge = timing.edge(cycle)
        clock += [(edge, "0"), (edge + CLOCK_RAMP_S, spice_number(vdd))]
        if cycle < plan.cycles - 1 or timing.last_high_s is None:
            clock += [(edge + timing.high_s, spice_number(vdd)), (edge + timing.high_s + CLOCK_RAMP_S, "0")]
    lines.append("* clock")
    lines.append("Vclock CLK 0 pwl(" + " ".join(f"{spice_number(at)} {level}" for at, level in clock) + ")")

    # address bits, each level a .param of its cycle
    lines.append("* address, moving to each cycle's value at its change time")
    for bit in range(size.address_bits):
        corners = [f"0 {{{_address_name(bit, 0)}}}"]
        for cycle in range(1, plan.cycles):
            at = plan.change_time(cycle)
            corners.append(f"{spice_number(at)} {{{_address_name(bit, cycle - 1)}}}")
            corners.append(f"{spice_number(at + ADDRESS_RAMP_S)} {{{_address_name(bit, cycle)}}}")
        lines.append(f"Vaddress{bit} A{bit} 0 pwl(" + " ".join(corners) + ")")
    if plan.max_step_s is not None:
        lines += _pace(plan.points[0].step_s, plan.fine_until_s)
    lines.append("* data low")
    lines += [f"Vdata{bit} D{bit} 0 0" for bit in range(size.width)]
    ports = (["CLK"] + [f"A{bit}" for bit in range(size.address_bits)] + [f"D{bit}" for bit in range(size.width)]
             + [f"Q{bit}" for bit in range(size.width)] + ["VPWR", "VGND", "VPB", "VNB"])
    lines += ["", f"X{INSTANCE[1:]} {' '.join(ports)} {size.name}", "", "* stored pattern"]
    lines += pattern.ic_lines(INSTANCE, vdd)
    lines.append("* output latch before the first read")
    for column in range(size.width):
        true_name, complement_name = _latch_names(column)
        lines.append(f".ic v({INSTANCE}.xlatch.qi{column})={{{true_name}}} "
                     f"v({INSTANCE}.xlatch.qib{column})={{{complement_name}}}")

    # run each point and write its waves and the cells at the end
    lines += ["", ".control", "set noaskquit", "set wr_singlescale", "set wr_vecnames", "option numdgt=12"]
    stop = plan.stop_s
    held = {}
    for index, point in enumerate(plan.points):
        values = point_values(plan, point)
        lines.append(f"* point {index}: {point.label}")
        lines += [f"alterparam {name}={spice_number(value)}" for name, value in values.items()
                  if held.get(name) != value]
        held = values
        lines.append("reset")
        lines += transient_lines(point.step_s, stop, 0.0, plan.max_step_s, index=index)
        lines += [f'echo "{SECONDS_TAG} {index}"', "rusage trantime"]
        lines.append(f"wrdata {wave_file(index)} " + " ".join(wave_vectors(size, extra)))

        lines += cell_level_lines(size.rows, size.width, f"{CELL_TAG} {index}")
        lines.append("destroy all")
    lines += [f'echo "{DONE_TAG}"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# waveform measures


def crossings(times, values, level: float) -> list:
    """Times at which a sampled wave crosses a level, by linear interpolation, with the direction of each
    (+1 rising, -1 falling). A sample at the level counts as above it."""
    times, values = numpy.asarray(times, dtype=float), numpy.asarray(values, dtype=float)
    above = values >= level
    found = []
    for index in numpy.nonzero(above[1:] != above[:-1])[0]:
        first, second = values[index], values[index + 1]
        share = (level - first) / (second - first)
        found.append((float(times[index] + share * (times[index + 1] - times[index])), 1 if second > first else -1))
    return found


def value_at(times, values, at: float) -> float:
    """The wave's value at a time by linear interpolation; a time outside the wave fails."""
    times = numpy.asarray(times, dtype=float)
    if not times[0] <= at <= times[-1]:
        raise BenchError(f"time {at!r} s is outside the wave, {times[0]!r} to {times[-1]!r} s")
    return float(numpy.interp(at, times, numpy.asarray(values, dtype=float)))


def read_waves(path, vectors: list) -> dict:
    """The columns of a wrdata file by vector name; a missing, short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: ngspice wrote no waves")
    lines = path.read_text().splitlines()
    if not lines:
        raise BenchError(f"{path}: the wave file is empty")
    header = lines[0].split()
    wanted = ["time"] + vectors
    if [name.lower() for name in header] != [name.lower() for name in wanted]:
        raise BenchError(f"{path}: the wave columns are {header}, not {wanted}")
    try:
        table = numpy.array([[float(word) for word in line.split()] for line in lines[1:]], dtype=float)
    except ValueError:
        raise BenchError(f"{path}: a wave line is not numbers") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != len(wanted):
        raise BenchError(f"{path}: the waves have {table.shape} samples, not rows of {len(wanted)} columns")
    if not numpy.all(numpy.isfinite(table)) or numpy.any(numpy.diff(table[:, 0]) < 0):
        raise BenchError(f"{path}: the waves hold a non-finite value or a time that goes back")
    return {name.lower(): table[:, column] for column, name in enumerate(wanted)}


@dataclass
class Read:
    """What one cycle of a point did on Q and on the quiet bitlines."""

    cycle: int
    address: int
    word: int
    access: dict = field(default_factory=dict)
    quiet_v: float | None = None
    quiet_line: str = ""
    failures: list = field(default_factory=list)


@dataclass
class Outcome:
    """One point of a bench as run: its reads, the cells that moved, its time points and seconds."""

    point: Point
    reads: list
    moved: list
    points: int
    seconds: float
    large_step_s: float | None = None
    failures: list = field(default_factory=list)
    waves: dict | None = None
    peak_bytes: int | None = None
    process_s: float | None = None


def judge_waves(plan: Plan, point: Point, pattern: StoredPattern, waves: dict) -> list:
    """The reads of one point from its waves: every Q bit that should move crosses each judging level once
    and ends within a tenth of VDD of its rail, every other bit crosses none, and the access time of the
    edge bits is taken at half VDD."""
    size, vdd, timing = plan.size, plan.corner.vdd, plan.timing
    times = waves["time"]
    stop = plan.stop_s
    if times[-1] < stop * (1 - 1e-9):
        raise BenchError(f"point {point.label}: the waves end at {times[-1]!r} s, before {stop!r} s")
    clock = [at for at, sense in crossings(times, waves["v(clk)"], vdd / 2) if sense > 0]
    if len(clock) != plan.cycles:
        raise BenchError(f"point {point.label}: CLK rose {len(clock)} times, not {plan.cycles}")
    expected = plan.expected(point, pattern)
    edges = [timing.edge(cycle) for cycle in range(plan.cycles)] + [stop]
    bits = {bit: {level: crossings(times, waves[f"v(q{bit})"], level * vdd) for level in LEVELS}
            for bit in range(size.width)}
    reads = []

    # check Q before the first edge
    before = Read(-1, -1, point.start_q)
    for bit in range(size.width):
        for level in LEVELS:
            early = [at for at, _ in bits[bit][level] if at < edges[0]]
            if early:
                before.failures.append(f"Q[{bit}] crossed {level:g} VDD before the first edge")
    if before.failures:
        reads.append(before)

    # judge each cycle from its rising edge to the next
    previous = point.start_q
    for cycle in range(plan.cycles):
        start, end = edges[cycle], edges[cycle + 1]
        word = expected[cycle]
        read = Read(cycle, point.addresses[cycle], word)
        for bit in range(size.width):
            moves = (word ^ previous) >> bit & 1
            for level in LEVELS:
                inside = [(at, sense) for at, sense in bits[bit][level] if start <= at < end]
                if len(inside) != moves:
                    what = "a glitch" if moves and len(inside) > 1 else ("did not move" if moves else "moved")
                    read.failures.append(f"Q[{bit}] crossed {level:g} VDD {len(inside)} times, {what}")
                elif moves and level == 0.5 and bit in (0, size.width - 1):
                    at, sense = inside[0]
                    read.access[bit] = ("rise" if sense > 0 else "fall", at - clock[cycle])
            # take the last cycle's level at the last sample, which wrdata rounds to its digits
            final = value_at(times, waves[f"v(q{bit})"], end if cycle < plan.cycles - 1 else float(times[-1]))
            rail = vdd if word >> bit & 1 else 0.0
            if abs(final - rail) > RAIL_SHARE * vdd:
                read.failures.append(f"Q[{bit}] ends the cycle at {final:.3f} V, more than {RAIL_SHARE:g} VDD "
                                     f"from {rail:g} V")

        # find the lowest quiet bitline in the high phase
        high_end = start + (timing.high_s if cycle < plan.cycles - 1 or timing.last_high_s is None
                            else timing.last_high_s)
        window = (times >= start) & (times <= high_end)
        selected = point.addresses[cycle] < size.rows
        for column in range(size.width):
            stored = word >> column & 1
            quiet = ["blb", "bl"] if not selected else (["blb"] if stored == 0 else ["bl"])
            for line in quiet:
                low = float(numpy.min(waves[f"v({INSTANCE}.{line}{column})"][window]))
                if read.quiet_v is None or low < read.quiet_v:
                    read.quiet_v, read.quiet_line = low, f"{line.upper()}{column}"
        reads.append(read)
        previous = word
    return reads


def judge_log(log: str, plan: Plan, pattern: StoredPattern, deck, status: int = 0) -> dict:
    """Per point: the cells that moved, the transient's time points and its seconds. An error, a gap or a
    garbled line in the log fails."""
    lines = log.splitlines()
    where = {index: f"point {point.label}" for index, point in enumerate(plan.points)}
    try:
        counted = check_log(log, deck, status, where, {index: 1 for index in where}, DONE_TAG)
    except SpiceError as error:
        raise BenchError(str(error)) from None

    # read the seconds and the cells of each point
    seconds, levels, waiting = {}, {}, None
    for line in lines:
        words = line.split()
        if words[:1] == [SECONDS_TAG]:
            waiting = int(words[1]) if len(words) == 2 and words[1].isdigit() else None
            if waiting is None:
                raise BenchError(f"{deck}: garbled line '{line.strip()}'")
            continue
        match = _SECONDS.match(line)
        if match and waiting is not None:
            try:
                seconds[waiting] = float(match.group(1))
            except ValueError:
                raise BenchError(f"{deck}: garbled line '{line.strip()}'") from None
            waiting = None
            continue
        if words[:1] != [CELL_TAG]:
            continue
        try:
            if len(words) != 6:
                raise ValueError
            index, row, column = int(words[1]), int(words[2]), int(words[3])
            true_v, complement_v = float(words[4]), float(words[5])
            if not (math.isfinite(true_v) and math.isfinite(complement_v)):
                raise ValueError
        except ValueError:
            raise BenchError(f"{deck}: garbled result line '{line.strip()}'") from None
        if (index, row, column) in levels:
            raise BenchError(f"{deck}: point {index} row {row} column {column} is reported twice")
        levels[index, row, column] = (true_v, complement_v)

    # compare each cell with its stored bit
    results = {}
    for index, point in enumerate(plan.points):
        if index not in seconds:
            raise BenchError(f"{deck}, point {point.label}: ngspice gave no transient time")
        cells = {(row, column): value for (at, row, column), value in levels.items() if at == index}
        moved = moved_cells(cells, pattern, plan.corner.vdd, BenchError, f"{deck}, point {point.label}")
        results[index] = (moved, counted[index][0], seconds[index])
    extra = sorted({key[0] for key in levels} - set(range(len(plan.points))))
    if extra:
        raise BenchError(f"{deck}: cells reported for points {extra} that the bench does not have")
    return results


def first_large_step(times, size_s: float) -> float | None:
    """The time at which the transient first takes a step longer than size_s, or None."""
    steps = numpy.diff(numpy.asarray(times, dtype=float))
    large = numpy.nonzero(steps > size_s)[0]
    return float(times[large[0]]) if len(large) else None


def _earlier_run(deck: Path, text: str) -> tuple[int, str]:
    # Judge an earlier run only when its deck is the very deck this bench writes now.
    if not deck.is_file() or deck.read_text() != text:
        raise BenchError(f"{deck}: the folder holds no deck, or not the deck this bench writes, so there is "
                         f"no earlier run of it to judge")
    log = deck.with_suffix(".log")
    if not log.is_file():
        raise BenchError(f"{deck}: the earlier run left no log")

    # A run from before exit statuses were kept counts as exit 0, because its log must still hold the done tag.
    status = deck.with_suffix(".status")
    try:
        code = int(status.read_text()) if status.is_file() else 0
    except ValueError:
        raise BenchError(f"{status}: garbled exit status") from None
    return code, log.read_text(errors="replace")


def _earlier_peak(deck: Path) -> int | None:
    # A run from before peaks were kept has no peak file.
    peak = deck.with_suffix(".peak")
    if not peak.is_file():
        return None
    try:
        return int(peak.read_text())
    except ValueError:
        raise BenchError(f"{peak}: garbled peak memory") from None


def run_plan(kit: Kit, plan: Plan, netlist: Netlist, pattern: StoredPattern, folder, progress=print,
             judge_only: bool = False, extra=()) -> list:
    """Run every point of a bench circuit in one ngspice process and judge it; returns an Outcome a point.
    A failed read or a moved cell is listed in the outcome, and a run that cannot be judged raises. With
    judge_only, the deck, log and waves of an earlier run in the folder are judged again instead. extra
    names vectors to write and keep in each outcome's waves besides the bench's own."""
    folder = prepare_folder(Path(folder), kit.spinit)
    deck = folder / f"{plan.kind}.sp"
    text = bench_deck(kit, plan, netlist, pattern, extra)
    if judge_only:
        status, log = _earlier_run(deck, text)
        peak, process_s = _earlier_peak(deck), None
        progress(f"bench {plan.kind}: judging the earlier run in {folder} again")
    else:
        deck.write_text(text)
        deck.with_suffix(".status").unlink(missing_ok=True)
        deck.with_suffix(".peak").unlink(missing_ok=True)
        for index in range(len(plan.points)):
            (folder / wave_file(index)).unlink(missing_ok=True)
        progress(f"bench {plan.kind}: {plan.size.name} at {plan.corner.name} {plan.corner.temp:g} C, "
                 f"{len(plan.points)} points of {plan.stop_s * 1e9:g} ns, deck {deck}")
        try:
            run = run_deck_measured(deck, TIME_LIMIT)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{deck}: ngspice took longer than {TIME_LIMIT:g} s") from None
        except SpiceError as error:
            raise BenchError(str(error)) from None
        status, log, peak, process_s = run.status, run.log, run.peak_bytes, run.seconds
        deck.with_suffix(".status").write_text(f"{status}\n")
        deck.with_suffix(".peak").write_text(f"{peak}\n")
        progress(f"bench {plan.kind}: ngspice took {run.seconds:.1f} s and peaked at {peak / 2 ** 30:.2f} GiB")
    results = judge_log(log, plan, pattern, deck, status)

    # judge the waves of each point
    outcomes = []
    for index, point in enumerate(plan.points):
        moved, points, transient_s = results[index]
        waves = read_waves(folder / wave_file(index), wave_vectors(plan.size, extra))
        try:
            reads = judge_waves(plan, point, pattern, waves)
        except BenchError as error:
            raise BenchError(f"{deck}, {error}") from None
        outcome = Outcome(point, reads, moved, points, transient_s, waves=waves, peak_bytes=peak,
                          process_s=process_s)
        if plan.max_step_s:
            outcome.large_step_s = first_large_step(waves["time"], 10 * point.step_s)
        for read in reads:
            outcome.failures += [f"{deck}, point {point.label}, cycle {read.cycle} (address {read.address}): {text}"
                                 for text in read.failures]
        outcome.failures += [f"{deck}, point {point.label}: cell {cell} moved" for cell in moved]
        outcomes.append(outcome)
        progress(describe(plan, outcome))
    return outcomes


def describe(plan: Plan, outcome: Outcome) -> str:
    """A few lines of figures of one point."""
    point = outcome.point
    lines = [f"  point {point.label}: step {point.step_s * 1e12:g} ps, {outcome.points} time points, "
             f"{outcome.seconds:.1f} s of transient, {len(outcome.moved)} cells moved"]
    held = f"Q[0] and Q[{plan.size.width - 1}] held"
    for read in outcome.reads:
        if read.cycle < 0:
            continue
        access = ", ".join(f"Q[{bit}] {edge} {delay * 1e12:.1f} ps" for bit, (edge, delay) in sorted(read.access.items()))
        lines.append(f"    cycle {read.cycle} address {read.address} word {read.word:0{plan.size.width}b}: "
                     f"{access or held}; lowest quiet line {read.quiet_line} {read.quiet_v:.3f} V"
                     + (f"; {len(read.failures)} failures" if read.failures else ""))
    if outcome.large_step_s is not None:
        lines.append(f"    first step over 10 times the bench step at {outcome.large_step_s * 1e9:.3f} ns")
    return "\n".join(lines)


# bench plans

# share of the period after a rising edge at which the read bench moves A, in the middle of the low phase
RELAXED_CHANGE = 0.75

# shares of the period at which the falling-edge bench moves A, all inside the high phase and the last
# just before the falling edge
HIGH_PHASE_CHANGES = (0.1, 0.25, 0.4, 0.49)

# the stopped-clock bench holds CLK high this long, and its largest step once the read has settled
STOPPED_HIGH_S = 2e-3
STOPPED_MAX_STEP_S = 1e-6
STOPPED_TEMPERATURE = 100.0

# The default gmin of 1e-12 S adds about 1.8 pA to every junction at 1.8 V, far above an off cell's
# leakage at 25 C, so the stopped-clock bench lowers it.
STOPPED_GMIN = 1e-15


def default_timing(size: Size) -> Timing:
    """The benches' clock, with equal phases of 2 ns and 16 ps a row. It is a stimulus and rates no size."""
    half = 2e-9 + 16e-12 * size.rows
    return Timing(half, half)


def _words(pattern: StoredPattern) -> tuple[int, int, int, int]:
    zero, one = pattern.all_zero_rows(), pattern.all_one_rows()
    if not zero or not one:
        raise BenchError("the stored pattern lacks the all-zero or the all-one word")
    mixed, complement = pattern.complement_pair()
    return zero[0], one[0], mixed, complement


def empty_address(size: Size) -> int | None:
    """The first address of R or more, or None when every address selects a row."""
    return size.rows if size.rows < 1 << size.address_bits else None


def read_plan(size: Size, corner: Corner, pattern: StoredPattern, step_s: float, timing: Timing | None = None) -> Plan:
    """Read X, its complement and X again, for the all-zero, the all-one and one mixed word, with Q starting
    at the complement of X. Where an address of R or more exists, a last cycle reads it and Q must hold."""
    zero, one, mixed, complement = _words(pattern)
    empty = empty_address(size)
    tail = (empty,) if empty is not None else ()
    points = []
    for label, first, second in (("all-zero", zero, one), ("all-one", one, zero), ("mixed", mixed, complement)):
        points.append(Point(label, (first, second, first) + tail, pattern.full ^ pattern.words[first], step_s))
    changes = (RELAXED_CHANGE,) * (len(points[0].addresses) - 1)
    return Plan("read", size, corner, timing or default_timing(size), changes, tuple(points))


def falling_plan(size: Size, corner: Corner, pattern: StoredPattern, step_s: float,
                 timing: Timing | None = None) -> Plan:
    """Move A in the high phase at four points of it, through the all-zero, all-one, mixed and complement
    rows, then read every row that was touched again with A moved in the low phase."""
    zero, one, mixed, complement = _words(pattern)
    touched = (zero, one, mixed, complement, zero)
    back = (one, mixed, complement, zero)
    changes = HIGH_PHASE_CHANGES + (RELAXED_CHANGE,) * len(back)
    point = Point("high-phase moves", touched + back, pattern.full, step_s)
    return Plan("falling", size, corner, timing or default_timing(size), changes, (point,))


def stopped_plan(size: Size, corner: Corner, pattern: StoredPattern, step_s: float,
                 timing: Timing | None = None) -> Plan:
    """Read the all-zero or the all-one word, then hold CLK high for 2 ms at the next edge, either on the
    same row or on an address of R or more, at the corner's process and voltage and 100 C."""
    zero, one, _, _ = _words(pattern)
    empty = empty_address(size)
    points = []
    for label, row in (("all-zero", zero), ("all-one", one)):
        start = pattern.full ^ pattern.words[row]
        points.append(Point(f"{label} selected", (row, row), start, step_s))
        if empty is not None:
            points.append(Point(f"{label} then no row", (row, empty), start, step_s))
    base = timing or default_timing(size)
    hot = Corner(corner.name, corner.process, corner.vdd, STOPPED_TEMPERATURE, corner.kit_header)
    timing = Timing(base.high_s, base.low_s, STOPPED_HIGH_S)
    return Plan("stopped", size, hot, timing, (RELAXED_CHANGE,), tuple(points), max_step_s=STOPPED_MAX_STEP_S,
                fine_until_s=timing.edge(1) + base.high_s, gmin=STOPPED_GMIN)


def cost_plan(size: Size, corner: Corner, pattern: StoredPattern, step_s: float,
              timing: Timing | None = None) -> Plan:
    """One read of the all-zero word at its row with Q starting at the all-one word, the single cycle that
    a CLK to Q point needs; the cost report times its transient."""
    zero, _, _, _ = _words(pattern)
    point = Point("all-zero", (zero,), pattern.full ^ pattern.words[zero], step_s)
    return Plan("cost", size, corner, timing or default_timing(size), (), (point,))


def step_plan(size: Size, corner: Corner, pattern: StoredPattern, steps: tuple,
              timing: Timing | None = None) -> Plan:
    """The all-zero point of the read bench at each of the steps given."""
    read = read_plan(size, corner, pattern, steps[0], timing)
    first = read.points[0]
    points = tuple(Point(f"step {step * 1e12:g} ps", first.addresses, first.start_q, step) for step in steps)
    return Plan("step", size, corner, read.timing, read.changes, points)


# step study

# an access time at a step is taken to have converged within this share of the smallest step's
STEP_TOLERANCE = 0.002

STUDY_STEPS_S = (1e-12, 2e-12, 5e-12, 10e-12, 20e-12, 50e-12)


def access_times(outcome: Outcome) -> dict:
    """Access time of each edge bit in each cycle of a point, by (cycle, bit)."""
    return {(read.cycle, bit): delay for read in outcome.reads for bit, (_, delay) in read.access.items()}


def step_errors(outcomes: list) -> list:
    """For each point after the first, its step and the largest relative distance of any access time from
    the first point's; the first point is the reference and must have the smallest step."""
    if len(outcomes) < 2:
        raise BenchError("a step study needs a reference step and at least one other")
    reference = outcomes[0]
    if any(outcome.point.step_s <= reference.point.step_s for outcome in outcomes[1:]):
        raise BenchError("the reference of a step study must be its smallest step")
    wanted = access_times(reference)
    if not wanted:
        raise BenchError(f"point {reference.point.label} measured no access time")
    errors = []
    for outcome in outcomes[1:]:
        found = access_times(outcome)
        if set(found) != set(wanted):
            raise BenchError(f"point {outcome.point.label} measured access times {sorted(found)}, the reference "
                             f"{sorted(wanted)}")
        worst = max(abs(found[key] / wanted[key] - 1) for key in wanted)
        errors.append((outcome.point.step_s, worst))
    return errors


def chosen_step(errors: list, reference_s: float) -> float:
    """The largest step whose access times all lie within STEP_TOLERANCE of the reference step's; a step
    is taken only when every smaller step studied also lies within it."""
    chosen = reference_s
    for step, error in sorted(errors):
        if error > STEP_TOLERANCE:
            break
        chosen = step
    return chosen


# quiet line of an all-equal read

# CLK and the falling neighbour are played back from this long before the edge of the read
PLAYBACK_LEAD_S = 200e-12


@dataclass
class QuietLine:
    """The lowest inner quiet line of the all-zero read: its minimum in the bench, the droop of the same line
    played back on a reduced deck, and the sense trip at the corner."""

    victim: str
    aggressor: str
    cycle: int
    bench_min_v: float
    playback: object
    difference: float
    trip: object

    @property
    def margin_v(self) -> float:
        return self.bench_min_v - self.trip.trip_v


def lowest_inner_blb(plan: Plan, outcome: Outcome) -> tuple[int, int, float]:
    """The first selected all-zero read of a point, and the column below W-1 whose BLB falls lowest in its
    high phase with its minimum. The last column is left out, because its right neighbour is the dummy pair
    on VPWR and no falling line."""
    waves, timing = outcome.waves, plan.timing
    if waves is None:
        raise BenchError(f"point {outcome.point.label} kept no waves")
    for read in outcome.reads:
        if read.cycle >= 0 and read.word == 0 and read.address < plan.size.rows:
            start = timing.edge(read.cycle)
            window = (waves["time"] >= start) & (waves["time"] <= start + timing.high_s)
            lows = [(float(numpy.min(waves[f"v({INSTANCE}.blb{column})"][window])), column)
                    for column in range(plan.size.width - 1)]
            low, column = min(lows)
            return read.cycle, column, low
    raise BenchError(f"point {outcome.point.label} has no read of the all-zero word")


def quiet_line_check(kit: Kit, plan: Plan, outcome: Outcome, folder, progress=print) -> QuietLine:
    """Play the falling neighbour of the lowest quiet BLB of the all-zero read back on a reduced deck of that
    line, compare the two droops, and hold the line's minimum against the sense inverter's trip point."""
    from .margins import compare_droop, droop_playback, sense_trip

    cycle, column, low = lowest_inner_blb(plan, outcome)
    waves, timing = outcome.waves, plan.timing
    start = timing.edge(cycle) - PLAYBACK_LEAD_S
    end = timing.edge(cycle) + timing.high_s
    window = (waves["time"] >= start) & (waves["time"] <= end)
    times = waves["time"][window]
    clock = list(zip(times.tolist(), waves["v(clk)"][window].tolist()))
    aggressor = list(zip(times.tolist(), waves[f"v({INSTANCE}.bl{column + 1})"][window].tolist()))
    playback = droop_playback(kit, plan.corner, plan.size.rows, clock, aggressor, Path(folder) / "droop",
                              progress=progress)
    difference = compare_droop(low, playback, plan.corner.vdd)
    trip = sense_trip(kit, plan.corner, Path(folder) / "trip", progress=progress)
    quiet = QuietLine(f"BLB{column}", f"BL{column + 1}", cycle, low, playback, difference, trip)
    progress(f"quiet line {quiet.victim} beside falling {quiet.aggressor} at {plan.corner.name}: bench minimum "
             f"{low:.3f} V (droop {plan.corner.vdd - low:.3f} V), playback droop {playback.droop_v:.3f} V "
             f"({difference * 100:+.1f}%), sense trip {trip.trip_v:.3f} V, margin {quiet.margin_v:.3f} V")
    if quiet.margin_v <= 0:
        raise BenchError(f"{plan.kind} at {plan.corner.name}: quiet line {quiet.victim} falls to {low:.3f} V, "
                         f"at or below the sense trip of {trip.trip_v:.3f} V")
    return quiet


# command

DEFAULT_RUNS = Path("build/runs/macro_bench")
DEFAULT_NETLISTS = Path("build/netlist")

PLANS = {"read": read_plan, "falling": falling_plan, "stopped": stopped_plan, "cost": cost_plan}


def run_bench(kind: str, rows: int, width: int, corner: Corner, step_s: float, kit: Kit, runs=DEFAULT_RUNS,
              netlists=DEFAULT_NETLISTS, steps=STUDY_STEPS_S, progress=print,
              judge_only: bool = False, form: str = "subckt") -> tuple[Plan, list]:
    """Render the size in the given form, build the bench's plan and run it in its own folder."""
    netlist, pattern = write_form(kit, rows, width, corner, netlists, form)
    if kind == "step":
        plan = step_plan(netlist.size, corner, pattern, tuple(steps))
    elif kind in PLANS:
        plan = PLANS[kind](netlist.size, corner, pattern, step_s)
    else:
        raise BenchError(f"unknown bench '{kind}'; taprow has {', '.join(list(PLANS) + ['step'])}")
    folder = Path(runs) / run_name(kind, netlist.size, corner, form)
    return plan, run_plan(kit, plan, netlist, pattern, folder, progress, judge_only)


def write_form(kit: Kit, rows: int, width: int, corner: Corner, out,
               form: str = "subckt") -> tuple[Netlist, StoredPattern]:
    """Write the netlist of a size in one form, on the kit's cards of the corner for the compact form, with its
    stored pattern."""
    from .cards import kit_models
    from .layout import write_macro

    if form not in FORMS:
        raise BenchError(f"unknown netlist form '{form}'; taprow has {', '.join(FORMS)}")
    models = kit_models(kit.models, corner.process) if form == "compact" else None
    netlist, _, pattern = write_macro(rows, width, out=out, models=models)
    return netlist, pattern


def run_name(kind: str, size: Size, corner: Corner, form: str = "subckt") -> str:
    """The run folder's name of a bench; the compact form's runs stand apart from the subcircuit form's."""
    return f"{kind}_{size.name}_{corner.name}" + ("_compact" if form == "compact" else "")


def slowest_access(outcomes: list, bit: int) -> tuple[float, str] | None:
    """The slowest access time of one edge bit over every read of every point, with its point and edge."""
    found = [(delay, f"{outcome.point.label} cycle {read.cycle} {edge}")
             for outcome in outcomes for read in outcome.reads
             for measured, (edge, delay) in read.access.items() if measured == bit]
    return max(found) if found else None


def summary(plan: Plan, outcomes: list, command: str, commit: dict, quiet: QuietLine | None = None,
            form: str = "subckt") -> dict:
    """The figures of a bench run as a record for its summary file; commit is the state of the work tree
    when the run began."""
    record = {
        "command": command,
        "commit": commit,
        "bench": plan.kind,
        "size": plan.size.name,
        "rows": plan.size.rows,
        "width": plan.size.width,
        "corner": plan.corner.name,
        "temperature": plan.corner.temp,
        "vdd": plan.corner.vdd,
        "high_s": plan.timing.high_s,
        "low_s": plan.timing.low_s,
        "last_high_s": plan.timing.last_high_s,
        "max_step_s": plan.max_step_s,
        "gmin": plan.gmin,
        "form": form,
        "peak_bytes": outcomes[0].peak_bytes if outcomes else None,
        "process_s": outcomes[0].process_s if outcomes else None,
        "points": [],
        "failures": [text for outcome in outcomes for text in outcome.failures],
    }
    for outcome in outcomes:
        record["points"].append({
            "label": outcome.point.label,
            "step_s": outcome.point.step_s,
            "addresses": list(outcome.point.addresses),
            "time_points": outcome.points,
            "transient_s": outcome.seconds,
            "cells_moved": len(outcome.moved),
            "large_step_from_s": outcome.large_step_s,
            "reads": [{"cycle": read.cycle, "address": read.address, "word": read.word,
                       "access_s": {str(bit): {"edge": edge, "delay_s": delay}
                                    for bit, (edge, delay) in read.access.items()},
                       "quiet_v": read.quiet_v, "quiet_line": read.quiet_line, "failures": read.failures}
                      for read in outcome.reads],
        })
    for bit in sorted({0, plan.size.width - 1}):
        slowest = slowest_access(outcomes, bit)
        record[f"slowest_access_q{bit}_s"] = slowest[0] if slowest else None
    if plan.kind == "step":
        errors = step_errors(outcomes)
        record["step_errors"] = [{"step_s": step, "worst": error} for step, error in errors]
        record["chosen_step_s"] = chosen_step(errors, outcomes[0].point.step_s)
    if quiet is not None:
        record["quiet_line"] = {
            "victim": quiet.victim, "aggressor": quiet.aggressor, "bench_min_v": quiet.bench_min_v,
            "playback_droop_v": quiet.playback.droop_v, "difference": quiet.difference,
            "trip_v": quiet.trip.trip_v, "trip_ramp_v": quiet.trip.transient_v, "margin_v": quiet.margin_v,
        }
    return record


def _command(args) -> int:
    import json

    from ..corners import corner as named_corner
    from ..kit import open_kit

    from ..wire.tile import commit_state

    # note the commit before the run, because the tree may move on while it runs
    commit = commit_state()
    corner = named_corner(args.corner)
    kit = open_kit()
    plan, outcomes = run_bench(args.bench, args.rows, args.width, corner, args.step * 1e-12, kit,
                               args.runs, args.out, [step * 1e-12 for step in args.steps],
                               judge_only=args.judge_only, form=args.form)
    size = plan.size
    folder = Path(args.runs) / run_name(args.bench, size, corner, args.form)

    # give the slower edge bit, or the step study's result
    if args.bench == "step":
        errors = step_errors(outcomes)
        for step, error in errors:
            print(f"step {step * 1e12:g} ps: worst access time {error * 100:.3f}% from the "
                  f"{outcomes[0].point.step_s * 1e12:g} ps run")
        print(f"chosen step: {chosen_step(errors, outcomes[0].point.step_s) * 1e12:g} ps, the largest within "
              f"{STEP_TOLERANCE * 100:g}%")
    else:
        for bit in (0, size.width - 1):
            slowest = slowest_access(outcomes, bit)
            if slowest:
                print(f"slowest access of Q[{bit}]: {slowest[0] * 1e12:.1f} ps ({slowest[1]})")

    # check the quiet line of the all-zero read
    quiet = None
    if args.bench == "read":
        quiet = quiet_line_check(kit, plan, outcomes[0], folder)
    record = summary(plan, outcomes, args.command_line, commit, quiet, args.form)
    record["judged_again"] = args.judge_only
    (folder / "summary.json").write_text(json.dumps(record, indent=1) + "\n")
    print(f"wrote {folder / 'summary.json'}")
    for text in record["failures"]:
        print(f"FAIL {text}")
    print(f"bench {args.bench}: {size.name} at {plan.corner.name}: {'FAIL' if record['failures'] else 'PASS'}")
    return 1 if record["failures"] else 0


def _margins_command(args) -> int:
    import json

    from ..corners import corner as named_corner
    from ..kit import open_kit
    from ..wire.tile import commit_state
    from .margins import keeper_ratio, sense_trip

    commit = commit_state()
    kit = open_kit()
    for name in args.corners:
        corner = named_corner(name)
        folder = Path(args.runs) / name
        trip = sense_trip(kit, corner, folder / "trip")
        keeper = keeper_ratio(kit, corner, folder / "keeper", sense_v=trip.trip_v)
        print(f"margins at {name}: keeper {keeper.sense_keeper_a * 1e6:.2f} uA against cell "
              f"{keeper.sense_cell_a * 1e6:.2f} uA at the {trip.trip_v:.3f} V trip, ratio {keeper.sense_ratio:.4f}; "
              f"at VDD/2 {keeper.ratio:.4f} by DC and {keeper.transient_ratio:.4f} by the line's slopes")
        record = {"command": args.command_line, "commit": commit, "corner": name,
                  "keeper": {key: value for key, value in vars(keeper).items()},
                  "trip": {key: value for key, value in vars(trip).items()}}
        (folder / "summary.json").write_text(json.dumps(record, indent=1) + "\n")
        print(f"wrote {folder / 'summary.json'}")
    return 0


def add_command(commands):
    """Add `taprow macro bench` and `taprow macro margins`."""
    margins = commands.add_parser("margins", help="keeper against cell current and the sense trip, each "
                                                  "checked by a second simulation")
    margins.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"], help="corners to run")
    margins.add_argument("--runs", default="build/runs/margins", help="folder of the run folders")
    margins.set_defaults(handler=_margins_command)

    bench = commands.add_parser("bench", help="run a functional bench of the macro in ngspice")
    bench.add_argument("bench", choices=sorted(list(PLANS) + ["step"]), help="read, falling, stopped, step or cost")
    bench.add_argument("--rows", type=int, required=True, help="rows R, 16 to 256")
    bench.add_argument("--width", type=int, required=True, help="columns W, 4 to 16")
    bench.add_argument("--corner", default="tt", help="tt, ss or ff; the stopped-clock bench runs it at 100 C")
    bench.add_argument("--step", type=float, default=BENCH_STEP_S * 1e12, help="transient step in ps")
    bench.add_argument("--steps", type=float, nargs="+", default=[step * 1e12 for step in STUDY_STEPS_S],
                       help="steps of the step study in ps, the smallest first")
    bench.add_argument("--runs", default=str(DEFAULT_RUNS), help="folder of the run folders")
    bench.add_argument("--out", default=str(DEFAULT_NETLISTS), help="folder of the netlists")
    bench.add_argument("--form", choices=FORMS, default="subckt",
                       help="netlist form: kit subcircuits, or M elements on the kit's cards of each size")
    bench.add_argument("--judge-only", action="store_true",
                       help="judge the deck, log and waves of an earlier run in the run folder again")
    bench.set_defaults(handler=_command)
