"""Sakurai coefficients and their regression."""

import json
import math
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy

from .delay import Coefficients, sakurai
from .line import BARE_R_SHARE, distributed_point, pi_ladder, run_line
from .report import positive, read_json, write_whole
from .tile import commit_state

DEFAULT_COEFFICIENTS = Path("build/wire/coefficients.json")
DEFAULT_STUDY = Path("build/wire/study.json")
DEFAULT_EXTRACTION = Path("build/wire/extraction.json")
DEFAULT_CAPACITANCE = Path("build/wire/capacitance.json")
DEFAULT_RUNS = Path("build/runs/wire_study")

# segment counts of the fine line; the coefficients of the last are the ones taprow uses
COEFFICIENT_SEGMENTS = (250, 500, 1000)
FINE_SEGMENTS = COEFFICIENT_SEGMENTS[-1]

# The limit cases run on a line of 1 kohm and 1 pF. The b case carries a far-end load of half the line's C,
# so that both of its C terms are in the 50% time.
BASE_R_OHM = 1000.0
BASE_C_F = 1e-12
LIMIT_LOAD_SHARE = 0.5

# The published coefficients are printed beside the recomputed ones and are never used in a delay.
PUBLISHED = {"a": 0.377, "b": 0.693}

# sampled runs of the fine line
FIT_RUNS = 200
HELD_OUT_RUNS = 100
FIT_SEED = 1
HELD_OUT_SEED = 2
BOOTSTRAP_DRAWS = 20
BOOTSTRAP_SEED = 3

# worst relative error of the form with the recomputed coefficients over the held-out runs
GATE = 0.05

# transients that one study command may run: the fit and held-out runs and the segment study's 11 ladders
# of 81 points
STUDY_CAP = 1200

# Lines of the macro and the unit counts over which each runs: the wordline across the columns, every
# other line along the rows.
MACRO_LINES = {
    "WL": (4, 16),
    "BL": (16, 256),
    "BLB": (16, 256),
    "EN": (16, 256),
    "ENR": (16, 256),
    "predecode tapped": (16, 256),
    "predecode passing": (16, 256),
}


class StudyError(RuntimeError):
    """A study input that cannot be used, or a study result that misses its gate."""


def closed_form_a() -> float:
    """a from the dominant pole of an open distributed line: 4 / pi^2 ln(8 / pi)."""
    return 4 / math.pi ** 2 * math.log(8 / math.pi)


def _write(path: Path, result: dict):
    write_whole(path, json.dumps(result, indent=1) + "\n")


# coefficients from the limit cases

def limit_points() -> list:
    """The two limit cases: no driver and no load, where only a counts, and no wire R, where only b counts."""
    return [
        distributed_point("distributed line", 0.0, 0.0, BASE_R_OHM, BASE_C_F),
        distributed_point("lumped line", BASE_R_OHM, LIMIT_LOAD_SHARE * BASE_C_F, BASE_R_OHM * BARE_R_SHARE,
                          BASE_C_F),
    ]


def coefficients_from(steps: list) -> tuple[float, float]:
    """a from the distributed case's 50% time over R C, b from the lumped case's over R_D (C l + C_L)."""
    if len(steps) != 2:
        raise StudyError(f"the limit cases give two delays, not {len(steps)}")
    a = steps[0].delay_s / (BASE_R_OHM * BASE_C_F)
    b = steps[1].delay_s / (BASE_R_OHM * (1 + LIMIT_LOAD_SHARE) * BASE_C_F)
    return a, b


def run_coefficients(spinit, runs=DEFAULT_RUNS, command: str = "", progress=print) -> dict:
    """Recompute a and b on the fine line at each segment count, one ngspice process a count."""
    rows = []
    for segments in COEFFICIENT_SEGMENTS:
        start = time.monotonic()
        steps = run_line(pi_ladder(segments), limit_points(), Path(runs) / f"coefficients_{segments}", spinit)
        a, b = coefficients_from(steps)
        rows.append({"segments": segments, "a": a, "b": b, "seconds": time.monotonic() - start})
        progress(f"  {segments} segments: a {a:.5f}, b {b:.5f}")
    chosen = rows[-1]
    return {
        "command": command,
        "commit": commit_state(),
        "method": "50% time of the far end after a 1 V step on a line of equal pi sections: a over R C with no "
                  "driver and no load, b over R_D (C l + C_L) with the line's R a millionth of R_D",
        "line": {"r_ohm": BASE_R_OHM, "c_f": BASE_C_F, "load_share_of_b_case": LIMIT_LOAD_SHARE},
        "runs": rows,
        "chosen": {"segments": chosen["segments"], "a": chosen["a"], "b": chosen["b"]},
    }


