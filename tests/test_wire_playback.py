"""Wire playback check of the Sakurai form."""

import json
import math

import pytest

from taprow.checks.playback import Comparison, PlaybackError, worst, worst_relative
from taprow.checks.wire_playback import (
    LUMPED_LOAD_SHARE,
    MISS_WORDS,
    LineValues,
    bare_cases,
    describe,
    read_line,
    run_bare,
)
from taprow.kit import open_kit
from taprow.wire.delay import Coefficients

ROUND = Coefficients(0.4, 0.7, "round numbers")


@pytest.mark.parametrize("predicted, passes", [(104.9e-12, True), (105.1e-12, False), (95.1e-12, True),
                                               (94.9e-12, False)])
def test_five_percent_on_both_sides(predicted, passes):
    print(f"playback: {predicted * 1e12:.1f} ps against 100 ps {'passes' if passes else 'misses'} 5%")
    assert Comparison("case", 100e-12, predicted).passed is passes


@pytest.mark.parametrize("predicted, passes", [(11.9e-12, True), (12.1e-12, False), (8.1e-12, True),
                                               (7.9e-12, False)])
def test_two_picoseconds_on_both_sides(predicted, passes):
    print(f"playback: {predicted * 1e12:.1f} ps against 10 ps {'passes' if passes else 'misses'} 2 ps")
    assert Comparison("case", 10e-12, predicted).passed is passes


@pytest.mark.parametrize("simulated, predicted, words", [(0.0, 1e-12, "must be positive"),
                                                         (-1e-12, 1e-12, "must be positive"),
                                                         (math.nan, 1e-12, "simulated delay is not a finite"),
                                                         (1e-12, math.inf, "predicted delay is not a finite"),
                                                         ("1e-12", 1e-12, "simulated delay is not a finite")])
def test_garbled_comparison_fails(simulated, predicted, words):
    print(f"playback: a simulated {simulated!r} and predicted {predicted!r} must fail")
    with pytest.raises(PlaybackError, match=words):
        Comparison("case", simulated, predicted)


def test_worst_in_both_orders():
    print("playback: the worst share of the bound is picked in either order")
    small = Comparison("small", 10e-12, 11.5e-12)   # 1.5 ps of 2 ps
    large = Comparison("large", 1000e-12, 1030e-12)  # 3% of 5%
    assert worst([small, large]).case == "small" and worst([large, small]).case == "small"
    assert worst_relative([small, large]).case == "small" and worst_relative([large, small]).case == "small"
    late = Comparison("late", 1000e-12, 1020e-12)
    early = Comparison("early", 1000e-12, 970e-12)
    assert worst([late, early]).case == "early" and worst([early, late]).case == "early"
    with pytest.raises(PlaybackError, match="no comparison"):
        worst([])


def test_describe_names_a_miss():
    print("playback: a miss is named and counted in the verdict line")
    lines = describe([Comparison("fine", 100e-12, 101e-12), Comparison("far off", 100e-12, 110e-12)])
    assert any(line.startswith("  MISS far off") for line in lines)
    assert lines[-1] == f"wire playback: 1 of 2 comparisons {MISS_WORDS} of 5% or 2 ps"
    assert describe([Comparison("fine", 100e-12, 101e-12)])[-1] == \
        "wire playback: all 1 comparisons within 5% or 2 ps"


def test_bare_cases():
    print("playback: a bare line has two limit cases and five mixed points")
    line = LineValues("BL", 2.0, 1.5e-15)
    cases = bare_cases(line, 100)
    assert len(cases) == 7
    assert (cases[0].r_driver, cases[0].c_load) == (0.0, 0.0)
    assert cases[1].ladder.r_line == pytest.approx(200.0 * 1e-6)
    assert cases[1].r_driver == pytest.approx(200.0) and cases[1].c_load == pytest.approx(LUMPED_LOAD_SHARE * 1.5e-13)
    assert cases[3].r_driver == pytest.approx(200.0) and cases[3].c_load == pytest.approx(1.5e-13)


def test_form_of_a_bare_bitline_by_hand():
    print("playback: the form of a bare BL of 256 units with no driver and no load, by hand")
    line = LineValues("BL", 2.446, 1.2936e-15)
    form = bare_cases(line, 256)[0].ladder.sakurai(0.0, 0.0, ROUND)
    # a r c l^2 + b (r / 2) c l
    hand = 0.4 * 2.446 * 1.2936e-15 * 256 ** 2 + 0.7 * (2.446 / 2) * 1.2936e-15 * 256
    assert form == pytest.approx(hand, rel=1e-12)


