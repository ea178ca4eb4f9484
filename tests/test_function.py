"""Liberty function parsing and arc senses."""

import itertools

import pytest

from taprow.characterise.function import Function, FunctionError, sensitizing_states, timing_sense


def truth(text: str, pins: list) -> list:
    function = Function(text)
    return [function(dict(zip(pins, levels))) for levels in itertools.product((False, True), repeat=len(pins))]


# truth tables in the order A B = 00, 01, 10, 11
OPERATOR_CASES = [
    ("!A", ["A"], [True, False]),
    ("A'", ["A"], [True, False]),
    ("A&B", ["A", "B"], [False, False, False, True]),
    ("A*B", ["A", "B"], [False, False, False, True]),
    ("A B", ["A", "B"], [False, False, False, True]),
    ("A|B", ["A", "B"], [False, True, True, True]),
    ("A+B", ["A", "B"], [False, True, True, True]),
    ("A^B", ["A", "B"], [False, True, True, False]),
    ("!(A&B)", ["A", "B"], [True, True, True, False]),
    ("(A+B)'", ["A", "B"], [True, False, False, False]),
    ("A'B", ["A", "B"], [False, True, False, False]),
    ("A !B", ["A", "B"], [False, False, True, False]),
    ("A (B)", ["A", "B"], [False, False, False, True]),
    ("A&1", ["A"], [False, True]),
    ("A|0", ["A"], [False, True]),
    ("A|1", ["A"], [True, True]),
    ("A&0", ["A"], [False, False]),
]


@pytest.mark.parametrize("text, pins, expected", OPERATOR_CASES)
def test_operators(text, pins, expected):
    print(f"function '{text}' over {pins}")
    assert truth(text, pins) == expected


def test_precedence():
    print("function precedence: inversion, then xor, then and, then or")
    pins = ["A", "B", "C"]
    for levels in itertools.product((False, True), repeat=3):
        a, b, c = levels
        given = dict(zip(pins, levels))
        assert Function("A|B&C")(given) == (a or (b and c))
        assert Function("A&B^C")(given) == (a and (b != c))
        assert Function("A B+C")(given) == ((a and b) or c)
        assert Function("!A^B")(given) == ((not a) != b)
        assert Function("(A|B)&C")(given) == ((a or b) and c)


def test_inputs_and_missing_level():
    print("function inputs are sorted, a missing level fails")
    function = Function("!(B&A) | C")
    assert function.inputs == ["A", "B", "C"]
    with pytest.raises(FunctionError):
        function({"A": True, "B": True})


@pytest.mark.parametrize("text", ["", "A &", "(A|B", "A|B)", "A # B", "A ^^ B", "2", "&A"])
def test_garbled_function_fails(text):
    print(f"garbled function '{text}' fails")
    with pytest.raises(FunctionError):
        Function(text)


def test_inverter_sense():
    print("inv: one state, negative_unate")
    states = sensitizing_states(Function("!A"), "A", ["A"])
    assert states == [({}, "negative_unate")]
    assert timing_sense(states) == "negative_unate"


def test_nand2_sense():
    print("nand2: the other input high, negative_unate")
    function = Function("!(A&B)")
    for pin, other in (("A", "B"), ("B", "A")):
        states = sensitizing_states(function, pin, ["A", "B"])
        assert states == [({other: True}, "negative_unate")]
        assert timing_sense(states) == "negative_unate"


def test_xor_sense():
    print("xor: both states sensitize with opposite senses, non_unate")
    states = sensitizing_states(Function("A^B"), "A", ["A", "B"])
    assert states == [({"B": False}, "positive_unate"), ({"B": True}, "negative_unate")]
    assert timing_sense(states) == "non_unate"


def test_pin_that_never_matters():
    print("a pin that never changes the output has no sense")
    states = sensitizing_states(Function("A|1"), "A", ["A"])
    assert states == []
    with pytest.raises(FunctionError):
        timing_sense(states)