def write_coefficients(result: dict, path=DEFAULT_COEFFICIENTS) -> Path:
    path = Path(path)
    _write(path, result)
    return path


# sampled lines

@dataclass(frozen=True)
class Sample:
    """Driver R, load C and the line's total R and C of one sampled run."""

    r_driver: float
    c_load: float
    r_line: float
    c_line: float


@dataclass(frozen=True)
class Ranges:
    """Spans of the line's total R and C over the macro's lines; the driver and load are drawn over the same."""

    r_ohm: tuple
    c_f: tuple


def line_ranges(extraction=DEFAULT_EXTRACTION, capacitance=DEFAULT_CAPACITANCE, corner: str = "tt") -> Ranges:
    """Least and largest total R and loaded C of the macro's lines at their shortest and longest."""
    wire = read_json(Path(extraction), StudyError)
    loaded = read_json(Path(capacitance), StudyError)
    resistances, capacitances = [], []
    for line, (fewest, most) in MACRO_LINES.items():
        r_unit = positive(extraction, wire, ("lines", line, "r_per_unit_ohm"), StudyError)
        c_unit = positive(capacitance, loaded, ("lines", line, "corners", corner, "c_loaded_per_unit_f"), StudyError)
        resistances += [r_unit * fewest, r_unit * most]
        capacitances += [c_unit * fewest, c_unit * most]
    return Ranges((min(resistances), max(resistances)), (min(capacitances), max(capacitances)))


def draw(ranges: Ranges, count: int, seed: int) -> list:
    """count samples, each of the four values log-uniform over its span, from a generator of the seed."""
    generator = numpy.random.default_rng(seed)

    def spread(span):
        low, high = math.log(span[0]), math.log(span[1])
        return numpy.exp(generator.uniform(low, high, count))

    drivers, loads = spread(ranges.r_ohm), spread(ranges.c_f)
    resistances, capacitances = spread(ranges.r_ohm), spread(ranges.c_f)
    return [Sample(float(driver), float(load), float(resistance), float(capacitance))
            for driver, load, resistance, capacitance in zip(drivers, loads, resistances, capacitances)]


def _run_chunk(job) -> list:
    label, samples, folder, spinit = job
    points = [distributed_point(f"{label} {index}", sample.r_driver, sample.c_load, sample.r_line, sample.c_line)
              for index, sample in samples]
    return [step.delay_s for step in run_line(pi_ladder(FINE_SEGMENTS), points, folder, spinit)]


def run_samples(samples: list, label: str, spinit, runs=DEFAULT_RUNS, workers: int = 1, progress=print,
                budget=None) -> list:
    """50% delays of the fine line at every sample, the samples dealt out to one ngspice process a worker."""
    from ..spice.pool import Pool

    numbered = list(enumerate(samples))
    chunks = [numbered[worker::workers] for worker in range(workers)]
    jobs = [(label, chunk, Path(runs) / f"{label}_{worker}", str(spinit))
            for worker, chunk in enumerate(chunks) if chunk]
    with Pool(len(jobs), progress=progress, budget=budget) as pool:
        results = pool.map(_run_chunk, jobs, what=f"{label} runs")
    delays = [0.0] * len(samples)
    for (_, chunk, _, _), found in zip(jobs, results):
        for (index, _), delay in zip(chunk, found):
            delays[index] = delay
    return delays


# regression and the gate

def terms(samples: list) -> numpy.ndarray:
    """The two Sakurai terms of each sample: R C, and R_D C + R_D C_L + R C_L."""
    return numpy.array([[s.r_line * s.c_line, s.r_driver * s.c_line + s.r_driver * s.c_load + s.r_line * s.c_load]
                        for s in samples])


def _checked(samples: list, delays: list) -> numpy.ndarray:
    if len(samples) != len(delays) or not samples:
        raise StudyError(f"{len(samples)} samples and {len(delays)} delays do not pair up")
    values = numpy.asarray(delays, dtype=float)
    if not numpy.all(numpy.isfinite(values)) or numpy.any(values <= 0):
        raise StudyError("every delay of a fit must be a positive finite number")
    return values


