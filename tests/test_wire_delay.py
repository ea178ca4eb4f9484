"""Elmore and Sakurai delay of a line, and the line's step response in ngspice."""

import json
import math

import pytest

from taprow.kit import open_kit
from taprow.spice.runner import SpiceError
from taprow.wire import line as line_module
from taprow.wire.delay import Coefficients, DelayError, Ladder, elmore, read_coefficients, sakurai
from taprow.wire.line import (
    LineError,
    LinePoint,
    distributed_point,
    ladder_point,
    pi_ladder,
    render_ladder,
    rendered_ladder,
    run_line,
)

# round coefficients for the hand figures, unequal so that a swap shows
ROUND = Coefficients(0.4, 0.7, "round numbers")


def test_elmore_by_hand():
    print("delay: Elmore of 500 ohm and 100 fF, driven through 1 kohm into 10 fF")
    # 1k x 100f + 1k x 10f + 500 x 10f + 500 x 100f / 2 = 100 + 10 + 5 + 25 ps
    assert elmore(500.0, 100e-15, 1000.0, 10e-15) == pytest.approx(140e-12, rel=1e-12)
    assert elmore(500.0, 100e-15) == pytest.approx(25e-12, rel=1e-12)


def test_sakurai_by_hand():
    print("delay: Sakurai form of the same line with a 0.4 and b 0.7")
    # 0.4 x 500 x 100f + 0.7 x (100 + 10 + 5) ps = 20 + 80.5 ps
    assert sakurai(500.0, 100e-15, 1000.0, 10e-15, ROUND) == pytest.approx(100.5e-12, rel=1e-12)
    assert sakurai(500.0, 100e-15, 0.0, 0.0, ROUND) == pytest.approx(20e-12, rel=1e-12)
    assert sakurai(0.0, 100e-15, 1000.0, 0.0, ROUND) == pytest.approx(70e-12, rel=1e-12)


@pytest.mark.parametrize("value", [-1.0, math.nan, math.inf, "1", True, None])
def test_bad_line_values_fail(value):
    print(f"delay: a line R of {value!r} must fail")
    with pytest.raises(DelayError, match="line R must"):
        elmore(value, 1e-15)
    with pytest.raises(DelayError, match="line R must"):
        sakurai(value, 1e-15, 0.0, 0.0, ROUND)


@pytest.mark.parametrize("a, b", [(0.0, 0.7), (0.4, -0.7), (math.nan, 0.7)])
def test_bad_coefficients_fail(a, b):
    print(f"delay: coefficients a {a}, b {b} must fail")
    with pytest.raises(DelayError, match="coefficient"):
        Coefficients(a, b)


def test_ladder_elmore_by_hand():
    print("delay: Elmore of a two-unit ladder behind one start section")
    ladder = Ladder("WL", 100.0, 2e-15, 2, start=((50.0, 1e-15),))
    # Each R charges every C past it: the driver and the start R all 1 + 2 + 2 + 3 fF with the far load,
    # the first unit 2 + 2 + 3 fF and the second 2 + 3 fF.
    expected = 200 * 8e-15 + 50 * 8e-15 + 100 * 7e-15 + 100 * 5e-15
    assert ladder.elmore(200.0, 3e-15) == pytest.approx(expected, rel=1e-12)
    assert ladder.r_line == 200.0 and ladder.c_line == pytest.approx(4e-15)
    assert ladder.c_total == pytest.approx(5e-15, rel=1e-12)


def test_uniform_ladder_is_the_form_and_half_a_unit():
    print("delay: a uniform ladder's form is the textbook form plus b times half a unit's R times C l")
    ladder = Ladder("BL", 3.0, 1.5e-15, 40)
    textbook = sakurai(ladder.r_line, ladder.c_line, 700.0, 20e-15, ROUND)
    assert ladder.sakurai(700.0, 20e-15, ROUND) == pytest.approx(textbook + 0.7 * 1.5 * ladder.c_line, rel=1e-12)
    assert ladder.quadratic() == pytest.approx(3.0 * 1.5e-15 * 1600, rel=1e-12)


@pytest.mark.parametrize("units, start, words", [(0, (), "unit count"), (2.0, (), "unit count"),
                                                 (2, ((1.0,),), "start section 0"),
                                                 (2, ((1.0, -1e-15),), "start section 0 C")])
def test_bad_ladder_fails(units, start, words):
    print(f"delay: a ladder of {units!r} units and start {start!r} must fail")
    with pytest.raises(DelayError, match=words):
        Ladder("BL", 1.0, 1e-15, units, start)


def _coefficient_file(tmp_path, record) -> str:
    path = tmp_path / "coefficients.json"
    path.write_text(record if isinstance(record, str) else json.dumps(record))
    return path


def test_coefficients_file_reads(tmp_path):
    print("delay: the chosen coefficients of a coefficient run are read with their source")
    path = _coefficient_file(tmp_path, {"chosen": {"segments": 1000, "a": 0.38, "b": 0.69}})
    found = read_coefficients(path)
    assert (found.a, found.b) == (0.38, 0.69) and "1000 segments" in found.source


@pytest.mark.parametrize("record, words", [
    ("{not json", "is not JSON"),
    ({"runs": []}, "no chosen coefficients"),
    ({"chosen": {"segments": 1000, "a": 0.38}}, "lack b"),
    ({"chosen": {"segments": 1000, "a": 0.0, "b": 0.69}}, "coefficient a must be positive"),
    ({"chosen": {"segments": 1000, "a": "0.38", "b": 0.69}}, "coefficient a must be a finite number"),
])
def test_garbled_coefficients_file_fails(tmp_path, record, words):
    print(f"delay: a coefficient file {str(record)[:40]} must fail")
    with pytest.raises(DelayError, match=words):
        read_coefficients(_coefficient_file(tmp_path, record))


