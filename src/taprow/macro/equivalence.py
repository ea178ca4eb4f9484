"""Equivalence of the two netlist forms."""

import dataclasses
import math
import threading
from dataclasses import dataclass
from pathlib import Path

from ..corners import Corner
from ..kit import Kit
from ..wire.tile import commit_words
from .bench import (BENCH_STEP_S, BenchError, Outcome, Plan, crossings, read_plan, run_name, run_plan,
                    write_form)

# largest relative difference of any access time or output slew between the forms
LIMIT = 0.001

# shares of VDD between which an output slew is taken, those of the kit's header
SLEW_LOW = 0.2
SLEW_HIGH = 0.8

DEFAULT_RUNS = Path("build/runs/macro_equivalence")


class EquivalenceError(RuntimeError):
    """Figures of the two forms that cannot be compared."""


@dataclass(frozen=True)
class Difference:
    """One figure in both forms and their relative difference."""

    key: tuple
    subckt: float
    compact: float

    @property
    def relative(self) -> float:
        return abs(self.compact - self.subckt) / abs(self.subckt)


@dataclass
class Comparison:
    """Every figure of one corner in both forms, and the worst of them."""

    corner: str
    differences: list
    limit: float = LIMIT

    @property
    def worst(self) -> Difference:
        return max(self.differences, key=lambda difference: difference.relative)

    @property
    def passed(self) -> bool:
        return self.worst.relative <= self.limit


def output_slews(plan: Plan, outcome: Outcome) -> dict:
    """The 20-80% time of each edge bit that moved in each read, by (cycle, bit, edge)."""
    vdd = plan.corner.vdd
    times = outcome.waves["time"]
    slews = {}
    for read in outcome.reads:
        if read.cycle < 0:
            continue
        start = plan.timing.edge(read.cycle)
        stop = plan.timing.edge(read.cycle + 1) if read.cycle + 1 < plan.cycles else plan.stop_s
        for bit, (edge, _) in read.access.items():
            wave = outcome.waves[f"v(q{bit})"]
            direction = 1 if edge == "rise" else -1
            found = []
            for level in (SLEW_LOW * vdd, SLEW_HIGH * vdd):
                inside = [at for at, sense in crossings(times, wave, level)
                          if start <= at <= stop and sense == direction]
                if len(inside) != 1:
                    raise EquivalenceError(f"Q[{bit}] crosses {level:.3f} V {len(inside)} times in the {edge} of "
                                           f"cycle {read.cycle}, not once")
                found.append(inside[0])
            slews[(read.cycle, bit, edge)] = abs(found[1] - found[0])
    return slews


def figures(plan: Plan, outcome: Outcome) -> dict:
    """Access time and output slew of every edge bit of every read, by (cycle, bit, figure)."""
    values = {}
    for read in outcome.reads:
        if read.cycle < 0:
            continue
        for bit, (edge, delay) in read.access.items():
            values[(read.cycle, bit, f"{edge} access")] = delay
    for (cycle, bit, edge), slew in output_slews(plan, outcome).items():
        values[(cycle, bit, f"{edge} slew")] = slew
    return values


def compare(corner: str, subckt: dict, compact: dict, limit: float = LIMIT) -> Comparison:
    """Each figure of the compact form against the subcircuit form; both must hold the same figures."""
    if not subckt:
        raise EquivalenceError(f"{corner}: the subcircuit form gave no figures")
    if set(subckt) != set(compact):
        raise EquivalenceError(f"{corner}: the forms gave different figures: only the subcircuit form has "
                               f"{sorted(set(subckt) - set(compact))}, only the compact form "
                               f"{sorted(set(compact) - set(subckt))}")
    differences = []
    for key in sorted(subckt):
        for form, value in (("subcircuit", subckt[key]), ("compact", compact[key])):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise EquivalenceError(f"{corner}: {key} of the {form} form is {value!r}, not a positive time")
        differences.append(Difference(key, float(subckt[key]), float(compact[key])))
    return Comparison(corner, differences, limit)