def regress(samples: list, delays: list) -> tuple[float, float]:
    """a and b by least squares without intercept, each residual divided by its delay, so that the fit
    minimises relative error; scikit-learn's sample weight is therefore the inverse square of the delay."""
    from sklearn.linear_model import LinearRegression

    values = _checked(samples, delays)
    model = LinearRegression(fit_intercept=False).fit(terms(samples), values, sample_weight=values ** -2.0)
    a, b = (float(value) for value in model.coef_)
    return a, b


def bootstrap(samples: list, delays: list, draws: int = BOOTSTRAP_DRAWS, seed: int = BOOTSTRAP_SEED) -> list:
    """a and b regressed again on draws resamplings of the runs, with replacement, from a fixed seed."""
    _checked(samples, delays)
    generator = numpy.random.default_rng(seed)
    found = []
    for _ in range(draws):
        chosen = generator.integers(0, len(samples), len(samples))
        found.append(regress([samples[i] for i in chosen], [delays[i] for i in chosen]))
    return found


def relative_errors(samples: list, delays: list, coefficients: Coefficients) -> list:
    """The form's prediction of each run over its simulated delay, less one."""
    values = _checked(samples, delays)
    return [float(sakurai(s.r_line, s.c_line, s.r_driver, s.c_load, coefficients) / value - 1)
            for s, value in zip(samples, values)]


def worst_error(errors: list) -> tuple[int, float]:
    """Index and value of the error of largest magnitude; the first of equals."""
    if not errors:
        raise StudyError("no errors to judge")
    index = max(range(len(errors)), key=lambda i: (abs(errors[i]), -i))
    return index, errors[index]


def gate_passes(worst: float, gate: float = GATE) -> bool:
    """The form passes when its worst relative error over the held-out runs is at most the gate."""
    if not math.isfinite(worst):
        raise StudyError(f"the worst error {worst!r} is not a finite number")
    return bool(abs(worst) <= gate)


def _spread(values: list) -> dict:
    array = numpy.asarray(values, dtype=float)
    return {"mean": float(array.mean()), "deviation": float(array.std(ddof=1)), "least": float(array.min()),
            "greatest": float(array.max())}


def _held_out(samples, delays, coefficients: Coefficients, label: str) -> dict:
    errors = relative_errors(samples, delays, coefficients)
    index, value = worst_error(errors)
    return {"coefficients": label, "a": coefficients.a, "b": coefficients.b, "worst": value,
            "median_magnitude": float(numpy.median(numpy.abs(errors))), "worst_sample": asdict(samples[index]),
            "worst_delay_s": delays[index]}


def run_held_out(coefficients: Coefficients, spinit, runs=DEFAULT_RUNS, workers: int = 1, ranges: Ranges | None = None,
                 progress=print, budget=None) -> dict:
    """The held-out runs predicted with the recomputed coefficients, and the gate on their worst error."""
    ranges = ranges or line_ranges()
    samples = draw(ranges, HELD_OUT_RUNS, HELD_OUT_SEED)
    delays = run_samples(samples, "held_out", spinit, runs, workers, progress, budget)
    found = _held_out(samples, delays, coefficients, "recomputed")
    return {"ranges": asdict(ranges), "runs": HELD_OUT_RUNS, "seed": HELD_OUT_SEED, "recomputed": found,
            "gate": GATE, "passed": gate_passes(found["worst"]), "samples": [asdict(s) for s in samples],
            "delays_s": delays}


def run_regression(coefficients: Coefficients, spinit, runs=DEFAULT_RUNS, workers: int = 1,
                   ranges: Ranges | None = None, progress=print, budget=None) -> dict:
    """The fit runs, the regression with its bootstrap spread, and both coefficient sets on the held-out runs."""
    ranges = ranges or line_ranges()
    samples = draw(ranges, FIT_RUNS, FIT_SEED)
    delays = run_samples(samples, "fit", spinit, runs, workers, progress, budget)
    a, b = regress(samples, delays)
    draws = bootstrap(samples, delays)
    held = run_held_out(coefficients, spinit, runs, workers, ranges, progress, budget)
    held_samples = [Sample(**sample) for sample in held["samples"]]
    regressed = _held_out(held_samples, held["delays_s"], Coefficients(a, b, "regression"), "regressed")
    fit_errors = relative_errors(samples, delays, Coefficients(a, b, "regression"))
    return {
        "fit": {"runs": FIT_RUNS, "seed": FIT_SEED, "a": a, "b": b,
                "worst_on_fit": worst_error(fit_errors)[1],
                "bootstrap": {"draws": BOOTSTRAP_DRAWS, "seed": BOOTSTRAP_SEED,
                              "a": _spread([pair[0] for pair in draws]), "b": _spread([pair[1] for pair in draws])}},
        "held_out": {**held, "regressed": regressed},
    }


