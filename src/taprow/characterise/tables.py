"""Delay and slew tables."""

from dataclasses import dataclass

import numpy as np

from ..spice.runner import Point, SpiceError
from .cells import Arc, CellSpec
from .engine import Context
from .grid import Refinement, geometric, refine

DEFAULT_SLEWS = (0.01, 1.5)
DEFAULT_LOADS = (0.0005, 0.16)
DEFAULT_COUNT = 5

# bench timing, seconds
INPUT_START = 0.1e-9
SETTLE = 2e-9
# output resistance for the settling time of the weakest cell that taprow characterises
SETTLE_OHMS = 40e3
# points of one ngspice process; each process spends about 9 s loading the models
POINTS_A_JOB = 400
# final levels are read just before the stop time, which ngspice may fall a hair short of
END_MARGIN = 10e-12

# flip-flop timeline, seconds
FIRST_EDGE = 0.2e-9
FIRST_FALL = 1.0e-9
DATA_EDGE = 1.2e-9
CLOCK_EDGE = 3.0e-9


class TableError(RuntimeError):
    pass


@dataclass
class Candidate:
    """One way to make the output edge: input edge and side state of a combinational arc,
    or the captured value of a flip-flop, with the Q levels expected before and after."""

    label: str
    output_edge: str
    input_edge: str
    fields: dict
    expect: tuple | None = None


def edge_of(sense: str, input_edge: str) -> str:
    if sense == "positive_unate":
        return input_edge
    if sense == "negative_unate":
        return "fall" if input_edge == "rise" else "rise"
    raise TableError(f"sense {sense} has no single output edge")


def worst(tables: list) -> np.ndarray:
    """Entry by entry, the largest of several tables of one shape."""
    if not tables:
        raise TableError("no table to take the worst of")
    shapes = {np.shape(t) for t in tables}
    if len(shapes) != 1:
        raise TableError(f"tables of different shapes {sorted(shapes)}")
    return np.max(np.stack([np.asarray(t, dtype=float) for t in tables]), axis=0)


def stop_time(context: Context, ramp: float, load_pf: float) -> float:
    return INPUT_START + ramp + SETTLE + load_pf * context.capacitance_scale * SETTLE_OHMS


def side_sources(side: dict, vdd: float) -> str:
    """Voltage sources that hold the other inputs at their levels, on nodes side_PIN."""
    return "\n".join(f"Vside_{pin} side_{pin} 0 {vdd if level else 0.0}" for pin, level in sorted(side.items()))


def flop_fields(context: Context, spec: CellSpec, output: str, levels: tuple, output_edge: str) -> dict:
    """Fields of the flop bench: D levels v0, v1, v2 and the measured output edge."""
    flop = spec.flip_flop
    nodes = {flop.clocked_on: "clk", flop.next_state: "d", output: "q"}
    first, second = context.slew_levels(output_edge)
    return {
        **context.cell_fields(spec.name, nodes),
        "fast": context.ramp(DEFAULT_SLEWS[0], "rise"),
        "tfirst": FIRST_EDGE,
        "tfall": FIRST_FALL,
        "tdata": DATA_EDGE,
        "v0": levels[0],
        "v1": levels[1],
        "v2": levels[2],
        "clock_level": context.level("input_threshold_pct_rise"),
        "output_level": context.level(f"output_threshold_pct_{output_edge}"),
        "output_edge": output_edge,
        "slew_first": first,
        "slew_second": second,
    }


def comb_candidates(context: Context, spec: CellSpec, arc: Arc) -> list:
    vdd = context.corner.vdd
    candidates = []
    for side, sense in arc.states:
        sources = side_sources(side, vdd)
        nodes = {arc.pin: "in", arc.output: "out", **{pin: f"side_{pin}" for pin in side}}
        placed = context.cell_fields(spec.name, nodes)
        state = "".join(f"{pin}{int(level)}" for pin, level in sorted(side.items())) or "none"
        for input_edge in ("rise", "fall"):
            output_edge = edge_of(sense, input_edge)
            first, second = context.slew_levels(output_edge)
            candidates.append(Candidate(
                f"{arc.pin}_{input_edge}_{state}",
                output_edge,
                input_edge,
                {
                    **placed,
                    "side_sources": sources,
                    "start_level": 0.0 if input_edge == "rise" else vdd,
                    "end_level": vdd if input_edge == "rise" else 0.0,
                    "tstart": INPUT_START,
                    "input_level": context.level(f"input_threshold_pct_{input_edge}"),
                    "input_edge": input_edge,
                    "output_level": context.level(f"output_threshold_pct_{output_edge}"),
                    "output_edge": output_edge,
                    "slew_first": first,
                    "slew_second": second,
                },
            ))
    return candidates


