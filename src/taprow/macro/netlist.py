"""Macro netlist renderer."""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import jinja2.meta

from ..templates import check_fields
from ..wire.predecode import FEWEST_ROWS, MOST_ROWS, address_bits, halves, taps
from ..wire.report import read_json
from .pattern import FEWEST_COLUMNS, MOST_COLUMNS, column_instance

ROOT = Path(__file__).resolve().parents[3]
BLOCK_DIR = ROOT / "spice" / "blocks"
DEFAULT_EXTRACTION = Path("build/wire/extraction.json")
DEFAULT_OUT = Path("build/netlist")

# forms of the netlist: each transistor a kit subcircuit, or an M element on a card of its size and corner
FORMS = ("subckt", "compact")

BLOCKS = ("input_register", "wordline_driver", "bitcell_column", "precharge", "sense_stage", "output_latch")
DEVICES = {"n": "sky130_fd_pr__nfet_01v8", "p": "sky130_fd_pr__pfet_01v8"}
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")

# Diffusion lengths of the drawn tile and slice: a contacted end 0.29 um long, and a diffusion shared
# with the neighbouring gate 0.175 um on each side. The periphery is not drawn yet, so its devices take
# their area and perimeter from these lengths.
END_UM = 0.29
SHARED_UM = 0.175
LENGTH_UM = 0.15

# names a line of port names before a continuation
PORTS_A_LINE = 12

# Device widths (um) of the periphery. The row gate, wordline inverter and bitcell are the drawn ones
# and are written in their templates.
SIZES = {
    "clock_first": {"n": 0.84, "p": 1.68},
    "clock_second": {"n": 2.0, "p": 4.0},
    "gate": {"n": 0.84, "p": 1.68},
    "gate_bar": {"n": 0.84, "p": 1.68},
    "latch_pass": {"n": 0.42, "p": 0.42},
    "latch_store": {"n": 0.42, "p": 0.84},
    "latch_keep": {"n": 0.42, "p": 0.42},
    "address_out": {"n": 0.84, "p": 1.68},
    "flop_pass": {"n": 0.42, "p": 0.42},
    "flop_store": {"n": 0.42, "p": 0.84},
    "flop_keep": {"n": 0.42, "p": 0.42},
    "flop_out": {"n": 0.42, "p": 0.84},
    "data_load": {"n": 0.42, "p": 0.42},
    "enable_first": {"n": 1.0, "p": 2.0},
    "enable_second": {"n": 4.0, "p": 8.0},
    "predecode_gate": {"n": 1.26, "p": 0.84},
    "predecode_driver": {"n": 2.0, "p": 4.0},
    "precharge_first": {"n": 1.0, "p": 2.0},
    "precharge_second": {"n": 2.0, "p": 4.0},
    "precharge": {"p": 1.0},
    "equaliser": {"p": 0.84},
    "keeper": {"p": 0.42, "l": 1.0},
    "sense": {"n": 0.42, "p": 1.26},
    "latch": {"n": 0.42, "p": 0.84},
    "q_first": {"n": 0.42, "p": 0.84},
    "q_second": {"n": 1.0, "p": 2.0},
}


class MacroError(ValueError):
    """A macro size or an extraction result that the renderer cannot use."""


@dataclass(frozen=True)
class Size:
    """An array of R rows by W columns."""

    rows: int
    width: int

    def __post_init__(self):
        for name, value, fewest, most in (("row", self.rows, FEWEST_ROWS, MOST_ROWS),
                                          ("column", self.width, FEWEST_COLUMNS, MOST_COLUMNS)):
            if isinstance(value, bool) or not isinstance(value, int):
                raise MacroError(f"the {name} count must be a whole number, not {value!r}")
            if not fewest <= value <= most:
                raise MacroError(f"{value} {name}s is outside the macro's range of {fewest} to {most}")

    @property
    def address_bits(self) -> int:
        return address_bits(self.rows)

    @property
    def name(self) -> str:
        return f"taprow_r{self.rows}_w{self.width}"