def read_study(path=DEFAULT_STUDY) -> dict:
    path = Path(path)
    if not path.is_file():
        return {}
    return read_json(path, StudyError)


def write_study(parts: dict, path=DEFAULT_STUDY) -> Path:
    """Write the parts just run over those of an earlier study run, each part with its own command and commit."""
    path = Path(path)
    study = read_study(path)
    study.update(parts)
    _write(path, study)
    return path



# report

def _commit_line(record: dict) -> str:
    from .tile import commit_words

    return f"`{record.get('command') or 'taprow wire study'}` {commit_words(record['commit'])}"


def markdown(coefficients: dict, study: dict, segments_text: str = "") -> str:
    """The wire study's report from a coefficient run, a study run and the segment study's section."""
    for part in ("regression",):
        if part not in study:
            raise StudyError(f"the study run has no {part} part; run taprow wire study --parts {part} first")
    regression = study["regression"]
    fit, held = regression["fit"], regression["held_out"]
    ranges = held["ranges"]
    text = [
        "# Wire study", "",
        "`taprow wire study --report` writes this report from its study result and the coefficient run that "
        "it read. Each section names the command and commit of the run that made its figures.", "",
        "The Sakurai form gives the 50% delay of a line of total R and C, driven through R_D and loaded by C_L, "
        "as a R C + b (R_D C + R_D C_L + R C_L). taprow recomputes a and b from ngspice runs of a finely "
        "segmented line and uses the recomputed values everywhere. This report gives the coefficients, their "
        "regression over sampled lines, the gate on the form, and the segment study.", "",
        "## Coefficients", "",
        f"{_commit_line(coefficients)} ran the two limit cases on lines of equal pi sections of "
        f"{BASE_R_OHM:g} ohm and {BASE_C_F * 1e12:g} pF in all. a is the 50% time with no driver and no load over "
        f"R C. b is the 50% time with no wire R over R_D (C l + C_L), with R_D of {BASE_R_OHM:g} ohm and C_L of "
        f"half the line's C. A wire R of exactly 0 is taken by ngspice as 1e-12 ohm a section, which leaves the "
        f"ladder too badly conditioned to solve, so that case gives the line a millionth of R_D.", "",
        "| segments | a | b |", "|---|---|---|"]
    for row in coefficients["runs"]:
        text.append(f"| {row['segments']} | {row['a']:.5f} | {row['b']:.5f} |")
    chosen = coefficients["chosen"]
    text += [
        f"| published | {PUBLISHED['a']:.3f} | {PUBLISHED['b']:.3f} |", "",
        f"To three digits, a is {chosen['a']:.3f} and b is {chosen['b']:.3f} at {chosen['segments']} segments. "
        f"The dominant pole of an open distributed line gives a = 4/pi^2 ln(8/pi) = {closed_form_a():.5f} by "
        f"hand, {abs(chosen['a'] / closed_form_a() - 1) * 100:.3f}% from the recomputed value, and a single RC "
        f"gives b = ln 2 = {math.log(2):.5f}, {abs(chosen['b'] / math.log(2) - 1) * 100:.3f}% from it. The "
        f"values of {chosen['segments']} segments are the ones that taprow uses.", "",
        "## Regression", "",
        f"{_commit_line(study['regression'])} ran {fit['runs']} lines of {FINE_SEGMENTS} segments drawn with seed "
        f"{fit['seed']}. R_D, C_L, R l and C l are each log-uniform. R l spans "
        f"{ranges['r_ohm'][0]:.4g} to {ranges['r_ohm'][1]:.4g} ohm and C l spans "
        f"{ranges['c_f'][0] * 1e15:.4g} to {ranges['c_f'][1] * 1e15:.4g} fF, the least and largest totals of the "
        f"macro's lines (WL over 4 to 16 columns, and BL, BLB, EN, ENR and both predecode segments over 16 to "
        f"256 rows) with their loaded C at tt. R_D and C_L are drawn over the same spans, so that R_D / (R l) "
        f"can run from {ranges['r_ohm'][0] / ranges['r_ohm'][1]:.3g} to {ranges['r_ohm'][1] / ranges['r_ohm'][0]:.3g} "
        f"and C_L / (C l) from {ranges['c_f'][0] / ranges['c_f'][1]:.3g} to {ranges['c_f'][1] / ranges['c_f'][0]:.3g}. "
        f"The fit takes the two Sakurai terms as regressors with no intercept, and divides each residual by its "
        f"delay so that it minimises relative error.", "",
        "| coefficient | regressed | bootstrap mean | bootstrap deviation | least | greatest |",
        "|---|---|---|---|---|---|"]
    for name in ("a", "b"):
        spread = fit["bootstrap"][name]
        text.append(f"| {name} | {fit[name]:.4f} | {spread['mean']:.4f} | {spread['deviation']:.4f} | "
                    f"{spread['least']:.4f} | {spread['greatest']:.4f} |")
    recomputed, regressed = held["recomputed"], held["regressed"]
    text += [
        "", f"The spread comes from {fit['bootstrap']['draws']} resamplings of the fit runs with replacement "
        f"(seed {fit['bootstrap']['seed']}). On its own fit runs the regressed form's worst error is "
        f"{fit['worst_on_fit'] * 100:+.2f}%. The regressed values are reported and not gated.", "",
        "## Gate on the form", "",
        f"A second set of {held['runs']} lines, drawn with seed {held['seed']} over the same spans and never "
        f"used in the fit, is predicted with both sets of coefficients. The gate is the worst relative error "
        f"of the form with the recomputed coefficients, which must be at most {GATE * 100:g}%.", "",
        "| coefficients | a | b | worst error | median of the error's size |", "|---|---|---|---|---|",
        f"| recomputed | {recomputed['a']:.5f} | {recomputed['b']:.5f} | {recomputed['worst'] * 100:+.2f}% | "
        f"{recomputed['median_magnitude'] * 100:.2f}% |",
        f"| regressed | {regressed['a']:.5f} | {regressed['b']:.5f} | {regressed['worst'] * 100:+.2f}% | "
        f"{regressed['median_magnitude'] * 100:.2f}% |", "",
        f"The gate {'passes' if held['passed'] else 'is missed'}. The worst line of the recomputed form has "
        f"R_D {recomputed['worst_sample']['r_driver']:.4g} ohm, C_L {recomputed['worst_sample']['c_load'] * 1e15:.4g} "
        f"fF, R l {recomputed['worst_sample']['r_line']:.4g} ohm and C l "
        f"{recomputed['worst_sample']['c_line'] * 1e15:.4g} fF, and ngspice gives it "
        f"{recomputed['worst_delay_s'] * 1e12:.4g} ps.", ""]
    if segments_text:
        text += [segments_text.rstrip("\n"), ""]
    return "\n".join(text)


