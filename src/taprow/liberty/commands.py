"""taprow lib commands."""

import argparse
import os
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

from .model import LibertyError
from .operations import arcs, merge, outside_places, put_groups, remove, set_attribute, subset
from .reader import read
from .writer import write

# Allow twice the peak of the largest round trip, because the 70 MB CCS noise libraries of the kit
# peaked at 740 MB a worker in make roundtrip.
ROUND_TRIP_BYTES = 1_500_000_000


class _Ordered(argparse.Action):
    """Keep --set, --remove and --put in the order given, because later edits see earlier ones."""

    def __call__(self, parser, namespace, value, option_string=None):
        operations = getattr(namespace, "operations", None) or []
        operations.append((self.dest, value))
        namespace.operations = operations


def _written(args, library, what: str):
    path = write(library, args.out, comment=f"Written by taprow with the command '{args.command_line}'. {what}")
    print(f"wrote {path}: {len(library.children('cell'))} cells, {sum(arcs(library).values())} timing arcs")


def _parse(args) -> int:
    library = read(args.liberty)
    found = arcs(library)
    tables = sum(1 for _, group in library.walk() if group.table is not None and group.table.values is not None)
    print(f"{args.liberty}: library {library.name}, {len(library.children('cell'))} cells, "
          f"{sum(found.values())} timing arcs, {tables} tables")
    if args.arcs:
        for (cell, pin, related, timing_type, sense, when), count in sorted(found.items()):
            print(f"  {cell} {pin} related_pin={related} timing_type={timing_type or '-'} "
                  f"timing_sense={sense or '-'} when={when or '-'}" + (f" ({count} groups)" if count > 1 else ""))
    return 0


def _write(args) -> int:
    _written(args, read(args.liberty), f"Rewritten from {args.liberty}.")
    return 0


def _edit(args) -> int:
    operations = getattr(args, "operations", None)
    if not operations:
        raise LibertyError("edit needs at least one --set, --remove or --put")
    library = read(args.liberty)
    for kind, value in operations:
        if kind == "set":
            path, text = _assignment(value, "--set", last=False)
            count = set_attribute(library, path, text)
            print(f"set {path} = {text.strip()} in {count} groups")
        elif kind == "remove":
            count = remove(library, value)
            print(f"removed {value}: {count} items")
        else:
            path, fragment = _assignment(value, "--put", last=True) if "=" in value else ("", value)
            count = put_groups(library, path, Path(fragment).read_text(), fragment)
            print(f"put the groups of {fragment} under {path or 'the library'}: {count} groups")
    _written(args, library, f"Edited from {args.liberty}.")
    return 0


def _assignment(text: str, option: str, last: bool) -> tuple:
    """PATH and VALUE of PATH=VALUE, split at an equals sign outside selectors and quotes."""
    places = outside_places(text, "=")
    if not places:
        raise LibertyError(f"{option} '{text}' is not PATH=VALUE")
    place = places[-1] if last else places[0]
    return text[:place], text[place + 1:]


def _merge(args) -> int:
    libraries = [read(path) for path in args.liberty]
    merged = merge(libraries, args.liberty)
    inputs = sum(sum(arcs(library).values()) for library in libraries)
    print(f"merged {len(libraries)} libraries holding {inputs} timing arcs")
    _written(args, merged, f"Merged from {', '.join(args.liberty)}.")
    return 0


def _subset(args) -> int:
    library = read(args.liberty)
    _written(args, subset(library, args.cells), f"Subset of {args.liberty}.")
    return 0


def _lookup(args) -> int:
    from .lookup import arc_table, lookup_table

    library = read(args.liberty)
    table = arc_table(library, args.cell, args.pin, args.related_pin, args.table,
                      timing_type=args.timing_type, when=args.when)
    point = dict(_variable(text) for text in args.at)
    print(f"{args.table} {args.cell} {args.related_pin} to {args.pin} at "
          + ", ".join(f"{name} = {value:g}" for name, value in point.items())
          + f": {lookup_table(library, table, point):.6g}")
    return 0


