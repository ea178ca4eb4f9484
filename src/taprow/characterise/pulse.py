"""Minimum pulse widths of flip-flops and latches by bisection."""

from dataclasses import dataclass

from ..spice.runner import Point, Session, SpiceError
from .bisection import bisect_near
from .cells import CellSpec
from .constraints import CONSTRAINT_LOAD, CONSTRAINT_SLEWS, LINE_HALF_SPAN, RELAXED, SEED_HALF_SPAN, judge
from .engine import Setup, Wave, wave_params
from .grid import Refinement, line_guess, quarter_points, refine
from .tables import CLOCK_EDGE, DATA_EDGE, END_MARGIN, FIRST_EDGE, FIRST_FALL, LEVEL_FRACTION, SETTLE, fast_ramp
from .tables import sequential_fields

# Keep a flat top on every pulse, however short, so that the source's time points always increase.
FLAT_TOP = 1e-14
# Count a trial narrower than this as failing without a transient, because a bracket moved around
# a guess may reach below zero, where no pulse can be drawn. A cell that captures a narrower pulse,
# as dfxtp_1 and dlxtp_1 do on the slowest clock at ff, is given this floor plus the resolution.
LEAST_WIDTH = 2e-12
# D returns to the old level this long after the pulse has ended, well past any hold time
RETURN_AFTER = 1e-9


class PulseError(RuntimeError):
    pass


@dataclass(frozen=True)
class Pulse:
    """One pulse-width table: a high or a low pulse on the clock or enable."""

    level: str

    @property
    def table(self) -> str:
        return "rise_constraint" if self.level == "high" else "fall_constraint"

    @property
    def leading(self) -> str:
        return "rise" if self.level == "high" else "fall"

    @property
    def trailing(self) -> str:
        return "fall" if self.level == "high" else "rise"


FLOP_PULSES = (Pulse("high"), Pulse("low"))
LATCH_PULSES = (Pulse("high"),)


def pulses(spec: CellSpec) -> tuple:
    if spec.flip_flop:
        return FLOP_PULSES
    if spec.latch:
        return LATCH_PULSES
    return ()


def threshold_shares(setup: Setup, pulse: Pulse) -> tuple:
    """Where the leading and trailing edges cross their delay thresholds, as shares of the swing
    from the pulse's base level."""
    rise = setup.header.fraction("input_threshold_pct_rise")
    fall = setup.header.fraction("input_threshold_pct_fall")
    if pulse.level == "high":
        return rise, fall
    return 1.0 - fall, 1.0 - rise


def pulse_shape(setup: Setup, pulse: Pulse, ramp: float, width: float) -> tuple:
    """Peak (as a share of the swing), edge time and flat top of a pulse of the given width.

    The width runs from the leading edge's threshold crossing to the trailing edge's. Both edges
    have the slope of a full ramp. A pulse shorter than its ramps allow is a triangle that turns
    back before the rail, as a narrow pulse of a slow clock does.
    """
    leading, trailing = threshold_shares(setup, pulse)
    top = width - (2.0 - leading - trailing) * ramp
    if top >= FLAT_TOP:
        return 1.0, ramp, top
    peak = (width - FLAT_TOP + (leading + trailing) * ramp) / (2.0 * ramp)
    if peak <= max(leading, trailing):
        raise PulseError(f"a {pulse.level} pulse of {width * 1e12:.3f} ps with a {ramp * 1e12:.1f} ps ramp "
                         f"does not cross both thresholds")
    return peak, peak * ramp, FLAT_TOP


def pulse_point(setup: Setup, spec: CellSpec, pulse: Pulse, ramp: float, width: float, new: float,
                label: str) -> Point:
    """One trial: Q holds the old level, D presents the new one, and the clock makes one pulse.

    A flip-flop's high pulse follows a first pulse that loads the old level. Its low pulse starts
    from the high clock that loaded it. D returns to the old level once the pulse is over, so Q
    must hold what the pulse captured.
    """
    vdd = setup.corner.vdd
    old = vdd - new
    fast = fast_ramp(setup)
    peak, edge, top = pulse_shape(setup, pulse, ramp, width)
    start = CLOCK_EDGE
    trailing = start + edge + top
    ended = trailing + edge

    # clock: load the old level, then the measured pulse
    if pulse.level == "high":
        clock = Wave(0.0, ((FIRST_EDGE, fast, vdd), (FIRST_FALL, fast, 0.0), (start, edge, peak * vdd),
                           (trailing, edge, 0.0)))
    else:
        clock = Wave(0.0, ((FIRST_EDGE, fast, vdd), (start, edge, (1.0 - peak) * vdd), (trailing, edge, vdd)))

    # data: new before the pulse, old again after it
    back = ended + RETURN_AFTER
    data = Wave(old, ((DATA_EDGE, fast, new), (back, fast, old)))

    stop = back + fast + SETTLE
    output = list(spec.outputs)[0]
    fields = {**sequential_fields(setup, spec, output, "rise" if new > old else "fall"),
              "tclock": start, "stop": stop, "tend": stop - END_MARGIN}
    params = wave_params({spec.clock: clock, spec.data: data},
                         {name: CONSTRAINT_LOAD * setup.capacitance_scale for name in spec.outputs})
    block = "clock_to_q" if spec.flip_flop else "gate_to_q"
    return Point(label, params, fields, block)


