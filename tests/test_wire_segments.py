"""Segment study of the wire model."""

import copy
import json
import math
import re

import pytest

from taprow.kit import open_kit
from taprow.wire import segments
from taprow.wire.segments import (DRIVER_RATIOS, LOAD_RATIOS, SECTIONS, PairResult, SegmentError, Study, from_json,
                                  least_sections, markdown, run_ladder, study_point, to_json)


def _errors(*values) -> dict:
    return dict(zip(SECTIONS, values, strict=True))


def _falling(first: float) -> dict:
    # halve the error at each further section
    return {n: first / 2 ** (n - 1) for n in SECTIONS}


def _made_up_study() -> Study:
    # give each pair errors that fall with N from a first error set by the pair's place in the grid
    pairs = {}
    for row, driver in enumerate(DRIVER_RATIOS):
        for column, load in enumerate(LOAD_RATIOS):
            first = 0.2 / (1 + row + column)
            pairs[(driver, load)] = PairResult(driver, load, 1e-10 * (1 + row), 2e-10 * (1 + column),
                                               _falling(first), _falling(-first / 2))
    return Study(pairs, 4, 12.5)


@pytest.mark.parametrize("errors, limit, expected", [
    # unequal errors falling with N, then the same errors rising with N
    (_errors(0.08, 0.04, 0.02, 0.009, 0.004, 0.002, 0.0009, 0.0005, 0.0003, 0.0002), 0.01, 4),
    (_errors(0.08, 0.04, 0.02, 0.009, 0.004, 0.002, 0.0009, 0.0005, 0.0003, 0.0002), 0.001, 7),
    (_errors(0.0002, 0.0003, 0.0005, 0.0009, 0.002, 0.004, 0.009, 0.02, 0.04, 0.08), 0.01, None),
    (_errors(0.0002, 0.0003, 0.0005, 0.0009, 0.002, 0.004, 0.009, 0.02, 0.04, 0.08), 0.001, None),
    # negative errors count by their size
    (_errors(-0.08, -0.04, -0.02, -0.009, -0.004, -0.002, -0.0009, -0.0005, -0.0003, -0.0002), 0.01, 4),
])
def test_least_sections_of_unequal_errors_in_both_orders(errors, limit, expected):
    print(f"segments: errors {list(errors.values())} under {limit} need N = {expected}")
    assert least_sections(errors, limit) == expected
    assert least_sections(dict(reversed(list(errors.items()))), limit) == expected


@pytest.mark.parametrize("limit", [0.01, 0.001])
def test_least_sections_just_inside_and_just_past_the_limit(limit):
    print(f"segments: an error of N = 3 just inside {limit} counts, and one just past it does not")
    inside = _errors(3 * limit, 2 * limit, limit * (1 - 1e-9), *[limit / 2] * 7)
    past = _errors(3 * limit, 2 * limit, limit * (1 + 1e-9), *[limit / 2] * 7)
    at = _errors(3 * limit, 2 * limit, limit, *[limit / 2] * 7)
    assert least_sections(inside, limit) == 3
    assert least_sections(past, limit) == 4
    assert least_sections(at, limit) == 4

    # a last N just past the limit leaves none
    assert least_sections(_errors(*[limit / 2] * 9, -limit * (1 + 1e-9)), limit) is None


def test_least_sections_all_below_and_none_below():
    print("segments: errors all below 1% need N = 1, and errors all above it need more than 10")
    assert least_sections(_errors(*[0.009] * 10), 0.01) == 1
    assert least_sections(_errors(*[0.011] * 10), 0.01) is None


def test_least_sections_skips_a_dip_below_the_limit():
    print("segments: N = 2 dips below 1% and N = 3 rises past it, so the least N is 4")
    errors = _errors(0.03, 0.005, 0.012, 0.008, 0.006, 0.004, 0.003, 0.002, 0.001, 0.0005)
    assert least_sections(errors, 0.01) == 4


@pytest.mark.parametrize("errors, limit, message", [
    (_errors(*[0.001] * 10), 0.0, "the error limit must be a positive finite number"),
    (_errors(*[0.001] * 10), float("nan"), "the error limit must be a positive finite number"),
    ({n: 0.001 for n in range(1, 10)}, 0.01, "the errors must be given for N = 1 to 10 alone"),
    ({n: 0.001 for n in range(1, 12)}, 0.01, "the errors must be given for N = 1 to 10 alone"),
    (_errors(*[0.001] * 9, float("inf")), 0.01, "the error of N = 10 must be a finite number"),
    (_errors(*[0.001] * 4, "0.001", *[0.001] * 5), 0.01, "the error of N = 5 must be a finite number"),
])
def test_least_sections_refuses_bad_input(errors, limit, message):
    print(f"segments: least_sections with limit {limit} must fail with '{message}'")
    with pytest.raises(SegmentError, match=message):
        least_sections(errors, limit)


def test_json_round_trip():
    print("segments: a study written to JSON and read back is the same study")
    study = _made_up_study()
    data = json.loads(json.dumps(to_json(study)))
    assert from_json(data, "made-up study") == study
    assert len(data["pairs"]) == len(DRIVER_RATIOS) * len(LOAD_RATIOS)


def _broken(change) -> dict:
    data = copy.deepcopy(to_json(_made_up_study()))
    change(data)
    return data