def _variable(text: str) -> tuple:
    name, separator, value = text.partition("=")
    try:
        return name.strip(), float(value)
    except ValueError:
        raise LibertyError(f"--at '{text}' is not VARIABLE=NUMBER") from None


def _round_trip(args) -> int:
    from ..checks.roundtrip import round_trip

    paths = [str(path) for path in args.liberty] + [str(path) for path in _kit_paths(args)]
    if not paths:
        raise LibertyError("roundtrip needs Liberty files, --kit-corners or --kit-libraries")
    if len(set(paths)) != len(paths):
        raise LibertyError("roundtrip was given one file twice")
    workers = max(1, min(args.workers or _workers(), len(paths)))
    print(f"round trip of {len(paths)} Liberty files on {workers} workers"
          + (", each written file read by OpenSTA and Yosys" if args.readers else ""))
    results = {}
    with ProcessPoolExecutor(workers) as pool:
        futures = {pool.submit(round_trip, path, args.readers): path for path in paths}
        for future in as_completed(futures):
            result = future.result()
            results[result.path] = result
            verdict = "same" if result.passed else f"FAILED: {result.failure}"
            print(f"  {result.path}: {result.cells} cells, {result.arcs} arcs, parse {result.parse_seconds:.1f} s, "
                  f"{result.seconds:.1f} s in all, {verdict}", flush=True)
    failed = [path for path in paths if not results[path].passed]
    summary = f"{len(paths) - len(failed)} of {len(paths)} files the same after parse, write and parse"
    print(f"round trip: {summary}")
    if args.report:
        _round_trip_report(args, [results[path] for path in paths], workers, summary)
    return 1 if failed else 0


def _kit_paths(args) -> list:
    """The kit's Liberty files that --kit-corners and --kit-libraries name, read in place."""
    if not args.kit_libraries and not args.kit_corners:
        return []
    from ..corners import corner
    from ..kit import open_kit

    kit = open_kit()
    if args.kit_libraries:
        return kit.cell_libraries()
    found = []
    for name in args.kit_corners:
        try:
            path = kit.cell_liberty(corner(name).kit_header)
        except KeyError as error:
            raise LibertyError(str(error.args[0])) from None
        if not path.is_file():
            raise LibertyError(f"the kit has no Liberty {path} for corner {name}")
        found.append(path)
    return found


def _corner_list(text: str) -> list:
    """Corner names of a comma list, which cannot swallow the file arguments that follow it."""
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise argparse.ArgumentTypeError(f"'{text}' is not a comma list of corners such as tt,ss,ff")
    return names


def _round_trip_report(args, results: list, workers: int, summary: str):
    """Short Markdown report of a round trip, naming the command and the commit that made it."""
    from ..wire.tile import commit_state, commit_words

    state = commit_words(commit_state())
    lines = [
        "# Round trip of the kit's Liberty files",
        "",
        f"This report is generated by `{args.command_line}`, run {state} on {workers} workers "
        f"with {len(os.sched_getaffinity(0))} cores available. Run the command again to renew it.",
        "",
        "Each file is parsed, written to a temporary folder and parsed again, and the two models are compared."
        + (" Each written file is also read by OpenSTA and Yosys." if args.readers else ""),
        "The parse time is the first parse alone, and the total time covers every step of the file.",
        "",
        "| file | cells | timing arcs | parse s | total s | result |",
        "|---|---|---|---|---|---|",
    ]
    for result in results:
        verdict = "same" if result.passed else f"failed: {result.failure}"
        lines.append(f"| `{Path(result.path).name}` | {result.cells} | {result.arcs} | {result.parse_seconds:.1f} "
                     f"| {result.seconds:.1f} | {verdict} |")
    lines += ["", f"Result: {summary}.", ""]
    path = Path(args.report)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))
    print(f"wrote {path}")


