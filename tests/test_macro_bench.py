"""Functional benches of the macro."""

from pathlib import Path

import numpy
import pytest

from taprow.corners import corner
from taprow.kit import open_kit
from taprow.macro.bench import (
    BENCH_STEP_S, CELL_TAG, CLOCK_RAMP_S, DONE_TAG, SECONDS_TAG, STEP_TOLERANCE, BenchError, Outcome, Plan, Point,
    first_large_step,
    Read, Timing, bench_deck, chosen_step, crossings, empty_address, falling_plan, judge_log, judge_waves,
    lowest_inner_blb, quiet_line_check, read_plan, read_waves, run_plan, slowest_access, step_errors,
    stopped_plan, summary,
    value_at, wave_vectors,
)
from taprow.macro.layout import DEFAULT_CAPACITANCE, write_macro
from taprow.macro.netlist import DEFAULT_EXTRACTION, Size, render
from taprow.macro.pattern import StoredPattern
from taprow.spice.runner import POINTS_TAG

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "macro"
TT = corner("tt")
VDD = TT.vdd

# Q of the synthetic waves starts its ramp this long after the clock's ramp starts, and ramps this long
Q_DELAY = 700e-12
Q_RAMP = 60e-12
SAMPLE = 5e-12


@pytest.fixture(scope="module")
def pattern():
    return StoredPattern.default(24, 4)


@pytest.fixture(scope="module")
def plan(pattern):
    return read_plan(Size(24, 4), TT, pattern, BENCH_STEP_S)


def _ramp(times, corners):
    at, level = zip(*corners)
    return numpy.interp(times, at, level)


def synthetic(plan: Plan, point: Point, pattern: StoredPattern, edits=None) -> dict:
    """Waves of a healthy run of a point: each Q bit ramps to its word Q_DELAY after each edge, and the quiet
    bitline of each column dips to 1.7 V in each high phase. EDITS changes a wave after it is built."""
    times = numpy.linspace(0.0, plan.stop_s, round(plan.stop_s / SAMPLE) + 1)
    timing = plan.timing
    clock = [(0.0, 0.0)]
    for cycle in range(plan.cycles):
        edge = timing.edge(cycle)
        clock += [(edge, 0.0), (edge + CLOCK_RAMP_S, VDD), (edge + timing.high_s, VDD),
                  (edge + timing.high_s + CLOCK_RAMP_S, 0.0)]
    waves = {"time": times, "v(clk)": _ramp(times, clock)}
    words = [point.start_q] + plan.expected(point, pattern)
    for bit in range(plan.size.width):
        corners = [(0.0, VDD * (words[0] >> bit & 1))]
        for cycle in range(plan.cycles):
            start = timing.edge(cycle) + Q_DELAY
            corners += [(start, VDD * (words[cycle] >> bit & 1)), (start + Q_RAMP, VDD * (words[cycle + 1] >> bit & 1))]
        waves[f"v(q{bit})"] = _ramp(times, corners)
    for column in range(plan.size.width):
        for line in ("bl", "blb"):
            corners = [(0.0, VDD)]
            for cycle in range(plan.cycles):
                edge = timing.edge(cycle)
                corners += [(edge + 400e-12, VDD), (edge + 800e-12, 1.7), (edge + 1200e-12, VDD)]
            waves[f"v(xmacro.{line}{column})"] = _ramp(times, corners)
    for name, change in (edits or {}).items():
        waves[name] = change(times, waves[name].copy())
    return waves


def test_crossings_off_the_grid():
    print("crossings: interpolated times and senses off the samples, in the last interval too")
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 2.0, 0.5, 1.5]
    found = crossings(times, values, 1.0)
    assert [sense for _, sense in found] == [1, -1, 1]
    assert found[0][0] == pytest.approx(0.5, abs=0)
    assert found[1][0] == pytest.approx(1 + 2 / 3, rel=1e-12, abs=0)
    assert found[2][0] == pytest.approx(2.5, rel=1e-12, abs=0)
    assert crossings(times, values, 3.0) == []
    assert value_at(times, values, 2.75) == pytest.approx(1.25, rel=1e-12, abs=0)
    with pytest.raises(BenchError, match="outside the wave"):
        value_at(times, values, 3.5)


