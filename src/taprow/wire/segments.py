"""Pi sections of a line model."""

import math
import time
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

from ..spice.pool import Pool
from .line import distributed_point, pi_ladder, run_line

# The base line of every point. The relative errors of the 50% delay and the 20-80% slew depend only on
# the two ratios, because a change of R l or C l scales every time of a point alike.
LINE_OHM = 1000.0
LINE_FARAD = 100e-15

# R_D / (R l) and C_L / (C l) of the grid
DRIVER_RATIOS = (0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0)
LOAD_RATIOS = (0.01, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0)

# ladders under study and the fine line they are compared against
SECTIONS = tuple(range(1, 11))
REFERENCE_SECTIONS = 1000

# error limits of the least section counts, and the split between few and many sections in the summary
LIMITS = (0.01, 0.001)
FEW_SECTIONS = 2
MANY_SECTIONS = 5

RESULT_FIELDS = {"line_ohm", "line_farad", "reference_sections", "sections", "driver_ratios", "load_ratios",
                 "workers", "seconds", "pairs"}
PAIR_FIELDS = {"driver_ratio", "load_ratio", "delay_s", "slew_s", "delay_errors", "slew_errors"}

# least N of the plot's colour scale for no N up to the last
NONE_SHADE = SECTIONS[-1] + 1


class SegmentError(RuntimeError):
    """A segment study input or result that cannot be used."""


@dataclass(frozen=True)
class PairResult:
    """The fine line's delay and slew at one ratio pair, and each ladder's relative errors against them by N."""

    driver_ratio: float
    load_ratio: float
    delay_s: float
    slew_s: float
    delay_errors: dict
    slew_errors: dict


@dataclass(frozen=True)
class Study:
    """Every ratio pair of the grid, keyed (R_D / (R l), C_L / (C l)), with the workers and wall seconds."""

    pairs: dict
    workers: int
    seconds: float


def _is_number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def point_label(driver_ratio: float, load_ratio: float) -> str:
    return f"driver {driver_ratio:g} load {load_ratio:g}"


def study_point(driver_ratio: float, load_ratio: float):
    """The step point of one ratio pair on the base line; a ratio of 0 leaves out the driver or the load."""
    for name, value in (("driver ratio", driver_ratio), ("load ratio", load_ratio)):
        if not _is_number(value) or value < 0:
            raise SegmentError(f"the {name} must be a finite number of at least 0, not {value!r}")
    return distributed_point(point_label(driver_ratio, load_ratio), driver_ratio * LINE_OHM,
                             load_ratio * LINE_FARAD, LINE_OHM, LINE_FARAD)


def grid() -> list:
    """Every (driver ratio, load ratio) pair, driver ratio first."""
    return [(driver, load) for driver in DRIVER_RATIOS for load in LOAD_RATIOS]


def run_ladder(job: tuple) -> list:
    """Step responses of one ladder of N pi sections at every point, in one ngspice process in its folder."""
    sections, points, folder, spinit = job
    return run_line(pi_ladder(sections), points, folder, spinit)


def run_study(folder, spinit, workers: int, progress=print, budget=None) -> Study:
    """Run the ladders of 1 to 10 sections and the fine line over the whole grid, one ngspice process and
    one run folder a ladder, and compare each ladder's delay and slew with the fine line's."""
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise SegmentError(f"the study needs a whole number of at least one worker, not {workers!r}")
    start = time.monotonic()
    pairs = grid()
    points = [study_point(driver, load) for driver, load in pairs]

    # start the fine line first, because it takes longest
    ladders = (REFERENCE_SECTIONS, *reversed(SECTIONS))
    jobs = [(sections, points, Path(folder) / f"sections_{sections}", Path(spinit)) for sections in ladders]
    progress(f"segment study: {len(ladders)} ladders of {len(points)} points each, {workers} workers")
    with Pool(workers, progress, budget) as pool:
        steps = dict(zip(ladders, pool.map(run_ladder, jobs, "ladders")))

    # compare each ladder with the fine line
    results = {}
    for index, (driver, load) in enumerate(pairs):
        reference = steps[REFERENCE_SECTIONS][index]
        delay_errors = {n: steps[n][index].delay_s / reference.delay_s - 1 for n in SECTIONS}
        slew_errors = {n: steps[n][index].slew_s / reference.slew_s - 1 for n in SECTIONS}
        results[(driver, load)] = PairResult(driver, load, reference.delay_s, reference.slew_s, delay_errors,
                                             slew_errors)
    seconds = round(time.monotonic() - start, 1)
    progress(f"segment study: {len(pairs)} ratio pairs in {seconds} s")
    return Study(results, workers, seconds)