def _workers() -> int:
    cores = len(os.sched_getaffinity(0))
    try:
        available = os.sysconf("SC_AVPHYS_PAGES") * os.sysconf("SC_PAGE_SIZE")
    except (ValueError, OSError):
        return cores
    return max(1, min(cores, available // ROUND_TRIP_BYTES))


def add_commands(commands):
    lib = commands.add_parser(
        "lib", help="parse, write, edit, merge, subset, look up and round-trip Liberty files",
        description="Liberty operations. Every command that writes checks the whole library first and writes "
                    "atomically, so that a failure writes nothing and leaves an existing output as it was.")
    operations = lib.add_subparsers(dest="operation", required=True)

    parse = operations.add_parser("parse", help="read a Liberty file and print what it holds")
    parse.add_argument("liberty")
    parse.add_argument("--arcs", action="store_true", help="list every timing arc")
    parse.set_defaults(handler=_parse)

    rewrite = operations.add_parser("write", help="read a Liberty file and write it again with taprow's writer")
    rewrite.add_argument("liberty")
    rewrite.add_argument("--out", required=True)
    rewrite.set_defaults(handler=_write)

    edit = operations.add_parser(
        "edit", help="set or remove attributes and groups by path",
        description="A path names groups from the library down, such as cell(NAME)/pin(A)/timing[related_pin=B], "
                    "and ends in an attribute for --set. Arguments and selector values may use * and ?, "
                    "and a step that matches several groups must use one. Edits apply in the order given.")
    edit.add_argument("liberty")
    edit.add_argument("--out", required=True)
    edit.add_argument("--set", dest="set", action=_Ordered, metavar="PATH=VALUE",
                      help='set an attribute, such as cell(X)/pin(A)/capacitance=0.002 or .../function="!A"')
    edit.add_argument("--remove", dest="remove", action=_Ordered, metavar="PATH",
                      help="remove an attribute or the groups that PATH names")
    edit.add_argument("--put", dest="put", action=_Ordered, metavar="PATH=FILE",
                      help="replace or add the groups of a Liberty fragment FILE under the groups PATH names")
    edit.set_defaults(handler=_edit)

    join = operations.add_parser("merge", help="join the cells of libraries with identical headers")
    join.add_argument("liberty", nargs="+")
    join.add_argument("--out", required=True)
    join.set_defaults(handler=_merge)

    part = operations.add_parser("subset", help="keep named cells with the templates and bus types they use")
    part.add_argument("liberty")
    part.add_argument("--cells", nargs="+", required=True)
    part.add_argument("--out", required=True)
    part.set_defaults(handler=_subset)

    look = operations.add_parser("lookup", help="interpolate one table as OpenSTA does")
    look.add_argument("liberty")
    look.add_argument("--cell", required=True)
    look.add_argument("--pin", required=True)
    look.add_argument("--related-pin", required=True)
    look.add_argument("--table", required=True, help="cell_rise, rise_transition, rise_constraint, ...")
    look.add_argument("--timing-type")
    look.add_argument("--when")
    look.add_argument("--at", nargs="+", required=True, metavar="VARIABLE=NUMBER",
                      help="template variables, such as input_net_transition=0.05 total_output_net_capacitance=0.01")
    look.set_defaults(handler=_lookup)

    trip = operations.add_parser("roundtrip", help="check that parse, write and parse again loses nothing")
    trip.add_argument("liberty", nargs="*")
    kit_files = trip.add_mutually_exclusive_group()
    kit_files.add_argument("--kit-corners", type=_corner_list, metavar="CORNER,...",
                           help="add the kit's sky130_fd_sc_hd Liberty of each taprow corner in a comma list, "
                                "such as tt,ss,ff, read in place")
    kit_files.add_argument("--kit-libraries", action="store_true",
                           help="add every sky130_fd_sc_hd Liberty file of the kit, read in place")
    trip.add_argument("--workers", type=int, help="parallel files (default: by cores and memory)")
    trip.add_argument("--readers", action="store_true", help="also read each written file with OpenSTA and Yosys")
    trip.add_argument("--report", metavar="FILE", help="write a short Markdown report of the files and their times")
    trip.set_defaults(handler=_round_trip)
