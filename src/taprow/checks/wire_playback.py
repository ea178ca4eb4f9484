"""Wire playback check."""

import time
from dataclasses import dataclass
from pathlib import Path

from ..wire.delay import Coefficients, Ladder
from ..wire.line import BARE_R_SHARE, ladder_point, rendered_ladder, run_line
from ..wire.report import positive, read_json, write_whole
from .playback import Comparison, PlaybackError, worst, worst_relative

DEFAULT_EXTRACTION = Path("build/wire/extraction.json")
DEFAULT_CAPACITANCE = Path("build/wire/capacitance.json")
DEFAULT_RUNS = Path("build/runs/wire_playback")

# Lengths in units that no fitted size has: the fitted sizes are R 16, 32, 64, 80 and 128 by W 4, 8 and 16.
BARE_LENGTHS = {"BL": (24, 48, 96, 256, 1024), "WL": (6, 12, 256, 1024)}

# Mixed points as R_D / (R l) and C_L / (C l). The lumped case takes R_D = R l and C_L = C l / 2 of the line.
MIXED_RATIOS = ((0.1, 0.1), (1.0, 1.0), (10.0, 10.0), (0.1, 10.0), (10.0, 0.1))
LUMPED_LOAD_SHARE = 0.5

# text of a miss on a value, which the faults check looks for
MISS_WORDS = "over the bound"

# Transients that one playback command may run: 63 of the bare lines, and a bench and four driver decks
# for each netlist size.
PLAYBACK_CAP = 100
NETLIST_TRANSIENTS = 5


@dataclass(frozen=True)
class LineValues:
    """Per-unit R and loaded C of one extracted line at one corner."""

    name: str
    r_unit: float
    c_unit: float


def read_line(name: str, corner: str = "tt", extraction=DEFAULT_EXTRACTION, capacitance=DEFAULT_CAPACITANCE):
    """A line's per-unit R from the extraction and its loaded C a unit at the corner; a missing or garbled
    value fails naming the file."""
    wire = read_json(Path(extraction), PlaybackError)
    loaded = read_json(Path(capacitance), PlaybackError)
    return LineValues(name, positive(extraction, wire, ("lines", name, "r_per_unit_ohm"), PlaybackError),
                      positive(capacitance, loaded, ("lines", name, "corners", corner, "c_loaded_per_unit_f"),
                               PlaybackError))


@dataclass(frozen=True)
class Case:
    """One step run of a bare line: its ladder, driver R and load C."""

    label: str
    ladder: Ladder
    r_driver: float
    c_load: float


def bare_cases(line: LineValues, units: int) -> list:
    """The limit cases and the mixed points of one bare line of a length."""
    ladder = Ladder(line.name, line.r_unit, line.c_unit, units)
    r_line, c_line = ladder.r_line, ladder.c_line
    where = f"bare {line.name} of {units} units"
    cases = [Case(f"{where}, no driver and no load", ladder, 0.0, 0.0)]

    # keep the line's C with a millionth of the driver's R as its wire R
    lumped = Ladder(line.name, r_line * BARE_R_SHARE / units, line.c_unit, units)
    cases.append(Case(f"{where}, no wire R", lumped, r_line, LUMPED_LOAD_SHARE * c_line))
    for driver, load in MIXED_RATIOS:
        cases.append(Case(f"{where}, R_D/Rl {driver:g} and C_L/Cl {load:g}", ladder, driver * r_line,
                          load * c_line))
    return cases


def _run_group(job) -> list:
    cases, folder, spinit = job
    points = [ladder_point(case.label, case.ladder, case.r_driver, case.c_load) for case in cases]
    return [step.delay_s for step in run_line(rendered_ladder(cases[0].ladder), points, folder, spinit)]


def run_bare(coefficients: Coefficients, spinit, corner: str = "tt", lengths=None, runs=DEFAULT_RUNS, workers: int = 1,
             extraction=DEFAULT_EXTRACTION, capacitance=DEFAULT_CAPACITANCE, progress=print, budget=None) -> list:
    """Every bare case simulated as its ladder and predicted by the form, one ngspice process a ladder."""
    from ..spice.pool import Pool

    lengths = lengths or BARE_LENGTHS
    groups = []
    for name, counts in lengths.items():
        line = read_line(name, corner, extraction, capacitance)
        for units in counts:
            cases = bare_cases(line, units)

            # split the no-wire-R case off, because its ladder differs
            groups.append([cases[1]])
            groups.append([cases[0]] + cases[2:])
    jobs = [(group, Path(runs) / f"bare_{index}", str(spinit)) for index, group in enumerate(groups)]
    with Pool(max(1, min(workers, len(jobs))), progress=progress, budget=budget) as pool:
        delays = pool.map(_run_group, jobs, what="bare line ladders")
    comparisons = []
    for group, found in zip(groups, delays):
        for case, delay in zip(group, found):
            comparisons.append(Comparison(case.label, delay, case.ladder.sakurai(case.r_driver, case.c_load,
                                                                                 coefficients)))
    return comparisons


