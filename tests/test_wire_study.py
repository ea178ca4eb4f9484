"""Sakurai coefficients, their regression and the gate on the form."""

import json
import math

import pytest

from taprow.kit import open_kit
from taprow.wire.delay import Coefficients
from taprow.wire.line import Step
from taprow.wire.study import (
    GATE,
    MACRO_LINES,
    Ranges,
    Sample,
    StudyError,
    bootstrap,
    closed_form_a,
    coefficients_from,
    draw,
    gate_passes,
    limit_points,
    line_ranges,
    markdown,
    regress,
    relative_errors,
    worst_error,
)
from taprow.wire.line import pi_ladder, run_line

SPANS = Ranges((30.0, 12000.0), (4e-15, 7e-13))


def test_closed_form_a_by_hand():
    print("study: 4/pi^2 ln(8/pi) is 0.37882")
    assert closed_form_a() == pytest.approx(0.405285 * 0.934711, rel=1e-5)


def test_limit_cases_recompute_the_coefficients(tmp_path):
    print("study: the limit cases on 250 pi sections give a near 4/pi^2 ln(8/pi) and b near ln 2")
    a, b = coefficients_from(run_line(pi_ladder(250), limit_points(), tmp_path, open_kit().spinit))
    print(f"  a {a:.5f}, b {b:.5f}")
    assert a == pytest.approx(closed_form_a(), rel=1e-3)
    assert b == pytest.approx(math.log(2), rel=1e-3)


def test_coefficients_from_made_up_delays():
    print("study: a is the first delay over R C and b the second over R_D (C l + C_L)")
    a, b = coefficients_from([Step(380e-12, 1e-9), Step(1.05e-9, 1e-9)])
    assert a == pytest.approx(0.38) and b == pytest.approx(0.7)
    with pytest.raises(StudyError, match="two delays, not 1"):
        coefficients_from([Step(380e-12, 1e-9)])


@pytest.mark.parametrize("worst, passes", [(0.0499, True), (-0.0499, True), (0.0501, False), (-0.0501, False),
                                            (GATE, True), (-GATE, True)])
def test_gate_on_both_sides(worst, passes):
    print(f"study: a worst held-out error of {worst * 100:+.2f}% {'passes' if passes else 'misses'} the 5% gate")
    assert gate_passes(worst) is passes


def test_gate_refuses_a_non_number():
    print("study: a worst error that is not a number fails")
    with pytest.raises(StudyError, match="not a finite number"):
        gate_passes(math.nan)


@pytest.mark.parametrize("errors, index", [([0.01, -0.03, 0.02], 1), ([-0.03, 0.01, 0.02], 0),
                                           ([0.02, 0.01, -0.03], 2), ([0.03, -0.03], 0)])
def test_worst_error_in_any_order(errors, index):
    print(f"study: the worst of {errors} is at {index}")
    assert worst_error(errors) == (index, errors[index])


def test_worst_of_nothing_fails():
    with pytest.raises(StudyError, match="no errors"):
        worst_error([])


def _exact(samples, a, b):
    return [a * s.r_line * s.c_line + b * (s.r_driver * s.c_line + s.r_driver * s.c_load + s.r_line * s.c_load)
            for s in samples]


def test_regression_recovers_made_up_coefficients():
    print("study: delays made with a 0.41 and b 0.66 are regressed back to them")
    samples = draw(SPANS, 30, 7)
    a, b = regress(samples, _exact(samples, 0.41, 0.66))
    assert a == pytest.approx(0.41, rel=1e-9) and b == pytest.approx(0.66, rel=1e-9)
    draws = bootstrap(samples, _exact(samples, 0.41, 0.66), draws=3, seed=5)
    assert all(pair == pytest.approx((0.41, 0.66), rel=1e-9) for pair in draws)


def test_regression_weights_relative_error():
    print("study: one delay 10% high moves the weighted fit less than an unweighted one would allow it to")
    samples = [Sample(0.0, 0.0, 1000.0, 1e-12), Sample(1000.0, 0.0, 1e-3, 1e-12), Sample(1000.0, 1e-12, 1000.0, 1e-12)]
    delays = _exact(samples, 0.4, 0.7)
    delays[2] *= 1.1
    a, b = regress(samples, delays)
    errors = relative_errors(samples, delays, Coefficients(a, b))
    assert max(abs(error) for error in errors) < 0.1