# extracted lines and couplings that the netlist reads, and the kind of end value each must have
LINE_KEYS = {
    "WL": ("r_per_unit_ohm", "c_ground_per_unit_f"),
    "WL bare": ("r_end_ohm", "c_end_f"),
    "BL": ("r_per_unit_ohm", "c_ground_per_unit_f", "r_end_ohm"),
    "BLB": ("r_per_unit_ohm", "c_ground_per_unit_f", "r_end_ohm"),
    "EN": ("r_per_unit_ohm", "c_ground_per_unit_f", "r_end_ohm"),
    "ENR": ("r_per_unit_ohm", "c_ground_per_unit_f", "r_end_ohm", "c_end_f"),
    "predecode tapped": ("r_per_unit_ohm", "c_ground_per_unit_f", "r_end_ohm"),
    "predecode passing": ("r_per_unit_ohm", "c_ground_per_unit_f"),
}
END_KINDS = {
    "WL bare": "once a line",
    "BL": "every unit",
    "BLB": "every unit",
    "EN": "every unit",
    "ENR": "once a line",
    "predecode tapped": "every unit",
}
COUPLING_KEYS = ("BL-BLB", "BLB-BL left", "BLB-BL right", "EN-ENR", "tapped left", "tapped right",
                 "passing right")


