"""Loaded capacitance of the array lines."""

import ast
import dataclasses
import json
import math
import re
import shutil
from pathlib import Path

import pytest

from taprow import cli
from taprow.checks.model_bins import parse_value
from taprow.corners import corner
from taprow.spice import runner
from taprow.spice.statements import statements
from taprow.kit import open_kit
from taprow.spice.runner import POINTS_TAG, processes_started
from taprow.wire import loaded
from taprow.wire.loaded import (FIGURES, SWING_TOLERANCE, TAPS, CornerRun, LoadedError, bench_deck, format_results,
                                judge_log, loaded_results, measure_loaded, read_extraction, read_schematics)
from taprow.wire.tile import COUPLINGS, FAMILIES, LINES, SCHEMATIC_DIR

CASES = Path(__file__).resolve().parent / "cases"
EXTRACTION_CASE = CASES / "loaded_extraction.json"
BITCELL = SCHEMATIC_DIR / "bitcell.spice"

ACCESS_DEVICE = "sky130_fd_pr__nfet_01v8"
EPSILON_0 = 8.8541878128e-12

# Compare farads with abs=0, because pytest.approx also allows 1e-12 absolute, which would pass any
# capacitance of a unit.

# Sum of the stand-in couplings that each line names, a unit and a um, added by hand from the case file
HAND_COUPLINGS = {
    "WL": (0.0, 0.0),
    "WL bare": (0.0, 0.0),
    "BL": (2.709e-16, 6.02e-17),
    "BLB": (2.259e-16, 5.02e-17),
    "BL one column": (1.8e-18, 4.0e-19),
    "BLB one column": (1.8e-18, 4.0e-19),
    "EN": (4.05e-16, 9.0e-17),
    "ENR": (4.05e-16, 9.0e-17),
    "predecode tapped": (6.75e-16, 1.5e-16),
    "predecode passing": (5.85e-16, 1.3e-16),
}

# A hand estimate must agree within a factor 1.4 either way. That is below the square root of 2,
# so a measurement off by a factor 2 cannot pass.
HAND_FACTOR = 1.4

# BSIM4 parameters that default to another when the model leaves them out
DEFAULTS = {
    "dlc": "lint", "dwc": "wint", "dwj": "dwc",
    "cjd": "cjs", "mjd": "mjs", "pbd": "pbs",
    "cjswd": "cjsws", "mjswd": "mjsws", "pbswd": "pbsws",
    "cjswgd": "cjswgs", "mjswgd": "mjswgs", "pbswgd": "pbswgs",
}
ZERO_DEFAULTS = ("xl", "xw", "cgso", "cgdo", "cgbo")


# kit model reader for the hand estimates