def describe(comparisons: list) -> list:
    """One line a comparison and a verdict line; a miss reads 'over the bound'."""
    lines = []
    for comparison in comparisons:
        mark = "pass" if comparison.passed else "MISS"
        lines.append(f"  {mark} {comparison.case}: simulated {comparison.simulated_s * 1e12:.4g} ps, form "
                     f"{comparison.predicted_s * 1e12:.4g} ps, error {comparison.relative * 100:+.2f}% "
                     f"({comparison.share_of_bound:.2f} of the bound)")
    largest, relative = worst(comparisons), worst_relative(comparisons)
    lines.append(f"worst against the bound: {largest.case}, {largest.relative * 100:+.2f}%, "
                 f"{largest.error_s * 1e12:+.3g} ps")
    lines.append(f"worst relative error: {relative.case}, {relative.relative * 100:+.2f}%")
    misses = [comparison for comparison in comparisons if not comparison.passed]
    if misses:
        lines.append(f"wire playback: {len(misses)} of {len(comparisons)} comparisons {MISS_WORDS} of 5% or 2 ps")
    else:
        lines.append(f"wire playback: all {len(comparisons)} comparisons within 5% or 2 ps")
    return lines


def write_report(path, sections: list, command: str, commit: dict, coefficients: Coefficients):
    from ..wire.tile import commit_words

    text = ["# Wire playback", "",
            f"`{command}` wrote this report {commit_words(commit)}, with the coefficients of "
            f"{coefficients.source} (a {coefficients.a:.5f}, b {coefficients.b:.5f}).", ""]
    for title, about, comparisons, details in sections:
        text += [f"## {title}", "", about, "",
                 "| case | simulated (ps) | form (ps) | error | share of the bound |", "|---|---|---|---|---|"]
        for comparison in comparisons:
            text.append(f"| {comparison.case} | {comparison.simulated_s * 1e12:.4g} | {comparison.predicted_s * 1e12:.4g} "
                        f"| {comparison.relative * 100:+.2f}% | {comparison.share_of_bound:.2f} |")
        text.append("")
        if details:
            text += details + [""]
    write_whole(path, "\n".join(text))


def driver_table(run) -> list:
    """The driver fit of each line of a netlist run, as Markdown lines."""
    from .wire_netlist import FIT_UNITS

    lines = [f"The read is of row {run.row}, and the bitline is column {run.column}'s.", "",
             "| line | fit lengths (units) | delay through the bare lines (ps) | t0 (ps) | R_D (ohm) | "
             "form of the netlist's line (ps) |", "|---|---|---|---|---|---|"]
    for line, record in run.lines.items():
        fit = record.fit
        lengths = " and ".join(str(units) for units in FIT_UNITS[line])
        lines.append(f"| {line} | {lengths} | {fit.t1_s * 1e12:.4g} and {fit.t2_s * 1e12:.4g} | "
                     f"{fit.t0_s * 1e12:.4g} | {fit.r_driver_ohm:.5g} | {record.ladder_s * 1e12:.4g} |")
    return lines


def elapsed(start: float) -> str:
    return f"{time.monotonic() - start:.0f} s"


# command line

def _size(text: str) -> tuple[int, int]:
    rows, _, width = text.lower().partition("x")
    try:
        return int(rows), int(width)
    except ValueError:
        raise PlaybackError(f"a netlist size is written ROWSxWIDTH, such as 16x4, not {text!r}") from None


BARE_ABOUT = ("Each bare line is the extracted line as the netlist renders it, one R a unit with the unit's "
              "loaded C at its far end and no end values, stepped from an ideal source through R_D into C_L. "
              "The form is the Sakurai form of that ladder, a times the units' R C l^2 and b times the rest of "
              "its Elmore delay, which on a uniform line is R_D C l + R_D C_L + R C_L l plus half a unit's R "
              "times the line's C.")