def _value(path, where: str, record: dict, key: str) -> float:
    if not isinstance(record, dict) or key not in record:
        raise MacroError(f"{path}: the extraction result has no {where} {key}")
    value = record[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MacroError(f"{path}: {where} {key} is not a number: {value!r}")
    if value <= 0:
        raise MacroError(f"{path}: {where} {key} must be positive, not {value!r}")
    return float(value)


def read_wire(path=DEFAULT_EXTRACTION) -> dict:
    """R, C to ground and coupling of every line segment that the netlist carries, from the extraction
    result; a missing or garbled value fails naming it."""
    path = Path(path)
    result = read_json(path, MacroError)

    # read each line and check what its end value stands for
    lines = result.get("lines")
    if not isinstance(lines, dict):
        raise MacroError(f"{path}: the extraction result has no lines")
    values = {}
    for line, keys in LINE_KEYS.items():
        record = lines.get(line)
        if not isinstance(record, dict):
            raise MacroError(f"{path}: the extraction result has no line {line}")
        values[line] = {key: _value(path, f"line {line}", record, key) for key in keys}
        if line in END_KINDS and record.get("r_end_kind") != END_KINDS[line]:
            raise MacroError(f"{path}: the R end value of line {line} stands for '{record.get('r_end_kind')}', "
                             f"and the netlist needs '{END_KINDS[line]}'")

    # read the couplings and the dummy pitch
    couplings = result.get("couplings")
    if not isinstance(couplings, dict):
        raise MacroError(f"{path}: the extraction result has no coupling values")
    coupling = {}
    for name in COUPLING_KEYS:
        if name not in couplings:
            raise MacroError(f"{path}: the extraction result has no coupling {name}")
        coupling[name] = _value(path, f"coupling {name}", couplings[name], "per_unit_f")
    dummy = result.get("dummy_pitch")
    if not isinstance(dummy, dict):
        raise MacroError(f"{path}: the extraction result has no dummy pitch")

    return {
        "wl": {"r_unit": values["WL"]["r_per_unit_ohm"], "c_ground": values["WL"]["c_ground_per_unit_f"],
               "r_end": values["WL bare"]["r_end_ohm"], "c_end": values["WL bare"]["c_end_f"]},
        "dummy": {"r": _value(path, "dummy pitch", dummy, "r_ohm"),
                  "c_ground": _value(path, "dummy pitch", dummy, "c_ground_f")},
        "bl": {"r_unit": values["BL"]["r_per_unit_ohm"], "c_ground": values["BL"]["c_ground_per_unit_f"],
               "r_contact": values["BL"]["r_end_ohm"]},
        "blb": {"r_unit": values["BLB"]["r_per_unit_ohm"], "c_ground": values["BLB"]["c_ground_per_unit_f"],
                "r_contact": values["BLB"]["r_end_ohm"]},
        "bl_blb": coupling["BL-BLB"],
        "blb_next": coupling["BLB-BL right"],
        "bl_neighbour": coupling["BLB-BL left"],
        "en": {"r_unit": values["EN"]["r_per_unit_ohm"], "c_ground": values["EN"]["c_ground_per_unit_f"],
               "r_stub": values["EN"]["r_end_ohm"]},
        "enr": {"r_unit": values["ENR"]["r_per_unit_ohm"], "c_ground": values["ENR"]["c_ground_per_unit_f"],
                "r_end": values["ENR"]["r_end_ohm"], "c_end": values["ENR"]["c_end_f"]},
        "en_enr": coupling["EN-ENR"],
        "tapped": {"r_unit": values["predecode tapped"]["r_per_unit_ohm"],
                   "c_ground": values["predecode tapped"]["c_ground_per_unit_f"],
                   "r_stub": values["predecode tapped"]["r_end_ohm"]},
        "passing": {"r_unit": values["predecode passing"]["r_per_unit_ohm"],
                    "c_ground": values["predecode passing"]["c_ground_per_unit_f"]},
        "tapped_left": coupling["tapped left"],
        "tapped_right": coupling["tapped right"],
        "passing_right": coupling["passing right"],
        "source": str(path),
    }


# device lines

def _number(value: float) -> str:
    return f"{value:.6g}"


def _side(width: float, side) -> tuple[float, float]:
    # area and perimeter of one side of a device by its diffusion kind
    if side == "end":
        return width * END_UM, 2 * (width + END_UM)
    if side == "shared":
        return width * SHARED_UM, width + 2 * SHARED_UM
    raise MacroError(f"unknown diffusion side '{side}'; it must be 'end' or 'shared'")


def fet(name, drain_net, gate, source_net, body, polarity, width, length=LENGTH_UM, drain="end", source="end",
        ad=None, pd=None, as_=None, ps=None) -> str:
    """One transistor as a kit subcircuit instance, with drain and source area and perimeter from the kind of
    each diffusion, or as given."""
    if polarity not in DEVICES:
        raise MacroError(f"device {name}: polarity must be n or p, not {polarity!r}")
    if ad is None:
        ad, pd = _side(width, drain)
    if as_ is None:
        as_, ps = _side(width, source)
    return (f"X{name} {drain_net} {gate} {source_net} {body} {DEVICES[polarity]} w={_number(width)} "
            f"l={_number(length)} ad={_number(ad)} pd={_number(pd)} as={_number(as_)} ps={_number(ps)}")


def inverter(name, input_net, output, size) -> str:
    return "\n".join((fet(f"M{name}_n", output, input_net, "VGND", "VNB", "n", size["n"]),
                      fet(f"M{name}_p", output, input_net, "VPWR", "VPB", "p", size["p"])))


def transmission(name, input_net, output, n_gate, p_gate, size) -> str:
    return "\n".join((fet(f"M{name}_n", output, n_gate, input_net, "VNB", "n", size["n"]),
                      fet(f"M{name}_p", output, p_gate, input_net, "VPB", "p", size["p"])))


def _stack(name, inputs, output, rail, body, polarity, width) -> list:
    # series devices from the output to the rail, the first input next to the output
    lines = []
    for index, input_net in enumerate(inputs):
        top = output if index == 0 else f"{name}_{polarity}{index}"
        bottom = rail if index == len(inputs) - 1 else f"{name}_{polarity}{index + 1}"
        lines.append(fet(f"M{name}_{polarity}{index + 1}", top, input_net, bottom, body, polarity, width,
                         drain="end" if index == 0 else "shared",
                         source="end" if index == len(inputs) - 1 else "shared"))
    return lines


def _parallel(name, inputs, output, rail, body, polarity, width) -> list:
    # devices side by side, sharing the diffusions between them
    last = len(inputs) - 1
    return [fet(f"M{name}_{polarity}{index + 1}", output, input_net, rail, body, polarity, width,
                drain="shared" if last else "end", source="end" if index in (0, last) else "shared")
            for index, input_net in enumerate(inputs)]


def nand(name, inputs, output, size) -> str:
    return "\n".join(_stack(name, inputs, output, "VGND", "VNB", "n", size["n"])
                     + _parallel(name, inputs, output, "VPWR", "VPB", "p", size["p"]))


def nor(name, inputs, output, size) -> str:
    return "\n".join(_parallel(name, inputs, output, "VGND", "VNB", "n", size["n"])
                     + _stack(name, inputs, output, "VPWR", "VPB", "p", size["p"]))


def resistor(name, first, second, ohm) -> str:
    return f"R{name} {first} {second} {_number(ohm)}"


def capacitor(name, first, second, farad) -> str:
    return f"C{name} {first} {second} {_number(farad)}"


def bits(stem: str, count: int) -> list:
    return [f"{stem}{index}" for index in range(count)]


def pairs(first: str, second: str, count: int) -> list:
    return [name for index in range(count) for name in (f"{first}{index}", f"{second}{index}")]


def wrap(names) -> str:
    """Port or node names on continuation lines."""
    names = list(names)
    chunks = [" ".join(names[start:start + PORTS_A_LINE]) for start in range(0, len(names), PORTS_A_LINE)]
    return "\n+ ".join(chunks)


def _environment() -> jinja2.Environment:
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(str(BLOCK_DIR)), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True, keep_trailing_newline=True,
                                     autoescape=False)
    environment.globals.update(fet=fet, inverter=inverter, transmission=transmission, nand=nand, nor=nor,
                               resistor=resistor, capacitor=capacitor, bits=bits, pairs=pairs, wrap=wrap)
    return environment


