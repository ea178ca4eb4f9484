"""Delay and slew tables."""

from dataclasses import dataclass

import numpy as np

from ..spice.runner import Point, Session, SpiceError
from .cells import Arc, CellSpec
from .engine import Setup, Wave, steady, wave_params
from .grid import Refinement, geometric, refine

DEFAULT_SLEWS = (0.01, 1.5)
DEFAULT_LOADS = (0.0005, 0.16)
DEFAULT_COUNT = 5

# bench timing, seconds
INPUT_START = 0.1e-9
SETTLE = 2e-9
# Size settling windows by 40 kohm times the load. nor2_1, the weakest output taprow characterises,
# drives about 20.5 kohm at ss (the kit's largest rise transition over its load, taken as ln 4 time
# constants). A window too short fails its measure or its level check rather than giving a figure.
SETTLE_OHMS = 40e3
# final levels are read just before the stop time, which ngspice may fall a hair short of
END_MARGIN = 10e-12
# Q counts as at a level within this share of the rail
LEVEL_FRACTION = 0.1

# sequential timeline, seconds
FIRST_EDGE = 0.2e-9
FIRST_FALL = 1.0e-9
DATA_EDGE = 1.2e-9
SECOND_DATA_EDGE = 1.5e-9
CLOCK_EDGE = 3.0e-9


class TableError(RuntimeError):
    pass


@dataclass
class Candidate:
    """One way to make the output edge: input edge and side state of a combinational arc,
    or the stored value of a flip-flop or latch, with the Q levels expected before and after."""

    label: str
    block: str
    output: str
    output_edge: str
    input_edge: str
    fields: dict
    pin: str | None = None
    levels: tuple = ()
    side: tuple = ()
    sequential: bool = False

    @property
    def expect(self) -> tuple:
        """Q before the measured edge and at the end: the first and last D levels of a sequential candidate."""
        return (self.levels[0], self.levels[-1])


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


def stop_time(setup: Setup, ramp: float, load_pf: float) -> float:
    return INPUT_START + ramp + SETTLE + load_pf * setup.capacitance_scale * SETTLE_OHMS


def side_waves(side: dict, vdd: float) -> dict:
    """Steady waves that hold the other inputs at their levels."""
    return {pin: steady(vdd if level else 0.0) for pin, level in side.items()}


def comb_candidates(setup: Setup, spec: CellSpec, arc: Arc, block: str = "arc") -> list:
    vdd = setup.corner.vdd
    candidates = []
    for side, sense in arc.states:
        state = "".join(f"{pin}{int(level)}" for pin, level in sorted(side.items())) or "none"
        for input_edge in ("rise", "fall"):
            output_edge = edge_of(sense, input_edge)
            start, end = (0.0, vdd) if input_edge == "rise" else (vdd, 0.0)
            candidates.append(Candidate(
                f"{arc.pin}_{input_edge}_{state}",
                block,
                arc.output,
                output_edge,
                input_edge,
                {
                    "input": arc.pin,
                    "output": arc.output,
                    "input_level": setup.level(f"input_threshold_pct_{input_edge}"),
                    "input_edge": input_edge,
                    **setup.output_fields(output_edge),
                },
                pin=arc.pin,
                levels=(start, end),
                side=tuple(sorted(side.items())),
            ))
    return candidates


def sequential_fields(setup: Setup, spec: CellSpec, output: str, output_edge: str) -> dict:
    """Measure fields of a clock or enable edge that moves Q."""
    return {
        "clock": spec.clock,
        "output": output,
        "clock_level": setup.level("input_threshold_pct_rise"),
        **setup.output_fields(output_edge),
    }


def fast_ramp(setup: Setup) -> float:
    return setup.ramp(DEFAULT_SLEWS[0], "rise")


def sequential_waves(setup: Setup, spec: CellSpec, levels: tuple, clock_edge: tuple,
                     data_edge: tuple | None = None) -> dict:
    """CLK or GATE loads D level v0 on a fast first pulse; D moves to v1, then to v2 on data_edge.

    clock_edge is the (time, ramp) of the measured clock edge, which opens a latch or clocks a
    flip-flop; data_edge is the (time, ramp) of the second D edge.
    """
    fast = fast_ramp(setup)
    vdd = setup.corner.vdd
    v0, v1, v2 = levels
    second = data_edge or (SECOND_DATA_EDGE, fast)
    return {
        spec.clock: Wave(0.0, ((FIRST_EDGE, fast, vdd), (FIRST_FALL, fast, 0.0), (clock_edge[0], clock_edge[1], vdd))),
        spec.data: Wave(v0, ((DATA_EDGE, fast, v1), (second[0], second[1], v2))),
    }