def _kit_statements(path: Path):
    """Statements of a kit file, with inline comments cut and continuation lines joined."""
    current = None
    for raw in path.read_text().splitlines():
        line = re.split(r";|\s\$\s|^\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if current is not None:
                current += " " + line[1:]
            continue
        if current is not None:
            yield current
        current = line
    if current is not None:
        yield current


class KitModels:
    """Top-level parameters and MOSFET model bins of one corner section of the kit's combined library."""

    def __init__(self, library: Path, section: str):
        self.parameters = {}
        self.models = {}
        self.subcircuits = {}
        self.scale = None
        self._values = {}
        self._read_section(library, section)

    def _read_section(self, library: Path, section: str):
        inside = False
        files = []
        for statement in _kit_statements(library):
            words = statement.split()
            head = words[0].lower()
            if head == ".lib" and len(words) == 2 and words[1].lower() == section:
                inside = True
            elif head == ".endl" and inside:
                break
            elif inside and head == ".param":
                self._add_parameters(statement)
            elif inside and head == ".include":
                files.append(library.parent / words[1].strip("\"'"))
        assert files, f"{library} has no section {section} with included files"
        for path in files:
            self._read_file(path)

    def _read_file(self, path: Path):
        subcircuit = None
        for statement in _kit_statements(path):
            words = statement.split()
            head = words[0].lower()
            if head == ".subckt":
                subcircuit = words[1].lower()
                self.subcircuits[subcircuit] = []
            elif head == ".ends":
                subcircuit = None
            elif head == ".param" and subcircuit is None:
                self._add_parameters(statement)
            elif head == ".model":
                pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|'[^']*'|[^\s=]+)", " ".join(words[3:]))
                self.models[words[1].lower()] = {key.lower(): value for key, value in pairs}
            elif head.startswith(".option") and self.scale is None:
                match = re.search(r"\bscale\s*=\s*(\S+)", statement, re.IGNORECASE)
                if match:
                    self.scale = parse_value(match.group(1))
            elif subcircuit is not None:
                self.subcircuits[subcircuit].append(statement)

    def _add_parameters(self, statement: str):
        # split at each name= so that a value may run on past its braces
        body = statement.split(None, 1)[1]
        marks = list(re.finditer(r"(\w+)\s*=(?!=)", body))
        for mark, following in zip(marks, marks[1:] + [None]):
            end = following.start() if following else len(body)
            self.parameters[mark.group(1).lower()] = body[mark.end():end].strip()

    def value(self, expression: str) -> float:
        text = expression.strip().replace("{", "(").replace("}", ")").replace("'", "").replace("^", "**")
        text = re.sub(r"(?<![\w.])(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?[a-zA-Z]*",
                      lambda match: repr(parse_value(match.group(0))), text)
        return self._evaluate(ast.parse(text, mode="eval").body, expression)

    def parameter(self, name: str) -> float:
        name = name.lower()
        if name not in self._values:
            assert name in self.parameters, f"the kit defines no parameter {name}"
            self._values[name] = self.value(self.parameters[name])
        return self._values[name]

    def _evaluate(self, node, expression: str) -> float:
        operators = {ast.Add: lambda a, b: a + b, ast.Sub: lambda a, b: a - b, ast.Mult: lambda a, b: a * b,
                     ast.Div: lambda a, b: a / b, ast.Pow: lambda a, b: a ** b}
        if isinstance(node, ast.Constant):
            return float(node.value)
        if isinstance(node, ast.Name):
            return self.parameter(node.id)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            operand = self._evaluate(node.operand, expression)
            return -operand if isinstance(node.op, ast.USub) else operand
        if isinstance(node, ast.BinOp) and type(node.op) in operators:
            return operators[type(node.op)](self._evaluate(node.left, expression),
                                            self._evaluate(node.right, expression))
        if isinstance(node, ast.Call) and isinstance(node.func, ast.Name):
            name = node.func.id.lower()
            arguments = [self._evaluate(argument, expression) for argument in node.args]

            # take the mean of a random draw, because the nominal corners switch every draw off
            if name in ("agauss", "gauss", "aunif", "unif"):
                return arguments[0]
            functions = {"exp": math.exp, "sqrt": math.sqrt, "abs": abs, "log": math.log, "min": min, "max": max}
            if name in functions:
                return functions[name](*arguments)
        raise AssertionError(f"cannot evaluate '{expression}' of the kit")

    def bin(self, device: str, w: float, l: float) -> dict:
        """Evaluated parameters of the model bin that a device of drawn w and l, in netlist units, selects."""
        assert self.scale, "the kit's models set no scale option"
        statements = self.subcircuits.get(device.lower())
        assert statements, f"the kit defines no subcircuit {device}"
        instance = next(statement for statement in statements if statement[0] in "mM")
        base = instance.split()[5].lower()
        width, length = w * self.scale, l * self.scale
        found = []
        for name, model in self.models.items():
            if not name.startswith(base + "."):
                continue
            limits = {key: self.value(model[key]) for key in ("lmin", "lmax", "wmin", "wmax")}
            if (limits["lmin"] * (1 - 1e-9) <= length < limits["lmax"] * (1 - 1e-9)
                    and limits["wmin"] * (1 - 1e-9) <= width < limits["wmax"] * (1 - 1e-9)):
                found.append(name)
        assert len(found) == 1, f"{device} w={w} l={l} selects the bins {found} of {base}"
        model = self.models[found[0]]
        values = {"name": found[0], "w_m": width, "l_m": length}
        for key in ("toxe", "lint", "wint", "cjs", "mjs", "pbs", "cjsws", "mjsws", "pbsws", "cjswgs", "mjswgs",
                    "pbswgs"):
            assert key in model, f"bin {found[0]} gives no {key}"
            values[key] = self.value(model[key])
        values["epsrox"] = self.value(model.get("epsrox", "3.9"))
        values["permod"] = self.value(model.get("permod", "1"))
        for key in ZERO_DEFAULTS:
            values[key] = self.value(model[key]) if key in model else 0.0
        for key, fallback in DEFAULTS.items():
            values[key] = self.value(model[key]) if key in model else values[fallback]
        return values


@pytest.fixture(scope="module")
def kit_models():
    kit = open_kit()
    tt = corner("tt")
    print(f"wire loaded: reading the {tt.process} section of {kit.models}")
    return KitModels(kit.models, tt.process)


def bitcell_devices() -> list:
    """Name, d g s b nodes, model and numeric parameters of each device in spice/tile/bitcell.spice."""
    devices = []
    for _, statement in statements(BITCELL, BITCELL.read_text()):
        words = statement.split()
        if words[0][0] not in "xX":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        parameters = {key.lower(): parse_value(value)
                      for key, _, value in (word.partition("=") for word in words if "=" in word)}
        devices.append({"name": words[0], "nodes": nodes[:4], "model": nodes[4], **parameters})
    return devices


def junction_charge(area_or_length: float, c_zero: float, built_in: float, grading: float, volts: float) -> float:
    """Charge of a reverse-biased junction from 0 V to volts."""
    return c_zero * area_or_length * built_in / (1 - grading) * ((1 + volts / built_in) ** (1 - grading) - 1)


def within_bound(ratio: float) -> bool:
    return 1 / HAND_FACTOR <= ratio <= HAND_FACTOR


# one real ngspice run at tt

@pytest.fixture(scope="module")
def tt_results(tmp_path_factory):
    folder = tmp_path_factory.mktemp("loaded")
    out = folder / "capacitance.json"
    print("wire loaded: one real ngspice run at tt through taprow wire loaded")
    started = processes_started()
    status = cli.main(["wire", "loaded", "--extraction", str(EXTRACTION_CASE), "--out", str(out),
                       "--corners", "tt", "--runs", str(folder / "runs")])
    assert status == 0
    assert processes_started() == started + 1
    assert (folder / "runs" / "tt" / "loaded.log").is_file()
    return json.loads(out.read_text())


