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
    command = "taprow " + " ".join(shlex.quote(word) for word in sys.argv[1:])
    netlists = Path(args.netlists) if args.netlists else None
    build_kit_cells(args.corner, out, Path(args.runs), report, cells=cells, workers=args.workers,
                    command=command, netlist_folder=netlists)
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="taprow", description="Liberty toolkit for the taprow read macro")
    commands = parser.add_subparsers(dest="command", required=True)

    kit = commands.add_parser("kit-cells", help="characterise sky130_fd_sc_hd cells and write their Liberty")
    kit.add_argument("--corner", default="tt", help="tt, ss or ff (default tt)")
    kit.add_argument("--out", help="Liberty file to write (default build/lib/CORNER/kit_cells_CORNER.lib)")
    kit.add_argument("--report", help="refinement report to write (default build/reports/kit_cells_CORNER.json)")
    kit.add_argument("--runs", default="build/runs/kit_cells", help="folder of the run folders")
    kit.add_argument("--workers", type=int, help="ngspice workers (default: by cores and memory)")
    kit.add_argument("--cells", nargs="+", help="cells to characterise (default: the three kit cells)")
    kit.add_argument("--netlists", help="folder of CELL.spice netlists, such as signoff extract writes "
                                        "(default: the kit's SPICE library)")
    kit.set_defaults(handler=_characterise)

    args = parser.parse_args(argv)
    try:
        return args.handler(args)
    except Exception as error:
        print(f"taprow: {type(error).__name__}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