def least_sections(errors: Mapping, limit: float):
    """The least N whose relative error and that of every larger N up to 10 lie below the limit, or None.

    Below means a magnitude strictly less than the limit, so an error of exactly the limit does not meet it.
    A ladder that dips below the limit and rises past it again at a larger N does not count, so that adding
    sections to a model never breaks the limit.
    """
    if not _is_number(limit) or limit <= 0:
        raise SegmentError(f"the error limit must be a positive finite number, not {limit!r}")
    if not isinstance(errors, Mapping) or set(errors) != set(SECTIONS):
        found = sorted(errors, key=str) if isinstance(errors, Mapping) else errors
        raise SegmentError(f"the errors must be given for N = {SECTIONS[0]} to {SECTIONS[-1]} alone, not {found!r}")
    for sections in SECTIONS:
        if not _is_number(errors[sections]):
            raise SegmentError(f"the error of N = {sections} must be a finite number, not {errors[sections]!r}")

    # walk down from the largest N while every error stays below the limit
    least = None
    for sections in reversed(SECTIONS):
        if abs(errors[sections]) >= limit:
            break
        least = sections
    return least


def least_table(study: Study) -> dict:
    """Least N for delay and slew at each limit, keyed by ratio pair and then by ("delay" or "slew", limit)."""
    return {key: {(measure, limit): least_sections(getattr(pair, f"{measure}_errors"), limit)
                  for measure in ("delay", "slew") for limit in LIMITS}
            for key, pair in study.pairs.items()}


def _both(least: dict, limit: float):
    delay, slew = least[("delay", limit)], least[("slew", limit)]
    return None if delay is None or slew is None else max(delay, slew)


def _pair_list(keys: list) -> str:
    return _joined([f"({driver:g}, {load:g})" for driver, load in keys], "and")


def _joined(words: list, last: str) -> str:
    if len(words) < 3:
        return f" {last} ".join(words)
    return ", ".join(words[:-1]) + f" {last} " + words[-1]


def _loads(loads: list) -> str:
    places = [LOAD_RATIOS.index(load) for load in loads]
    if len(loads) == len(LOAD_RATIOS):
        return "at any C_L / (C l)"
    if len(loads) > 2 and places == list(range(places[0], places[-1] + 1)):
        return f"and C_L / (C l) runs from {loads[0]:g} to {loads[-1]:g}"
    return "and C_L / (C l) is " + _joined([f"{load:g}" for load in loads], "or")


def _region(keys: list) -> str:
    """Where a set of ratio pairs lies, as clauses of the driver ratios that share the same load ratios."""
    groups = {}
    for driver in DRIVER_RATIOS:
        loads = tuple(load for load in LOAD_RATIOS if (driver, load) in keys)
        if loads:
            groups.setdefault(loads, []).append(driver)
    clauses = [f"where R_D / (R l) is {_joined([f'{driver:g}' for driver in drivers], 'or')} {_loads(list(loads))}"
               for loads, drivers in groups.items()]

    # close with a comma before the last clause, because each clause holds an and of its own
    if len(clauses) == 1:
        return clauses[0]
    return ", ".join(clauses[:-1]) + ", and " + clauses[-1]


def _percent(limit: float) -> str:
    return f"{limit * 100:g}%"


def summary(study: Study) -> list:
    """Sentences on where 3 to 5 sections stop mattering, computed from the study."""
    table = least_table(study)
    total = len(table)
    sentences = []
    for limit in LIMITS:
        percent = _percent(limit)
        both = {key: _both(least, limit) for key, least in table.items()}
        few = [key for key, n in both.items() if n is not None and n <= FEW_SECTIONS]
        middle = [key for key, n in both.items() if n is not None and FEW_SECTIONS < n <= MANY_SECTIONS]
        many = [key for key, n in both.items() if n is None or n > MANY_SECTIONS]
        rest = (f"more than {MANY_SECTIONS} are needed at {len(many)}" if many
                else f"no pair needs more than {MANY_SECTIONS}")
        sentences.append(f"At {percent} on both delay and slew, {FEW_SECTIONS} sections or fewer are enough at "
                         f"{len(few)} of the {total} ratio pairs, {FEW_SECTIONS + 1} to {MANY_SECTIONS} sections at "
                         f"{len(middle)}, and {rest}.")
        if middle:
            sentences.append(f"From {FEW_SECTIONS + 1} to {MANY_SECTIONS} sections are needed {_region(middle)}.")
        if many:
            sentences.append(f"More than {MANY_SECTIONS} are needed {_region(many)}.")

        # split the pairs beyond the last ladder by delay and slew
        beyond = [key for key, n in both.items() if n is None]
        if beyond:
            delay = sum(1 for key in beyond if table[key][("delay", limit)] is None)
            slew = sum(1 for key in beyond if table[key][("slew", limit)] is None)
            sentences.append(f"No ladder up to {SECTIONS[-1]} sections holds {percent} at {len(beyond)} of these "
                             f"pairs, the delay failing at {delay} and the slew at {slew}.")

        # name the smallest ratio beyond which few sections are always enough
        for ratio in sorted(set(DRIVER_RATIOS) | set(LOAD_RATIOS)):
            covered = [n for (driver, load), n in both.items() if driver >= ratio or load >= ratio]
            if covered and all(n is not None and n <= FEW_SECTIONS for n in covered):
                sentences.append(f"Wherever R_D / (R l) or C_L / (C l) is {ratio:g} or more, {FEW_SECTIONS} "
                                 f"sections or fewer meet {percent} on both delay and slew.")
                break
    return sentences


