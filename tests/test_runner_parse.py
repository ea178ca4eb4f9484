"""Deck rendering and result parsing, without ngspice."""

import pytest

from taprow.spice.runner import (
    DONE_TAG, POINTS_TAG, RESULT_TAG, Circuit, Point, SpiceError, parse_bench, parse_results, point_values, render_batch,
    render_point, spice_number,
)

TEMPLATE = """\
* runner test bench
.param ramp=1e-10 load=1e-15
Vin in 0 pwl(0 0 ${tstart} 0 '${tstart}+ramp' ${vdd})
Cload out 0 'load'

.control
* measures of one point
tran ${step} ${stop}
meas tran delay trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1
meas tran slew trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1
.endc
.end
"""

FIELDS = {"tstart": 1e-10, "vdd": 1.8, "step": 1e-12}
DECK = "build/runs/inv/A_rise.sp"


def points() -> list:
    return [
        Point("A rise slew 0.01 load 0.0005", {"ramp": 1.25e-11, "load": 5e-16}, {"stop": 3e-9}),
        Point("A rise slew 1.5 load 0.16", {"ramp": 1.875e-9, "load": 1.6e-13}, {"stop": 5e-9}),
    ]


def test_parse_bench():
    print("parse_bench: circuit, block and measures of a template")
    bench = parse_bench("arc", TEMPLATE)
    assert bench.measures() == ["delay", "slew"]
    assert bench.circuit.startswith("* runner test bench")
    assert ".control" not in bench.circuit
    assert "Cload out 0 'load'" in bench.circuit
    block = bench.block(None)
    assert list(bench.blocks) == ["main"]
    assert "* measures of one point" not in block
    assert ".endc" not in block and ".end" not in block
    assert block.splitlines()[0] == "tran ${step} ${stop}"


def test_parse_bench_without_control_fails():
    print("parse_bench: a template with no .control block fails")
    text = TEMPLATE.replace(".control\n", "")
    with pytest.raises(SpiceError, match="no .control"):
        parse_bench("arc", text)
    with pytest.raises(SpiceError):
        parse_bench("arc", TEMPLATE.replace(".endc\n", ""))


def test_parse_bench_without_measures_fails():
    print("parse_bench: a .control block that measures nothing fails")
    text = "\n".join(line for line in TEMPLATE.splitlines() if not line.startswith("meas"))
    with pytest.raises(SpiceError, match="measures nothing"):
        parse_bench("arc", text)


def test_render_batch():
    print("render_batch: alterparam lines and measures suffixed with the point index")
    bench = parse_bench("arc", TEMPLATE)
    lines = render_batch(Circuit(bench, FIELDS), points()).splitlines()
    assert "Vin in 0 pwl(0 0 1e-10 0 '1e-10+ramp' 1.8)" in lines
    start = lines.index(".control")
    assert lines[start + 1] == "set noaskquit"
    assert lines[start + 2 :] == [
        "alterparam ramp=1.25e-11",
        "alterparam load=5e-16",
        "reset",
        "stop after 65000",
        "tran 1e-12 3e-09",
        "let taprow_count = length(time)",
        f'echo "{POINTS_TAG} 0 $&taprow_count 65000"',
        "delete all",
        "meas tran delay_0 trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1",
        "meas tran slew_0 trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1",
        f'echo "{RESULT_TAG} 0 delay=$&delay_0 slew=$&slew_0"',
        "destroy all",
        "alterparam ramp=1.875e-09",
        "alterparam load=1.6e-13",
        "reset",
        "stop after 105000",
        "tran 1e-12 5e-09",
        "let taprow_count = length(time)",
        f'echo "{POINTS_TAG} 1 $&taprow_count 105000"',
        "delete all",
        "meas tran delay_1 trig v(in) val=0.9 rise=1 targ v(out) val=0.9 fall=1",
        "meas tran slew_1 trig v(out) val=1.44 fall=1 targ v(out) val=0.36 fall=1",
        f'echo "{RESULT_TAG} 1 delay=$&delay_1 slew=$&slew_1"',
        "destroy all",
        f'echo "{DONE_TAG}"',
        "quit",
        ".endc",
        ".end",
    ]