def template_fields(block: str) -> set:
    """The fields that a block template reads, besides the sizes and the device helpers."""
    environment = _environment()
    try:
        source = environment.loader.get_source(environment, f"{block}.sp")[0]
    except jinja2.TemplateNotFound:
        raise MacroError(f"block template {BLOCK_DIR / (block + '.sp')} is missing") from None
    return jinja2.meta.find_undeclared_variables(environment.parse(source)) - set(environment.globals) - {"sizes"}


def render_block(block: str, **fields) -> str:
    """One block template with its fields; a field that the template reads and is not given fails, and so
    does one that it does not read."""
    if block not in BLOCKS:
        raise MacroError(f"unknown block '{block}'; taprow has {', '.join(BLOCKS)}")
    check_fields(template_fields(block), fields, f"block {block}", MacroError)
    try:
        return _environment().get_template(f"{block}.sp").render(sizes=SIZES, **fields)
    except jinja2.UndefinedError as error:
        raise MacroError(f"block {block}: a template value is missing: {error}") from None


# predecode bus

@dataclass(frozen=True)
class BusLine:
    """One predecode line: its half, the latch outputs its gate decodes, and the rows that tap it."""

    name: str
    half: str
    number: int
    inputs: tuple
    rows: frozenset

    @property
    def code_text(self) -> str:
        return " and ".join(self.inputs)


def bus_lines(size: Size) -> list:
    """Every predecode line in bus order, PA0 first and the last PB line last."""
    low, high = halves(size.rows)
    lines = []
    for half, first_bit, count in (("PA", 0, low), ("PB", low, high)):
        for number, rows in enumerate(taps(size.rows)[half]):
            inputs = tuple(f"AT{first_bit + bit}" if number >> bit & 1 else f"AC{first_bit + bit}"
                           for bit in range(count))
            lines.append(BusLine(f"{half}{number}", half, number, inputs, frozenset(rows)))
    return lines


@dataclass(frozen=True)
class BusCoupling:
    name: str
    net: str
    other: str
    value: float


def bus_couplings(size: Size, lines: list, wire: dict) -> list:
    """The coupling capacitors of each row between bus neighbours.

    A pair with a tapped line takes the tapped line's value toward the other, the left line's when both are
    tapped, and a pair of passing lines the passing value. The first and last lines of the bus couple on
    their outer side to VGND with the value of their own kind.
    """
    couplings = []
    for row in range(size.rows):
        in_row = []
        for left, right in zip(lines, lines[1:]):
            if row in left.rows:
                value = wire["tapped_right"]
            elif row in right.rows:
                value = wire["tapped_left"]
            else:
                value = wire["passing_right"]
            in_row.append(BusCoupling(f"{left.name}_{right.name}_{row}", f"{left.name}_{row}",
                                      f"{right.name}_{row}", value))
        first, last = lines[0], lines[-1]
        in_row.append(BusCoupling(f"{first.name}_edge_{row}", f"{first.name}_{row}", "VGND",
                                  wire["tapped_left"] if row in first.rows else wire["passing_right"]))
        in_row.append(BusCoupling(f"{last.name}_edge_{row}", f"{last.name}_{row}", "VGND",
                                  wire["tapped_right"] if row in last.rows else wire["passing_right"]))
        couplings.append(in_row)
    return couplings


# the macro

@dataclass
class Netlist:
    """A rendered macro netlist and what it holds."""

    size: Size
    text: str
    extraction: str
    path: Path | None = None
    blocks: dict = field(default_factory=dict)
    form: str = "subckt"
    models: str | None = None
    cards: int = 0

    @property
    def transistors(self) -> int:
        return count_transistors(self.text)[self.size.name]