def device_farads(results: dict, line: str) -> float:
    """Loaded C less the C to ground and the couplings of one unit at tt."""
    entry = results["lines"][line]
    values = entry["corners"]["tt"]
    return values["c_loaded_per_unit_f"] - entry["c_ground_per_unit_f"] - entry["c_coupling_per_unit_f"]


def test_real_run_at_tt(tt_results):
    print("wire loaded: device C of every line at tt, added to its C to ground and its couplings")
    extraction = json.loads(EXTRACTION_CASE.read_text())
    assert tt_results["command"].startswith("taprow wire loaded --extraction")
    assert re.fullmatch(r"[0-9a-f]{40}", tt_results["commit"]["head"])
    assert isinstance(tt_results["commit"]["work_tree_changed"], bool)
    assert list(tt_results["lines"]) == [line.name for line in LINES]

    # check every line's figures against the wire C that it adds to
    by_figure = {}
    for line in LINES:
        entry = tt_results["lines"][line.name]
        wire = extraction["lines"][line.name]
        values = entry["corners"]["tt"]
        device = values["c_device_per_unit_f"]
        coupling, coupling_per_um = HAND_COUPLINGS[line.name]
        print(f"  {line.name}: device {device * 1e15:.3f} fF, couplings {coupling * 1e15:.4f} fF, {entry['swing']}")
        for key in ("r_per_unit_ohm", "r_per_um_ohm", "c_ground_per_unit_f", "c_ground_per_um_f", "pitch_um"):
            assert entry[key] == wire[key]
        assert "c_wire_per_unit_f" not in entry and "c_wire_per_um_f" not in entry
        assert entry["couplings"] == {name: extraction["couplings"][name]["per_unit_f"] for name in line.couplings}
        assert entry["c_coupling_per_unit_f"] == pytest.approx(coupling, rel=1e-12, abs=0)
        assert entry["c_coupling_per_um_f"] == pytest.approx(coupling_per_um, rel=1e-12, abs=0)

        # expect no device C on a line without a figure, and the same C on lines that share one
        if line.device is None:
            assert device == 0.0
            assert entry["swing"] == "none, no device counted on the line"
        else:
            assert device > 0
            assert by_figure.setdefault(line.device, device) == device

        per_um = device / wire["pitch_um"]
        assert values["c_loaded_per_unit_f"] == pytest.approx(wire["c_ground_per_unit_f"] + coupling + device,
                                                              rel=1e-12, abs=0)
        assert values["c_device_per_um_f"] == pytest.approx(per_um, rel=1e-12, abs=0)
        assert values["c_loaded_per_um_f"] == pytest.approx(wire["c_ground_per_um_f"] + coupling_per_um + per_um,
                                                            rel=1e-12, abs=0)

    # check the row gate input of one tap of each predecode half
    taps = tt_results["taps"]["lines"]
    assert list(taps) == ["PA", "PB"]
    for half, entry in taps.items():
        farads = entry["corners"]["tt"]["c_device_f"]
        other = "PB" if half == "PA" else "PA"
        print(f"  {half} tap: {farads * 1e15:.3f} fF, {entry['swing']}")
        assert farads > 0
        assert entry["swing"] == f"0 V to VDD, {other} and EN at 0 V, unselected row"

    # check the selected row, which is reported only
    selected = tt_results["selected_row"]["lines"]
    assert sorted(selected) == ["EN", "PA", "PB"]
    for line, entry in selected.items():
        farads = entry["corners"]["tt"]["c_device_per_unit_f"]
        print(f"  {line} selected row: {farads * 1e15:.3f} fF, {entry['swing']}")
        assert farads > 0

    # check both access gates of one tile
    wordline = tt_results["lines"]["WL"]["corners"]["tt"]["c_device_per_unit_f"]
    print(f"  WL device C {wordline * 1e15:.3f} fF, expected between 0.5 and 3 fF")
    assert 0.5e-15 < wordline < 3e-15


def test_wordline_against_hand_estimate(tt_results, kit_models):
    print("wire loaded: WL device C at tt against the gate oxide and overlap capacitance of the kit's bin")
    gated = [device for device in bitcell_devices() if device["nodes"][1] == "WL"]
    assert len(gated) == 2 and all(device["model"] == ACCESS_DEVICE for device in gated)

    # add the channel of the device beside Q = 0 and the overlaps of both
    channel = overlap = 0.0
    for device in gated:
        model = kit_models.bin(ACCESS_DEVICE, device["w"], device["l"])
        oxide = model["epsrox"] * EPSILON_0 / model["toxe"]
        width = model["w_m"] + model["xw"] - 2 * model["dwc"]
        length = model["l_m"] + model["xl"] - 2 * model["dlc"]
        overlap += (model["cgso"] + model["cgdo"]) * width + model["cgbo"] * length

        # Count a channel only beside the stored 0, because the other device has source and drain at VDD and
        # stays off over the whole swing.
        if "Q" in (device["nodes"][0], device["nodes"][2]):
            channel += oxide * width * length
        print(f"  {device['name']}: bin {model['name']}, Cox {oxide * 1e3:.3f} fF/um2, gate {width * 1e6:.3f} um "
              f"by {length * 1e6:.4f} um, overlap {model['cgso'] * 1e9:.4f} + {model['cgdo'] * 1e9:.4f} fF/um")
    estimate = channel + overlap

    measured = device_farads(tt_results, "WL")
    ratio = measured / estimate
    print(f"  measured {measured * 1e15:.3f} fF, hand estimate {estimate * 1e15:.3f} fF (channel "
          f"{channel * 1e15:.3f} fF, overlaps {overlap * 1e15:.3f} fF), ratio {ratio:.3f}, bound "
          f"{1 / HAND_FACTOR:.3f} to {HAND_FACTOR:.3f}")
    assert within_bound(ratio)