def test_render_batch_missing_field_fails():
    print("render_batch: a template field with no value fails")
    bench = parse_bench("arc", TEMPLATE)
    with pytest.raises(SpiceError, match="vdd"):
        render_batch(Circuit(bench, {"tstart": 1e-10, "step": 1e-12}), points())


BLOCKS = """\
* two-block bench
.param level=0 ramp=1e-10 half='level/2'
Vin in 0 pwl(0 0 1e-10 'level')

.control
* block first
tran 1e-12 ${stop}
meas tran top find v(in) at=${stop}
* block second
tran 1e-12 ${stop}
meas tran low min v(in)
meas tran high max v(in)
.endc
.end
"""


def test_blocks_and_their_measures():
    print("parse_bench: '* block' lines divide the control lines, each block with its own measures")
    bench = parse_bench("two", BLOCKS)
    assert list(bench.blocks) == ["first", "second"]
    assert bench.measures("first") == ["top"]
    assert bench.measures("second") == ["low", "high"]
    with pytest.raises(SpiceError, match="must name one of the blocks"):
        bench.measures()
    with pytest.raises(SpiceError, match="no block 'third'"):
        bench.measures("third")


def test_block_twice_and_empty_block_fail():
    print("parse_bench: a block named twice, or a block that measures nothing, fails")
    with pytest.raises(SpiceError, match="stands twice"):
        parse_bench("two", BLOCKS.replace("* block second", "* block first"))
    with pytest.raises(SpiceError, match="block 'second' measures nothing"):
        parse_bench("two", BLOCKS.replace("meas tran low min v(in)\nmeas tran high max v(in)\n", ""))


def test_numeric_parameters_only():
    print("Circuit: numeric .param values are the point parameters; an expression is derived and left out")
    circuit = Circuit(parse_bench("two", BLOCKS), {})
    assert circuit.parameters == {"level": 0.0, "ramp": 1e-10}


def test_left_out_parameter_goes_back():
    print("render_point: a parameter a point leaves out is set back to its declared value")
    circuit = Circuit(parse_bench("two", BLOCKS), {})
    point = Point("only ramp", {"ramp": 2e-10}, {"stop": 1e-9}, "first")
    lines = render_point(circuit, 3, point, point_values(circuit, point)).splitlines()
    assert lines[:3] == ["alterparam level=0.0", "alterparam ramp=2e-10", "reset"]
    assert "meas tran top_3 find v(in) at=1e-09" in lines


def test_held_values_need_no_line():
    print("render_point: values that ngspice holds already get no alterparam line, the others do")
    circuit = Circuit(parse_bench("two", BLOCKS), {})
    point = Point("level up", {"level": 1.8, "ramp": 1e-10}, {"stop": 1e-9}, "second")
    values = point_values(circuit, point)
    lines = render_point(circuit, 0, point, values, held={"level": 0.0, "ramp": 1e-10}).splitlines()
    assert lines[:2] == ["alterparam level=1.8", "reset"]
    held_all = render_point(circuit, 1, point, values, held={"level": 1.8, "ramp": 1e-10}).splitlines()
    assert held_all[0] == "reset"


@pytest.mark.parametrize("name", ["half", "nosuch"])
def test_unknown_or_derived_parameter_fails(name):
    print(f"point_values: setting '{name}', which is not a numeric .param, fails")
    circuit = Circuit(parse_bench("two", BLOCKS), {})
    with pytest.raises(SpiceError, match=name):
        point_values(circuit, Point("bad", {name: 1.0}, {"stop": 1e-9}, "first"))


def test_spice_number():
    print("spice_number: exact text, and non-finite values fail")
    assert float(spice_number(0.1 + 0.2)) == 0.1 + 0.2
    assert spice_number(2) == "2.0"
    with pytest.raises(SpiceError):
        spice_number(float("nan"))
    with pytest.raises(SpiceError):
        render_batch(Circuit(parse_bench("arc", TEMPLATE), FIELDS),
                     [Point("bad", {"ramp": float("inf")}, {"stop": 1e-9})])