# command line

STUDY_PARTS = ("held-out", "regression", "segments")


def _coefficients_command(args) -> int:
    from ..kit import open_kit

    print("wire coefficients: the limit cases on the fine line")
    result = run_coefficients(open_kit().spinit, Path(args.runs), args.command_line)
    path = write_coefficients(result, Path(args.out))
    chosen = result["chosen"]
    print(f"wire coefficients: a {chosen['a']:.5f}, b {chosen['b']:.5f} at {chosen['segments']} segments; wrote {path}")
    return 0


def _parts(text: str) -> list:
    parts = [part.strip() for part in text.split(",") if part.strip()]
    unknown = sorted(set(parts) - set(STUDY_PARTS))
    if unknown or not parts:
        raise StudyError(f"unknown study part {', '.join(unknown) or text!r}; taprow has {', '.join(STUDY_PARTS)}")
    return parts


def _study_command(args) -> int:
    from ..kit import open_kit
    from ..spice.pool import worker_count
    from .delay import read_coefficients

    from ..spice.pool import Budget

    parts = _parts(args.parts)
    start = time.monotonic()
    budget = Budget("wire study", args.cap)
    spinit = open_kit().spinit
    coefficients = read_coefficients(Path(args.coefficients))
    workers = args.workers or worker_count(256 * 2 ** 20)
    record = {"command": args.command_line, "commit": commit_state()}
    found, passed = {}, True
    if "held-out" in parts and "regression" not in parts:
        print(f"wire study: {HELD_OUT_RUNS} held-out runs with the coefficients of {coefficients.source}")
        held = run_held_out(coefficients, spinit, Path(args.runs), workers, budget=budget)
        found["held_out"] = {**record, **held}
        passed = held["passed"]
        worst = held["recomputed"]["worst"]
    if "regression" in parts:
        print(f"wire study: {FIT_RUNS} fit lines and {HELD_OUT_RUNS} held-out runs, {workers} workers")
        regression = run_regression(coefficients, spinit, Path(args.runs), workers, budget=budget)
        found["regression"] = {**record, **regression}
        fit = regression["fit"]
        print(f"wire study: regressed a {fit['a']:.4f}, b {fit['b']:.4f}; worst on the held-out runs "
              f"{regression['held_out']['regressed']['worst'] * 100:+.2f}% with them")
        passed = regression["held_out"]["passed"]
        worst = regression["held_out"]["recomputed"]["worst"]
    if "segments" in parts:
        from .segments import run_study, to_json

        print("wire study: segment study of pi ladders")
        found["segments"] = {**record, "result": to_json(run_study(Path(args.runs) / "segments", spinit, workers,
                                                                   budget=budget))}
    path = write_study(found, Path(args.out))
    print(f"wire study: wrote {path}; {budget.used} transients of a cap of {budget.cap} in "
          f"{time.monotonic() - start:.0f} s")
    if args.report:
        report = Path(args.report)
        print(f"wire study: wrote {write_whole(report, study_report(path, plot_path=report.with_suffix('.png')))}")
    if "held-out" in parts or "regression" in parts:
        verdict = "within" if passed else "over"
        print(f"wire study: the form's worst error over the held-out runs is {worst * 100:+.2f}%, {verdict} "
              f"the gate of {GATE * 100:g}%")
        if not passed:
            return 1
    return 0