def test_bitline_against_hand_estimate(tt_results, kit_models):
    print("wire loaded: BL device C at tt against the drain junction of the access device, VDD to VDD/2")
    access = [device for device in bitcell_devices() if device["nodes"][0] == "BL"]
    assert len(access) == 1 and access[0]["model"] == ACCESS_DEVICE
    device = access[0]
    model = kit_models.bin(ACCESS_DEVICE, device["w"], device["l"])
    scale = kit_models.scale
    vdd = corner("tt").vdd

    # split the drain perimeter into its gate edge and the rest
    area = device["ad"] * scale * scale
    gate_edge = model["w_m"] + model["xw"] - 2 * model["dwj"]
    perimeter = device["pd"] * scale
    sidewall = perimeter - gate_edge if model["permod"] == 1 else perimeter
    assert sidewall > 0

    # integrate each junction part over the swing
    parts = {
        "bottom": (area, model["cjd"], model["pbd"], model["mjd"]),
        "sidewall": (sidewall, model["cjswd"], model["pbswd"], model["mjswd"]),
        "gate edge": (gate_edge, model["cjswgd"], model["pbswgd"], model["mjswgd"]),
    }
    junction = 0.0
    for name, (size, c_zero, built_in, grading) in parts.items():
        charge = junction_charge(size, c_zero, built_in, grading, vdd) - junction_charge(
            size, c_zero, built_in, grading, vdd / 2)
        junction += charge / (vdd / 2)
        print(f"  {name}: {charge / (vdd / 2) * 1e15:.4f} fF")

    # Add the drain overlap, because WL holds the gate at 0 V and the model gives cgdo.
    overlap = model["cgdo"] * (model["w_m"] + model["xw"] - 2 * model["dwc"])
    estimate = junction + overlap

    measured = device_farads(tt_results, "BL")
    ratio = measured / estimate
    print(f"  {device['name']}: bin {model['name']}, ad {device['ad']} um2, pd {device['pd']} um, measured "
          f"{measured * 1e15:.3f} fF, hand estimate {estimate * 1e15:.3f} fF (junction {junction * 1e15:.3f} fF, "
          f"overlap {overlap * 1e15:.3f} fF), ratio {ratio:.3f}, bound {1 / HAND_FACTOR:.3f} to {HAND_FACTOR:.3f}")
    assert within_bound(ratio)


# figures, lines and couplings without ngspice

def test_figures_are_listed_apart_from_the_lines():
    print("wire loaded: FIGURES is its own list, with PA and PB figures that no line carries")
    assert [figure.key for figure in FIGURES] == ["wl", "bl", "blb", "en", "pa", "pb",
                                                  "en_selected", "pa_selected", "pb_selected"]
    assert [figure.key for figure in FIGURES if figure.selected] == ["en_selected", "pa_selected", "pb_selected"]
    assert not any(line.name in ("PA", "PB") for line in LINES)
    assert [line.name for line in LINES if line.device is None] == ["ENR", "predecode tapped", "predecode passing"]
    assert TAPS == {"PA": "pa", "PB": "pb"}


def test_every_line_names_a_figure_and_couplings_beside_it():
    print("wire loaded: each line's device is a figure, and each of its couplings runs beside its net")
    figures = {figure.key: figure for figure in FIGURES}
    couplings = {coupling.name: coupling for coupling in COUPLINGS}
    for line in LINES:
        print(f"  {line.name}: device {line.device}, couplings {', '.join(line.couplings) or 'none'}")

        # check the figure that gives the line its device C
        if line.device is not None:
            assert line.device in figures, f"{line.name} names figure {line.device}, which FIGURES lacks"
            figure = figures[line.device]
            assert not figure.selected
            assert figure.cell == FAMILIES[line.family].unit

        # check each coupling by name and by the strips and net that it runs beside
        for name in line.couplings:
            assert name in couplings, f"{line.name} names coupling {name}, which COUPLINGS lacks"
        assert len(set(line.couplings)) == len(line.couplings)
        assert len(line.partners()) == len(line.couplings)

    # check the figure of each predecode half
    for half, key in TAPS.items():
        assert figures[key].line == half and figures[key].cell == "driver_slice" and not figures[key].selected


def test_partners_are_the_neighbour_nets():
    print("wire loaded: partners gives the net across each coupling and refuses one that runs elsewhere")
    by_name = {line.name: line for line in LINES}
    assert by_name["BL"].partners() == ("BLB_0", "BLB_1")
    assert by_name["BLB"].partners() == ("BL_1", "BL_2")
    assert by_name["ENR"].partners() == ("EN",)
    assert by_name["predecode passing"].partners() == ("P_LEFT", "P_RIGHT")

    # check a coupling on other strips and one on the same strips beside other nets
    with pytest.raises(ValueError, match="coupling EN-ENR does not run beside BL_1 of the column3 strips"):
        dataclasses.replace(by_name["BL"], couplings=("EN-ENR",)).partners()
    with pytest.raises(ValueError, match="coupling BLB-BL right does not run beside BL_1 of the column3 strips"):
        dataclasses.replace(by_name["BL"], couplings=("BLB-BL right",)).partners()