def log(*results: str, points: int = 1200) -> str:
    lines = ["Circuit: * runner test bench", "Doing analysis at TEMP = 25.000000"]
    for text in results:
        lines.append(f"{POINTS_TAG} {text.split()[0]} {points} 65000")
        lines.append(f"{RESULT_TAG} {text}")
    lines.append(DONE_TAG)
    return "\n".join(lines) + "\n"


GOOD = ("0 delay=1.234567e-11 slew=2.5e-11", "1 delay=3.4e-10 slew=1.2e-09")


def test_parse_good_log():
    print("parse_results: a good log gives every measure of every point")
    bench = parse_bench("arc", TEMPLATE)
    results = parse_results(bench, points(), log(*GOOD), DECK)
    assert results == [{"delay": 1.234567e-11, "slew": 2.5e-11}, {"delay": 3.4e-10, "slew": 1.2e-09}]


def test_parse_from_later_index():
    print("parse_results: a session reads its point at a later index")
    bench = parse_bench("arc", TEMPLATE)
    results = parse_results(bench, points()[:1], log("7 delay=1e-11 slew=2e-11"), DECK, first=7)
    assert results == [{"delay": 1e-11, "slew": 2e-11}]


def test_garbled_result_line_fails():
    print("parse_results: a garbled result line fails")
    bench = parse_bench("arc", TEMPLATE)
    with pytest.raises(SpiceError, match="garbled"):
        parse_results(bench, points(), log(GOOD[0], "one delay=3.4e-10 slew=1.2e-09"), DECK)


def test_point_reported_twice_fails():
    print("parse_results: a point reported twice fails")
    bench = parse_bench("arc", TEMPLATE)
    with pytest.raises(SpiceError, match="twice"):
        parse_results(bench, points(), log(GOOD[0], GOOD[0], GOOD[1]), DECK)


def test_missing_point_fails():
    print("parse_results: a log missing a point fails, naming the deck and the point")
    bench = parse_bench("arc", TEMPLATE)
    with pytest.raises(SpiceError) as failure:
        parse_results(bench, points(), log(GOOD[0]) + "Error: simulation aborted\n", DECK)
    message = str(failure.value)
    assert DECK in message and points()[1].label in message
    assert "simulation aborted" in message


def test_missing_measure_fails():
    print("parse_results: a result line that lacks a measure fails")
    bench = parse_bench("arc", TEMPLATE)
    with pytest.raises(SpiceError, match="lacks slew"):
        parse_results(bench, points(), log(GOOD[0], "1 delay=3.4e-10"), DECK)


EMPTY = (GOOD[0], "1 delay= slew=1.2e-09")


def test_empty_measure_fails():
    print("parse_results: an empty measure fails, naming the deck and the point")
    bench = parse_bench("arc", TEMPLATE)
    for optional in ((), ("slew",)):
        with pytest.raises(SpiceError) as failure:
            parse_results(bench, points(), log(*EMPTY), DECK, optional=optional)
        message = str(failure.value)
        assert DECK in message and points()[1].label in message and "delay" in message


def test_empty_optional_measure_is_none():
    print("parse_results: an empty measure listed optional reads as None")
    bench = parse_bench("arc", TEMPLATE)
    results = parse_results(bench, points(), log(*EMPTY), DECK, optional=("delay",))
    assert results[1] == {"delay": None, "slew": 1.2e-09}
    assert results[0]["delay"] == 1.234567e-11


@pytest.mark.parametrize("text", ["abc", "1.2e-9s", "nan", "inf", "1,5e-10"])
def test_non_numeric_value_fails(text):
    print(f"parse_results: a measure of '{text}' fails")
    bench = parse_bench("arc", TEMPLATE)
    with pytest.raises(SpiceError, match="gave"):
        parse_results(bench, points(), log(GOOD[0], f"1 delay={text} slew=1.2e-09"), DECK)
