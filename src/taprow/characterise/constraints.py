"""Setup and hold of flip-flops and latches by bisection."""

from dataclasses import dataclass

from ..spice.runner import Point, Session, SpiceError
from .bisection import bisect_near
from .cells import CellSpec
from .engine import Setup, Wave, wave_params
from .grid import Refinement, geometric, line_guess, refine
from .tables import (
    CLOCK_EDGE, DATA_EDGE, DEFAULT_COUNT, DEFAULT_SLEWS, END_MARGIN, FIRST_EDGE, LEVEL_FRACTION, SETTLE, fast_ramp,
    sequential_fields, sequential_waves,
)

# start on the delay tables' slews
CONSTRAINT_SLEWS = tuple(geometric(*DEFAULT_SLEWS, DEFAULT_COUNT))
CONSTRAINT_LOAD = 0.002
BRACKET = (-1.0e-9, 1.5e-9)
# Bracket each point after a table's first around the value its neighbours predict, because that
# takes about a quarter fewer trials than the full bracket on the kit cells at every corner. A span of
# 120 ps halves eight times to 0.47 ps, clear of the 0.5 ps resolution.
SEED_HALF_SPAN = 60e-12
# Bracket a point between grid points more narrowly around the interpolated value, because that
# value misses the direct one by a few ps once a table is refined. 16 ps halves five times to 0.5 ps.
LINE_HALF_SPAN = 8e-12
# least time between the bench's data window opening and a trial's data edge
DATA_MARGIN = 20e-12
RELAXED = 2.0e-9
# a passing capture also has its clock or data to Q delay within 10% of the relaxed value
PUSHOUT = 0.1


class ConstraintError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kind:
    """One constraint table: setup or hold against the rising clock or the closing enable, for one data edge."""

    timing_type: str
    data_edge: str

    @property
    def table(self) -> str:
        return f"{self.data_edge}_constraint"

    @property
    def setup(self) -> bool:
        return self.timing_type.startswith("setup")

    @property
    def latch(self) -> bool:
        return self.timing_type.endswith("_falling")

    @property
    def closing(self) -> str:
        """Edge of the clock or enable that the data is judged against."""
        return "fall" if self.latch else "rise"

    def levels(self, vdd: float) -> tuple:
        """D levels v0 (loaded first), v1 (held at the clock edge) and v2 (after the data edge)."""
        high, low = vdd, 0.0
        new = high if self.data_edge == "rise" else low
        old = vdd - new
        if self.latch:
            # The open latch passes v0 and v1 to Q at once, so Q already shows the old level.
            return (old, old, new)
        if self.setup:
            return (old, old, new)
        return (new, old, new)

    def captured(self, vdd: float) -> float:
        v0, v1, v2 = self.levels(vdd)
        return v2 if self.setup else v1

    def start(self, vdd: float) -> float:
        """Q before the data edge: v1 already passed by the open latch, or v0 loaded into the flip-flop."""
        v0, v1, v2 = self.levels(vdd)
        return v1 if self.latch else v0


FLOP_KINDS = (
    Kind("setup_rising", "rise"),
    Kind("setup_rising", "fall"),
    Kind("hold_rising", "rise"),
    Kind("hold_rising", "fall"),
)
LATCH_KINDS = (
    Kind("setup_falling", "rise"),
    Kind("setup_falling", "fall"),
    Kind("hold_falling", "rise"),
    Kind("hold_falling", "fall"),
)


def kinds(spec: CellSpec) -> tuple:
    if spec.flip_flop:
        return FLOP_KINDS
    if spec.latch:
        return LATCH_KINDS
    return ()


def judge(qend: float, delay, reference: float, captured: float, vdd: float) -> bool:
    """A trial passes when Q holds the expected value and its delay is pushed out no more than 10%."""
    if abs(qend - captured) > LEVEL_FRACTION * vdd:
        return False
    if delay is None:
        raise ConstraintError("Q ended at the expected level but never crossed its threshold")
    return delay <= (1.0 + PUSHOUT) * reference


def judge_hold(result: dict, held: float, vdd: float) -> bool:
    """A latch keeps its level when Q ends there and never strays more than 10% of the rail from it."""
    stray = max(abs(result["qmax"] - held), abs(result["qmin"] - held), abs(result["qend"] - held))
    return stray <= LEVEL_FRACTION * vdd


def trial_clock(setup: Setup, kind: Kind, clock_ramp: float, data_ramp: float, skew: float) -> float:
    """Start of a trial's measured clock edge.

    The edge stands at the bench's usual time, or later where the trial's data edge would otherwise start
    before the data window opens. Each trial therefore simulates no longer than it needs, and a bracket
    may move as far as the bisection allows.
    """
    earliest = DATA_EDGE + 2 * fast_ramp(setup) + DATA_MARGIN
    lead = skew if kind.setup else -skew
    needed = earliest + setup.crossing(kind.data_edge) * data_ramp + lead - setup.crossing(kind.closing) * clock_ramp
    return max(CLOCK_EDGE, needed)


