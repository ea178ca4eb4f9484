"""Liberty boolean functions."""

import itertools
import re

_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z_0-9\[\]]*)|([01])|(.))")


class FunctionError(ValueError):
    pass


def _tokens(text: str) -> list:
    tokens = []
    position = 0
    text = text.strip()
    while position < len(text):
        match = _TOKEN.match(text, position)
        if not match or match.end() == position:
            raise FunctionError(f"function '{text}': cannot read at {position}")
        name, constant, symbol = match.groups()
        if name:
            tokens.append(("name", name))
        elif constant:
            tokens.append(("const", constant == "1"))
        elif symbol in "!'&*|+^()":
            tokens.append(("op", symbol))
        elif not symbol.isspace():
            raise FunctionError(f"function '{text}': unknown symbol '{symbol}'")
        position = match.end()
    return _insert_space_and(tokens)


def _insert_space_and(tokens: list) -> list:
    """Make juxtaposition, which Liberty reads as AND, an explicit operator."""
    result = []
    for token in tokens:
        if result:
            previous = result[-1]
            ends_operand = previous[0] in ("name", "const") or previous[1] in (")", "'")
            starts_operand = token[0] in ("name", "const") or token[1] in ("(", "!")
            if ends_operand and starts_operand:
                result.append(("op", "&"))
        result.append(token)
    return result


class Function:
    """A parsed function that evaluates on a dict of pin levels."""

    def __init__(self, text: str):
        self.text = text
        self._tokens = _tokens(text)
        self._position = 0
        self._tree = self._or()
        if self._position != len(self._tokens):
            raise FunctionError(f"function '{text}': unexpected '{self._tokens[self._position][1]}'")
        self.inputs = sorted({value for kind, value in self._tokens if kind == "name"})

    def _peek(self):
        return self._tokens[self._position] if self._position < len(self._tokens) else (None, None)

    def _take(self):
        token = self._peek()
        self._position += 1
        return token

    def _or(self):
        node = self._and()
        while self._peek()[1] in ("|", "+"):
            self._take()
            node = ("or", node, self._and())
        return node

    def _and(self):
        node = self._xor()
        while self._peek()[1] in ("&", "*"):
            self._take()
            node = ("and", node, self._xor())
        return node

    def _xor(self):
        node = self._unary()
        while self._peek()[1] == "^":
            self._take()
            node = ("xor", node, self._unary())
        return node

    def _unary(self):
        kind, value = self._take()
        if value == "!":
            node = ("not", self._unary())
        elif value == "(":
            node = self._or()
            if self._take()[1] != ")":
                raise FunctionError(f"function '{self.text}': unbalanced parentheses")
        elif kind == "name":
            node = ("pin", value)
        elif kind == "const":
            node = ("const", value)
        else:
            raise FunctionError(f"function '{self.text}': expected an operand, found '{value}'")
        while self._peek()[1] == "'":
            self._take()
            node = ("not", node)
        return node

    def __call__(self, levels: dict) -> bool:
        return _evaluate(self._tree, levels, self.text)


def _evaluate(node, levels, text):
    kind = node[0]
    if kind == "pin":
        if node[1] not in levels:
            raise FunctionError(f"function '{text}': no level for {node[1]}")
        return bool(levels[node[1]])
    if kind == "const":
        return node[1]
    if kind == "not":
        return not _evaluate(node[1], levels, text)
    left, right = _evaluate(node[1], levels, text), _evaluate(node[2], levels, text)
    if kind == "and":
        return left and right
    if kind == "or":
        return left or right
    return left != right


def sensitizing_states(function: Function, pin: str, pins: list) -> list:
    """Levels of the other pins under which the output follows pin, with the arc's sense."""
    others = [name for name in pins if name != pin]
    states = []
    for levels in itertools.product((False, True), repeat=len(others)):
        side = dict(zip(others, levels))
        low = function({**side, pin: False})
        high = function({**side, pin: True})
        if low != high:
            states.append((side, "positive_unate" if high else "negative_unate"))
    return states


def timing_sense(states: list) -> str:
    senses = {sense for _, sense in states}
    if not senses:
        raise FunctionError("the pin never changes the output")
    return senses.pop() if len(senses) == 1 else "non_unate"