def _top(size: Size) -> str:
    rows, width, bits_count = size.rows, size.width, size.address_bits
    ports = ["CLK"] + bits("A", bits_count) + bits("D", width) + bits("Q", width) + list(SUPPLIES)
    lines = [f".subckt {size.name} {wrap(ports)}", "", "* input register and wordline driver"]
    lines.append("Xinput " + wrap(["CLK"] + bits("A", bits_count) + bits("D", width) + ["ENR", "CLKI", "CLKB"]
                                  + pairs("AT", "AC", bits_count) + bits("DQ", width) + list(SUPPLIES))
                 + " input_register")
    lines.append("Xdriver " + wrap(["CLKI", "ENR"] + pairs("AT", "AC", bits_count)
                                   + [f"WL{row}_0" for row in range(rows)] + list(SUPPLIES)) + " wordline_driver")

    # chain the columns on the wordlines; the last BLB couples to the far dummy lines on VPWR
    lines += ["", "* array, column 0 next to the wordline driver"]
    for column in range(width):
        nodes = [f"WL{row}_{column}" for row in range(rows)] + [f"WL{row}_{column + 1}" for row in range(rows)]
        nodes += [f"BL{column}_{row}" for row in range(rows)]
        nodes += [f"BL{column + 1}_{row}" if column + 1 < width else "VPWR" for row in range(rows)]
        nodes += [f"BL{column}", f"BLB{column}", "VPWR", "VGND"]
        cell = "bitcell_column_first" if column == 0 else "bitcell_column"
        lines.append(f"{column_instance(column)} {wrap(nodes)} {cell}")

    lines += ["", "* column periphery"]
    lines.append("Xprecharge " + wrap(["CLKI"] + pairs("BL", "BLB", width) + pairs("SBL", "SBLB", width)
                                      + list(SUPPLIES)) + " precharge")
    lines.append("Xsense " + wrap(pairs("BL", "BLB", width) + pairs("SBL", "SBLB", width) + list(SUPPLIES))
                 + " sense_stage")
    lines.append("Xlatch " + wrap(pairs("SBL", "SBLB", width) + bits("Q", width) + list(SUPPLIES)) + " output_latch")
    lines.append(f".ends {size.name}")
    return "\n".join(lines) + "\n"


def render(rows: int, width: int, extraction=DEFAULT_EXTRACTION) -> Netlist:
    """The flat macro netlist of one size: every block subcircuit and the macro that instantiates them."""
    size = Size(rows, width)
    wire = read_wire(extraction)
    lines = bus_lines(size)
    blocks = {
        "input_register": render_block("input_register", address_bits=size.address_bits, width=width),
        "wordline_driver": render_block("wordline_driver", rows=rows, address_bits=size.address_bits, bus=lines,
                                        wire=wire, couplings=bus_couplings(size, lines, wire)),
        "bitcell_column_first": render_block("bitcell_column", name="bitcell_column_first", rows=rows,
                                             first=True, wire=wire),
        "bitcell_column": render_block("bitcell_column", name="bitcell_column", rows=rows, first=False, wire=wire),
        "precharge": render_block("precharge", columns=width),
        "sense_stage": render_block("sense_stage", columns=width),
        "output_latch": render_block("output_latch", columns=width),
    }
    header = [
        f"* taprow macro {size.name}: {rows} rows, {width} columns, {size.address_bits} address bits",
        f"* Generated by taprow.macro.netlist from spice/blocks/ and {extraction}; do not edit.",
        "* Device models are not included; a bench includes the kit's library at its corner.",
        "",
    ]
    text = "\n".join(header) + "\n".join(blocks.values()) + "\n" + _top(size)
    return Netlist(size, text, str(extraction), blocks=blocks)


def write(netlist: Netlist, out=DEFAULT_OUT) -> Path:
    """Write the netlist as OUT/NAME.sp, or OUT/CORNER/NAME.sp in the compact form."""
    folder = Path(out) if netlist.form == "subckt" else Path(out) / netlist.models
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{netlist.size.name}.sp"
    temporary = path.with_suffix(".sp.part")
    temporary.write_text(netlist.text)
    temporary.replace(path)
    netlist.path = path
    return path


def model_lines(kit, netlist: Netlist, corner) -> list:
    """The lines that give a bench the netlist's device models at a corner: the kit's library for the
    subcircuit form, and none for the compact form, whose cards must be those of the corner."""
    if netlist.form == "compact":
        if netlist.models != corner.process:
            raise MacroError(f"{netlist.path}: the device cards are those of {netlist.models}, and the bench runs "
                             f"at {corner.process}")
        return []
    return [f'.lib "{kit.models}" {corner.process}']


