"""Kit-cell Liberty at one corner."""

import json
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from ..corners import corner as find_corner
from ..kit import open_kit
from ..liberty.header import read_header
from ..liberty.writer import Cell, Library, Pin, Table, Template, Timing, write_liberty
from ..spice.pool import Budget, Pool, worker_count
from .capacitance import characterise_capacitance
from .cells import POWER_PINS, cell_area, cell_spec, combinational_arcs
from .constraints import CONSTRAINT_SLEWS, characterise_constraints
from .engine import Context
from .grid import table
from .tables import characterise_output, comb_candidates, flop_candidates

KIT_CELL_NAMES = ("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nand2_1", "sky130_fd_sc_hd__dfxtp_1")
# transients of the kit-cell stage at one corner
KIT_CELL_CAP = 20000
# memory a worker, with headroom: a dfxtp_1 batch deck peaked at 81 MiB resident under /usr/bin/time -v
KIT_CELL_RUN_BYTES = 160 * 2**20
DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("related_pin_transition", "constrained_pin_transition")
TABLE_NAMES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def short_name(cell: str) -> str:
    return cell.split("__", 1)[-1]


def characterise_cell(context: Context, name: str) -> dict:
    """Tables, constraints and pin capacitance of one cell."""
    spec = cell_spec(name)
    start = time.monotonic()
    context.progress(f"{short_name(name)}: characterising")
    outputs = {}
    for output in spec.outputs:
        if spec.flip_flop:
            candidates = flop_candidates(context, spec, output)
            arcs = [(spec.flip_flop.clocked_on, "rising_edge", "non_unate", candidates)]
        else:
            arcs = []
            for arc in combinational_arcs(spec):
                if arc.output == output:
                    arcs.append((arc.pin, "combinational", arc.sense, comb_candidates(context, spec, arc)))
        for related, timing_type, sense, candidates in arcs:
            refined = characterise_output(context, f"{short_name(name)}_{related}", candidates,
                                          bool(spec.flip_flop))
            outputs.setdefault(output, []).append((related, timing_type, sense, refined))
    constraints = characterise_constraints(context, spec, list(spec.outputs)[0]) if spec.flip_flop else {}
    capacitance = characterise_capacitance(context, spec)
    context.progress(f"{short_name(name)}: done in {time.monotonic() - start:.0f} s")
    return {"spec": spec, "outputs": outputs, "constraints": constraints, "capacitance": capacitance}


def assemble(context: Context, results: dict, library_name: str, comment: str) -> tuple:
    """Build the Liberty model and the refinement report from the measured cells."""
    templates, cells, report = [], [], {}
    constraint_template = Template("constraint_3x3", CONSTRAINT_VARIABLES, (CONSTRAINT_SLEWS, CONSTRAINT_SLEWS))
    for name, result in results.items():
        spec = result["spec"]
        pins, entry = [], {}
        for pin_name in spec.inputs:
            rise, fall = result["capacitance"][pin_name]
            pin = Pin(pin_name, "input", clock=pin_name == spec.clock, rise_capacitance=rise, fall_capacitance=fall)
            for (timing_type, table_name), values in sorted(result["constraints"].items()):
                if pin_name != spec.flip_flop.next_state:
                    continue
                timing = next((t for t in pin.timings if t.timing_type == timing_type), None)
                if timing is None:
                    timing = Timing(spec.clock, timing_type, [])
                    pin.timings.append(timing)
                timing.tables.append(Table(table_name, constraint_template.name,
                                           (CONSTRAINT_SLEWS, CONSTRAINT_SLEWS), values))
                entry[f"{timing_type} {table_name}"] = np.round(values, 6).tolist()
            pins.append(pin)
        for output, arcs in result["outputs"].items():
            pin = Pin(output, "output", function=spec.flip_flop.state if spec.flip_flop else spec.outputs[output])
            for related, timing_type, sense, refined in arcs:
                template = Template(f"delay_{short_name(name)}_{related}", DELAY_VARIABLES,
                                    (refined.slews, refined.loads))
                templates.append(template)
                tables = [Table(table_name, template.name, (refined.slews, refined.loads),
                                table(refined.values, table_name, refined.slews, refined.loads))
                          for table_name in TABLE_NAMES]
                pin.timings.append(Timing(related, timing_type, tables, sense))
                pin.max_capacitance = max(pin.max_capacitance or 0.0, refined.loads[-1])
                entry[f"{related} to {output}"] = {
                    "slews": len(refined.slews),
                    "loads": len(refined.loads),
                    "rounds": refined.rounds,
                    "misses_left": len(refined.misses),
                    "worst_relative_miss": {k: round(v, 4) for k, v in refined.worst.items()},
                }
            pins.append(pin)
        area = cell_area(context.kit.cell_lef, name)
        cells.append(Cell(name, area, POWER_PINS, pins, spec.flip_flop))
        report[name] = entry
    if any(result["constraints"] for result in results.values()):
        templates.append(constraint_template)
    corner = context.corner
    library = Library(
        name=library_name,
        header=context.header,
        process=1.0,
        temperature=corner.temp,
        voltage=corner.vdd,
        operating_conditions=corner.library_suffix,
        voltage_map={"VPWR": corner.vdd, "VPB": corner.vdd, "VGND": 0.0, "VNB": 0.0},
        templates=templates,
        cells=cells,
        comment=comment,
    )
    return library, report


def build_kit_cells(corner_name: str, out: Path, run_root: Path, report_path: Path | None = None,
                    cells=KIT_CELL_NAMES, workers: int | None = None, command: str = "", progress=print,
                    netlist_folder: Path | None = None) -> dict:
    """Characterise the kit cells at one corner and write their Liberty."""
    start = time.monotonic()
    kit = open_kit()
    corner = find_corner(corner_name)
    header = read_header(kit.cell_liberty(corner.kit_header))
    workers = workers or worker_count(KIT_CELL_RUN_BYTES)
    budget = Budget(f"kit cells {corner_name}", KIT_CELL_CAP)
    progress(f"kit cells at {corner_name}: {len(cells)} cells, {workers} workers, cap {KIT_CELL_CAP} transients")
    with Pool(workers, progress) as pool:
        context = Context(kit, corner, header, Path(run_root), pool, budget, progress, netlist_folder)
        with ThreadPoolExecutor(max_workers=len(cells)) as threads:
            futures = {name: threads.submit(characterise_cell, context, name) for name in cells}
            results = {name: future.result() for name, future in futures.items()}
    made_by = f" with the command '{command}'" if command else ""
    source = f"netlists in {netlist_folder}" if netlist_folder else "the kit's SPICE netlists"
    comment = f"Generated by taprow{made_by} from ngspice runs of {source}. Do not edit."
    library, report = assemble(context, results, f"taprow_kit_cells_{corner.library_suffix}", comment)
    write_liberty(library, out)
    summary = {
        "corner": corner_name,
        "cells": report,
        "transients": budget.used,
        "cap": budget.cap,
        "workers": workers,
        "seconds": round(time.monotonic() - start, 1),
        "liberty": str(out),
    }
    if report_path:
        report_path.parent.mkdir(parents=True, exist_ok=True)
        report_path.write_text(json.dumps(summary, indent=1) + "\n")
    progress(f"kit cells at {corner_name}: wrote {out}, {budget.used} transients in {summary['seconds']} s")
    return summary