def _files(tmp_path, r_unit=2.0, c_unit=1e-15):
    extraction, capacitance = tmp_path / "extraction.json", tmp_path / "capacitance.json"
    extraction.write_text(json.dumps({"lines": {"BL": {"r_per_unit_ohm": r_unit}, "WL": {"r_per_unit_ohm": 700.0}}}))
    capacitance.write_text(json.dumps({"lines": {"BL": {"corners": {"tt": {"c_loaded_per_unit_f": c_unit}}},
                                                 "WL": {"corners": {"tt": {"c_loaded_per_unit_f": 1e-15}}}}}))
    return extraction, capacitance


def test_read_line(tmp_path):
    print("playback: a line's R a unit and loaded C are read from the two results")
    assert read_line("BL", "tt", *_files(tmp_path)) == LineValues("BL", 2.0, 1e-15)


@pytest.mark.parametrize("r_unit, c_unit, words", [
    (0.0, 1e-15, "lines BL r_per_unit_ohm is missing or not a positive number: 0.0"),
    ("2", 1e-15, "lines BL r_per_unit_ohm is missing or not a positive number: '2'"),
    (2.0, None, "lines BL corners tt c_loaded_per_unit_f is missing or not a positive number: None"),
    (2.0, math.inf, "lines BL corners tt c_loaded_per_unit_f is missing or not a positive number: inf"),
    (2.0, math.nan, "c_loaded_per_unit_f is missing or not a positive number: nan")])
def test_read_line_refuses_a_bad_value(tmp_path, r_unit, c_unit, words):
    print(f"playback: R {r_unit!r} and C {c_unit!r} must fail")
    with pytest.raises(PlaybackError, match=words):
        read_line("BL", "tt", *_files(tmp_path, r_unit, c_unit))


def test_read_line_refuses_a_missing_file(tmp_path):
    print("playback: a missing extraction result fails naming make wire")
    with pytest.raises(PlaybackError, match="missing; run make wire first"):
        read_line("BL", "tt", tmp_path / "none.json", tmp_path / "none.json")


def test_bare_bitline_in_ngspice(tmp_path):
    print("playback: a bare BL of 24 units at every case is within the bound of the form")
    extraction, capacitance = _files(tmp_path, 2.446, 1.2936e-15)
    comparisons = run_bare(Coefficients(0.3787, 0.6931, "stand-in"), open_kit().spinit, "tt", {"BL": (24,)},
                           tmp_path / "runs", 1, extraction, capacitance, progress=print)
    print("\n".join(describe(comparisons)))
    assert len(comparisons) == 7 and all(comparison.passed for comparison in comparisons)


def test_playback_stops_at_its_cap(tmp_path, capsys):
    print("playback: the command fails when its bare lines need more transients than its cap")
    from taprow.cli import main

    coefficients = tmp_path / "coefficients.json"
    coefficients.write_text(json.dumps({"chosen": {"segments": 1000, "a": 0.3787, "b": 0.6931}}))
    extraction, capacitance = _files(tmp_path, 2.446, 1.2936e-15)
    status = main(["wire", "playback", "--cap", "10", "--workers", "1", "--coefficients", str(coefficients),
                   "--extraction", str(extraction), "--capacitance", str(capacitance), "--runs", str(tmp_path / "runs")])
    assert status == 1
    assert "BudgetError: stage wire playback" in capsys.readouterr().err


@pytest.mark.parametrize("predicted, status", [(105.1e-12, 1), (104.9e-12, 0)])
def test_playback_command_exits_on_a_miss(tmp_path, monkeypatch, capsys, predicted, status):
    print(f"playback: the command exits with {status} when one comparison reads {predicted * 1e12:.1f} ps for 100 ps")
    from taprow import cli
    from taprow.checks import wire_playback

    monkeypatch.setattr(wire_playback, "run_bare", lambda *arguments, **keywords: [
        Comparison("fine", 100e-12, 100.5e-12), Comparison("case", 100e-12, predicted)])
    coefficients = tmp_path / "coefficients.json"
    coefficients.write_text(json.dumps({"chosen": {"segments": 1000, "a": 0.3787, "b": 0.6931}}))
    assert cli.main(["wire", "playback", "--workers", "1", "--coefficients", str(coefficients)]) == status
    printed = capsys.readouterr().out
    assert (MISS_WORDS in printed) is (status == 1)
