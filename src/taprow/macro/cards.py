"""Compact device model cards."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from ..checks.model_bins import parse_value
from ..spice.statements import StatementError, statements

# kit devices that the compact form replaces, and the prefix of the cards it writes
DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
CARD_PREFIX = "taprow_"

# A size this close to a bin bound stands on it, because a width of 0.42 um times the scale of 1e-6
# falls one rounding short of the bound 4.2e-7, and ngspice still takes the bin that starts there.
RELATIVE_TOLERANCE = 1e-9

# geometry of the instance line that the kit's device passes through to its transistor unchanged
GEOMETRY = ("ad", "as", "pd", "ps")

_LIB = re.compile(r"^\.lib\s+(\S+)\s*$", re.IGNORECASE)
_ENDL = re.compile(r"^\.endl\b", re.IGNORECASE)
_INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.IGNORECASE)
_PARAM = re.compile(r"^\.param\b", re.IGNORECASE)
_SUBCKT = re.compile(r"^\.subckt\s+(\S+)", re.IGNORECASE)
_ENDS = re.compile(r"^\.ends\b", re.IGNORECASE)
_MODEL = re.compile(r"^\.model\s+(\S+)\s+(\S+)\s*(.*)$", re.IGNORECASE)
_OPTION = re.compile(r"^\.options?\s+(.*)$", re.IGNORECASE)
_ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=(?!=)")
_TOKEN = re.compile(r"\s*(?:(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)([A-Za-z]*)|([A-Za-z_]\w*)|(\*\*|[-+*/^(),{}]))")


class CardError(ValueError):
    """A kit model file, expression or device size that the compact form cannot use."""


# expressions

def spice_value(text: str) -> float:
    """A SPICE number with its scale suffix, read as the model-bin check reads one."""
    try:
        return parse_value(text.strip())
    except ValueError as error:
        raise CardError(str(error)) from None


def _tokens(text: str, where: str) -> list:
    tokens, position = [], 0
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            raise CardError(f"{where}: cannot read '{text[position:position + 20]}' in '{text}'")
        digits, letters, name, operator = match.groups()
        if digits is not None:
            tokens.append(("number", spice_value(digits + letters)))
        elif name is not None:
            tokens.append(("name", name.lower()))
        else:
            tokens.append(("operator", {"{": "(", "}": ")", "^": "**"}.get(operator, operator)))
        position = match.end()
        while position < len(text) and text[position].isspace():
            position += 1
    return tokens


class Expression:
    """An ngspice parameter expression, read once and evaluated in a scope.

    The statistical functions return their nominal value plus `draw` times their spread, so that a value
    evaluated at two draws shows whether any statistical term is switched on.
    """

    def __init__(self, text: str, where: str):
        self.text = text
        self.where = where
        self.tokens = _tokens(text, where)
        if not self.tokens:
            raise CardError(f"{where}: empty expression")
        self.names = {value for kind, value in self.tokens if kind == "name"}

    def evaluate(self, lookup, draw: float = 0.0) -> float:
        self._position = 0
        self._lookup = lookup
        self._draw = draw
        value = self._sum()
        if self._position != len(self.tokens):
            raise CardError(f"{self.where}: cannot read '{self.text}' past its value")
        if not math.isfinite(value):
            raise CardError(f"{self.where}: '{self.text}' is not a finite number")
        return value

    def _peek(self):
        return self.tokens[self._position] if self._position < len(self.tokens) else (None, None)

    def _take(self, operator: str) -> bool:
        if self._peek() == ("operator", operator):
            self._position += 1
            return True
        return False

    def _sum(self) -> float:
        value = self._product()
        while True:
            if self._take("+"):
                value += self._product()
            elif self._take("-"):
                value -= self._product()
            else:
                return value

    def _product(self) -> float:
        value = self._unary()
        while True:
            if self._take("*"):
                value *= self._unary()
            elif self._take("/"):
                divisor = self._unary()
                if divisor == 0:
                    raise CardError(f"{self.where}: '{self.text}' divides by zero")
                value /= divisor
            else:
                return value

    def _unary(self) -> float:
        if self._take("-"):
            return -self._unary()
        if self._take("+"):
            return self._unary()
        return self._power()

    def _power(self) -> float:
        base = self._atom()
        if self._take("**"):
            return base ** self._unary()
        return base

    def _atom(self) -> float:
        kind, value = self._peek()
        if kind is None:
            raise CardError(f"{self.where}: '{self.text}' ends early")
        self._position += 1
        if kind == "number":
            return value
        if kind == "operator":
            if value != "(":
                raise CardError(f"{self.where}: unexpected '{value}' in '{self.text}'")
            inner = self._sum()
            if not self._take(")"):
                raise CardError(f"{self.where}: '{self.text}' lacks a closing bracket")
            return inner
        if self._take("("):
            arguments = [self._sum()]
            while self._take(","):
                arguments.append(self._sum())
            if not self._take(")"):
                raise CardError(f"{self.where}: '{self.text}' lacks a closing bracket")
            return self._call(value, arguments)
        return self._lookup(value, self.where)

    def _call(self, name: str, arguments: list) -> float:
        if name == "sqrt" and len(arguments) == 1 and arguments[0] >= 0:
            return math.sqrt(arguments[0])
        if name == "abs" and len(arguments) == 1:
            return abs(arguments[0])
        if name in ("min", "max") and len(arguments) == 2:
            return min(arguments) if name == "min" else max(arguments)
        if name == "agauss" and len(arguments) == 3:
            return arguments[0] + self._draw * arguments[1]
        if name == "gauss" and len(arguments) == 3:
            return arguments[0] * (1 + self._draw * arguments[1])
        raise CardError(f"{self.where}: '{self.text}' calls {name} with {len(arguments)} arguments, "
                        f"which the compact form does not evaluate")


def split_assignments(text: str, where: str) -> list:
    """Name and value text of each assignment of a .param statement or an instance line's tail."""
    found, depth, starts = [], 0, []
    for index, character in enumerate(text):
        if character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
        elif depth == 0:
            match = _ASSIGNMENT.match(text, index)
            if match and (index == 0 or not (text[index - 1].isalnum() or text[index - 1] == "_")):
                starts.append(match)
    if depth != 0:
        raise CardError(f"{where}: unbalanced brackets in '{text}'")
    if not starts or text[:starts[0].start()].strip():
        raise CardError(f"{where}: '{text}' is not a list of name = value")
    for match, following in zip(starts, starts[1:] + [None]):
        value = text[match.end():following.start() if following else len(text)].strip()
        if not value:
            raise CardError(f"{where}: {match.group(1)} has no value")
        found.append((match.group(1).lower(), value))
    return found