def trial_point(setup: Setup, spec: CellSpec, kind: Kind, clock_ramp: float, data_ramp: float, skew: float,
                label: str) -> Point:
    """One trial: the data edge's threshold crossing stands skew before (setup) or after (hold) the clock's."""
    vdd = setup.corner.vdd
    clock = trial_clock(setup, kind, clock_ramp, data_ramp, skew)
    clock_mid = clock + setup.crossing(kind.closing) * clock_ramp
    data_mid = clock_mid - skew if kind.setup else clock_mid + skew
    data_start = data_mid - setup.crossing(kind.data_edge) * data_ramp
    stop = clock + clock_ramp + SETTLE + max(0.0, 0.0 if kind.setup else skew)
    levels = kind.levels(vdd)
    edge = "rise" if kind.captured(vdd) > kind.start(vdd) else "fall"
    fields = {**sequential_fields(setup, spec, list(spec.outputs)[0], edge), "stop": stop, "tend": stop - END_MARGIN}

    if kind.latch:
        fast = fast_ramp(setup)
        waves = {
            spec.clock: Wave(0.0, ((FIRST_EDGE, fast, vdd), (clock, clock_ramp, 0.0))),
            spec.data: Wave(levels[0], ((DATA_EDGE, fast, levels[1]), (data_start, data_ramp, levels[2]))),
        }
        block = "setup" if kind.setup else "hold"
        fields.update(data=spec.data, data_level=setup.level(f"input_threshold_pct_{kind.data_edge}"),
                      data_edge=kind.data_edge, dstart=data_start, tclose=clock)
    else:
        waves = sequential_waves(setup, spec, levels, (clock, clock_ramp), (data_start, data_ramp))
        block = "clock_to_q"
        fields["tclock"] = clock
    params = wave_params(waves, {output: CONSTRAINT_LOAD * setup.capacitance_scale for output in spec.outputs})
    return Point(label, params, fields, block)


def neighbour_guess(values: list, row: int, column: int, columns: int) -> float | None:
    """A point's value from the points of its table found already, rows first: the bilinear extension
    of its left, upper and upper-left neighbours, or the one neighbour that an edge point has."""
    def at(r, c):
        return values[r * columns + c]

    if row and column:
        return at(row, column - 1) + at(row - 1, column) - at(row - 1, column - 1)
    if column:
        return at(row, column - 1)
    if row:
        return at(row - 1, column)
    return None


def bisect_point(session: Session, setup: Setup, spec: CellSpec, kind: Kind, clock: float, data: float,
                 guess: float | None, half_span: float = SEED_HALF_SPAN) -> float:
    """Least passing skew at one pair of clock and data slew, in seconds, bisected around a guess."""
    vdd = setup.corner.vdd
    captured = kind.captured(vdd)
    start = kind.start(vdd)
    label = f"{kind.timing_type} {kind.data_edge} clock slew {clock:g} data slew {data:g}"
    clock_ramp = setup.ramp(clock, kind.closing)
    data_ramp = setup.ramp(data, kind.data_edge)

    def run(skew):
        point = trial_point(setup, spec, kind, clock_ramp, data_ramp, skew, f"{label} skew {skew * 1e12:.2f} ps")
        return session.run(point, optional=("delay", "slew"))

    # check the relaxed trial
    relaxed = run(RELAXED)
    if abs(relaxed["qstart"] - start) > LEVEL_FRACTION * vdd:
        raise SpiceError(f"{label}: Q starts at {relaxed['qstart']:.3f} V, not at {start} V")
    if kind.latch and not kind.setup:
        if not judge_hold(relaxed, captured, vdd):
            raise SpiceError(f"{label}: the relaxed hold fails, Q ends at {relaxed['qend']:.3f} V")

        def passes(skew):
            return judge_hold(run(skew), captured, vdd)
    else:
        if relaxed["delay"] is None or abs(relaxed["qend"] - captured) > LEVEL_FRACTION * vdd:
            raise SpiceError(f"{label}: the relaxed capture fails, Q ends at {relaxed['qend']:.3f} V")
        reference = relaxed["delay"]

        def passes(skew):
            result = run(skew)
            return judge(result["qend"], result["delay"], reference, captured, vdd)

    return bisect_near(passes, guess, half_span, *BRACKET, what=label).value


def bisect_table(session: Session, setup: Setup, spec: CellSpec, kind: Kind, progress=print) -> list:
    """Bisect every point of one constraint table on the cell's open session, in seconds."""
    values = []
    for row, clock in enumerate(CONSTRAINT_SLEWS):
        for column, data in enumerate(CONSTRAINT_SLEWS):
            guess = neighbour_guess(values, row, column, len(CONSTRAINT_SLEWS))
            values.append(bisect_point(session, setup, spec, kind, clock, data, guess))
    progress(f"  {kind.timing_type} {kind.table}: {len(values)} points bisected")
    return values


def refine_constraint(session: Session, setup: Setup, spec: CellSpec, kind: Kind, progress=print) -> Refinement:
    """One constraint table over clock slew (first axis) and data slew (second axis), in seconds,
    refined where interpolation misses a direct bisection and checked once more on its final grid."""
    known = {}
    label = f"{kind.timing_type} {kind.table}"

    def measure(points):
        if not known:
            grid = [(clock, data) for clock in CONSTRAINT_SLEWS for data in CONSTRAINT_SLEWS]
            if points != grid:
                raise ConstraintError(f"{label}: the first points asked for are not the constraint grid")
            known.update(zip(points, bisect_table(session, setup, spec, kind, progress)))
        else:
            for point in points:
                known[point] = bisect_point(session, setup, spec, kind, *point, line_guess(known, point),
                                            LINE_HALF_SPAN)
            progress(f"  {label}: {len(points)} points between grid points bisected")
        return {point: {kind.table: known[point]} for point in points}

    return refine(measure, CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, [kind.table], 1.0,
                  progress=lambda text: progress(f"  {label}:{text[1:]}"), final_check=True, edges_first=True)


def characterise_constraints(session: Session, setup: Setup, spec: CellSpec, progress=print) -> dict:
    """Refined setup and hold tables of the data pin, by timing_type and table name, in seconds."""
    return {(kind.timing_type, kind.table): refine_constraint(session, setup, spec, kind, progress)
            for kind in kinds(spec)}