def test_missing_coefficients_file_fails(tmp_path):
    print("delay: a missing coefficient file names make wire")
    with pytest.raises(DelayError, match="missing; run make wire first"):
        read_coefficients(tmp_path / "none.json")


def test_ladder_template_fields():
    print("line: the ladder template refuses a missing field, an unknown one and a short capacitor list")
    with pytest.raises(LineError, match="the template field capacitors is missing"):
        render_ladder(name="line", resistors=["1"])
    with pytest.raises(LineError, match="reads no field sections"):
        render_ladder(name="line", resistors=["1"], capacitors=["0", "1e-15"], sections=1)
    with pytest.raises(LineError, match="2 resistors need 3 capacitors, not 2"):
        render_ladder(name="line", resistors=["1", "1"], capacitors=["0", "1e-15"])
    with pytest.raises(LineError, match="at least one section"):
        pi_ladder(0)


def test_garbled_or_missing_template_fails(tmp_path, monkeypatch):
    print("line: a garbled or missing ladder template fails naming it")
    (tmp_path / "ladder.sp").write_text("{% for value in resistors %}\nR{{ value }\n")
    monkeypatch.setattr(line_module, "TEMPLATE_DIR", tmp_path)
    with pytest.raises(LineError, match="cannot be read"):
        render_ladder(name="line", resistors=["1"], capacitors=["0", "1"])
    with pytest.raises(LineError, match="missing"):
        render_ladder("nothing", name="line")


def test_pi_ladder_text():
    print("line: two pi sections put a quarter of C at each end and a half in the middle")
    text = pi_ladder(2)
    assert "R0 NEAR N1 {rline/2}" in text and "R1 N1 FAR {rline/2}" in text
    assert "C0 NEAR 0 {cline/4}" in text and "C1 N1 0 {cline/2}" in text and "C2 FAR 0 {cline/4}" in text


def test_rendered_ladder_text():
    print("line: a rendered ladder puts each section's C at the node past its R")
    text = rendered_ladder(Ladder("WL", 700.0, 1e-15, 2, start=((200.0, 2.5e-16),)))
    assert "R0 NEAR N1 200.0" in text and "R2 N2 FAR 700.0" in text
    assert "C0 NEAR 0 0" in text and "C1 N1 0 2.5e-16" in text and "C3 FAR 0 1e-15" in text


def test_bad_point_fails():
    print("line: a point with a negative value or no delay fails")
    with pytest.raises(LineError, match="r_driver must be a finite number"):
        LinePoint("p", -1.0, 0.0, 1.0, 1e-15, 1e-12)
    with pytest.raises(LineError, match="no delay to time"):
        distributed_point("p", 0.0, 0.0, 0.0, 0.0)


def test_one_section_by_hand(tmp_path):
    print("line: one pi section, no driver and no load, in ngspice: t50 = ln 2 R C / 2 and 20-80% = ln 4 R C / 2")
    steps = run_line(pi_ladder(1), [distributed_point("one section", 0.0, 0.0, 1000.0, 1e-12)], tmp_path,
                     open_kit().spinit)
    print(f"  delay {steps[0].delay_s * 1e12:.4f} ps, slew {steps[0].slew_s * 1e12:.4f} ps")
    assert steps[0].delay_s == pytest.approx(math.log(2) * 500e-12, rel=1e-3)
    assert steps[0].slew_s == pytest.approx(math.log(4) * 500e-12, rel=1e-3)


def test_rendered_line_against_its_elmore(tmp_path):
    print("line: a driver-dominated rendered ladder in ngspice is ln 2 times its Elmore delay to 0.1%")
    ladder = Ladder("BL", 2.0, 1e-15, 10, start=((100.0, 0.0),))
    steps = run_line(rendered_ladder(ladder), [ladder_point("driven", ladder, 1e6, 0.0)], tmp_path, open_kit().spinit)
    assert steps[0].delay_s == pytest.approx(math.log(2) * ladder.elmore(1e6, 0.0), rel=1e-3)


def test_measure_out_of_the_run_fails(tmp_path):
    print("line: a transient too short for its 50% crossing fails naming the point")
    point = LinePoint("short", 1000.0, 0.0, 1.0, 1e-12, 1e-13)
    with pytest.raises(SpiceError, match="point short: measure t20 failed"):
        run_line(pi_ladder(4), [point], tmp_path, open_kit().spinit)


def test_points_past_the_cap_fail(tmp_path):
    print("line: in a stage with a cap, a ladder of two points fails past a cap of 1 and runs at a cap of 2")
    from taprow.spice.pool import Budget, BudgetError, install_budget

    points = [distributed_point(f"p{index}", 0.0, 0.0, 1000.0, 1e-12) for index in range(2)]
    try:
        install_budget(Budget("wire test", 1))
        with pytest.raises(BudgetError, match="needs 2 transients with 0 used, over the cap of 1"):
            run_line(pi_ladder(2), points, tmp_path / "past", open_kit().spinit)
        budget = Budget("wire test", 2)
        install_budget(budget)
        run_line(pi_ladder(2), points, tmp_path / "at", open_kit().spinit)
        assert budget.used == 2
    finally:
        install_budget(None)