# kit files

def _strip_comment(line: str) -> str:
    for mark in (";", " $ ", "\t$ "):
        cut = line.find(mark)
        if cut >= 0:
            line = line[:cut]
    return line.rstrip()


def _read(path: Path) -> list:
    # drop inline comments line by line, before the continuation lines are joined
    if not path.is_file():
        raise CardError(f"kit model file {path} is missing")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CardError(f"kit model file {path} cannot be read: {error}") from None
    text = "\n".join(_strip_comment(line) for line in text.splitlines())
    try:
        return list(statements(path, text))
    except StatementError as error:
        raise CardError(f"kit model file {error}") from None


def _include_path(folder: Path, word: str) -> Path:
    return (folder / word.strip("\"'")).resolve()


@dataclass(frozen=True)
class Bin:
    """One binned card of a kit device: its number, bounds in metres and its statement text."""

    name: str
    number: int
    lmin: float
    lmax: float
    wmin: float
    wmax: float
    kind: str
    parameters: str
    where: str

    def holds(self, length: float, width: float) -> bool:
        return _within(length, self.lmin, self.lmax) and _within(width, self.wmin, self.wmax)


def _within(value: float, low: float, high: float) -> bool:
    # a value on the lower bound belongs to this bin and one on the upper bound to the next
    near_low = abs(value - low) <= RELATIVE_TOLERANCE * abs(low)
    near_high = abs(value - high) <= RELATIVE_TOLERANCE * abs(high)
    return (near_low or value > low) and value < high and not near_high


@dataclass
class Device:
    """A kit transistor subcircuit: its local parameters, its transistor line and its bins."""

    name: str
    header: list
    locals: list
    model: str
    instance: list
    bins: list
    where: str


@dataclass(frozen=True)
class DeviceSize:
    """One distinct transistor size; w and l are the netlist's numbers in microns."""

    device: str
    w: float
    l: float

    def __str__(self) -> str:
        return f"{self.device} w={self.w:.6g} l={self.l:.6g}"

    @property
    def card(self) -> str:
        short = self.device.split("__", 1)[-1]
        return f"{CARD_PREFIX}{short}_w{_name_number(self.w)}_l{_name_number(self.l)}"


def _name_number(value: float) -> str:
    return f"{value:.6g}".replace(".", "p").replace("-", "m").replace("+", "")


@dataclass(frozen=True)
class Card:
    """The compact card of one size at one corner, and the values its transistor lines carry."""

    size: DeviceSize
    bin_name: str
    text: str
    instance: dict


