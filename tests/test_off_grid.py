"""Constraint and pulse-width tables between grid points."""

from pathlib import Path

import pytest

from taprow.characterise.cells import cell_spec
from taprow.characterise.constraints import Kind, bisect_point
from taprow.characterise.engine import cell_circuit
from taprow.characterise.grid import arc_limit
from taprow.characterise.pulse import Pulse, bisect_width
from taprow.liberty.lookup import arc_table, lookup_table
from taprow.liberty.reader import read
from taprow.spice.runner import Session

SAMPLE = Path(__file__).resolve().parents[1] / "lib" / "kit_cells_tt.lib"
FLOP = "sky130_fd_sc_hd__dfxtp_1"

# off the constraint grid in both axes, in ns
CLOCK_SLEW = 0.05
DATA_SLEW = 0.6
PULSE_SLEW = 0.6

# The committed tables keep only the points 10 ps, 122.5 ps and 1.5 ns, and both cases miss between them.
OFF_GRID_MISS = pytest.mark.xfail(reason="listed miss: taprow:kit_cells:off_grid in signoff/pending", strict=False)


@pytest.fixture(scope="module")
def sample():
    print(f"reading {SAMPLE.name}")
    return read(SAMPLE)


@pytest.fixture(scope="module")
def flop_session(setup):
    spec = cell_spec(FLOP)
    with Session(cell_circuit(setup, spec, "flop"), setup.run_root / "off_grid_dfxtp_1", setup.kit.spinit) as session:
        yield spec, session


def judged(what: str, stated_s: float, direct_s: float) -> bool:
    limit = arc_limit(direct_s, 1.0)
    error = stated_s - direct_s
    print(f"{what}: table {stated_s * 1e12:.2f} ps, direct {direct_s * 1e12:.2f} ps, "
          f"error {error * 1e12:+.2f} ps against a limit of {limit * 1e12:.2f} ps")
    return abs(error) <= limit


@OFF_GRID_MISS
def test_setup_between_grid_points(setup, sample, flop_session):
    print(f"dfxtp_1 setup_rising rise_constraint at CLK slew {CLOCK_SLEW} ns, D slew {DATA_SLEW} ns, tt")
    spec, session = flop_session
    table = arc_table(sample, FLOP, "D", "CLK", "rise_constraint", timing_type="setup_rising")
    stated = lookup_table(sample, table, {"related_pin_transition": CLOCK_SLEW,
                                          "constrained_pin_transition": DATA_SLEW}) * setup.time_scale
    direct = bisect_point(session, setup, spec, Kind("setup_rising", "rise"), CLOCK_SLEW, DATA_SLEW, stated)
    assert judged("setup", stated, direct)


@OFF_GRID_MISS
def test_pulse_width_between_grid_points(setup, sample, flop_session):
    print(f"dfxtp_1 min_pulse_width of a high CLK pulse at slew {PULSE_SLEW} ns, tt")
    spec, session = flop_session
    pulse = Pulse("high")
    table = arc_table(sample, FLOP, "CLK", "CLK", pulse.table, timing_type="min_pulse_width")
    stated = lookup_table(sample, table, {"related_pin_transition": PULSE_SLEW}) * setup.time_scale
    widths = [bisect_width(session, setup, spec, pulse, new, PULSE_SLEW, stated) for new in (setup.corner.vdd, 0.0)]
    print(f"  capturing 1 needs {widths[0] * 1e12:.2f} ps, capturing 0 {widths[1] * 1e12:.2f} ps")
    assert judged("pulse width", stated, max(widths))