def _least_text(value) -> str:
    return f">{SECTIONS[-1]}" if value is None else str(value)


def markdown(study: Study, run_line_text: str) -> str:
    """A report section: the least N of every ratio pair and the summary."""
    table = least_table(study)
    first, second = (_percent(limit) for limit in LIMITS)
    lines = [
        "## Pi sections of a line model",
        "",
        run_line_text,
        "",
        f"A line of total R l and C l is modelled by N equal pi sections, each with half its C at either end. "
        f"Each ladder of N = {SECTIONS[0]} to {SECTIONS[-1]} sections is compared with a line of "
        f"{REFERENCE_SECTIONS} sections after a 1 V step through the driver resistance R_D, with the load C_L at "
        f"the far end. The base line has R l = {LINE_OHM:g} ohm and C l = {LINE_FARAD * 1e15:g} fF. The relative "
        f"errors of the 50% delay and of the 20-80% slew depend only on R_D / (R l) and C_L / (C l).",
        "",
        f"The least N of a pair is the least N whose error and that of every larger N up to {SECTIONS[-1]} are "
        f"below the limit in magnitude. Each cell gives the least N for the delay at {first} and at {second}, "
        f"then for the slew at {first} and at {second}. A cell of >{SECTIONS[-1]} means that no ladder up to "
        f"{SECTIONS[-1]} sections holds the limit.",
        "",
        "| R_D / (R l) \\ C_L / (C l) | " + " | ".join(f"{load:g}" for load in LOAD_RATIOS) + " |",
        "|---|" + "---|" * len(LOAD_RATIOS),
    ]
    for driver in DRIVER_RATIOS:
        cells = []
        for load in LOAD_RATIOS:
            least = table[(driver, load)]
            delay = "/".join(_least_text(least[("delay", limit)]) for limit in LIMITS)
            slew = "/".join(_least_text(least[("slew", limit)]) for limit in LIMITS)
            cells.append(f"{delay}, {slew}")
        lines.append(f"| {driver:g} | " + " | ".join(cells) + " |")
    lines += ["", " ".join(summary(study)), ""]
    return "\n".join(lines)