def study_report(path=DEFAULT_STUDY, coefficients=DEFAULT_COEFFICIENTS, plot_path=None) -> str:
    """The report text from the study run and the coefficient run on disk; with plot_path, the segment
    study's plot is drawn there and named in the text."""
    study = read_study(path)
    if not study:
        raise StudyError(f"{path} is missing; run taprow wire study first")
    if "segments" not in study:
        raise StudyError("the study run has no segments part; run taprow wire study --parts segments first")
    from .segments import from_json, markdown as segments_markdown, plot

    record = study["segments"]
    segments = from_json(record.get("result"), str(path))
    line = f"{_commit_line(record)} ran the ladders."
    if plot_path is not None:
        drawn = plot(segments, Path(plot_path))
        line += (f" {drawn.name}, drawn from this run's results as the report is written, shows the least sections "
                 f"for 0.1% on the delay over the ratio grid.")
    return markdown(read_json(Path(coefficients), StudyError), study, segments_markdown(segments, line))


def add_command(commands):
    """Add `taprow wire coefficients` and `taprow wire study`."""
    coefficients = commands.add_parser("coefficients", help="recompute the Sakurai coefficients on the fine line")
    coefficients.add_argument("--out", default=str(DEFAULT_COEFFICIENTS), help="result to write")
    coefficients.add_argument("--runs", default=str(DEFAULT_RUNS), help="folder of the run folders")
    coefficients.set_defaults(handler=_coefficients_command)

    study = commands.add_parser(
        "study", help="regress the Sakurai coefficients, gate the form on held-out runs, and study ladders",
        description="Runs the parts named: held-out (the held-out runs and the gate on the form, as CI runs "
                    "it), regression (the fit lines, their regression with its bootstrap spread, and both "
                    "coefficient sets on the held-out runs, with the gate) and segments (pi ladders of 1 to "
                    "10 sections against the fine line). Exits with 1 when the gate is missed.")
    study.add_argument("--parts", default="held-out", help=f"comma list of {', '.join(STUDY_PARTS)} (default held-out)")
    study.add_argument("--coefficients", default=str(DEFAULT_COEFFICIENTS), help="result of taprow wire coefficients")
    study.add_argument("--workers", type=int, help="ngspice workers (default: by cores and memory)")
    study.add_argument("--runs", default=str(DEFAULT_RUNS), help="folder of the run folders")
    study.add_argument("--cap", type=int, default=STUDY_CAP,
                       help=f"transients that the command may run before it fails (default {STUDY_CAP})")
    study.add_argument("--out", default=str(DEFAULT_STUDY), help="study result to write")
    study.add_argument("--report", help="Markdown report to write from the study result, such as reports/wire_study.md")
    study.set_defaults(handler=_study_command)