def test_timing_and_plan_limits(pattern):
    print("Timing and Plan: short phases, a last phase shorter than the others, and bad addresses fail")
    with pytest.raises(BenchError, match="not longer than two ramps"):
        Timing(2 * CLOCK_RAMP_S, 1e-9)
    assert Timing(2 * CLOCK_RAMP_S * 1.01, 1e-9).period_s > 0
    with pytest.raises(BenchError, match="last high phase"):
        Timing(1e-9, 1e-9, 1e-9)
    size = Size(24, 4)
    timing = Timing(2e-9, 2e-9)
    with pytest.raises(BenchError, match="2 addresses for 3 cycles"):
        Plan("read", size, TT, timing, (0.75, 0.75), (Point("p", (1, 2), 0, 1e-11),))
    with pytest.raises(BenchError, match="address 32 does not fit 5 bits"):
        Plan("read", size, TT, timing, (0.75,), (Point("p", (1, 32), 0, 1e-11),))
    with pytest.raises(BenchError, match="start word 16"):
        Plan("read", size, TT, timing, (0.75,), (Point("p", (1, 2), 16, 1e-11),))
    room = 1 - 50e-12 / 4e-9
    with pytest.raises(BenchError, match="outside 0 to"):
        Plan("read", size, TT, timing, (room * 1.001,), (Point("p", (1, 2), 0, 1e-11),))
    Plan("read", size, TT, timing, (room * 0.999,), (Point("p", (1, 2), 0, 1e-11),))


def test_read_plan_words(pattern):
    print("read plan: X, its complement, X, and an address of R or more where R is not a power of two")
    plan = read_plan(Size(24, 4), TT, pattern, BENCH_STEP_S)
    assert empty_address(Size(24, 4)) == 24 and empty_address(Size(16, 4)) is None
    zero, one = pattern.all_zero_rows()[0], pattern.all_one_rows()[0]
    assert [point.addresses for point in plan.points] == [(zero, one, zero, 24), (one, zero, one, 24), (0, 1, 0, 24)]
    assert plan.expected(plan.points[0], pattern) == [0, 15, 0, 0]
    assert plan.points[0].start_q == 15 and plan.points[1].start_q == 0
    assert plan.points[2].start_q == 15 ^ pattern.words[0]
    assert len(read_plan(Size(16, 4), TT, StoredPattern.default(16, 4), BENCH_STEP_S).points[0].addresses) == 3


def test_falling_and_stopped_plans(pattern):
    print("falling plan: A moves in the high phase, then every touched row is read back; stopped plan at 100 C")
    plan = falling_plan(Size(24, 4), corner("ff"), pattern, BENCH_STEP_S)
    high_share = plan.timing.high_s / plan.timing.period_s
    assert all(share < high_share for share in plan.changes[:4])
    assert all(share > high_share for share in plan.changes[4:])
    touched = set(plan.points[0].addresses[:5])
    assert touched == set(plan.points[0].addresses[5:])
    stopped = stopped_plan(Size(24, 4), corner("ff"), pattern, BENCH_STEP_S)
    assert stopped.corner.temp == 100.0 and stopped.corner.vdd == corner("ff").vdd
    assert stopped.max_step_s == 1e-6 and stopped.stop_s == pytest.approx(stopped.timing.edge(1) + 2e-3, abs=0)
    assert [point.addresses[1] for point in stopped.points] == [pattern.all_zero_rows()[0], 24,
                                                                 pattern.all_one_rows()[0], 24]
    assert len(stopped_plan(Size(16, 4), corner("ff"), StoredPattern.default(16, 4), BENCH_STEP_S).points) == 2