NETLIST_ABOUT = ("Each delay is measured inside the rendered compact transistor netlist, at a 1 ps step, on a "
                 "read of the all-zero word at the far row: the wordline from its inverter's input to the far "
                 "column, and the bitline of column 0 from the wordline at the read cell to the sense stage, each "
                 "between VDD/2 crossings. The form is t0 plus the Sakurai form of the line as drawn, with R_D "
                 "and t0 of its driver fitted on a second deck. That deck plays the netlist's own input waves into "
                 "the same devices, which drive the bare extracted line, with linear loaded C, at two lengths that "
                 "the netlist does not have.")


def _command(args) -> int:
    from ..kit import open_kit
    from ..spice.pool import worker_count
    from ..wire.delay import read_coefficients
    from ..wire.tile import commit_state

    from ..spice.pool import Budget

    start = time.monotonic()
    commit = commit_state()
    budget = Budget("wire playback", args.cap)
    kit = open_kit()
    coefficients = read_coefficients(Path(args.coefficients))
    workers = args.workers or worker_count(256 * 2 ** 20)
    sizes = [_size(text) for text in args.netlist or []]
    print(f"wire playback: bare BL and WL at {args.corner}, coefficients of {coefficients.source}")
    bare = run_bare(coefficients, kit.spinit, args.corner, runs=Path(args.runs), workers=workers,
                    extraction=Path(args.extraction), capacitance=Path(args.capacitance), budget=budget)
    sections = [("Bare lines", BARE_ABOUT, bare, [])]
    comparisons = list(bare)
    for rows, width in sizes:
        from ..corners import corner as named_corner
        from .wire_netlist import netlist_comparisons

        budget.take(NETLIST_TRANSIENTS, f"the netlist of R {rows}, W {width}")
        print(f"wire playback: WL and BL inside the netlist of R {rows}, W {width} at {args.corner}")
        found, run = netlist_comparisons(rows, width, named_corner(args.corner), kit, coefficients,
                                         Path(args.runs) / "netlist")
        sections.append((f"Inside the netlist at R {rows}, W {width}", NETLIST_ABOUT, found, driver_table(run)))
        comparisons += found
    lines = describe(comparisons)
    print("\n".join(lines))
    if args.report:
        write_report(Path(args.report), sections, args.command_line, commit, coefficients)
        print(f"wire playback: wrote {args.report}")
    print(f"wire playback: {len(comparisons)} comparisons, {budget.used} transients of a cap of {budget.cap}, in "
          f"{elapsed(start)}")
    return 0 if all(comparison.passed for comparison in comparisons) else 1


def add_command(commands):
    """Add `taprow wire playback`."""
    playback = commands.add_parser(
        "playback", help="check the Sakurai form against ngspice of the bare lines and the lines in the netlist",
        description="Compares the Sakurai form, with the coefficients of taprow wire coefficients, against "
                    "ngspice of the bare extracted BL and WL at lengths that no fitted size has, at the limit "
                    "cases and at mixed points, and, for each --netlist size, against the wordline and bitline "
                    "delays inside the rendered compact netlist. Every comparison must be within 5% or 2 ps, "
                    "whichever is larger; the command exits with 1 when one is over the bound.")
    playback.add_argument("--corner", default="tt", help="corner of the loaded C (default tt)")
    playback.add_argument("--netlist", nargs="*", metavar="RxW", help="netlist sizes to compare, such as 16x4 64x8")
    playback.add_argument("--coefficients", default="build/wire/coefficients.json",
                          help="result of taprow wire coefficients")
    playback.add_argument("--extraction", default=str(DEFAULT_EXTRACTION), help="result of taprow wire extract")
    playback.add_argument("--capacitance", default=str(DEFAULT_CAPACITANCE), help="result of taprow wire loaded")
    playback.add_argument("--workers", type=int, help="ngspice workers (default: by cores and memory)")
    playback.add_argument("--runs", default=str(DEFAULT_RUNS), help="folder of the run folders")
    playback.add_argument("--cap", type=int, default=PLAYBACK_CAP,
                          help=f"transients that the command may run before it fails (default {PLAYBACK_CAP})")
    playback.add_argument("--report", help="Markdown report to write, such as reports/wire_playback.md")
    playback.set_defaults(handler=_command)