# device C a unit at tt and ss, simple and unequal, standing in for two ngspice runs
STAND_IN_DEVICES = {
    "tt": {"wl": 7.5e-16, "bl": 3.2e-16, "blb": 3.3e-16, "en": 1.4e-15, "pa": 2.0e-15, "pb": 1.6e-15,
           "en_selected": 1.1e-15, "pa_selected": 1.2e-15, "pb_selected": 1.3e-15},
    "ss": {"wl": 7.4e-16, "bl": 3.6e-16, "blb": 3.7e-16, "en": 1.5e-15, "pa": 1.9e-15, "pb": 1.7e-15,
           "en_selected": 1.0e-15, "pa_selected": 0.9e-15, "pb_selected": 0.8e-15},
}


def _stand_in_results() -> dict:
    runs = [CornerRun(corner(name), dict(devices)) for name, devices in STAND_IN_DEVICES.items()]
    commit = {"head": None, "work_tree_changed": None}
    return loaded_results(read_extraction(EXTRACTION_CASE), runs, "test", commit, EXTRACTION_CASE)


def test_loaded_c_by_hand():
    print("wire loaded: loaded C is C to ground, each coupling once and the device C, by hand on stand-in values")
    results = _stand_in_results()
    lines = results["lines"]
    assert list(results["corners"]) == ["tt", "ss"]

    # add ground, couplings and device by hand for a few lines
    hand = {
        ("BL", "tt"): 7.2e-16 + 2.7e-16 + 9.0e-19 + 3.2e-16,
        ("BLB", "ss"): 6.75e-16 + 9.0e-19 + 2.25e-16 + 3.7e-16,
        ("BL one column", "tt"): 9.0e-16 + 1.8e-18 + 3.2e-16,
        ("WL bare", "ss"): 3.066e-16 + 7.4e-16,
        ("EN", "tt"): 9.9e-16 + 4.05e-16 + 1.4e-15,
        ("ENR", "ss"): 5.4e-16 + 4.05e-16,
        ("predecode tapped", "tt"): 4.95e-16 + 3.6e-16 + 3.15e-16,
        ("predecode passing", "ss"): 1.8e-16 + 4.5e-16 + 1.35e-16,
    }
    for (line, name), farads in hand.items():
        loaded_c = lines[line]["corners"][name]["c_loaded_per_unit_f"]
        print(f"  {line} at {name}: {loaded_c * 1e15:.4f} fF, by hand {farads * 1e15:.4f} fF")
        assert loaded_c == pytest.approx(farads, rel=1e-12, abs=0)

    # check the a um figures of one line with a device and one without
    bitline = lines["BL"]["corners"]["ss"]
    assert bitline["c_device_per_um_f"] == pytest.approx(0.8e-16, rel=1e-12, abs=0)
    assert bitline["c_loaded_per_um_f"] == pytest.approx(1.6e-16 + 6.02e-17 + 0.8e-16, rel=1e-12, abs=0)
    tapped = lines["predecode tapped"]["corners"]["tt"]
    assert tapped["c_device_per_unit_f"] == 0.0 and tapped["c_device_per_um_f"] == 0.0
    assert tapped["c_loaded_per_um_f"] == pytest.approx(1.1e-16 + 1.5e-16, rel=1e-12, abs=0)

    # check every line against its coupling sum and its figure
    for line in LINES:
        entry = lines[line.name]
        assert list(entry["couplings"]) == list(line.couplings)
        assert entry["c_coupling_per_unit_f"] == pytest.approx(HAND_COUPLINGS[line.name][0], rel=1e-12, abs=0)
        assert entry["c_coupling_per_um_f"] == pytest.approx(HAND_COUPLINGS[line.name][1], rel=1e-12, abs=0)
        for name, devices in STAND_IN_DEVICES.items():
            device = devices[line.device] if line.device else 0.0
            assert entry["corners"][name]["c_device_per_unit_f"] == device

    # check the taps and the selected row, which no loaded C uses
    taps = results["taps"]["lines"]
    assert {half: entry["corners"]["tt"]["c_device_f"] for half, entry in taps.items()} == {"PA": 2.0e-15,
                                                                                           "PB": 1.6e-15}
    assert {half: entry["corners"]["ss"]["c_device_f"] for half, entry in taps.items()} == {"PA": 1.9e-15,
                                                                                           "PB": 1.7e-15}
    selected = results["selected_row"]["lines"]
    assert {line: entry["corners"]["ss"]["c_device_per_unit_f"] for line, entry in selected.items()} == {
        "EN": 1.0e-15, "PA": 0.9e-15, "PB": 0.8e-15}