@pytest.mark.parametrize("delays, words", [([1e-12, math.nan], "positive finite"), ([1e-12, -1e-12], "positive finite"),
                                           ([1e-12], "do not pair up")])
def test_garbled_delays_fail(delays, words):
    print(f"study: delays {delays} must fail")
    samples = draw(SPANS, 2, 1)
    with pytest.raises(StudyError, match=words):
        regress(samples, delays)
    with pytest.raises(StudyError, match=words):
        relative_errors(samples, delays, Coefficients(0.4, 0.7))


def test_relative_error_by_hand():
    print("study: a run 2% slower than the form reads an error of -1.96%")
    sample = Sample(1000.0, 0.0, 1e-3, 1e-12)
    form = 0.7 * 1000.0 * 1e-12 + 0.4 * 1e-3 * 1e-12
    assert relative_errors([sample], [form * 1.02], Coefficients(0.4, 0.7))[0] == pytest.approx(1 / 1.02 - 1)


def test_draw_is_fixed_by_its_seed():
    print("study: seed 1 draws the same lines every time, the first held to written-out values")
    first, again = draw(SPANS, 5, 1), draw(SPANS, 5, 1)
    assert first == again and draw(SPANS, 5, 2) != first
    for sample in first:
        assert SPANS.r_ohm[0] <= sample.r_driver <= SPANS.r_ohm[1]
        assert SPANS.c_f[0] <= sample.c_line <= SPANS.c_f[1]
    assert first[0].r_driver == pytest.approx(644.038, rel=1e-5)
    assert first[0].c_load == pytest.approx(3.56121e-14, rel=1e-5)


def _wire_files(tmp_path, drop=None, value=1.0):
    lines, loaded = {}, {}
    for index, name in enumerate(MACRO_LINES):
        lines[name] = {"r_per_unit_ohm": 2.0 + index}
        loaded[name] = {"corners": {"tt": {"c_loaded_per_unit_f": (1.0 + index) * 1e-15}}}
    if drop:
        lines[drop]["r_per_unit_ohm"] = value
    extraction, capacitance = tmp_path / "extraction.json", tmp_path / "capacitance.json"
    extraction.write_text(json.dumps({"lines": lines}))
    capacitance.write_text(json.dumps({"lines": loaded}))
    return extraction, capacitance


def test_line_ranges_by_hand(tmp_path):
    print("study: the spans run from the shortest line's least total to the longest line's largest")
    ranges = line_ranges(*_wire_files(tmp_path))
    # least R: WL (2 ohm) over 4 columns; largest: the last line (8 ohm) over 256 rows
    assert ranges.r_ohm == (8.0, 8.0 * 256)
    assert ranges.c_f[0] == pytest.approx(4e-15) and ranges.c_f[1] == pytest.approx(7e-15 * 256)


@pytest.mark.parametrize("value", [0.0, -1.0, "2", None])
def test_line_ranges_refuse_a_bad_value(tmp_path, value):
    print(f"study: an R a unit of {value!r} on EN must fail naming the line")
    with pytest.raises(StudyError, match="lines EN r_per_unit_ohm is missing or not a positive number"):
        line_ranges(*_wire_files(tmp_path, "EN", value))


def test_report_needs_the_regression():
    print("study: a report without the regression part fails")
    with pytest.raises(StudyError, match="no regression part"):
        markdown({}, {})


@pytest.mark.parametrize("worst, status, words", [(0.0501, 1, "over the gate of 5%"), (-0.0499, 0, "within the gate")])
def test_study_command_exits_on_a_missed_gate(tmp_path, monkeypatch, capsys, worst, status, words):
    print(f"study: the held-out part exits with {status} when the worst error is {worst * 100:+.2f}%")
    from taprow import cli
    from taprow.wire import study

    def held_out(*arguments, **keywords):
        return {"recomputed": {"worst": worst}, "passed": gate_passes(worst)}

    monkeypatch.setattr(study, "run_held_out", held_out)
    coefficients = tmp_path / "coefficients.json"
    coefficients.write_text(json.dumps({"chosen": {"segments": 1000, "a": 0.3787, "b": 0.6931}}))
    found = cli.main(["wire", "study", "--parts", "held-out", "--workers", "1", "--coefficients", str(coefficients),
                      "--out", str(tmp_path / "study.json")])
    assert found == status
    assert words in capsys.readouterr().out
