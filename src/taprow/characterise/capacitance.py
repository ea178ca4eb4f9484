"""Input pin capacitance as charge over swing."""

from ..spice.runner import Point, SpiceError
from .cells import CellSpec, combinational_arcs
from .engine import Context
from .tables import side_sources

CAPACITANCE_SLEW = 0.1224745
OUTPUT_LOAD = 0.002
RAMP_START = 0.2e-9
SETTLE = 2e-9


def side_levels(spec: CellSpec, pin: str) -> dict:
    """Levels of the other inputs: a sensitizing state where there is one, else all low."""
    for arc in combinational_arcs(spec):
        if arc.pin == pin:
            return dict(arc.states[0][0])
    return {other: False for other in spec.inputs if other != pin}


def capacitance_job(context: Context, spec: CellSpec, pin: str, slew: float = CAPACITANCE_SLEW) -> dict:
    vdd = context.corner.vdd
    side = side_levels(spec, pin)
    nodes = {pin: "pin", **{other: f"side_{other}" for other in side},
             **{output: f"out_{output}" for output in spec.outputs}}
    sources = side_sources(side, vdd)
    loads = "\n".join(f"Cload_{output} out_{output} 0 {OUTPUT_LOAD * context.capacitance_scale!r}"
                      for output in spec.outputs)
    ramp = max(context.ramp(slew, "rise"), context.ramp(slew, "fall"))
    fall = RAMP_START + ramp + SETTLE
    stop = fall + ramp + SETTLE
    fields = {
        **context.cell_fields(spec.name, nodes),
        "side_sources": sources,
        "loads": loads,
        "trise": RAMP_START,
        "tfall": fall,
    }
    point = Point(f"{spec.name} pin {pin}", {"ramp": ramp}, {"stop": stop})
    return context.job("capacitance", fields, [point], f"{spec.name}/capacitance_{pin}")


def charges_to_capacitance(charge_rise: float, charge_fall: float, vdd: float, where: str) -> tuple:
    """Rise and fall capacitance in farads from the source charge of each ramp.

    ngspice counts source current positive into the + terminal, so a charging pin draws a
    negative integral on the rising ramp and a positive one on the falling ramp.
    """
    rise, fall = -charge_rise / vdd, charge_fall / vdd
    if rise <= 0 or fall <= 0:
        raise SpiceError(f"{where}: pin charge has the wrong sign (rise {charge_rise:.3e} C, fall {charge_fall:.3e} C)")
    return rise, fall


def characterise_capacitance(context: Context, spec: CellSpec) -> dict:
    """rise_capacitance and fall_capacitance of each input, in library units."""
    jobs = [capacitance_job(context, spec, pin) for pin in spec.inputs]
    results = context.run(jobs, f"{spec.name} capacitance")
    values = {}
    for pin, result in zip(spec.inputs, results):
        rise, fall = charges_to_capacitance(result[0]["charge_rise"], result[0]["charge_fall"],
                                            context.corner.vdd, f"{spec.name} pin {pin}")
        values[pin] = (rise / context.capacitance_scale, fall / context.capacitance_scale)
    return values