def test_printed_tables_give_the_taps():
    print("wire loaded: the printed tables give ground, coupling, device and loaded C and the tap of each half")
    text = format_results(_stand_in_results())
    print(text)
    assert "line               ground  coupling  tt device  tt loaded  ss device  ss loaded" in text
    assert re.search(r"^BL +0\.720 +0\.271 +0\.320 +1\.311 +0\.360 +1\.351$", text, re.MULTILINE)
    assert re.search(r"^predecode tapped +0\.495 +0\.675 +0\.000 +1\.170 +0\.000 +1\.170$", text, re.MULTILINE)
    assert "row gate input of one predecode tap (fF)" in text
    assert re.search(r"^PA +2\.000 +1\.900$", text, re.MULTILINE)
    assert re.search(r"^PB +1\.600 +1\.700$", text, re.MULTILINE)
    assert re.search(r"^  PA tap +0 V to VDD, PB and EN at 0 V, unselected row$", text, re.MULTILINE)


# inputs that must fail before ngspice starts

def test_deck_includes_the_schematics_and_the_kit_library():
    print("wire loaded: the deck includes both schematics and the kit's library, and copies no model")
    kit = open_kit()
    deck = bench_deck(kit, corner("ss"), read_schematics())
    assert f'.lib "{kit.models}" ss' in deck
    assert f'.include "{SCHEMATIC_DIR.resolve() / "bitcell.spice"}"' in deck
    assert f'.include "{SCHEMATIC_DIR.resolve() / "driver_slice.spice"}"' in deck
    assert ".model" not in deck.lower()
    assert ".temp 100.0" in deck and "Vsupply VPWR 0 1.6" in deck
    for figure in FIGURES:
        assert deck.count(f"Vmeter_{figure.key} ") == 1
        assert f"meas tran charge_{figure.key} integ i(vmeter_{figure.key})" in deck
    assert deck.count(".ic ") == 3


def test_missing_extraction_fails(tmp_path, capsys):
    with capsys.disabled():
        print("wire loaded: a missing extraction.json fails before ngspice starts")
    started = processes_started()
    status = cli.main(["wire", "loaded", "--extraction", str(tmp_path / "extraction.json"),
                       "--out", str(tmp_path / "capacitance.json"), "--runs", str(tmp_path / "runs")])
    assert status == 1
    assert "extraction.json is missing; run taprow wire extract first" in capsys.readouterr().err
    assert processes_started() == started
    assert not (tmp_path / "capacitance.json").exists()


def _extraction_without(section: str, name: str | None = None) -> str:
    """The extraction case with one section, line or coupling left out."""
    values = json.loads(EXTRACTION_CASE.read_text())
    if name is None:
        del values[section]
    else:
        del values[section][name]
    return json.dumps(values)


def _extraction_with(section: str, name: str, field: str | None, value) -> str:
    """The extraction case with one field of a line or coupling, or the whole entry, replaced."""
    values = json.loads(EXTRACTION_CASE.read_text())
    if field is None:
        values[section][name] = value
    else:
        values[section][name][field] = value
    return json.dumps(values)


def _extraction_of_old_names() -> str:
    """The extraction case with the C to ground under the names that the extraction wrote before couplings."""
    text = EXTRACTION_CASE.read_text()
    assert "c_ground_per_unit_f" in text
    return text.replace("c_ground_per_", "c_wire_per_")


@pytest.mark.parametrize("text, message", [
    ('{"lines": {"WL": ', r"extraction\.json is not JSON"),
    ('{"lines": [], "couplings": {}}', r'has no "lines" object'),
    ("[1, 2]", r'has no "lines" object'),
    (_extraction_without("couplings"), r'extraction\.json has no "couplings" object'),
    ('{"lines": {}, "couplings": []}', r'extraction\.json has no "couplings" object'),
    (_extraction_without("lines", "BLB"), r"extraction\.json lacks line BLB$"),
    (_extraction_without("lines", "ENR"), r"extraction\.json lacks line ENR"),
    (_extraction_without("lines", "predecode passing"), r"extraction\.json lacks line predecode passing"),
    (_extraction_without("couplings", "tapped right"), r"extraction\.json lacks coupling tapped right"),
    (_extraction_without("couplings", "BL-BLB one column"), r"extraction\.json lacks coupling BL-BLB one column"),
    (_extraction_with("couplings", "EN-ENR", None, 4.05e-16), r"extraction\.json lacks coupling EN-ENR"),
    (_extraction_with("couplings", "passing left", "per_um_f", -1e-16),
     r"coupling passing left per_um_f is -1e-16, not a positive number"),
    (_extraction_with("couplings", "BLB-BL right", "per_unit_f", "2.25e-16"),
     r"coupling BLB-BL right per_unit_f is '2\.25e-16', not a number"),
    (_extraction_with("lines", "WL", "c_ground_per_unit_f", "0.4f"),
     r"WL c_ground_per_unit_f is '0\.4f', not a number"),
    (_extraction_with("lines", "predecode tapped", "r_per_um_ohm", None),
     r"predecode tapped r_per_um_ohm is None, not a number"),
    (_extraction_with("lines", "BL", "pitch_um", 0), r"BL pitch_um is 0, not a positive number"),
    (_extraction_with("lines", "EN", "c_ground_per_um_f", True), r"EN c_ground_per_um_f is True, not a number"),
    (_extraction_with("lines", "WL bare", "c_ground_per_um_f", float("inf")),
     r"WL bare c_ground_per_um_f is inf, not a positive number"),
    (_extraction_of_old_names(), r"WL c_ground_per_unit_f is None, not a number"),
])
def test_garbled_extraction_fails(tmp_path, text, message):
    print(f"wire loaded: garbled extraction.json, expecting '{message}'")
    path = tmp_path / "extraction.json"
    path.write_text(text)
    started = processes_started()
    with pytest.raises(LoadedError, match=message):
        measure_loaded(path, tmp_path / "capacitance.json", ["tt"], tmp_path / "runs", command="test")
    assert processes_started() == started


