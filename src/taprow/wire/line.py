"""Step response of a line in ngspice."""

import math
from dataclasses import dataclass
from pathlib import Path

import jinja2
import jinja2.meta

from ..spice.pool import worker_budget
from ..spice.runner import Circuit, Point, load_bench, run_batch
from ..templates import check_fields
from .delay import Ladder, elmore

ROOT = Path(__file__).resolve().parents[3]
TEMPLATE_DIR = ROOT / "spice" / "wire"
BENCH = "wire_step"

# Each transient runs to four Elmore delays, past the 80% point of any line and load, at a largest step of
# a thousandth of the Elmore delay. The step rises in a millionth of it.
STOP_ELMORES = 4.0
STEPS_AN_ELMORE = 1000
RISE_SHARE = 1e-6

# A line with no wire R is given a millionth of its driver R instead, because ngspice takes a zero
# resistance as 1e-12 ohm, and a ladder of those is too badly conditioned to solve.
BARE_R_SHARE = 1e-6


class LineError(RuntimeError):
    """A line that cannot be rendered or whose step response cannot be read."""


def _node(index: int, last: int) -> str:
    if index == 0:
        return "NEAR"
    return "FAR" if index == last else f"N{index}"


def _environment() -> jinja2.Environment:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)),
                                     undefined=jinja2.StrictUndefined, trim_blocks=True, lstrip_blocks=True,
                                     keep_trailing_newline=True, autoescape=False)
    environment.globals["node"] = _node
    return environment


def render_ladder(template: str = "ladder", **fields) -> str:
    """The ladder template with its fields; a field that it reads and is not given fails, and so does one that
    it does not read, as with the block templates."""
    environment = _environment()
    try:
        source = environment.loader.get_source(environment, f"{template}.sp")[0]
    except jinja2.TemplateNotFound:
        raise LineError(f"line template {TEMPLATE_DIR / (template + '.sp')} is missing") from None
    try:
        needed = jinja2.meta.find_undeclared_variables(environment.parse(source)) - set(environment.globals)
    except jinja2.TemplateSyntaxError as error:
        raise LineError(f"line template {template}.sp cannot be read: {error}") from None
    check_fields(needed, fields, f"line template {template}", LineError)
    resistors, capacitors = fields.get("resistors"), fields.get("capacitors")
    if resistors is not None and capacitors is not None and len(capacitors) != len(resistors) + 1:
        raise LineError(f"line template {template}: {len(resistors)} resistors need {len(resistors) + 1} "
                        f"capacitors, not {len(capacitors)}")
    try:
        return environment.get_template(f"{template}.sp").render(**fields)
    except jinja2.UndefinedError as error:
        raise LineError(f"line template {template}: a template value is missing: {error}") from None


def pi_ladder(sections: int) -> str:
    """A line of total R rline and C cline as equal pi sections, half a section's C at each end."""
    if isinstance(sections, bool) or not isinstance(sections, int) or sections < 1:
        raise LineError(f"a ladder needs a whole number of at least one section, not {sections!r}")
    resistors = [f"{{rline/{sections}}}"] * sections
    inner = [f"{{cline/{sections}}}"] * (sections - 1)
    end = f"{{cline/{2 * sections}}}"
    return render_ladder(name="line", resistors=resistors, capacitors=[end, *inner, end])


def _value(number: float) -> str:
    return repr(float(number))


def rendered_ladder(ladder: Ladder) -> str:
    """A line as the macro netlist renders it: each section's R, then its C at the node past it."""
    sections = ladder.sections()
    return render_ladder(name="line", resistors=[_value(r) for r, _ in sections],
                         capacitors=["0"] + [_value(c) for _, c in sections])


@dataclass(frozen=True)
class LinePoint:
    """One step run: driver R, load C, the line's total R and C as .param values, and its Elmore delay."""

    label: str
    r_driver: float
    c_load: float
    r_line: float
    c_line: float
    elmore_s: float

    def __post_init__(self):
        for name in ("r_driver", "c_load", "r_line", "c_line", "elmore_s"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise LineError(f"point {self.label}: {name} must be a finite number of at least 0, not {value!r}")
        if self.elmore_s <= 0:
            raise LineError(f"point {self.label}: the line has no delay to time")


def distributed_point(label: str, r_driver: float, c_load: float, r_line: float, c_line: float) -> LinePoint:
    """A point of a pi ladder, timed by the Elmore delay of the distributed line."""
    return LinePoint(label, r_driver, c_load, r_line, c_line, elmore(r_line, c_line, r_driver, c_load))


def ladder_point(label: str, ladder: Ladder, r_driver: float, c_load: float) -> LinePoint:
    """A point of a rendered ladder, timed by that ladder's own Elmore delay."""
    return LinePoint(label, r_driver, c_load, ladder.r_line, ladder.c_line, ladder.elmore(r_driver, c_load))


@dataclass(frozen=True)
class Step:
    """The far end's 50% delay and 20-80% slew after the step, in seconds."""

    delay_s: float
    slew_s: float


def _runner_point(point: LinePoint) -> Point:
    max_step = point.elmore_s / STEPS_AN_ELMORE
    return Point(point.label,
                 params={"rd": point.r_driver, "cl": point.c_load, "rline": point.r_line, "cline": point.c_line,
                         "rise": point.elmore_s * RISE_SHARE},
                 fields={"step": repr(max_step), "stop": repr(point.elmore_s * STOP_ELMORES),
                         "max_step": repr(max_step)})


def run_line(ladder_text: str, points: list, folder, spinit, deck_name: str = BENCH) -> list:
    """Step responses of one ladder at every point, in one ngspice process; a failed or missing measure, a
    transient at its point cap or a delay that is not positive fails naming the point. In a worker of a pool
    with a budget, the points are taken from the stage's cap of transients first."""
    if not points:
        raise LineError("no line points to run")

    # count the transients against the stage's cap when a pool of the stage runs them
    budget = worker_budget()
    if budget is not None:
        budget.take(len(points), f"{Path(folder) / deck_name}.sp")
    circuit = Circuit(load_bench(BENCH), {"ladder": ladder_text})
    runner_points = [_runner_point(point) for point in points]
    results = run_batch(circuit, runner_points, Path(folder), Path(spinit), deck_name=deck_name)
    steps = []
    for point, runner_point, result in zip(points, runner_points, results):
        half_rise = runner_point.params["rise"] / 2
        delay, slew = result["t50"] - half_rise, result["t80"] - result["t20"]
        if not (delay > 0 and slew > 0):
            raise LineError(f"{Path(folder) / deck_name}.sp, point {point.label}: delay {delay!r} s and slew "
                            f"{slew!r} s must both be positive")
        steps.append(Step(delay, slew))
    return steps