def test_healthy_waves_pass_with_hand_access_time(plan, pattern):
    print("judge_waves: a healthy run passes, and the access time is the hand value")
    for point in plan.points:
        reads = judge_waves(plan, point, pattern, synthetic(plan, point, pattern))
        assert [read.failures for read in reads] == [[]] * plan.cycles
    reads = judge_waves(plan, plan.points[0], pattern, synthetic(plan, plan.points[0], pattern))
    # CLK crosses half VDD half way up its ramp, Q half way up its own
    hand = Q_DELAY + Q_RAMP / 2 - CLOCK_RAMP_S / 2
    assert reads[0].access[0] == ("fall", pytest.approx(hand, rel=1e-9, abs=0))
    assert reads[1].access[3] == ("rise", pytest.approx(hand, rel=1e-9, abs=0))
    assert reads[3].access == {}
    assert reads[0].quiet_v == pytest.approx(1.7, abs=1e-3)


def _pulse(start, width, level):
    def change(times, values):
        inside = (times >= start) & (times <= start + width)
        values[inside] = level
        return values
    return change


def test_glitch_on_a_moving_bit_fails(plan, pattern):
    print("judge_waves: a moving bit that comes back past 0.9 VDD after its edge is a glitch")
    point = plan.points[1]
    edge = plan.timing.edge(0)
    waves = synthetic(plan, point, pattern, {"v(q2)": _pulse(edge + Q_DELAY + 300e-12, 50e-12, 0.85 * VDD)})
    reads = judge_waves(plan, point, pattern, waves)
    assert any("Q[2] crossed 0.9 VDD 3 times, a glitch" in text for text in reads[0].failures)
    assert reads[1].failures == []


def test_bump_on_a_steady_bit_fails(plan, pattern):
    print("judge_waves: a bit that must hold and bumps past 0.1 VDD moved; one that stays under it passes")
    point = plan.points[0]
    edge = plan.timing.edge(3)
    bumped = synthetic(plan, point, pattern, {"v(q1)": _pulse(edge + 900e-12, 50e-12, 0.11 * VDD)})
    reads = judge_waves(plan, point, pattern, bumped)
    assert reads[3].failures == ["Q[1] crossed 0.1 VDD 2 times, moved"]
    kept = synthetic(plan, point, pattern, {"v(q1)": _pulse(edge + 900e-12, 50e-12, 0.09 * VDD)})
    assert judge_waves(plan, point, pattern, kept)[3].failures == []


def test_bit_that_does_not_move_fails(plan, pattern):
    print("judge_waves: a bit that should move and stays fails, as does Q moving before the first edge")
    point = plan.points[0]
    stuck = synthetic(plan, point, pattern, {"v(q3)": lambda times, values: numpy.full_like(values, VDD)})
    reads = judge_waves(plan, point, pattern, stuck)
    assert "Q[3] crossed 0.5 VDD 0 times, did not move" in reads[0].failures
    assert any("ends the cycle at 1.800 V" in text for text in reads[0].failures)
    early = synthetic(plan, point, pattern, {"v(q0)": _pulse(1e-9, 100e-12, 0.0)})
    assert judge_waves(plan, point, pattern, early)[0].cycle == -1


def test_quiet_line_lowest_in_both_orders(plan, pattern):
    print("judge_waves: the lowest quiet line is picked whichever column holds it")
    point = plan.points[0]
    edge = plan.timing.edge(0)
    for low_column, other in ((0, 3), (3, 0)):
        waves = synthetic(plan, point, pattern, {
            f"v(xmacro.blb{low_column})": _pulse(edge + 1e-9, 50e-12, 1.40),
            f"v(xmacro.blb{other})": _pulse(edge + 1e-9, 50e-12, 1.45),
        })
        read = judge_waves(plan, point, pattern, waves)[0]
        assert (read.quiet_line, read.quiet_v) == (f"BLB{low_column}", pytest.approx(1.40, abs=1e-12))
    # the falling line of a selected row is not quiet, and an empty address makes both quiet
    waves = synthetic(plan, point, pattern, {"v(xmacro.bl1)": _pulse(edge + 1e-9, 50e-12, 0.0)})
    assert judge_waves(plan, point, pattern, waves)[0].quiet_v == pytest.approx(1.7, abs=1e-3)
    empty = plan.timing.edge(3)
    waves = synthetic(plan, point, pattern, {"v(xmacro.bl1)": _pulse(empty + 1e-9, 50e-12, 1.5)})
    assert judge_waves(plan, point, pattern, waves)[3].quiet_line == "BL1"