def sequential_candidates(setup: Setup, spec: CellSpec, output: str) -> list:
    vdd = setup.corner.vdd
    block = "clock_to_q" if spec.flip_flop else "gate_to_q"
    candidates = []
    for output_edge, target in (("rise", vdd), ("fall", 0.0)):
        levels = (vdd - target, target, target)
        candidates.append(Candidate(f"{output}_{output_edge}", block, output, output_edge, "rise",
                                    sequential_fields(setup, spec, output, output_edge),
                                    levels=levels, sequential=True))
    return candidates


def candidate_point(setup: Setup, spec: CellSpec, candidate: Candidate, slew: float, load: float) -> Point:
    """The point of one candidate at one (slew, load) pair of the table's index."""
    ramp = setup.ramp(slew, candidate.input_edge)
    load_farads = load * setup.capacitance_scale
    stop = stop_time(setup, ramp, load)
    fields = {}
    if candidate.sequential:
        # Let Q settle from the first edge before the measured one, longer for a larger load. The Q outputs
        # drive about 10.5 kohm at ss, so one settling resistance holds four of their time constants.
        clock = CLOCK_EDGE + load_farads * SETTLE_OHMS
        stop += clock
        waves = sequential_waves(setup, spec, candidate.levels, (clock, ramp))
        fields["tclock"] = clock
    else:
        start, end = candidate.levels
        waves = {candidate.pin: Wave(start, ((INPUT_START, ramp, end),)), **side_waves(dict(candidate.side),
                                                                                      setup.corner.vdd)}
    fields.update(stop=stop, tend=stop - END_MARGIN)
    params = wave_params(waves, {output: load_farads for output in spec.outputs})
    return Point(f"{candidate.label} slew {slew:g} load {load:g}", params, {**candidate.fields, **fields},
                 candidate.block)


def measure_candidates(session: Session, setup: Setup, spec: CellSpec, candidates: list, pairs: list) -> dict:
    """Delay and slew in library units at each (slew, load) pair for each candidate."""
    measured = {candidate.label: {} for candidate in candidates}
    vdd = setup.corner.vdd
    for candidate in candidates:
        for pair in pairs:
            value = session.run(candidate_point(setup, spec, candidate, *pair))
            if candidate.sequential:
                _check_levels(candidate, pair, value, vdd)
            measured[candidate.label][pair] = (value["delay"] / setup.time_scale, value["slew"] / setup.time_scale)
    return measured


def _check_levels(candidate: Candidate, pair, value: dict, vdd: float):
    for name, expected in zip(("qstart", "qend"), candidate.expect):
        if abs(value[name] - expected) > LEVEL_FRACTION * vdd:
            raise SpiceError(f"{candidate.label} at slew {pair[0]} load {pair[1]}: Q is {value[name]:.3f} V "
                             f"at {name}, not within 10% of {expected} V")


def characterise_output(session: Session, setup: Setup, spec: CellSpec, label: str, candidates: list,
                        slews=None, loads=None, progress=print, final_check: bool = False) -> Refinement:
    """Refined cell_rise, rise_transition, cell_fall and fall_transition of one output."""
    slews = slews or geometric(*DEFAULT_SLEWS, DEFAULT_COUNT)
    loads = loads or geometric(*DEFAULT_LOADS, DEFAULT_COUNT)

    def measure(pairs):
        progress(f"  {label}: {len(pairs)} points")
        measured = measure_candidates(session, setup, spec, candidates, pairs)
        values = {}
        for pair in pairs:
            entry = {}
            for edge in ("rise", "fall"):
                chosen = [measured[c.label][pair] for c in candidates if c.output_edge == edge]
                if not chosen:
                    raise TableError(f"{label}: no candidate makes a {edge} output")
                entry[f"cell_{edge}"] = float(worst([[delay] for delay, _ in chosen])[0])
                entry[f"{edge}_transition"] = float(worst([[slew] for _, slew in chosen])[0])
            values[pair] = entry
        return values

    names = ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    return refine(measure, slews, loads, names, setup.time_scale,
                  progress=lambda text: progress(f"  {label}:{text[1:]}"), final_check=final_check)