def flop_candidates(context: Context, spec: CellSpec, output: str) -> list:
    vdd = context.corner.vdd
    candidates = []
    for output_edge, target in (("rise", vdd), ("fall", 0.0)):
        levels = (vdd - target, target, target)
        candidates.append(Candidate(f"{output}_{output_edge}", output_edge, "rise",
                                    flop_fields(context, spec, output, levels, output_edge),
                                    (vdd - target, target)))
    return candidates


def _points(context: Context, candidate: Candidate, pairs: list, flop: bool) -> list:
    points = []
    for slew, load in pairs:
        ramp = context.ramp(slew, candidate.input_edge)
        stop = stop_time(context, ramp, load)
        fields = {}
        if flop:
            # Let Q settle from the first edge before the measured one, longer for a larger load.
            clock = CLOCK_EDGE + 2.0 * load * context.capacitance_scale * SETTLE_OHMS
            stop += clock
            params = {"ramp": ramp, "load": load * context.capacitance_scale, "tclock": clock,
                      "dramp": candidate.fields["fast"], "dstart": DATA_EDGE + 0.3e-9}
            fields["tclock"] = clock
        else:
            params = {"ramp": ramp, "load": load * context.capacitance_scale}
        fields.update(stop=stop, tend=stop - END_MARGIN)
        points.append(Point(f"{candidate.label} slew {slew:g} load {load:g}", params, fields))
    return points


def measure_candidates(context: Context, cell: str, candidates: list, pairs: list, flop: bool) -> dict:
    """Delay and slew in library units at each (slew, load) pair for each candidate."""
    bench = "flop" if flop else "arc"
    jobs, owners = [], []
    for candidate in candidates:
        for first in range(0, len(pairs), POINTS_A_JOB):
            chunk = pairs[first : first + POINTS_A_JOB]
            folder = f"{cell}/{candidate.label}_{first // POINTS_A_JOB}_{len(pairs)}"
            jobs.append(context.job(bench, candidate.fields, _points(context, candidate, chunk, flop), folder))
            owners.append((candidate, chunk))
    results = context.run(jobs, f"{cell} {bench} {len(pairs)} points")
    measured = {candidate.label: {} for candidate in candidates}
    vdd = context.corner.vdd
    for (candidate, chunk), values in zip(owners, results):
        for pair, value in zip(chunk, values):
            if flop:
                _check_flop_levels(candidate, pair, value, vdd)
            measured[candidate.label][pair] = (value["delay"] / context.time_scale,
                                               value["slew"] / context.time_scale)
    return measured


def _check_flop_levels(candidate: Candidate, pair, value: dict, vdd: float):
    for name, expected in zip(("qstart", "qend"), candidate.expect):
        if abs(value[name] - expected) > 0.1 * vdd:
            raise SpiceError(f"{candidate.label} at slew {pair[0]} load {pair[1]}: Q is {value[name]:.3f} V "
                             f"at {name}, not within 10% of {expected} V")


def characterise_output(context: Context, cell: str, candidates: list, flop: bool,
                        slews=None, loads=None) -> Refinement:
    """Refined cell_rise, rise_transition, cell_fall and fall_transition of one output."""
    slews = slews or geometric(*DEFAULT_SLEWS, DEFAULT_COUNT)
    loads = loads or geometric(*DEFAULT_LOADS, DEFAULT_COUNT)

    def measure(pairs):
        measured = measure_candidates(context, cell, candidates, pairs, flop)
        values = {}
        for pair in pairs:
            entry = {}
            for edge in ("rise", "fall"):
                chosen = [measured[c.label][pair] for c in candidates if c.output_edge == edge]
                if not chosen:
                    raise TableError(f"{cell}: no candidate makes a {edge} output")
                entry[f"cell_{edge}"] = float(worst([[delay] for delay, _ in chosen])[0])
                entry[f"{edge}_transition"] = float(worst([[slew] for _, slew in chosen])[0])
            values[pair] = entry
        return values

    names = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    return refine(measure, slews, loads, names, context.time_scale, progress=context.progress)