def test_extraction_case_reads():
    print("wire loaded: the extraction case gives every line and the couplings that each line names")
    wire = read_extraction(EXTRACTION_CASE)
    assert list(wire) == [line.name for line in LINES]
    assert wire["WL"]["pitch_um"] == 2.19
    for line in LINES:
        assert list(wire[line.name]["couplings"]) == list(line.couplings)
    assert wire["predecode passing"]["c_ground_per_unit_f"] == 1.8e-16
    assert wire["predecode passing"]["couplings"]["passing left"] == {"per_unit_f": 4.5e-16, "per_um_f": 1.0e-16}

    # check that the case names every coupling that a line names, and no other
    named = {name for line in LINES for name in line.couplings}
    assert set(json.loads(EXTRACTION_CASE.read_text())["couplings"]) == named


@pytest.mark.parametrize("cell", ["bitcell", "driver_slice"])
def test_missing_schematic_fails(tmp_path, cell):
    print(f"wire loaded: {cell}.spice missing")
    for other in ("bitcell", "driver_slice"):
        if other != cell:
            shutil.copy(SCHEMATIC_DIR / f"{other}.spice", tmp_path)
    started = processes_started()
    with pytest.raises(LoadedError, match=rf"schematic .*{cell}\.spice of {cell} is missing"):
        measure_loaded(EXTRACTION_CASE, tmp_path / "capacitance.json", ["tt"], tmp_path / "runs",
                       command="test", schematic_folder=tmp_path)
    with pytest.raises(LoadedError, match=rf"{cell}\.spice of {cell} is missing"):
        loaded.run_corner(open_kit(), corner("tt"), tmp_path / "runs", tmp_path)
    assert processes_started() == started


@pytest.mark.parametrize("change, message", [
    (("XN4 WL Y VGND VGND", "XN4 WL ENR VGND VGND"), r"driver_slice\.spice:\d+: XN4 touches ENR"),
    ((".subckt driver_slice PA PB EN VGND VPWR ENR WL", ".subckt driver_slice PA PB EN VGND VPWR WL"),
     r"driver_slice has ports PA PB EN VGND VPWR WL, but the bench drives"),
    (".subckt driver_slice", r"defines no subcircuit driver_slice"),
])
def test_changed_slice_fails(tmp_path, change, message):
    print(f"wire loaded: changed driver_slice.spice, expecting '{message}'")
    shutil.copy(SCHEMATIC_DIR / "bitcell.spice", tmp_path)
    text = (SCHEMATIC_DIR / "driver_slice.spice").read_text()
    if isinstance(change, tuple):
        assert change[0] in text
        text = text.replace(*change)
    else:
        text = text.replace(change, ".subckt other_slice")
    (tmp_path / "driver_slice.spice").write_text(text)
    with pytest.raises(LoadedError, match=message):
        read_schematics(tmp_path)


# stand-ins for ngspice that fail in one way each

def _results(changes: dict | None = None, drop: str | None = None) -> list:
    """Result lines of a plausible run of every figure, as ngspice prints them, with some replaced or one left
    out."""
    changes = changes or {}
    vdd = corner("tt").vdd
    lines = [f"{POINTS_TAG} 0 900 25000"]
    for figure in FIGURES:
        if figure.key == drop:
            continue
        values = f"1e-15 0 {vdd}" if figure.swing == "rise" else f"-3e-16 {vdd} {vdd / 2}"
        lines.append(f"{loaded.RESULT_TAG} {figure.key} {changes.get(figure.key, values)}")
    return lines


def _result_lines(changes: dict | None = None, drop: str | None = None) -> str:
    """Echo lines of a plausible result of every figure, with some replaced or one left out."""
    return "\n".join(f"echo '{line}'" for line in _results(changes, drop))


FAKE_RUNS = [
    ("exec sleep 30", r"took longer than 1 s at tt, so every figure \(WL, BL, BLB, EN, PA, PB, EN selected row"),
    ("kill -SEGV $$", r"killed by signal 11 at tt, so every figure"),
    (_result_lines() + "\nexit 3", r"exited with code 3 at tt, so every figure"),
    (_result_lines() + "\necho 'Error: measure  charge_bl  integ(TRIG) : no such vector'\necho taprow_done",
     r"reports errors at tt for BL:\n  Error: measure  charge_bl"),
    (_result_lines() + "\necho ' meas tran start_pa_selected find v(pa_selected_line) at=1e-09 failed!'"
                       "\necho taprow_done", r"reports errors at tt for PA selected row:"),
    (_result_lines() + "\necho 'Error: singular matrix'\necho taprow_done",
     r"reports errors at tt for every figure \(WL, .*\):\n  Error: singular matrix"),
    (_result_lines({"wl": ""}) + "\necho taprow_done", r"WL at tt: ngspice printed 0 of the 3 values"),
    (_result_lines({"en": "$&charge_en 0 1.8"}) + "\necho taprow_done", r"EN at tt: the charge is '\$&charge_en'"),
    (_result_lines({"pb_selected": "nan 0 1.8"}) + "\necho taprow_done", r"PB selected row at tt: the charge is 'nan'"),
    (_result_lines(drop="pb") + "\necho taprow_done", r"PB at tt: ngspice printed no result"),
    (_result_lines({"blb": "3e-16 1.8 0.9"}) + "\necho taprow_done",
     r"BLB at tt: a charge of 3e-16 C over -0\.9 V is not a positive capacitance"),
    (_result_lines({"bl": "-3e-16 1.8 1.8"}) + "\necho taprow_done",
     r"BL at tt: the line moved 0 V, not the intended -0\.9 V"),
    (_result_lines({"pa": "1e-15 0 1.8011"}) + "\necho taprow_done",
     r"PA at tt: the line moved 1\.801 V, not the intended 1\.8 V"),
    (_result_lines(), r"stopped before the last figure at tt"),
]


