"""Setup and hold of a flip-flop by bisection."""

from dataclasses import dataclass

import numpy as np

from ..spice.runner import Point, SpiceError
from .bisection import bisect, max_trials
from .cells import CellSpec
from .engine import Context, open_session
from .tables import DATA_EDGE, END_MARGIN, SETTLE, flop_fields

CONSTRAINT_SLEWS = (0.01, 0.1224745, 1.5)
CONSTRAINT_LOAD = 0.002
# measured clock edge of a constraint bench, seconds, late enough for one widening of the bracket
CONSTRAINT_CLOCK = 8e-9
BRACKET = (-1.0e-9, 1.5e-9)
RELAXED = 2.0e-9
# a passing capture: Q within 10% of the rail, and CLK to Q within 10% of its relaxed value
LEVEL_FRACTION = 0.1
PUSHOUT = 0.1


class ConstraintError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kind:
    """One constraint table: setup or hold, for a rising or falling data edge."""

    timing_type: str
    data_edge: str

    @property
    def table(self) -> str:
        return f"{self.data_edge}_constraint"

    def levels(self, vdd: float) -> tuple:
        """D levels v0 (loaded by the first edge), v1 (held at the edge) and v2 (after the data edge)."""
        high, low = vdd, 0.0
        rising = self.data_edge == "rise"
        if self.timing_type == "setup_rising":
            return (low, low, high) if rising else (high, high, low)
        return (high, low, high) if rising else (low, high, low)

    def captured(self, vdd: float) -> float:
        v0, v1, v2 = self.levels(vdd)
        return v2 if self.timing_type == "setup_rising" else v1


KINDS = (
    Kind("setup_rising", "rise"),
    Kind("setup_rising", "fall"),
    Kind("hold_rising", "rise"),
    Kind("hold_rising", "fall"),
)


def judge(qend: float, delay, reference: float, captured: float, vdd: float) -> bool:
    """A trial passes when Q holds the expected value and CLK to Q is pushed out no more than 10%."""
    if abs(qend - captured) > LEVEL_FRACTION * vdd:
        return False
    if delay is None:
        raise ConstraintError("Q ended at the expected level but never crossed its threshold")
    return delay <= (1.0 + PUSHOUT) * reference


def constraint_job(context: Context, spec: CellSpec, kind: Kind, output: str) -> dict:
    vdd = context.corner.vdd
    levels = kind.levels(vdd)
    captured = kind.captured(vdd)
    start_level = levels[0]
    if captured == start_level:
        raise ConstraintError(f"{kind}: Q would not move, so CLK to Q cannot be judged")
    output_edge = "rise" if captured > start_level else "fall"
    fields = flop_fields(context, spec, output, levels, output_edge)
    job = context.job("flop", fields, [], f"{spec.name}/{kind.timing_type}_{kind.data_edge}")
    job.update(
        kind=(kind.timing_type, kind.data_edge),
        captured=captured,
        start=start_level,
        vdd=vdd,
        clock_fraction=context.header.fraction("input_threshold_pct_rise"),
        data_fraction=context.header.fraction(f"input_threshold_pct_{kind.data_edge}"),
        pairs=[(clock, data, context.ramp(clock, "rise"), context.ramp(data, kind.data_edge))
               for clock in CONSTRAINT_SLEWS for data in CONSTRAINT_SLEWS],
        load=CONSTRAINT_LOAD * context.capacitance_scale,
    )
    return job


def _trial_point(job: dict, clock_ramp: float, data_ramp: float, skew: float, label: str) -> Point:
    clock_mid = CONSTRAINT_CLOCK + job["clock_fraction"] * clock_ramp
    if job["kind"][0] == "setup_rising":
        data_mid = clock_mid - skew
    else:
        data_mid = clock_mid + skew
    data_start = data_mid - job["data_fraction"] * data_ramp
    earliest = DATA_EDGE + 2 * job["fields"]["fast"]
    if data_start < earliest:
        raise ConstraintError(f"{label}: data edge at {data_start * 1e9:.3f} ns falls before the bench's "
                              f"window opens at {earliest * 1e9:.3f} ns")
    stop = CONSTRAINT_CLOCK + clock_ramp + SETTLE + max(0.0, skew if job["kind"][0] == "hold_rising" else 0.0)
    return Point(
        label,
        {"ramp": clock_ramp, "dramp": data_ramp, "dstart": data_start, "load": job["load"],
         "tclock": CONSTRAINT_CLOCK},
        {"stop": stop, "tend": stop - END_MARGIN, "tclock": CONSTRAINT_CLOCK},
    )


def run_constraint_job(job: dict) -> dict:
    """Worker side: bisect every point of one constraint table in one ngspice process."""
    vdd, captured = job["vdd"], job["captured"]
    values, trials = [], 0
    with open_session(job) as session:
        for clock, data, clock_ramp, data_ramp in job["pairs"]:
            label = f"{job['kind'][0]} {job['kind'][1]} clock slew {clock:g} data slew {data:g}"

            def run(skew):
                point = _trial_point(job, clock_ramp, data_ramp, skew, f"{label} skew {skew * 1e12:.2f} ps")
                return session.run(point, optional=("delay", "slew"))

            relaxed = run(RELAXED)
            if abs(relaxed["qstart"] - job["start"]) > LEVEL_FRACTION * vdd:
                raise SpiceError(f"{label}: Q starts at {relaxed['qstart']:.3f} V, not at {job['start']} V")
            if relaxed["delay"] is None or abs(relaxed["qend"] - captured) > LEVEL_FRACTION * vdd:
                raise SpiceError(f"{label}: the relaxed capture fails, Q ends at {relaxed['qend']:.3f} V")
            reference = relaxed["delay"]

            def passes(skew):
                result = run(skew)
                return judge(result["qend"], result["delay"], reference, captured, vdd)

            found = bisect(passes, *BRACKET, what=label)
            values.append(found.value)
            trials += found.trials + 1
    return {"values": values, "trials": trials}


def characterise_constraints(context: Context, spec: CellSpec, output: str) -> dict:
    """Setup and hold tables of the data pin, each 3 by 3 over clock and data slew."""
    jobs = [constraint_job(context, spec, kind, output) for kind in KINDS]
    most = len(CONSTRAINT_SLEWS) ** 2 * (max_trials(*BRACKET) + 1)
    context.budget.take(most * len(jobs), f"{spec.name} constraints")
    results = context.pool.map(run_constraint_job, jobs, f"{spec.name} constraints")
    tables = {}
    for kind, result in zip(KINDS, results):
        grid = np.array(result["values"]).reshape(len(CONSTRAINT_SLEWS), len(CONSTRAINT_SLEWS))
        tables[(kind.timing_type, kind.table)] = grid / context.time_scale
    return tables
