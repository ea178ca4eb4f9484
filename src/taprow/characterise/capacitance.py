"""Input pin capacitance as charge over swing."""

from ..spice.runner import Point, Session, SpiceError
from .cells import CellSpec, combinational_arcs
from .engine import Setup, Wave, wave_params
from .tables import SETTLE, side_waves

CAPACITANCE_SLEW = 0.1224745
OUTPUT_LOAD = 0.002
RAMP_START = 0.2e-9


def side_levels(spec: CellSpec, pin: str) -> dict:
    """Levels of the other inputs: a sensitizing state where there is one, else all low."""
    for arc in combinational_arcs(spec):
        if arc.pin == pin:
            return dict(arc.states[0][0])
    return {other: False for other in spec.inputs if other != pin}


def capacitance_point(setup: Setup, spec: CellSpec, pin: str, slew: float = CAPACITANCE_SLEW) -> Point:
    """The pin rises at RAMP_START and falls once settled, the other inputs held at their side levels."""
    vdd = setup.corner.vdd
    ramp = max(setup.ramp(slew, "rise"), setup.ramp(slew, "fall"))
    fall = RAMP_START + ramp + SETTLE
    stop = fall + ramp + SETTLE
    waves = {pin: Wave(0.0, ((RAMP_START, ramp, vdd), (fall, ramp, 0.0))),
             **side_waves(side_levels(spec, pin), vdd)}
    params = wave_params(waves, {output: OUTPUT_LOAD * setup.capacitance_scale for output in spec.outputs})
    return Point(f"{spec.name} pin {pin} capacitance", params,
                 {"input": pin, "trise": RAMP_START, "tfall": fall, "stop": stop}, "capacitance")


def charges_to_capacitance(charge_rise: float, charge_fall: float, vdd: float, where: str) -> tuple:
    """Rise and fall capacitance in farads from the source charge of each ramp.

    ngspice counts source current positive into the + terminal, so a charging pin draws a
    negative integral on the rising ramp and a positive one on the falling ramp.
    """
    rise, fall = -charge_rise / vdd, charge_fall / vdd
    if rise <= 0 or fall <= 0:
        raise SpiceError(f"{where}: pin charge has the wrong sign (rise {charge_rise:.3e} C, fall {charge_fall:.3e} C)")
    return rise, fall


def characterise_capacitance(session: Session, setup: Setup, spec: CellSpec) -> dict:
    """rise_capacitance and fall_capacitance of each input, in library units."""
    values = {}
    for pin in spec.inputs:
        result = session.run(capacitance_point(setup, spec, pin))
        rise, fall = charges_to_capacitance(result["charge_rise"], result["charge_fall"], setup.corner.vdd,
                                            f"{spec.name} pin {pin}")
        values[pin] = (rise / setup.capacitance_scale, fall / setup.capacitance_scale)
    return values
