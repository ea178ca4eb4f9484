"""Second review studies"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
STUDY_FOLDER = ROOT / "spice" / "studies"
RUN_FOLDER = ROOT / "build" / "runs" / "second_review"
REPORT = ROOT / "reports" / "second_review.md"
KIT_SPINIT = Path("/opt/pdk/sky130A/libs.tech/ngspice/spinit")
COMMAND = "python3 scripts/second_review.py"

CORNERS = ("ss", "tt", "ff")
LEAKAGE_MEASURES = (
    "ioff_default_gmin_25c",
    "ioff_25c",
    "ioff_25c_at_1v0",
    "ioff_100c",
    "ioff_100c_at_1v0",
    "fall_100c",
)
CAPACITANCE_MEASURES = (
    "charge_gate_low",
    "charge_gate_zero",
    "charge_gate_one",
    "charge_drain_small",
    "charge_overlap_small",
    "charge_drain_read",
    "charge_overlap_read",
)
LINE_MEASURES = ("delay_far", "delay_near", "delay_lumped")

# Figures of the cases as filed
LEAKING_CELLS = 199
BITLINE_CAPACITANCE = 200e-15
BITLINE_DROP = 0.8
CASE_LEAKAGE = 10e-12
GATE_SWING = 1.8
SMALL_DRAIN_SWING = -0.1
READ_DRAIN_SWING = -0.8
WORDLINE_CELLS = 16
BITLINE_ROWS = 256
CASE_GATE_LOAD = 17e-15
ENABLE_ROWS = 256
ROW_PITCH = 2.5e-6
LINE_CAPACITANCE_PER_METRE = 0.2e-15 / 1e-6
METAL1_SHEET = 0.125
METAL1_WIDTH = 0.14e-6
DRIVER_RESISTANCE = 500.0
CASE_ENABLE_DELAY = 44e-12
WORDLINE_RC_AT_16 = 100e-12
CASE_RESIDUALS = {6: 1.1e-12, 12: 3.4e-12}
UNSEEN_FLOOR = 2e-12
UNSEEN_FRACTION = 0.05

MEASURE_LINE = re.compile(
    r"^\s*([a-z_][a-z0-9_]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)"
)
PROBLEM_LINE = re.compile(r"error|failed", re.IGNORECASE)


class StudyError(Exception):
    pass


def prepare_run_folder():
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on PATH")
    if not KIT_SPINIT.is_file():
        raise StudyError(f"kit spinit not found at {KIT_SPINIT}")
    RUN_FOLDER.mkdir(parents=True, exist_ok=True)

    # Run one thread a process, because the studies are small and serial.
    spinit = KIT_SPINIT.read_text()
    (RUN_FOLDER / ".spiceinit").write_text(spinit.rstrip("\n") + "\nset num_threads=1\n")


def ngspice_version():
    result = subprocess.run(["ngspice", "--version"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        match = re.search(r"ngspice-\S+", line)
        if match:
            return match.group(0)
    raise StudyError("ngspice --version printed no version")


def run_deck(name, measures):
    deck = STUDY_FOLDER / name
    if not deck.is_file():
        raise StudyError(f"{name}: deck not found in {STUDY_FOLDER}")
    log = RUN_FOLDER / f"{deck.stem}.log"
    print(f"  running {name}", flush=True)

    # run in the folder that holds .spiceinit
    result = subprocess.run(
        ["ngspice", "-b", str(deck)], cwd=RUN_FOLDER, capture_output=True, text=True
    )
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        raise StudyError(f"{name}: ngspice exited with {result.returncode}, log {log}")

    # Refuse any error line, because ngspice prints 0 for a measure of a
    # vector that does not exist.
    problems = [line.strip() for line in output.splitlines() if PROBLEM_LINE.search(line)]
    if problems:
        raise StudyError(f"{name}: {problems[0]} (log {log})")

    # collect the measures
    values = {}
    for line in result.stdout.splitlines():
        match = MEASURE_LINE.match(line)
        if match and match.group(1) in measures:
            values[match.group(1)] = float(match.group(2))
    for measure in measures:
        if measure not in values:
            raise StudyError(f"{name}: no output for measure {measure} (log {log})")
    return values


def pico(value):
    return value * 1e12


def femto(value):
    return value * 1e15


def time_text(seconds):
    for unit, scale in (("s", 1.0), ("ms", 1e-3), ("us", 1e-6), ("ns", 1e-9)):
        if seconds >= scale:
            return f"{seconds / scale:.3g} {unit}"
    return f"{seconds * 1e12:.3g} ps"


def current_text(amperes):
    for unit, scale in (("uA", 1e-6), ("nA", 1e-9)):
        if amperes >= scale:
            return f"{amperes / scale:.3g} {unit}"
    return f"{amperes * 1e12:.3g} pA"


def constant_current_fall(current):
    return BITLINE_CAPACITANCE * BITLINE_DROP / (LEAKING_CELLS * current)


def leakage_study():
    print("S2 bitline leakage", flush=True)
    case_fall = constant_current_fall(CASE_LEAKAGE)
    print(f"  case: 10 pA a device, 0.8 V in {time_text(case_fall)}", flush=True)
    rows = []
    for corner in CORNERS:
        values = run_deck(f"s2_bitline_leakage_{corner}.sp", LEAKAGE_MEASURES)
        row = dict(values, corner=corner)
        row["fall_25c"] = constant_current_fall(values["ioff_25c"])
        row["fall_100c_constant"] = constant_current_fall(values["ioff_100c"])
        rows.append(row)
        print(
            f"  {corner}: off current {pico(values['ioff_25c']):.3g} pA at 25 C "
            f"({pico(values['ioff_default_gmin_25c']):.3g} pA at default gmin), "
            f"{pico(values['ioff_100c']):.3g} pA at 100 C; "
            f"199 devices {current_text(LEAKING_CELLS * values['ioff_100c'])} at 100 C; "
            f"0.8 V in {time_text(row['fall_25c'])} at 25 C and "
            f"{time_text(row['fall_100c_constant'])} at 100 C by constant current, "
            f"{time_text(values['fall_100c'])} at 100 C in transient",
            flush=True,
        )
    return {"case_fall": case_fall, "rows": rows}


def capacitance_study():
    print("S3 access transistor capacitance", flush=True)
    values = run_deck("s3_access_capacitance_tt.sp", CAPACITANCE_MEASURES)
    result = {
        "gate_low": values["charge_gate_low"] / GATE_SWING,
        "gate_zero": values["charge_gate_zero"] / GATE_SWING,
        "gate_one": values["charge_gate_one"] / GATE_SWING,
        "drain_small": values["charge_drain_small"] / SMALL_DRAIN_SWING,
        "overlap_small": values["charge_overlap_small"] / SMALL_DRAIN_SWING,
        "drain_read": values["charge_drain_read"] / READ_DRAIN_SWING,
        "overlap_read": values["charge_overlap_read"] / READ_DRAIN_SWING,
    }
    for name, capacitance in result.items():
        if capacitance <= 0:
            raise StudyError(f"s3_access_capacitance_tt.sp: {name} came out {capacitance:.3g} F")

    # derive the line loads
    result["cell_gate_load"] = result["gate_zero"] + result["gate_one"]
    result["wordline_gate_load"] = WORDLINE_CELLS * result["cell_gate_load"]
    result["junction_small"] = result["drain_small"] - result["overlap_small"]
    result["junction_read"] = result["drain_read"] - result["overlap_read"]
    result["bitline_device_load"] = BITLINE_ROWS * result["drain_small"]
    print(
        f"  gate {femto(result['gate_low']):.3g} fF with drain and source low, "
        f"{femto(result['gate_zero']):.3g} fF beside a stored 0, "
        f"{femto(result['gate_one']):.3g} fF beside a stored 1",
        flush=True,
    )
    print(
        f"  wordline of {WORDLINE_CELLS} cells: {femto(result['wordline_gate_load']):.3g} fF "
        f"of gate (case {femto(CASE_GATE_LOAD):.3g} fF)",
        flush=True,
    )
    print(
        f"  drain at 1.8 V: {femto(result['drain_small']):.3g} fF, of which junction "
        f"{femto(result['junction_small']):.3g} fF; over the 0.8 V read swing "
        f"{femto(result['drain_read']):.3g} fF; {BITLINE_ROWS} rows "
        f"{femto(result['bitline_device_load']):.3g} fF",
        flush=True,
    )
    return result


def line_study():
    print("S4 enable line", flush=True)
    values = run_deck("s4_enable_line.sp", LINE_MEASURES)
    length = ENABLE_ROWS * ROW_PITCH
    resistance = METAL1_SHEET / METAL1_WIDTH * length
    capacitance = LINE_CAPACITANCE_PER_METRE * length
    step_a = 4 / math.pi**2 * math.log(8 / math.pi)
    step_b = math.log(2)
    driver_term = step_b * DRIVER_RESISTANCE * capacitance
    wire_term = step_a * resistance * capacitance
    result = dict(
        values,
        length=length,
        resistance=resistance,
        capacitance=capacitance,
        driver_term=driver_term,
        wire_term=wire_term,
        sakurai=driver_term + wire_term,
    )
    print(
        f"  line {length * 1e6:.0f} um, {resistance:.0f} ohm, {femto(capacitance):.0f} fF; "
        f"hand: driver term {pico(driver_term):.1f} ps, wire term {pico(wire_term):.1f} ps",
        flush=True,
    )
    print(
        f"  ngspice: far end {pico(values['delay_far']):.1f} ps, near end "
        f"{pico(values['delay_near']):.1f} ps, lumped {pico(values['delay_lumped']):.1f} ps "
        f"(case {pico(CASE_ENABLE_DELAY):.0f} ps)",
        flush=True,
    )
    return result


def scale_study():
    print("S5 fixed wordline term in an entry with no wire", flush=True)
    step_a = 4 / math.pi**2 * math.log(8 / math.pi)

    def fixed_term(width):
        return step_a * WORDLINE_RC_AT_16 * (width / 16) ** 2

    def regressors(rows, width):
        return [1.0, math.ceil(math.log2(rows)), width, rows]

    # Take the entry as zero, because any constant goes into v0 and
    # leaves the residuals unchanged.
    entry = 0.0
    sizes = [(rows, width) for rows in (16, 32, 64, 128) for width in (4, 8, 16)]
    design = np.array([regressors(rows, width) for rows, width in sizes])
    target = np.array([entry - fixed_term(width) for _, width in sizes])
    coefficients, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
    if rank < design.shape[1]:
        raise StudyError(f"S5: fit has rank {rank} of {design.shape[1]}")

    # evaluate the scaled entry at every width
    residuals = {}
    for width in (4, 6, 8, 12, 16):
        predicted = np.dot(regressors(24, width), coefficients) + fixed_term(width)
        residuals[width] = predicted - entry
    # find the largest entry that the W 12 residual fails
    if abs(residuals[12]) > UNSEEN_FLOOR:
        largest_failing_entry = abs(residuals[12]) / UNSEEN_FRACTION
    else:
        largest_failing_entry = 0.0
    row_terms = max(abs(coefficients[1]), abs(coefficients[3]))
    print(
        f"  a = {step_a:.4f}, fixed term {pico(fixed_term(16)):.1f} ps at W 16; "
        f"v1 and g_b at most {pico(row_terms):.1g} ps",
        flush=True,
    )
    for width, residual in residuals.items():
        case = CASE_RESIDUALS.get(width)
        case_text = f" (case {pico(case):.1f} ps)" if case else ""
        print(f"  W {width}: residual {pico(residual):+.2f} ps{case_text}", flush=True)
    print(
        f"  an entry below {pico(largest_failing_entry):.0f} ps misses the unseen "
        f"bound of 5% or 2 ps at W 12",
        flush=True,
    )
    return {
        "step_a": step_a,
        "fixed_term_16": fixed_term(16),
        "residuals": residuals,
        "largest_failing_entry": largest_failing_entry,
    }


def write_report(path, version, leakage, capacitance, line, scale):
    lines = [
        "# Second review studies",
        "",
        f"Generated by `{COMMAND}` from the decks in spice/studies/ with {version} "
        "and the sky130A combined models. To change it, run the command again instead of editing it.",
        "",
        "These are the short checks of the five cases of the second review. The macro, "
        "the bitcell tile and the wire model are not built yet, so each check stands on "
        "one device, one line or one computation, with the sizes and per-unit values "
        "that the cases assume.",
        "",
        "## S1 falling-edge overwrite",
        "",
        "No check was run. The case needs the address latches, the wordline driver and "
        "the bitcell column together, and none of them is built.",
        "",
        "## S2 bitline leakage under a stopped clock",
        "",
        "One sky130_fd_pr__nfet_01v8 of W 0.42 um and L 0.15 um, gate at 0 V, drain at "
        "1.8 V, source and body at 0 V, with an assumed 0.29 um of diffusion beyond the "
        "gate. Currents are at gmin 1e-18 S except the first column. The constant-current "
        "times are 200 fF times 0.8 V over 199 times the current at 1.8 V. The transient "
        "lets a 200 fF line with 199 such devices and no keeper fall from 1.8 V to 1.0 V at "
        "100 C. It includes the devices' own drain capacitance and the fall of their "
        "leakage with the drain voltage.",
        "",
        "| corner | 25 C, default gmin (pA) | 25 C (pA) | 100 C (pA) | 100 C, drain at 1.0 V (pA) "
        "| 199 devices at 100 C | 0.8 V at 25 C | 0.8 V at 100 C | transient at 100 C |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in leakage["rows"]:
        lines.append(
            f"| {row['corner']} | {pico(row['ioff_default_gmin_25c']):.3g} "
            f"| {pico(row['ioff_25c']):.3g} | {pico(row['ioff_100c']):.3g} "
            f"| {pico(row['ioff_100c_at_1v0']):.3g} "
            f"| {current_text(LEAKING_CELLS * row['ioff_100c'])} | {time_text(row['fall_25c'])} "
            f"| {time_text(row['fall_100c_constant'])} | {time_text(row['fall_100c'])} |"
        )
    lines += [
        f"| case | | | 10 | | {current_text(LEAKING_CELLS * CASE_LEAKAGE)} | "
        f"| {time_text(leakage['case_fall'])} | |",
        "",
        "## S3 gate and drain capacitance",
        "",
        "The same device at tt and 25 C, capacitance as charge over swing. The gate swings "
        "0 V to 1.8 V. The drain swings down from 1.8 V with gate, source and body at 0 V, "
        "once with the assumed diffusion and once with the kit's default of no diffusion "
        "area or perimeter, which leaves the overlap and the gate-edge part.",
        "",
        "| quantity | fF |",
        "|---|---|",
        f"| gate, drain and source at 0 V | {femto(capacitance['gate_low']):.3g} |",
        f"| gate, drain at 1.8 V, source at 0 V (stored 0) | {femto(capacitance['gate_zero']):.3g} |",
        f"| gate, drain and source at 1.8 V (stored 1) | {femto(capacitance['gate_one']):.3g} |",
        f"| gate load of one cell (one of each) | {femto(capacitance['cell_gate_load']):.3g} |",
        f"| gate load of a {WORDLINE_CELLS}-cell wordline (case 17) "
        f"| {femto(capacitance['wordline_gate_load']):.3g} |",
        f"| drain, 1.8 V to 1.7 V | {femto(capacitance['drain_small']):.3g} |",
        f"| drain without diffusion, 1.8 V to 1.7 V | {femto(capacitance['overlap_small']):.3g} |",
        f"| junction part at 1.8 V | {femto(capacitance['junction_small']):.3g} |",
        f"| drain, 1.8 V to 1.0 V | {femto(capacitance['drain_read']):.3g} |",
        f"| drain without diffusion, 1.8 V to 1.0 V | {femto(capacitance['overlap_read']):.3g} |",
        f"| device load of a {BITLINE_ROWS}-row bitline at 1.8 V "
        f"| {femto(capacitance['bitline_device_load']):.3g} |",
        "",
        "## S4 enable line without wire RC",
        "",
        "A line of 256 segments, one a row at 2.5 um, driven by 500 ohm from an ideal step. "
        "The per-unit values are assumed until the tile and a strip of these lines are "
        "extracted: metal 1 at the 0.125 ohm a square of the kit's Magic technology file "
        "and 0.14 um wide, and the case's "
        "0.2 fF/um. The lumped case puts the same capacitance at the driver with no wire "
        "resistance. The hand figures use a = 4/pi^2 ln(8/pi) and b = ln 2.",
        "",
        "| quantity | value |",
        "|---|---|",
        f"| length | {line['length'] * 1e6:.0f} um |",
        f"| wire resistance | {line['resistance']:.0f} ohm |",
        f"| wire capacitance | {femto(line['capacitance']):.0f} fF |",
        f"| hand: b R_D C l (case 44 ps) | {pico(line['driver_term']):.1f} ps |",
        f"| hand: a R C l^2 | {pico(line['wire_term']):.1f} ps |",
        f"| hand: Sakurai sum | {pico(line['sakurai']):.1f} ps |",
        f"| ngspice: lumped capacitance | {pico(line['delay_lumped']):.1f} ps |",
        f"| ngspice: near end of the line | {pico(line['delay_near']):.1f} ps |",
        f"| ngspice: far end of the line | {pico(line['delay_far']):.1f} ps |",
        "",
        "## S5 wordline term in an entry with no wire",
        "",
        "An entry that is constant in R and W is fitted by v0 + v1 n + g_w l_w + g_b l_b "
        "over the 12 fitted sizes (R 16, 32, 64, 128 by W 4, 8, 16), after the fixed term "
        f"a r_w c_w l_w^2 is taken off. r_w c_w l_w^2 is 100 ps at W 16, a is "
        f"{scale['step_a']:.4f}, so the fixed term is {pico(scale['fixed_term_16']):.1f} ps "
        "at W 16. The residual is the scaled entry less the true entry, and it does not "
        "depend on R.",
        "",
        "| W | residual (ps) | case (ps) |",
        "|---|---|---|",
    ]
    for width, residual in scale["residuals"].items():
        case = CASE_RESIDUALS.get(width)
        case_text = f"{pico(case):.1f}" if case else ""
        lines.append(f"| {width} | {pico(residual):+.2f} | {case_text} |")
    lines += [
        "",
        f"With the unseen bound of 5% or 2 ps, an entry below "
        f"{pico(scale['largest_failing_entry']):.0f} ps misses at W 12.",
        "",
    ]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser(description="Run the second review studies.")
    parser.add_argument("--report", type=Path, default=REPORT, help="report to write")
    arguments = parser.parse_args()
    try:
        prepare_run_folder()
        version = ngspice_version()
        leakage = leakage_study()
        capacitance = capacitance_study()
        line = line_study()
        scale = scale_study()
        write_report(arguments.report, version, leakage, capacitance, line, scale)
    except StudyError as error:
        print(f"second review: {error}", file=sys.stderr)
        return 1
    print(f"second review: report written to {arguments.report}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
