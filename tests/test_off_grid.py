"""Constraint and pulse-width tables between grid points."""

from contextlib import ExitStack
from pathlib import Path

import pytest

from taprow.characterise.cells import cell_spec
from taprow.characterise.constraints import Kind, bisect_point
from taprow.characterise.engine import Setup, cell_circuit
from taprow.characterise.grid import arc_limit
from taprow.characterise.pulse import Pulse, bisect_width
from taprow.corners import corner
from taprow.kit import open_kit
from taprow.liberty.header import read_header
from taprow.liberty.lookup import arc_table, lookup_table
from taprow.liberty.reader import read
from taprow.spice.runner import Session

LIB = Path(__file__).resolve().parents[1] / "lib"
FLOP = "sky130_fd_sc_hd__dfxtp_1"
LATCH = "sky130_fd_sc_hd__dlxtp_1"

# off the constraint grid in both axes, in ns
CLOCK_SLEW = 0.05
DATA_SLEW = 0.6
PULSE_SLEW = 0.6


@pytest.fixture(scope="module", params=["tt", "ss", "ff"])
def at_corner(request, tmp_path_factory):
    """The corner's setup and its committed sample."""
    kit = open_kit()
    found = corner(request.param, kit)
    setup = Setup(kit, found, read_header(kit.cell_liberty(found.kit_header)), tmp_path_factory.mktemp("runs"))
    print(f"reading kit_cells_{request.param}.lib")
    return request.param, setup, read(LIB / f"kit_cells_{request.param}.lib")


@pytest.fixture(scope="module")
def sessions(at_corner):
    """An open session of each cell at the corner, by cell name."""
    _, setup, _ = at_corner
    with ExitStack() as stack:
        opened = {}
        for cell, bench in ((FLOP, "flop"), (LATCH, "latch")):
            spec = cell_spec(cell)
            folder = setup.run_root / cell.split("__")[-1]
            opened[cell] = spec, stack.enter_context(Session(cell_circuit(setup, spec, bench), folder, setup.kit.spinit))
        yield opened


def judged(what: str, stated_s: float, direct_s: float) -> bool:
    limit = arc_limit(direct_s, 1.0)
    error = stated_s - direct_s
    print(f"{what}: table {stated_s * 1e12:.2f} ps, direct {direct_s * 1e12:.2f} ps, "
          f"error {error * 1e12:+.2f} ps against a limit of {limit * 1e12:.2f} ps")
    return abs(error) <= limit


@pytest.mark.parametrize("cell, related, kind", [
    (FLOP, "CLK", Kind("setup_rising", "rise")),
    (FLOP, "CLK", Kind("hold_rising", "fall")),
    (LATCH, "GATE", Kind("setup_falling", "fall")),
    (LATCH, "GATE", Kind("hold_falling", "rise")),
])
def test_constraint_between_grid_points(at_corner, sessions, cell, related, kind):
    name, setup, sample = at_corner
    print(f"{cell} {kind.timing_type} {kind.table} at {related} slew {CLOCK_SLEW} ns, D slew {DATA_SLEW} ns, {name}")
    spec, session = sessions[cell]
    table = arc_table(sample, cell, "D", related, kind.table, timing_type=kind.timing_type)
    stated = lookup_table(sample, table, {"related_pin_transition": CLOCK_SLEW,
                                          "constrained_pin_transition": DATA_SLEW}) * setup.time_scale
    direct = bisect_point(session, setup, spec, kind, CLOCK_SLEW, DATA_SLEW, stated)
    assert judged(kind.timing_type, stated, direct)


@pytest.mark.parametrize("cell, clock", [(FLOP, "CLK"), (LATCH, "GATE")])
def test_pulse_width_between_grid_points(at_corner, sessions, cell, clock):
    name, setup, sample = at_corner
    print(f"{cell} min_pulse_width of a high {clock} pulse at slew {PULSE_SLEW} ns, {name}")
    spec, session = sessions[cell]
    pulse = Pulse("high")
    table = arc_table(sample, cell, clock, clock, pulse.table, timing_type="min_pulse_width")
    stated = lookup_table(sample, table, {"related_pin_transition": PULSE_SLEW}) * setup.time_scale
    widths = [bisect_width(session, setup, spec, pulse, new, PULSE_SLEW, stated) for new in (setup.corner.vdd, 0.0)]
    print(f"  capturing 1 needs {widths[0] * 1e12:.2f} ps, capturing 0 {widths[1] * 1e12:.2f} ps")
    assert judged("pulse width", stated, max(widths))