def plot(study: Study, path) -> Path:
    """A map of the least N for the delay at 0.1% over the ratio grid, as a PNG."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    from matplotlib.colors import BoundaryNorm, ListedColormap

    limit = LIMITS[1]
    table = least_table(study)
    shades = [[NONE_SHADE if table[(driver, load)][("delay", limit)] is None
               else table[(driver, load)][("delay", limit)] for load in LOAD_RATIOS] for driver in DRIVER_RATIOS]

    # place the cell edges halfway between ratios on the log scale
    def edges(ratios):
        logs = [math.log10(ratio) for ratio in ratios]
        middles = [(a + b) / 2 for a, b in zip(logs, logs[1:])]
        return [10 ** value for value in [2 * logs[0] - middles[0], *middles, 2 * logs[-1] - middles[-1]]]

    colours = pyplot.get_cmap("viridis", NONE_SHADE)
    figure, axes = pyplot.subplots(figsize=(5.6, 4.4), dpi=100)
    mesh = axes.pcolormesh(edges(LOAD_RATIOS), edges(DRIVER_RATIOS), shades,
                           cmap=ListedColormap(colours(range(NONE_SHADE))),
                           norm=BoundaryNorm([value + 0.5 for value in range(NONE_SHADE + 1)], NONE_SHADE))
    for row, driver in enumerate(DRIVER_RATIOS):
        for column, load in enumerate(LOAD_RATIOS):
            value = shades[row][column]
            axes.text(load, driver, _least_text(None if value == NONE_SHADE else value), ha="center", va="center",
                      fontsize=7, color="white" if value < NONE_SHADE / 2 else "black")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("C_L / (C l)")
    axes.set_ylabel("R_D / (R l)")
    axes.set_title(f"Least pi sections for the 50% delay within {_percent(limit)}", fontsize=10)
    bar = figure.colorbar(mesh, ax=axes, ticks=range(1, NONE_SHADE + 1))
    bar.ax.set_yticklabels([str(n) for n in SECTIONS] + [f">{SECTIONS[-1]}"])
    bar.set_label("least N")
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    pyplot.close(figure)
    return path


def to_json(study: Study) -> dict:
    """The study as plain JSON, errors keyed by N as text."""
    return {
        "line_ohm": LINE_OHM,
        "line_farad": LINE_FARAD,
        "reference_sections": REFERENCE_SECTIONS,
        "sections": list(SECTIONS),
        "driver_ratios": list(DRIVER_RATIOS),
        "load_ratios": list(LOAD_RATIOS),
        "workers": study.workers,
        "seconds": study.seconds,
        "pairs": [{"driver_ratio": pair.driver_ratio, "load_ratio": pair.load_ratio, "delay_s": pair.delay_s,
                   "slew_s": pair.slew_s,
                   "delay_errors": {str(n): pair.delay_errors[n] for n in SECTIONS},
                   "slew_errors": {str(n): pair.slew_errors[n] for n in SECTIONS}}
                  for pair in (study.pairs[key] for key in grid())],
    }


def _fields(record, wanted: set, where: str):
    if not isinstance(record, dict):
        raise SegmentError(f"{where} is not a JSON object")
    missing = sorted(wanted - set(record))
    if missing:
        raise SegmentError(f"{where} lacks {', '.join(missing)}")
    unknown = sorted(set(record) - wanted)
    if unknown:
        raise SegmentError(f"{where} has the unknown field {', '.join(unknown)}")


def _number(value, where: str, positive: bool = False) -> float:
    if not _is_number(value) or (positive and value <= 0):
        kind = "positive finite number" if positive else "finite number"
        raise SegmentError(f"{where} must be a {kind}, not {value!r}")
    return float(value)


def _errors(record, where: str) -> dict:
    if not isinstance(record, dict):
        raise SegmentError(f"{where} is not a JSON object")
    unknown = sorted(set(record) - {str(n) for n in SECTIONS})
    if unknown:
        raise SegmentError(f"{where} has the unknown N {', '.join(unknown)}")
    errors = {}
    for n in SECTIONS:
        if str(n) not in record:
            raise SegmentError(f"{where} lacks N = {n}")
        errors[n] = _number(record[str(n)], f"{where} of N = {n}")
    return errors


def from_json(data, source) -> Study:
    """A study read back from to_json; a missing or unknown field, pair or N, or a bad number fails naming
    the source."""
    _fields(data, RESULT_FIELDS, str(source))

    # check the grid against the study's own
    for name, wanted in (("sections", list(SECTIONS)), ("driver_ratios", list(DRIVER_RATIOS)),
                         ("load_ratios", list(LOAD_RATIOS))):
        if data[name] != wanted:
            raise SegmentError(f"{source}: {name} is {data[name]!r}, not the study's {wanted!r}")
    if data["reference_sections"] != REFERENCE_SECTIONS:
        raise SegmentError(f"{source}: reference_sections is {data['reference_sections']!r}, not the study's "
                           f"{REFERENCE_SECTIONS}")
    for name in ("line_ohm", "line_farad", "seconds"):
        _number(data[name], f"{source}: {name}", positive=True)
    workers = data["workers"]
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise SegmentError(f"{source}: workers must be a whole number of at least 1, not {workers!r}")

    # read each pair once
    if not isinstance(data["pairs"], list):
        raise SegmentError(f"{source}: pairs is not a list")
    pairs = {}
    for index, record in enumerate(data["pairs"]):
        _fields(record, PAIR_FIELDS, f"{source}: pair {index}")
        driver = _number(record["driver_ratio"], f"{source}: pair {index} driver_ratio")
        load = _number(record["load_ratio"], f"{source}: pair {index} load_ratio")
        where = f"{source}: pair ({driver:g}, {load:g})"
        if driver not in DRIVER_RATIOS or load not in LOAD_RATIOS:
            raise SegmentError(f"{where} is not on the study's grid")
        if (driver, load) in pairs:
            raise SegmentError(f"{where} stands twice")
        pairs[(driver, load)] = PairResult(driver, load, _number(record["delay_s"], f"{where} delay_s", True),
                                           _number(record["slew_s"], f"{where} slew_s", True),
                                           _errors(record["delay_errors"], f"{where} delay_errors"),
                                           _errors(record["slew_errors"], f"{where} slew_errors"))
    missing = [key for key in grid() if key not in pairs]
    if missing:
        raise SegmentError(f"{source}: the ratio pair {_pair_list(missing)} is missing")
    return Study({key: pairs[key] for key in grid()}, workers, float(data["seconds"]))