@pytest.mark.parametrize("script, message", FAKE_RUNS)
def test_failed_run_fails(tmp_path, monkeypatch, script, message):
    print(f"wire loaded: stand-in ngspice, expecting '{message.splitlines()[0]}'")
    fake = tmp_path / "fake_ngspice"
    fake.write_text(f"#!/bin/sh\n{script}\n")
    fake.chmod(0o755)
    monkeypatch.setattr(runner, "_ngspice", lambda: str(fake))
    monkeypatch.setattr(loaded, "TIME_LIMIT", 1.0)
    with pytest.raises(LoadedError, match=message):
        loaded.run_corner(open_kit(), corner("tt"), tmp_path / "run")


def test_stand_in_results_pass(tmp_path, monkeypatch):
    print("wire loaded: a stand-in ngspice that prints every figure gives charge over swing")
    fake = tmp_path / "fake_ngspice"
    fake.write_text(f"#!/bin/sh\n{_result_lines()}\necho taprow_done\n")
    fake.chmod(0o755)
    monkeypatch.setattr(runner, "_ngspice", lambda: str(fake))
    result = loaded.run_corner(open_kit(), corner("tt"), tmp_path / "run")
    assert set(result.capacitance) == {figure.key for figure in FIGURES}
    assert result.capacitance["wl"] == pytest.approx(1e-15 / 1.8, rel=1e-12, abs=0)
    assert result.capacitance["bl"] == pytest.approx(3e-16 / 0.9, rel=1e-12, abs=0)



# Each swing is 1.1 mV or 0.9 mV off its intended swing at tt, VDD 1.8 V. A rising line must move 1.8 V
# and a read line -0.9 V.
SWING_FAILS = [
    ("wl", "1e-15 0 1.8011", r"WL at tt: the line moved 1\.801 V, not the intended 1\.8 V"),
    ("wl", "1e-15 0 1.7989", r"WL at tt: the line moved 1\.799 V, not the intended 1\.8 V"),
    ("bl", "-3e-16 1.8 0.9011", r"BL at tt: the line moved -0\.8989 V, not the intended -0\.9 V"),
    ("bl", "-3e-16 1.8 0.8989", r"BL at tt: the line moved -0\.9011 V, not the intended -0\.9 V"),
]
SWING_PASSES = [
    ("wl", "1e-15 0 1.8009", 1e-15 / 1.8009),
    ("wl", "1e-15 0 1.7991", 1e-15 / 1.7991),
    ("bl", "-3e-16 1.8 0.9009", 3e-16 / 0.8991),
    ("bl", "-3e-16 1.8 0.8991", 3e-16 / 0.9009),
]


def test_swing_tolerance_is_one_millivolt():
    print("wire loaded: the swing check allows 1 mV")
    assert SWING_TOLERANCE == 1e-3


@pytest.mark.parametrize("key, values, message", SWING_FAILS)
def test_swing_off_by_more_than_the_tolerance_fails(key, values, message):
    print(f"wire loaded: {key} printing '{values}', 1.1 mV off its swing, expecting '{message}'")
    log = "\n".join(_results({key: values}) + [loaded.DONE_TAG])
    with pytest.raises(LoadedError, match=message):
        judge_log(log, corner("tt"), "loaded.sp", 0)


def test_transient_at_its_cap_fails():
    print("wire loaded: a transient stopped at its point cap fails")
    log = "\n".join(_results() + [loaded.DONE_TAG]).replace(f"{POINTS_TAG} 0 900 ", f"{POINTS_TAG} 0 25000 ")
    with pytest.raises(LoadedError, match="cap of 25000 time points"):
        judge_log(log, corner("tt"), "loaded.sp", 0)
    with pytest.raises(LoadedError, match="no point count"):
        judge_log(log.replace(f"{POINTS_TAG} 0 25000 25000\n", ""), corner("tt"), "loaded.sp", 0)


@pytest.mark.parametrize("key, values, farads", SWING_PASSES)
def test_swing_within_the_tolerance_passes(key, values, farads):
    print(f"wire loaded: {key} printing '{values}', 0.9 mV off its swing, must pass")
    log = "\n".join(_results({key: values}) + [loaded.DONE_TAG])
    capacitance = judge_log(log, corner("tt"), "loaded.sp", 0)
    assert capacitance[key] == pytest.approx(farads, rel=1e-12, abs=0)
    assert capacitance["blb" if key == "bl" else "bl"] == pytest.approx(3e-16 / 0.9, rel=1e-12, abs=0)