def run_forms(kit: Kit, rows: int, width: int, corner: Corner, runs=DEFAULT_RUNS, progress=print) -> Comparison:
    """Run the all-zero point of the read bench in both forms at once, one ngspice process each, and compare
    them."""
    runs = Path(runs)
    outcomes, errors = {}, {}

    # the first point of the read bench: X, its complement and X again
    def run(form: str):
        try:
            netlist, pattern = write_form(kit, rows, width, corner, runs / "netlist", form)
            plan = read_plan(netlist.size, corner, pattern, BENCH_STEP_S)
            plan = dataclasses.replace(plan, points=plan.points[:1])
            folder = runs / run_name("read", netlist.size, corner, form)
            outcomes[form] = (plan, run_plan(kit, plan, netlist, pattern, folder, progress)[0])
        except Exception as error:
            errors[form] = error

    threads = [threading.Thread(target=run, args=(form,)) for form in ("subckt", "compact")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    for form, error in errors.items():
        raise EquivalenceError(f"{corner.name}: the {form} form did not run: {error}") from error
    for form, (_, outcome) in outcomes.items():
        if outcome.failures:
            raise BenchError(f"{corner.name}: the {form} form read wrongly: {'; '.join(outcome.failures)}")
    return compare(corner.name, figures(*outcomes["subckt"]), figures(*outcomes["compact"]))


def describe(comparison: Comparison) -> list:
    """One line a figure, and the worst."""
    lines = []
    for difference in comparison.differences:
        cycle, bit, name = difference.key
        lines.append(f"  cycle {cycle} Q[{bit}] {name}: subcircuit {difference.subckt * 1e12:.3f} ps, compact "
                     f"{difference.compact * 1e12:.3f} ps, {difference.relative * 100:.2e}%")
    worst = comparison.worst
    lines.append(f"{comparison.corner}: worst {worst.relative * 100:.2e}% at cycle {worst.key[0]} Q[{worst.key[1]}] "
                 f"{worst.key[2]}, limit {comparison.limit * 100:g}%: {'PASS' if comparison.passed else 'FAIL'}")
    return lines


def report(comparisons: list, rows: int, width: int, command: str, commit: dict) -> str:
    """A short report of the equivalence at each corner."""
    lines = [
        "# Equivalence of the compact netlist",
        "",
        f"Generated by taprow.macro.equivalence with `{command}` {commit_words(commit)}; do not edit.",
        "",
        f"At R {rows}, W {width}, the all-zero point of the read bench (X, its complement and X again, with Q "
        "starting at the complement of X) ran in the subcircuit form and in the compact form, one ngspice "
        "process each. Every access time and 20-80% output slew of Q[0] and Q[W-1] is compared.",
        "",
        "| corner | figures | worst difference | where | limit | result |",
        "|---|---|---|---|---|---|",
    ]
    for comparison in comparisons:
        worst = comparison.worst
        lines.append(f"| {comparison.corner} | {len(comparison.differences)} | {worst.relative * 100:.2e}% | "
                     f"cycle {worst.key[0]}, Q[{worst.key[1]}] {worst.key[2]} | {comparison.limit * 100:g}% | "
                     f"{'pass' if comparison.passed else 'fail'} |")
    return "\n".join(lines) + "\n"


def _command(args) -> int:
    from ..corners import corner as named_corner
    from ..kit import open_kit
    from ..wire.tile import commit_state

    commit = commit_state()
    kit = open_kit()
    comparisons = []
    for name in args.corners.split(","):
        corner = named_corner(name.strip())
        print(f"equivalence: R {args.rows}, W {args.width} at {corner.name}, both forms at once", flush=True)
        comparison = run_forms(kit, args.rows, args.width, corner, Path(args.runs) / corner.name)
        for line in describe(comparison):
            print(line, flush=True)
        comparisons.append(comparison)
    if args.report:
        Path(args.report).write_text(report(comparisons, args.rows, args.width, args.command_line, commit))
        print(f"wrote {args.report}")
    passed = all(comparison.passed for comparison in comparisons)
    print(f"equivalence: {'PASS' if passed else 'FAIL'}")
    return 0 if passed else 1


def add_command(commands):
    """Add `taprow macro equivalence`."""
    command = commands.add_parser("equivalence", help="compare the compact netlist with the subcircuit form")
    command.add_argument("--rows", type=int, default=16, help="rows R, 16 to 256")
    command.add_argument("--width", type=int, default=4, help="columns W, 4 to 16")
    command.add_argument("--corners", default="tt", help="corners as a comma list, such as tt,ss,ff")
    command.add_argument("--runs", default=str(DEFAULT_RUNS), help="folder of the run folders")
    command.add_argument("--report", help="write a short report to this file")
    command.set_defaults(handler=_command)