@pytest.mark.parametrize("change, message", [
    (lambda data: data["pairs"].pop(13), r"segments\.json: the ratio pair \(0\.03, 1\) is missing"),
    (lambda data: data["pairs"][0]["delay_errors"].pop("7"),
     r"segments\.json: pair \(0\.01, 0\.01\) delay_errors lacks N = 7"),
    (lambda data: data["pairs"][80]["slew_errors"].update({"3": "garbled"}),
     r"segments\.json: pair \(100, 100\) slew_errors of N = 3 must be a finite number, not 'garbled'"),
    (lambda data: data["pairs"][4]["delay_errors"].update({"10": float("nan")}),
     r"segments\.json: pair \(0\.01, 1\) delay_errors of N = 10 must be a finite number, not nan"),
    (lambda data: data["pairs"][4]["delay_errors"].update({"10": None}),
     r"segments\.json: pair \(0\.01, 1\) delay_errors of N = 10 must be a finite number, not None"),
    (lambda data: data["pairs"][4]["delay_errors"].update({"11": 0.001}),
     r"segments\.json: pair \(0\.01, 1\) delay_errors has the unknown N 11"),
    (lambda data: data.update({"comment": "extra"}), r"segments\.json has the unknown field comment"),
    (lambda data: data["pairs"][2].update({"delay_ps": 1.0}), r"segments\.json: pair 2 has the unknown field delay_ps"),
    (lambda data: data.pop("seconds"), r"segments\.json lacks seconds"),
    (lambda data: data["pairs"].append(copy.deepcopy(data["pairs"][0])),
     r"segments\.json: pair \(0\.01, 0\.01\) stands twice"),
    (lambda data: data["pairs"][0].update({"load_ratio": 0.02}), r"segments\.json: pair \(0\.01, 0\.02\) is not on"),
    (lambda data: data.update({"sections": list(range(1, 10))}), r"segments\.json: sections is"),
])
def test_from_json_refuses_a_broken_result(change, message):
    print(f"segments: a broken result must fail with '{message.replace(chr(92), '')}'")
    with pytest.raises(SegmentError, match=message):
        from_json(_broken(change), "build/wire/segments.json")


def test_markdown_and_summary_of_a_made_up_study():
    print("segments: the report of a made-up study holds a 9 by 9 table and counts every pair once")
    study = _made_up_study()
    text = markdown(study, "Made by a test.")
    rows = [line for line in text.splitlines() if line.startswith("| ")]
    assert len(rows) == 1 + len(DRIVER_RATIOS)

    # count by hand: the pair (0.01, 0.01) starts at 20% delay and -10% slew, halving with N, so the delay
    # meets 1% from N = 6 (0.625%) and 0.1% from N = 9 (0.078%), the slew from N = 5 (0.625%) and N = 8 (0.078%)
    assert rows[1].split(" | ")[1] == "6/9, 5/8"
    assert "| 100 | " in rows[-1]
    counts = [sentence for sentence in segments.summary(study) if sentence.startswith("At ")]
    assert len(counts) == 2
    for sentence in counts:
        found = re.search(r"enough at (\d+) of the 81 ratio pairs, 3 to 5 sections at (\d+), and (more than 5 "
                          r"are needed at (\d+)|no pair needs more than 5)\.", sentence)
        assert found
        assert int(found.group(1)) + int(found.group(2)) + int(found.group(4) or 0) == 81


def test_plot_is_a_small_png(tmp_path):
    print("segments: the plot of a made-up study is a PNG under 100 KB")
    path = segments.plot(_made_up_study(), tmp_path / "segments.png")
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    assert len(data) < 100_000


@pytest.mark.parametrize("driver, load", [(-0.1, 1.0), (1.0, float("inf")), (True, 1.0)])
def test_study_point_refuses_a_bad_ratio(driver, load):
    print(f"segments: ratios ({driver!r}, {load!r}) must fail")
    with pytest.raises(SegmentError, match="ratio must be a finite number of at least 0"):
        study_point(driver, load)


@pytest.mark.parametrize("workers", [0, 1.5, True])
def test_run_study_refuses_a_bad_worker_count(tmp_path, workers):
    print(f"segments: {workers!r} workers must fail before any run")
    with pytest.raises(SegmentError, match="at least one worker"):
        segments.run_study(tmp_path, tmp_path / "spinit", workers)


def test_one_pi_section_against_a_hand_count(tmp_path):
    print("segments: one pi section with no driver and no load in ngspice gives t50 = ln 2 R C / 2")

    # With R_D = 0 the near C / 2 sits on the ideal step, and the far C / 2 charges through the line's R alone,
    # so the far end is 1 - exp(-t / tau) with tau = R C / 2 = 1 kohm x 50 fF = 50 ps. The 50% delay is
    # ln 2 tau = 34.66 ps and the 20-80% slew ln 4 tau = 69.31 ps.
    tau = segments.LINE_OHM * segments.LINE_FARAD / 2
    assert tau == pytest.approx(50e-12, rel=1e-12)
    step, = run_ladder((1, [study_point(0, 0)], tmp_path / "one", open_kit().spinit))
    print(f"segments: t50 {step.delay_s * 1e12:.4f} ps against {math.log(2) * tau * 1e12:.4f} ps")
    assert step.delay_s == pytest.approx(math.log(2) * tau, rel=1e-3)
    assert step.slew_s == pytest.approx(math.log(4) * tau, rel=1e-3)