def judge_pulse(result: dict, reference: float, new: float, vdd: float) -> bool:
    """A pulse works when Q ends at the captured level, having crossed its threshold last no more
    than 10% later than after a relaxed pulse, by the rule of setup and hold trials."""
    return judge(result["qend"], result["delay"], reference, new, vdd)


def relaxed_width(ramp: float) -> float:
    return RELAXED + ramp


def bisect_width(session: Session, setup: Setup, spec: CellSpec, pulse: Pulse, new: float, slew: float,
                 guess: float | None, half_span: float = SEED_HALF_SPAN) -> float:
    """Least working width at one clock slew for one captured level, in seconds, bisected around a guess."""
    vdd = setup.corner.vdd
    old = vdd - new
    label = f"min_pulse_width {pulse.level} capturing {'1' if new > old else '0'} clock slew {slew:g}"
    ramp = setup.ramp(slew, pulse.leading)

    def run(width):
        point = pulse_point(setup, spec, pulse, ramp, width, new, f"{label} width {width * 1e12:.2f} ps")
        return session.run(point, optional=("delay", "slew"))

    # check the relaxed pulse
    relaxed = run(relaxed_width(ramp))
    if abs(relaxed["qstart"] - old) > LEVEL_FRACTION * vdd:
        raise SpiceError(f"{label}: Q starts at {relaxed['qstart']:.3f} V, not at {old} V")
    if relaxed["delay"] is None or abs(relaxed["qend"] - new) > LEVEL_FRACTION * vdd:
        raise SpiceError(f"{label}: the relaxed pulse fails, Q ends at {relaxed['qend']:.3f} V")
    reference = relaxed["delay"]

    def passes(width):
        if width < LEAST_WIDTH:
            return False
        return judge_pulse(run(width), reference, new, vdd)

    return bisect_near(passes, guess, half_span, LEAST_WIDTH, relaxed_width(ramp), what=label).value


def widest(first: list, second: list) -> list:
    """Point by point, the larger of two width lists of one length."""
    if len(first) != len(second):
        raise PulseError(f"width lists of {len(first)} and {len(second)} points")
    return [max(a, b) for a, b in zip(first, second)]


def refine_pulse(session: Session, setup: Setup, spec: CellSpec, pulse: Pulse, progress=print) -> Refinement:
    """One min_pulse_width table over clock slew, in seconds, each point the wider of the pulses that
    capture a 1 and a 0, refined where interpolation misses at a quarter, half or three quarters of an
    interval and checked once more on its final grid. The second axis is the 2 fF load alone."""
    vdd = setup.corner.vdd
    known = {vdd: {}, 0.0: {}}
    label = f"min_pulse_width {pulse.table}"

    def measure(points):
        first = not known[vdd]
        if first and [slew for slew, _ in points] != list(CONSTRAINT_SLEWS):
            raise PulseError(f"{label}: the first points asked for are not the constraint grid")
        for new, found in known.items():
            for point in points:
                found[point] = bisect_width(session, setup, spec, pulse, new, point[0], line_guess(found, point),
                                            SEED_HALF_SPAN if first else LINE_HALF_SPAN)
            if first:
                progress(f"  min_pulse_width {pulse.level} capturing {'1' if new else '0'}: "
                         f"{len(points)} points bisected")
        if not first:
            progress(f"  {label}: {len(points)} points between grid points bisected")
        widths = widest([known[vdd][point] for point in points], [known[0.0][point] for point in points])
        return {point: {pulse.table: width} for point, width in zip(points, widths)}

    # Check each interval at its quarters too, because a width that falls steeply on a slow clock can
    # cross the straight line between two grid points at their midpoint.
    return refine(measure, CONSTRAINT_SLEWS, [CONSTRAINT_LOAD], [pulse.table], 1.0,
                  progress=lambda text: progress(f"  {label}:{text[1:]}"), final_check=True, checks=quarter_points)


def characterise_pulses(session: Session, setup: Setup, spec: CellSpec, progress=print) -> dict:
    """Refined min_pulse_width tables of the clock or enable, by table name, in seconds."""
    return {pulse.table: refine_pulse(session, setup, spec, pulse, progress) for pulse in pulses(spec)}
