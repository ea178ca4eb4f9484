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
# A settling window is SETTLE plus this many time constants of the output at the point's load,
# with the output's drive resistance measured at the corner by a first run at the largest load.
WINDOW_CONSTANTS = 3
# The first run sizes its own window by this resistance times the load, and doubles it after each
# run whose output has not settled, at most DRIVE_RETRIES times.
FIRST_OHMS = 40e3
DRIVE_RETRIES = 3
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


def settling(load_farads: float, ohms: float) -> float:
    """Settling window of an output of the given drive resistance at a load."""
    return SETTLE + WINDOW_CONSTANTS * ohms * load_farads


def stop_time(setup: Setup, ramp: float, load_pf: float, ohms: float) -> float:
    return INPUT_START + ramp + settling(load_pf * setup.capacitance_scale, ohms)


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


def candidate_point(setup: Setup, spec: CellSpec, candidate: Candidate, slew: float, load: float,
                    ohms: float) -> Point:
    """The point of one candidate at one (slew, load) pair of the table's index, its windows sized
    by the output's drive resistance."""
    ramp = setup.ramp(slew, candidate.input_edge)
    load_farads = load * setup.capacitance_scale
    stop = stop_time(setup, ramp, load, ohms)
    fields = {}
    if candidate.sequential:
        # let Q settle from the first edge before the measured one
        clock = CLOCK_EDGE + WINDOW_CONSTANTS * ohms * load_farads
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


def end_level(candidate: Candidate, vdd: float) -> float:
    """The output's rail after the measured edge."""
    return vdd if candidate.output_edge == "rise" else 0.0


def level_misses(candidate: Candidate, value: dict, vdd: float) -> list:
    """Each (measure, volts, expected) at which the output stands further than 10% of the rail from its level."""
    expected = {"qend": end_level(candidate, vdd)}
    if candidate.sequential:
        expected["qstart"] = candidate.expect[0]
    return [(name, value[name], level) for name, level in expected.items()
            if abs(value[name] - level) > LEVEL_FRACTION * vdd]


def time_constant(setup: Setup, edge: str, slew_seconds: float) -> float:
    """Time constant of an output that settles as one exponential, from its time between the slew thresholds."""
    lower = setup.header.fraction(f"slew_lower_threshold_pct_{edge}")
    upper = setup.header.fraction(f"slew_upper_threshold_pct_{edge}")
    span = np.log((1.0 - lower) / (1.0 - upper)) if edge == "rise" else np.log(upper / lower)
    return slew_seconds / span


def measure_drive(session: Session, setup: Setup, spec: CellSpec, candidates: list, slew: float, load: float,
                  progress=print) -> float:
    """Drive resistance of an output: the largest over its candidates of the time constant at the
    largest load over that load.

    Each candidate's first run has a window of FIRST_OHMS times the load, doubled after each run
    whose output has not settled, at most DRIVE_RETRIES times.
    """
    vdd = setup.corner.vdd
    load_farads = load * setup.capacitance_scale
    drives, runs = [], 0
    for candidate in candidates:
        ohms = FIRST_OHMS
        for attempt in range(DRIVE_RETRIES + 1):
            point = candidate_point(setup, spec, candidate, slew, load, ohms)
            value = session.run(point, optional=("delay", "slew"))
            runs += 1
            misses = level_misses(candidate, value, vdd)
            if value["slew"] is not None and value["delay"] is not None and not misses:
                break
            if attempt == DRIVE_RETRIES:
                where = f"{getattr(session, 'deck', 'session')}, point {point.label}"
                reason = (f"{misses[0][0]} is {misses[0][1]:.3f} V" if misses else "its delay or slew measure failed")
                raise TableError(f"{where}: the output has not settled after {attempt + 1} runs, the last with a "
                                 f"window of {settling(load_farads, ohms) * 1e9:.2f} ns ({reason})")
            ohms *= 2
        tau = time_constant(setup, candidate.output_edge, value["slew"])
        drives.append(tau / load_farads)
    drive = max(drives)
    progress(f"drive {drive / 1e3:.2f} kohm at load {load:g}, {runs} runs for {len(candidates)} candidates")
    return drive


def measure_candidates(session: Session, setup: Setup, spec: CellSpec, candidates: list, pairs: list,
                       ohms: float) -> dict:
    """Delay and slew in library units at each (slew, load) pair for each candidate."""
    measured = {candidate.label: {} for candidate in candidates}
    vdd = setup.corner.vdd
    for candidate in candidates:
        for pair in pairs:
            value = session.run(candidate_point(setup, spec, candidate, *pair, ohms))
            _check_levels(candidate, pair, value, vdd)
            measured[candidate.label][pair] = (value["delay"] / setup.time_scale, value["slew"] / setup.time_scale)
    return measured


def _check_levels(candidate: Candidate, pair, value: dict, vdd: float):
    misses = level_misses(candidate, value, vdd)
    if misses:
        name, volts, expected = misses[0]
        raise SpiceError(f"{candidate.label} at slew {pair[0]} load {pair[1]}: the output is {volts:.3f} V "
                         f"at {name}, not within 10% of {expected} V")


def characterise_output(session: Session, setup: Setup, spec: CellSpec, label: str, candidates: list,
                        slews=None, loads=None, progress=print, final_check: bool = False) -> Refinement:
    """Refined cell_rise, rise_transition, cell_fall and fall_transition of one output."""
    slews = slews or geometric(*DEFAULT_SLEWS, DEFAULT_COUNT)
    loads = loads or geometric(*DEFAULT_LOADS, DEFAULT_COUNT)

    # size the windows from the drive at the largest load
    ohms = measure_drive(session, setup, spec, candidates, slews[0], loads[-1],
                         progress=lambda text: progress(f"  {label}: {text}"))

    def measure(pairs):
        progress(f"  {label}: {len(pairs)} points")
        measured = measure_candidates(session, setup, spec, candidates, pairs, ohms)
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