def test_waves_that_end_early_or_miss_an_edge_fail(plan, pattern):
    print("judge_waves: waves that stop short or a clock edge that is missing fail")
    point = plan.points[0]
    waves = synthetic(plan, point, pattern)
    short = {name: values[: len(values) // 2] for name, values in waves.items()}
    with pytest.raises(BenchError, match="the waves end"):
        judge_waves(plan, point, pattern, short)
    waves["v(clk)"] = numpy.minimum(waves["v(clk)"], numpy.where(waves["time"] > plan.timing.edge(3), 0.0, VDD))
    with pytest.raises(BenchError, match="CLK rose 3 times, not 4"):
        judge_waves(plan, point, pattern, waves)


def _outcome(label, step, delays):
    reads = [Read(cycle, 0, 0, access={bit: ("fall", delay) for bit, delay in enumerate(pair)})
             for cycle, pair in enumerate(delays)]
    return Outcome(Point(label, (0,), 0, step), reads, [], 100, 1.0)


def test_step_study_tolerance():
    print(f"step study: {STEP_TOLERANCE * 100:g}% just inside and just past, and a later step back inside")
    reference = _outcome("1 ps", 1e-12, [(500e-12, 600e-12)])
    inside = _outcome("5 ps", 5e-12, [(500e-12 * 1.0019, 600e-12)])
    past = _outcome("10 ps", 10e-12, [(500e-12, 600e-12 * 0.9979)])
    back = _outcome("20 ps", 20e-12, [(500e-12, 600e-12)])
    errors = step_errors([reference, inside, past, back])
    assert [step for step, _ in errors] == [5e-12, 10e-12, 20e-12]
    assert errors[1][1] == pytest.approx(0.0021, rel=1e-6)
    assert chosen_step(errors, 1e-12) == 5e-12
    assert chosen_step(list(reversed(errors)), 1e-12) == 5e-12
    assert chosen_step([(5e-12, 0.0021)], 1e-12) == 1e-12
    with pytest.raises(BenchError, match="smallest step"):
        step_errors([inside, reference])
    with pytest.raises(BenchError, match="measured access times"):
        step_errors([reference, _outcome("2 ps", 2e-12, [(500e-12,)])])


def test_slowest_access_in_both_orders():
    print("slowest_access: the larger of unequal access times, whichever read holds it")
    for first, second in ((700e-12, 720e-12), (720e-12, 700e-12)):
        outcome = _outcome("p", 1e-11, [(first, 1e-12), (second, 1e-12)])
        assert slowest_access([outcome], 0)[0] == 720e-12
    assert slowest_access([_outcome("p", 1e-11, [(1e-12,)])], 3) is None


def _log(plan, pattern, drop=None, extra="", points=400, seconds="12.5"):
    lines = ["Circuit: taprow bench"]
    for index in range(len(plan.points)):
        lines += [f"{POINTS_TAG} {index} {points} 9000", f"{SECONDS_TAG} {index}",
                  f"Transient analysis time = {seconds}"]
        for row in range(pattern.rows):
            for column in range(pattern.width):
                if (index, row, column) == drop:
                    continue
                stored = pattern.bit(row, column)
                lines.append(f"{CELL_TAG} {index} {row} {column} {VDD if stored else 0.0} {0.0 if stored else VDD}")
    return "\n".join(lines) + "\n" + extra + DONE_TAG + "\n"


def test_judge_log_good_and_broken(plan, pattern):
    print("judge_log: a good log, and a cap, a gap, a garbled line, an error or an exit code that fails")
    results = judge_log(_log(plan, pattern), plan, pattern, "d")
    assert results[0] == ([], 400, 12.5) and len(results) == 3
    with pytest.raises(BenchError, match="cap of 9000 time points"):
        judge_log(_log(plan, pattern, points=9000), plan, pattern, "d")
    with pytest.raises(BenchError, match="no level for row 3 column 1"):
        judge_log(_log(plan, pattern, drop=(1, 3, 1)), plan, pattern, "d")
    with pytest.raises(BenchError, match="garbled result line"):
        judge_log(_log(plan, pattern, extra=f"{CELL_TAG} 0 1 1 x 0\n"), plan, pattern, "d")
    with pytest.raises(BenchError, match="reported twice"):
        judge_log(_log(plan, pattern, extra=f"{CELL_TAG} 0 1 1 0 1.8\n"), plan, pattern, "d")
    with pytest.raises(BenchError, match="garbled line"):
        judge_log(_log(plan, pattern, seconds="soon"), plan, pattern, "d")
    with pytest.raises(BenchError, match="reports an error"):
        judge_log("Error: no such vector\n" + _log(plan, pattern), plan, pattern, "d")
    with pytest.raises(BenchError, match="exited with 1"):
        judge_log(_log(plan, pattern), plan, pattern, "d", status=1)
    with pytest.raises(BenchError, match="stopped before"):
        judge_log(_log(plan, pattern).replace(DONE_TAG, ""), plan, pattern, "d")
    with pytest.raises(BenchError, match="no transient time"):
        judge_log(_log(plan, pattern).replace("Transient analysis time = 12.5\n", "", 1), plan, pattern, "d")


def test_judge_log_names_a_flipped_cell(plan, pattern):
    print("judge_log: a cell past a tenth of VDD from its rail is listed as moved")
    log = _log(plan, pattern).replace(f"{CELL_TAG} 2 0 0 ", f"{CELL_TAG} 2 0 0 9 ")
    text = log.replace(f"{CELL_TAG} 2 0 0 9 {VDD if pattern.bit(0, 0) else 0.0}",
                       f"{CELL_TAG} 2 0 0 {0.5 * VDD}")
    results = judge_log(text, plan, pattern, "d")
    assert [(cell.row, cell.column) for cell in results[2][0]] == [(0, 0)]


def test_read_waves_fails_on_a_bad_file(tmp_path, plan):
    print("read_waves: a missing file, wrong columns, a word that is not a number or time going back fails")
    vectors = wave_vectors(plan.size)
    with pytest.raises(BenchError, match="wrote no waves"):
        read_waves(tmp_path / "none.txt", vectors)
    path = tmp_path / "waves.txt"
    header = " ".join(["time"] + vectors)
    row = " ".join(["1e-12"] + ["0.5"] * len(vectors))
    later = " ".join(["2e-12"] + ["0.5"] * len(vectors))
    path.write_text(f"{header}\n{row}\n{later}\n")
    assert read_waves(path, vectors)["v(clk)"].tolist() == [0.5, 0.5]
    path.write_text(f"time v(clk)\n{row}\n")
    with pytest.raises(BenchError, match="wave columns"):
        read_waves(path, vectors)
    path.write_text(f"{header}\n{row}\n{later.replace('0.5', 'x', 1)}\n")
    with pytest.raises(BenchError, match="not numbers"):
        read_waves(path, vectors)
    path.write_text(f"{header}\n{later}\n{row}\n")
    with pytest.raises(BenchError, match="goes back"):
        read_waves(path, vectors)


def test_deck_of_a_plan(tmp_path, plan, pattern):
    print("bench_deck: address levels and the latch start are .param values, and every point is capped")
    netlist = render(24, 4, CASES / "extraction.json")
    with pytest.raises(BenchError, match="not written to a file"):
        bench_deck(open_kit(), plan, netlist, pattern)
    netlist.path = tmp_path / "taprow_r24_w4.sp"
    deck = bench_deck(open_kit(), plan, netlist, pattern)
    assert ".param a0_0=1.8 a1_0=1.8 a2_0=1.8 a3_0=0.0 a4_0=1.8" in deck
    assert "Vaddress0 A0 0 pwl(0 {a0_0} " in deck and "{a4_3})" in deck
    assert ".ic v(xmacro.xlatch.qi0)={qi0} v(xmacro.xlatch.qib0)={qib0}" in deck
    assert deck.count("stop after ") == 3 and deck.count("wrdata point") == 3
    assert deck.count("[taprow_last]") == 3 * 24 * 4 * 2 and "meas tran" not in deck
    assert "alterparam a3_1=" in deck
    with pytest.raises(BenchError, match="stored pattern is 16 by 4"):
        bench_deck(open_kit(), plan, netlist, StoredPattern.default(16, 4))


def test_read_bench_at_tt(tmp_path):
    print("macro bench: the read bench at R 16, W 4, tt moves Q once a read and keeps every row")
    extraction, capacitance = ROOT / DEFAULT_EXTRACTION, ROOT / DEFAULT_CAPACITANCE
    for path in (extraction, capacitance):
        assert path.is_file(), f"{path} is missing; make test builds it with make wire"
    netlist, _, pattern = write_macro(16, 4, tmp_path / "netlist", extraction, capacitance)
    plan = read_plan(netlist.size, TT, pattern, BENCH_STEP_S)
    outcomes = run_plan(open_kit(), plan, netlist, pattern, tmp_path / "run")
    failures = [text for outcome in outcomes for text in outcome.failures]
    assert failures == [], "\n".join(failures)
    for bit in (0, 3):
        delay, where = slowest_access(outcomes, bit)
        print(f"macro bench: slowest access of Q[{bit}] {delay * 1e12:.1f} ps ({where})")
        assert 100e-12 < delay < plan.timing.high_s


def test_stopped_deck_paces_the_read_and_lowers_gmin(tmp_path, pattern):
    print("bench_deck: the stopped-clock deck has breakpoints at the bench step until the read settles, gmin 1e-15")
    plan = stopped_plan(Size(24, 4), corner("ff"), pattern, BENCH_STEP_S)
    netlist = render(24, 4, CASES / "extraction.json")
    netlist.path = tmp_path / "taprow_r24_w4.sp"
    deck = bench_deck(open_kit(), plan, netlist, pattern)
    assert ".options gmin=1e-15" in deck and ".temp 100.0" in deck
    pace = [line for line in deck.splitlines() if line.startswith(("Vpace", "+ "))]
    corners = " ".join(pace).replace("Vpace pace 0 pwl(", "").replace("+ ", "").rstrip(")").split()
    times = [float(word) for word in corners[::2]]
    assert times[0] == 0 and times[-1] >= plan.fine_until_s > times[-2]
    assert numpy.allclose(numpy.diff(times), BENCH_STEP_S, rtol=1e-9, atol=0)
    assert f"tran {BENCH_STEP_S!r} {plan.stop_s!r} 0.0 1e-06" in deck
    assert "Vpace" not in bench_deck(open_kit(), read_plan(Size(24, 4), TT, pattern, BENCH_STEP_S), netlist, pattern)


def test_largest_step_needs_a_fine_window(pattern):
    print("Plan: a largest step needs the end of the fine steps inside the transient and one step for all points")
    plan = stopped_plan(Size(24, 4), corner("ff"), pattern, BENCH_STEP_S)
    for until in (None, 0.0, plan.stop_s):
        with pytest.raises(BenchError, match="end of the fine steps"):
            Plan("stopped", plan.size, plan.corner, plan.timing, plan.changes, plan.points, 1e-6, until)
    mixed = (plan.points[0], Point("other", plan.points[1].addresses, plan.points[1].start_q, 2 * BENCH_STEP_S))
    with pytest.raises(BenchError, match="share one step"):
        Plan("stopped", plan.size, plan.corner, plan.timing, plan.changes, mixed, 1e-6, plan.fine_until_s)


def test_lowest_inner_blb_in_both_orders(plan, pattern):
    print("lowest_inner_blb: the lower of two unequal BLB minima, either column, and never the last column")
    point = plan.points[0]
    edge = plan.timing.edge(0)
    for low, other in ((0, 2), (2, 0)):
        waves = synthetic(plan, point, pattern, {
            f"v(xmacro.blb{low})": _pulse(edge + 1e-9, 50e-12, 1.50),
            f"v(xmacro.blb{other})": _pulse(edge + 1e-9, 50e-12, 1.55),
            "v(xmacro.blb3)": _pulse(edge + 1e-9, 50e-12, 1.20),
        })
        reads = judge_waves(plan, point, pattern, waves)
        outcome = Outcome(point, reads, [], 100, 1.0, waves=waves)
        assert lowest_inner_blb(plan, outcome) == (0, low, pytest.approx(1.50, abs=1e-12))
    with pytest.raises(BenchError, match="kept no waves"):
        lowest_inner_blb(plan, Outcome(point, reads, [], 100, 1.0))
    ones = plan.points[1]
    ones_outcome = Outcome(ones, [read for read in reads if read.word != 0], [], 100, 1.0, waves=waves)
    with pytest.raises(BenchError, match="no read of the all-zero word"):
        lowest_inner_blb(plan, ones_outcome)


def test_summary_record(plan, pattern):
    print("summary: the record holds every point's reads, the slower edge bits and the failures")
    outcomes = []
    for point in plan.points:
        reads = judge_waves(plan, point, pattern, synthetic(plan, point, pattern))
        outcomes.append(Outcome(point, reads, [], 400, 2.5, failures=["f"] if point.label == "mixed" else []))
    record = summary(plan, outcomes, "taprow macro bench read", {"head": "0" * 40, "work_tree_changed": False})
    assert record["bench"] == "read" and record["size"] == "taprow_r24_w4" and record["failures"] == ["f"]
    assert len(record["points"]) == 3 and len(record["points"][0]["reads"]) == 4
    hand = Q_DELAY + Q_RAMP / 2 - CLOCK_RAMP_S / 2
    assert record["slowest_access_q0_s"] == pytest.approx(hand, rel=1e-9, abs=0)
    assert record["points"][0]["reads"][0]["access_s"]["0"]["edge"] == "fall"


def test_quiet_line_at_the_trip_fails(plan, pattern, monkeypatch, tmp_path):
    print("quiet_line_check: a quiet line that falls to the sense trip fails, one just above it passes")
    from taprow.macro import margins

    point = plan.points[0]
    edge = plan.timing.edge(0)
    waves = synthetic(plan, point, pattern, {"v(xmacro.blb1)": _pulse(edge + 1e-9, 50e-12, 1.50)})
    outcome = Outcome(point, judge_waves(plan, point, pattern, waves), [], 100, 1.0, waves=waves)
    played = {}

    def playback(kit, corner, rows, clock, aggressor, folder, progress=None):
        played["aggressor"] = aggressor
        return margins.Droop(corner.name, corner.vdd, rows, corner.vdd, 1.50, corner.vdd - 1.50)

    for trip_v, passes in ((1.499, True), (1.50, False)):
        monkeypatch.setattr(margins, "droop_playback", playback)
        monkeypatch.setattr(margins, "sense_trip",
                            lambda kit, corner, folder, progress=None, trip_v=trip_v:
                            margins.Trip(corner.name, corner.vdd, trip_v, trip_v, trip_v))
        if passes:
            quiet = quiet_line_check(None, plan, outcome, tmp_path, progress=print)
            assert (quiet.victim, quiet.aggressor) == ("BLB1", "BL2")
            assert quiet.margin_v == pytest.approx(0.001, abs=1e-12) and quiet.difference == pytest.approx(0, abs=1e-12)
        else:
            with pytest.raises(BenchError, match="at or below the sense trip"):
                quiet_line_check(None, plan, outcome, tmp_path, progress=print)
    times = [at for at, _ in played["aggressor"]]
    assert times[0] >= edge - 200e-12 and times[-1] <= edge + plan.timing.high_s


def test_first_large_step():
    print("first_large_step: the first of two steps over the size, just past and just inside it")
    times = [0.0, 1e-11, 2e-11, 12e-11, 14e-11, 40e-11]
    assert first_large_step(times, 9.9e-11) == 2e-11
    assert first_large_step(times, 1.01e-10) == 14e-11
    assert first_large_step(times, 1e-6) is None


def _write_waves(path, waves, vectors):
    names = ["time"] + vectors
    rows = numpy.column_stack([waves[name.lower()] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n")


def test_waves_rounded_short_of_the_stop_pass(plan, pattern):
    print("judge_waves: waves whose last time is rounded a hair below the stop time are judged to their end")
    point = plan.points[0]
    waves = synthetic(plan, point, pattern)
    waves["time"][-1] = plan.stop_s * (1 - 1e-13)
    assert [read.failures for read in judge_waves(plan, point, pattern, waves)] == [[]] * plan.cycles


def test_judge_an_earlier_run_again(tmp_path, plan, pattern):
    print("run_plan: an earlier run is judged again from its deck, log and waves, and only with its own deck")
    netlist = render(24, 4, CASES / "extraction.json")
    netlist.path = tmp_path / "taprow_r24_w4.sp"
    kit = open_kit()
    folder = tmp_path / "run"
    with pytest.raises(BenchError, match="no earlier run of it to judge"):
        run_plan(kit, plan, netlist, pattern, folder, judge_only=True)
    deck = folder / "read.sp"
    deck.write_text(bench_deck(kit, plan, netlist, pattern).replace("stop after", "stop  after", 1))
    with pytest.raises(BenchError, match="not the deck this bench writes"):
        run_plan(kit, plan, netlist, pattern, folder, judge_only=True)
    deck.write_text(bench_deck(kit, plan, netlist, pattern))
    with pytest.raises(BenchError, match="left no log"):
        run_plan(kit, plan, netlist, pattern, folder, judge_only=True)

    # give the folder a log and the waves of every point
    deck.with_suffix(".log").write_text(_log(plan, pattern))
    for index, point in enumerate(plan.points):
        _write_waves(folder / f"point{index}.txt", synthetic(plan, point, pattern), wave_vectors(plan.size))
    outcomes = run_plan(kit, plan, netlist, pattern, folder, judge_only=True)
    assert [outcome.failures for outcome in outcomes] == [[], [], []]
    assert outcomes[0].peak_bytes is None
    deck.with_suffix(".peak").write_text("654321\n")
    assert run_plan(kit, plan, netlist, pattern, folder, judge_only=True)[0].peak_bytes == 654321
    deck.with_suffix(".peak").write_text("a lot\n")
    with pytest.raises(BenchError, match="garbled peak memory"):
        run_plan(kit, plan, netlist, pattern, folder, judge_only=True)
    deck.with_suffix(".peak").unlink()
    deck.with_suffix(".status").write_text("1\n")
    with pytest.raises(BenchError, match="exited with 1"):
        run_plan(kit, plan, netlist, pattern, folder, judge_only=True)
    deck.with_suffix(".status").write_text("one\n")
    with pytest.raises(BenchError, match="garbled exit status"):
        run_plan(kit, plan, netlist, pattern, folder, judge_only=True)