# compact form

_DEVICE_LINE = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_01v8) w=(\S+) l=(\S+) (.*)$")


def compact(netlist: Netlist, models) -> Netlist:
    """The same netlist with each transistor an M element on the card of its size at the models' corner.

    models is the kit's model section (taprow.macro.cards.KitModels) of the corner; each distinct size gets
    one card, written once above the subcircuits.
    """
    from .cards import DeviceSize

    if netlist.form != "subckt":
        raise MacroError(f"{netlist.size.name} is already in the {netlist.form} form")

    # rewrite every device line, collecting its size
    cards = {}

    def element(match) -> str:
        name, drain, gate, source, body, device, width, length, geometry = match.groups()
        size = DeviceSize(device, float(width), float(length))
        if size not in cards:
            cards[size] = models.card(size)
        values = " ".join(f"{key}={value:.12g}" for key, value in cards[size].instance.items())
        element_name = name if name[0] in "mM" else "M" + name
        return (f"{element_name} {drain} {gate} {source} {body} {size.card} w={width} l={length} {geometry} "
                f"{values}")

    blocks = {}
    for block, text in netlist.blocks.items():
        lines = []
        for line in text.splitlines():
            rewritten = _DEVICE_LINE.sub(element, line)
            if rewritten == line and "sky130_fd_pr__" in line:
                raise MacroError(f"block {block}: cannot read the device line '{line}'")
            lines.append(rewritten)
        blocks[block] = "\n".join(lines) + "\n"

    # write the cards once, above the subcircuits
    ordered = sorted(cards.values(), key=lambda card: (card.size.device, card.size.l, card.size.w))
    header = [
        f"* taprow macro {netlist.size.name}: {netlist.size.rows} rows, {netlist.size.width} columns, "
        f"{netlist.size.address_bits} address bits, compact form at {models.section}",
        f"* Generated by taprow.macro.netlist from spice/blocks/ and {netlist.extraction}, with device cards from",
        f"* section {models.section} of {models.library}; do not edit.",
        "* Each card is the kit's bin for one device size with the mismatch switch off. The file sets the kit's",
        "* scale, so a bench needs no library of the kit.",
        "",
        f".option scale={models.scale!r}",
        "",
    ]
    for card in ordered:
        header.append(f"* {card.size} at {models.section}: kit bin {card.bin_name}")
        header.append(card.text)
    text = "\n".join(header) + "\n".join(blocks.values()) + "\n" + _top(netlist.size)
    return Netlist(netlist.size, text, netlist.extraction, blocks=blocks, form="compact", models=models.section,
                   cards=len(cards))


# transistor count

_SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
_TRANSISTOR = "<m element>"
_ENDS = re.compile(r"^\s*\.ends\b", re.IGNORECASE)


def _joined(text: str) -> list:
    # join continuation lines and drop comments
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MacroError("a continuation line opens the netlist")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped)
    return joined


def count_transistors(text: str) -> dict:
    """Transistors of every subcircuit in a netlist, counting those of the subcircuits it instantiates."""
    bodies = {}
    current = None
    for line in _joined(text):
        opened = _SUBCKT.match(line)
        if opened:
            if current is not None:
                raise MacroError(f"subcircuit {opened.group(1)} opens inside {current}")
            current = opened.group(1).lower()
            bodies[current] = []
        elif _ENDS.match(line):
            if current is None:
                raise MacroError("a .ends has no subcircuit")
            current = None
        elif current is not None and line[0] in "xX":
            tokens = [token for token in line.split() if "=" not in token]
            bodies[current].append(tokens[-1].lower())
        elif current is not None and line[0] in "mM":
            bodies[current].append(_TRANSISTOR)
    if current is not None:
        raise MacroError(f"subcircuit {current} has no .ends")

    counted = {}

    def count(name: str, seen: tuple) -> int:
        if name in seen:
            raise MacroError(f"subcircuit {name} instantiates itself")
        if name not in counted:
            total = 0
            for model in bodies[name]:
                if model == _TRANSISTOR or model in {device.lower() for device in DEVICES.values()}:
                    total += 1
                elif model in bodies:
                    total += count(model, seen + (name,))
                else:
                    raise MacroError(f"subcircuit {name} instantiates {model}, which the netlist lacks")
            counted[name] = total
        return counted[name]

    return {name: count(name, ()) for name in bodies}
