"""taprow command line."""

import argparse
import shlex
import sys
from pathlib import Path


def _characterise(args) -> int:
    from .characterise.kitcells import KIT_CELL_NAMES, build_kit_cells

    out = Path(args.out or f"build/lib/{args.corner}/kit_cells_{args.corner}.lib")
    report = Path(args.report or f"build/reports/kit_cells_{args.corner}.json")
    cells = tuple(args.cells) if args.cells else KIT_CELL_NAMES
    command = args.command_line
    netlists = Path(args.netlists) if args.netlists else None
    build_kit_cells(args.corner, out, Path(args.runs), report, cells=cells, workers=args.workers,
                    command=command, netlist_folder=netlists, final_check=args.check_final_grid)
    return 0


def _medians(args) -> int:
    from .reference import format_markdown, format_text, parse_run, read_runs

    runs = [parse_run(text) for text in args.run]
    rows = read_runs(runs, args.corners)
    print(format_markdown(rows) if args.markdown else format_text(rows))
    return 0


def _model_bins(args) -> int:
    from .checks.model_bins import check_model_bins, format_currents

    results = check_model_bins(args.files, args.corners, Path(args.runs))
    print(format_currents(results))
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="taprow", description="Liberty toolkit for the taprow read macro")
    commands = parser.add_subparsers(dest="command", required=True)

    kit = commands.add_parser("kit-cells", help="characterise sky130_fd_sc_hd cells and write their Liberty")
    kit.add_argument("--corner", default="tt",
                     help="tt, ss or ff, or a corner for which the kit ships a sky130_fd_sc_hd Liberty, named as "
                          "the kit names it, such as tt_100C_1v80 or ss_n40C_1v28 (default tt)")
    kit.add_argument("--out", help="Liberty file to write (default build/lib/CORNER/kit_cells_CORNER.lib)")
    kit.add_argument("--report", help="refinement report to write (default build/reports/kit_cells_CORNER.json)")
    kit.add_argument("--runs", default="build/runs/kit_cells",
                     help="folder of the run folders, one folder a corner inside it")
    kit.add_argument("--workers", type=int, help="ngspice workers (default: by cores and memory)")
    kit.add_argument("--cells", nargs="+", help="cells to characterise (default: the seven kit cells)")
    kit.add_argument("--netlists", help="folder of CELL.spice netlists, such as signoff extract writes "
                                        "(default: the kit's SPICE library)")
    kit.add_argument("--check-final-grid", action="store_true",
                     help="check the delay tables' interpolation once more on the grid that the last refinement "
                          "round makes, for the report only (the tables do not change); constraint and pulse-width "
                          "tables are always checked there")
    kit.set_defaults(handler=_characterise)

    medians = commands.add_parser(
        "medians", help="print each cell's median error against the kit's tables, from signoff's reference CSVs",
        description="Reads OUT/models/reference.CORNER.csv of each signoff run and prints, for each run and corner, "
                    "the median error of the delay and slew entries over all cells and for each cell. Constraints "
                    "are left out. The columns are the cells of every run and corner, and a cell that one of them "
                    "lacks is printed as n/a, because a corner's library may leave a cell out. Nothing is judged.")
    medians.add_argument("--run", action="append", required=True, metavar="LABEL=FOLDER",
                         help="a signoff out folder and its label, such as plain=build/signoff/kit_cells (repeatable)")
    medians.add_argument("--corners", nargs="+", metavar="CORNER",
                         help="corners to read (default: every reference CSV of each run, tt, ss and ff first)")
    medians.add_argument("--markdown", action="store_true", help="print a Markdown table")
    medians.set_defaults(handler=_medians)

    bins = commands.add_parser(
        "model-bins", help="load every device size of SPICE schematics at each corner and fail on a missing model bin",
        description="Reads the sky130_fd_pr instances of each FILE and simulates one instance of each distinct "
                    "device, w, l and nf, biased on, in one ngspice process a corner. It fails when ngspice finds "
                    "no model bin for a size, on any ngspice error, and on a missing drain current.")
    bins.add_argument("files", nargs="+", metavar="FILE", help="SPICE schematic to read")
    bins.add_argument("--corners", nargs="+", default=["tt", "ss", "ff"], metavar="CORNER",
                      help="corners to simulate (default tt ss ff)")
    bins.add_argument("--runs", default="build/runs/model_bins",
                      help="folder of the run folders, one folder a corner inside it")
    bins.set_defaults(handler=_model_bins)

    from .liberty.commands import add_commands

    add_commands(commands)

    wire = commands.add_parser("wire", help="extract and measure the array lines, and study and check their delay model")
    wire_commands = wire.add_subparsers(dest="wire_command", required=True)

    from .wire.extraction import add_command as add_extraction_command
    from .wire.loaded import add_command as add_loaded_command
    from .wire.report import add_command as add_report_command
    from .wire.study import add_command as add_study_command
    from .checks.wire_playback import add_command as add_playback_command

    add_extraction_command(wire_commands)
    add_loaded_command(wire_commands)
    add_report_command(wire_commands)
    add_study_command(wire_commands)
    add_playback_command(wire_commands)

    macro = commands.add_parser("macro", help="render the macro netlist and run its functional benches")
    macro_commands = macro.add_subparsers(dest="macro_command", required=True)

    from .macro.bench import add_command as add_bench_command
    from .macro.equivalence import add_command as add_equivalence_command
    from .macro.layout import add_command as add_netlist_command

    add_netlist_command(macro_commands)
    add_bench_command(macro_commands)
    add_equivalence_command(macro_commands)

    words = list(sys.argv[1:] if argv is None else argv)
    args = parser.parse_args(words)
    args.command_line = "taprow " + " ".join(shlex.quote(word) for word in words)
    try:
        return args.handler(args)
    except Exception as error:
        print(f"taprow: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