class KitModels:
    """The kit's model section of one process corner: its global parameters and the binned devices."""

    def __init__(self, library: Path, section: str, devices=DEVICES):
        self.library = Path(library)
        self.section = section
        self.parameters = {}
        self.scale = None
        self.devices = {}
        self._values = {}
        self._wanted = {name.lower() for name in devices}
        self._walk_section()
        missing = sorted(self._wanted - set(self.devices))
        if missing:
            raise CardError(f"{self.library} section {section}: no subcircuit {', '.join(missing)}")
        if self.scale is None:
            raise CardError(f"{self.library} section {section}: no scale option, so the device sizes have no unit")

    # reading

    def _walk_section(self):
        lines = _read(self.library)
        inside, found = False, False
        for number, line in lines:
            if not inside:
                match = _LIB.match(line)
                if match and match.group(1).lower() == self.section.lower():
                    inside, found = True, True
                continue
            if _ENDL.match(line):
                inside = False
                continue
            self._statement(self.library, number, line)
        if not found:
            raise CardError(f"kit model file {self.library} has no section '{self.section}'")
        if inside:
            raise CardError(f"kit model file {self.library}: section '{self.section}' has no .endl")

    def _walk_file(self, path: Path, seen: tuple):
        if path in seen:
            raise CardError(f"kit model file {path} includes itself")
        lines = _read(path)
        depth, device = 0, None
        for number, line in lines:
            where = f"{path}:{number}"
            opened = _SUBCKT.match(line)
            if opened:
                depth += 1
                name = opened.group(1).lower()
                if depth == 1 and name in self._wanted:
                    if name in self.devices:
                        raise CardError(f"{where}: subcircuit {name} is defined twice")
                    device = Device(name, line.split()[2:], [], "", [], [], where)
                    self.devices[name] = device
                continue
            if _ENDS.match(line):
                if depth == 0:
                    raise CardError(f"{where}: .ends with no subcircuit")
                depth -= 1
                if depth == 0 and device is not None:
                    self._check_device(device)
                    device = None
                continue
            if depth == 0:
                self._statement(path, number, line, seen + (path,))
            elif device is not None and depth == 1:
                self._device_statement(device, where, line)
        if depth != 0:
            raise CardError(f"kit model file {path}: a subcircuit has no .ends")

    def _statement(self, path: Path, number: int, line: str, seen: tuple = ()):
        where = f"{path}:{number}"
        include = _INCLUDE.match(line)
        if include:
            self._walk_file(_include_path(path.parent, include.group(1)), seen)
        elif _PARAM.match(line):
            for name, value in split_assignments(line[len(".param"):], where):
                self.parameters.setdefault(name, []).append((value, where))
        elif _OPTION.match(line):
            for word in _OPTION.match(line).group(1).split():
                key, _, value = word.partition("=")
                if key.lower() == "scale" and value:
                    self.scale = spice_value(value)
        elif line.lower().startswith(".lib"):
            raise CardError(f"{where}: a .lib call inside the section is not read by the compact form")

    def _device_statement(self, device: Device, where: str, line: str):
        if _PARAM.match(line):
            device.locals += [(name, value, where) for name, value in split_assignments(line[len(".param"):], where)]
            return
        model = _MODEL.match(line)
        if model:
            name, kind, rest = model.groups()
            stem, _, suffix = name.lower().rpartition(".")
            if not suffix.isdigit():
                raise CardError(f"{where}: card {name} of {device.name} is not a numbered bin")
            bounds = dict(split_assignments(rest, where))
            try:
                limits = [spice_value(bounds[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
            except KeyError as error:
                raise CardError(f"{where}: bin {name} of {device.name} has no {error.args[0]}") from None
            device.bins.append(Bin(stem, int(suffix), *limits, kind.lower(), rest, where))
            return
        if line[0] in "mM":
            words = line.split()
            if device.model or len(words) < 6:
                raise CardError(f"{where}: {device.name} must hold one transistor line with a model")
            device.model = words[5].lower()
            device.instance = split_assignments(" ".join(words[6:]), where)
            return
        raise CardError(f"{where}: {device.name} holds '{line[:40]}', which the compact form does not read")

    def _check_device(self, device: Device):
        if not device.model or not device.bins:
            raise CardError(f"{device.where}: {device.name} has no transistor line or no bins")
        stems = {each.name for each in device.bins}
        if stems != {device.model}:
            raise CardError(f"{device.where}: the bins of {device.name} are {sorted(stems)}, and its transistor "
                            f"uses {device.model}")
        for name in GEOMETRY:
            value = dict(device.instance).get(name)
            if value is not None and value.replace(" ", "") != "{" + name + "}":
                raise CardError(f"{device.where}: {device.name} passes {name} = {value}, not the instance's own")

    # values

    def global_value(self, name: str, where: str, draw: float = 0.0, trail: tuple = ()) -> float:
        key = (name, draw)
        if key in self._values:
            return self._values[key]
        if name in trail:
            raise CardError(f"{where}: parameter {name} refers to itself")
        definitions = self.parameters.get(name)
        if not definitions:
            raise CardError(f"{where}: parameter {name} is not defined in section {self.section} of "
                            f"{self.library}")
        if len({value for value, _ in definitions}) > 1:
            places = ", ".join(place for _, place in definitions)
            raise CardError(f"parameter {name} is defined more than once, differently, at {places}")
        value, place = definitions[0]
        expression = Expression(value, place)
        result = expression.evaluate(lambda other, at: self.global_value(other, at, draw, trail + (name,)), draw)
        self._values[key] = result
        return result

    def card(self, size: DeviceSize) -> Card:
        """The compact card of one size, with the transistor line's values, at this section's corner."""
        device = self.devices.get(size.device.lower())
        if device is None:
            raise CardError(f"the compact form has no device {size.device}; it has {', '.join(sorted(self.devices))}")
        chosen = self.bin_of(size)
        scopes = [self._local_scope(device, size, draw) for draw in (0.0, 1.0)]

        # evaluate each braced value of the card
        def value_text(match, where):
            expression = Expression(match.group(1), where)
            values = [expression.evaluate(self._lookup(scope, draw), draw) for scope, draw in zip(scopes, (0.0, 1.0))]
            if values[0] != values[1]:
                raise CardError(f"{where}: '{match.group(1)}' of {size} depends on a statistical term that is "
                                f"switched on")
            return repr(values[0])

        parameters = re.sub(r"\{([^{}]*)\}", lambda match: value_text(match, chosen.where), chosen.parameters)
        text = f".model {size.card} {chosen.kind}\n" + _wrap_card(parameters)

        # evaluate the transistor line, less its geometry
        instance = {}
        for name, value in device.instance:
            if name in ("l", "w") or name in GEOMETRY:
                continue
            expression = Expression(value, device.where)
            values = [expression.evaluate(self._lookup(scope, draw), draw) for scope, draw in zip(scopes, (0.0, 1.0))]
            if values[0] != values[1]:
                raise CardError(f"{device.where}: {name} of {size} depends on a statistical term that is switched on")
            instance[name] = values[0]
        return Card(size, f"{chosen.name}.{chosen.number}", text, instance)

    def bin_of(self, size: DeviceSize) -> Bin:
        """The bin that holds a size, as the kit's subcircuit picks it."""
        device = self.devices.get(size.device.lower())
        if device is None:
            raise CardError(f"the compact form has no device {size.device}")
        length, width = size.l * self.scale, size.w * self.scale
        found = [each for each in device.bins if each.holds(length, width)]
        if not found:
            raise CardError(f"no bin of {size.device} at {self.section} holds {size} (l {length:.4g} m, "
                            f"w {width:.4g} m)")
        if len(found) > 1:
            raise CardError(f"bins {', '.join(str(each.number) for each in found)} of {size.device} at "
                            f"{self.section} all hold {size}")
        return found[0]

    def _local_scope(self, device: Device, size: DeviceSize, draw: float) -> dict:
        scope = {}
        for word in device.header:
            name, _, value = word.partition("=")
            if value:
                scope[name.lower()] = Expression(value, device.where).evaluate(self._lookup(scope, draw), draw)
        given = {"w": size.w, "l": size.l}
        for name, value, where in device.locals:
            if name in given:
                scope[name] = given[name]
            elif name in GEOMETRY:
                scope[name] = math.nan
            else:
                scope[name] = Expression(value, where).evaluate(self._lookup(scope, draw), draw)
        missing = sorted(set(given) - set(scope))
        if missing:
            raise CardError(f"{device.where}: {device.name} has no parameter {', '.join(missing)}")
        return scope

    def _lookup(self, scope: dict, draw: float):
        def lookup(name, where):
            if name in scope:
                value = scope[name]
                if math.isnan(value):
                    raise CardError(f"{where}: a card value depends on the instance's {name}")
                return value
            return self.global_value(name, where, draw)
        return lookup


def _wrap_card(parameters: str) -> str:
    words = split_assignments(parameters, "card")
    lines = []
    for start in range(0, len(words), 4):
        lines.append("+ " + " ".join(f"{name}={value}" for name, value in words[start:start + 4]))
    return "\n".join(lines) + "\n"


_loaded = {}


def kit_models(library: Path, section: str) -> KitModels:
    """The kit's model section, read once a process."""
    key = (Path(library).resolve(), section.lower())
    if key not in _loaded:
        _loaded[key] = KitModels(library, section)
    return _loaded[key]


def section_of(corner_name: str) -> str:
    """The kit's model section of a taprow corner."""
    from ..corners import corner

    try:
        return corner(corner_name).process
    except KeyError as error:
        raise CardError(str(error.args[0])) from None
