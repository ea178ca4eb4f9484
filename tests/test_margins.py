"""Keeper against cell, sense trip and quiet-line droop of the read column."""

import json
import math

import pytest

from taprow.corners import corner
from taprow.kit import open_kit
from taprow.macro.margins import (BITCELL, DONE_TAG, DROOP_BOUND, RATIO_BOUND, RESULT_TAG, ROW_TAG, TRIP_BOUND,
                                  Droop, MarginError, check_wave, compare_droop, crossing, droop_deck,
                                  droop_playback, judge_droop, judge_keeper, judge_trip, keeper_deck,
                                  keeper_ratio, line_capacitance, sense_trip, trip_deck, value_at)
from taprow.macro.netlist import SIZES, fet, inverter, render_block
from taprow.spice.runner import POINTS_TAG, spice_number

SS = corner("ss")
TT = corner("tt")

# Synthetic keeper sweep at ss, 0 V to 1.6 V in 0.1 V rows. The currents are straight lines, so linear
# interpolation gives them exactly: at 0.8 V the cell pulls 58 uA down and the keeper 5.2 uA up.
SWEEP_V = [round(0.1 * row, 1) for row in range(17)]
CELL_A = [50e-6 + 10e-6 * volts for volts in SWEEP_V]
KEEPER_A = [6e-6 - 1e-6 * volts for volts in SWEEP_V]
HALF_RATIO = 5.2e-6 / 58e-6
SLOPE_OFF = -6e8

# Synthetic sense sweep at ss with unequal steps of the output. Output equals input between 0.8 V and
# 1.0 V, at 0.8 + 0.2 * 0.1 / 0.7 V, and crosses VDD/2 there too, at 0.8 + 0.2 * 0.1 / 0.5 V.
TRIP_TABLE = [(0.0, 1.60), (0.2, 1.58), (0.4, 1.50), (0.6, 1.20), (0.8, 0.90), (1.0, 0.40), (1.2, 0.10),
              (1.4, 0.04), (1.6, 0.01)]
TRIP_V = 0.8 + 0.2 * 0.1 / 0.7
HALF_OUTPUT_V = 0.8 + 0.2 * 0.1 / 0.5


def keeper_log(transient_ratio=HALF_RATIO, q_v=None, q_on=0.16, rows=None, points=(1500, 1500),
               drop=None, extra="") -> str:
    """A keeper log as ngspice would print it, with some lines replaced or dropped."""
    q_v = q_v or {}
    lines = ["Circuit: * taprow keeper against cell at ss"]
    count = len(SWEEP_V) if rows is None else rows
    for row in range(count):
        lines.append(f"{ROW_TAG} {row} {SWEEP_V[row]!r} {CELL_A[row]!r} {KEEPER_A[row]!r} {q_v.get(row, 0.15)!r}")
    lines.append(f"{RESULT_TAG} rows {len(SWEEP_V)}")
    slope_on = SLOPE_OFF * (1 - transient_ratio)
    lines += [f"{POINTS_TAG} 0 {points[0]} 35000", f"{RESULT_TAG} on {slope_on!r} {q_on!r}",
              f"{POINTS_TAG} 1 {points[1]} 35000", f"{RESULT_TAG} off {SLOPE_OFF!r} 0.16", DONE_TAG]
    lines = [line for line in lines if drop is None or not line.startswith(drop)]
    return "\n".join(lines) + "\n" + extra


def trip_log(ramp_v=TRIP_V, table=TRIP_TABLE, extra="") -> str:
    lines = ["Circuit: * taprow sense trip at ss"]
    lines += [f"{ROW_TAG} {row} {in_v!r} {out_v!r}" for row, (in_v, out_v) in enumerate(table)]
    lines += [f"{RESULT_TAG} rows {len(table)}", f"{POINTS_TAG} 0 1200 25400", f"{RESULT_TAG} ramp {ramp_v!r}",
              DONE_TAG]
    return "\n".join(lines) + "\n" + extra


# interpolation

def test_crossing_off_the_grid():
    print("margins: a crossing between two rows of unequal values lies where the straight line between them does")
    xs = [0.0, 0.5, 1.25, 2.0, 3.0]
    ys = [0.9, 0.7, 0.2, -0.3, -1.1]
    assert crossing(xs, ys, "table") == pytest.approx(1.25 + 0.75 * 0.2 / 0.5, rel=1e-12)


def test_crossing_in_the_last_interval():
    print("margins: a crossing between the last two rows is found, and a value there is interpolated")
    xs = [0.0, 1.0, 2.0, 3.0]
    ys = [3.0, 2.0, 0.5, -0.25]
    assert crossing(xs, ys, "table") == pytest.approx(2.0 + 0.5 / 0.75, rel=1e-12)
    assert value_at(xs, ys, 2.6, "table") == pytest.approx(0.5 - 0.75 * 0.6, rel=1e-12)


def test_crossing_on_a_row_counts_once():
    print("margins: a table that reaches zero on a row crosses there, once")
    assert crossing([0.0, 1.0, 2.0, 3.0], [1.5, 0.0, -0.5, -2.0], "table") == 1.0


@pytest.mark.parametrize("ys, count", [([3.0, 2.0, 1.0, 0.5], 0), ([1.0, -1.0, 0.5, -0.25], 3)])
def test_no_crossing_or_several_fails(ys, count):
    print(f"margins: a table that crosses {count} times fails")
    with pytest.raises(MarginError, match=f"crosses {count} times"):
        crossing([0.0, 1.0, 2.0, 3.0], ys, "table")


def test_value_outside_the_sweep_fails():
    print("margins: a value asked for beyond the last row fails")
    with pytest.raises(MarginError, match="outside the sweep"):
        value_at([0.0, 1.0], [2.0, 3.0], 1.01, "table")


# keeper judging

def test_keeper_figures_from_a_log():
    print("margins: keeper log gives the hand currents at VDD/2 and at a sense trip off the grid")
    result = judge_keeper(keeper_log(), SS, "deck", sense_v=0.83, seconds=7.5)
    assert (result.corner, result.half_v, result.sense_v, result.seconds) == ("ss", 0.8, 0.83, 7.5)
    assert result.cell_a == pytest.approx(58e-6, rel=1e-12, abs=0)
    assert result.keeper_a == pytest.approx(5.2e-6, rel=1e-12, abs=0)
    assert result.ratio == pytest.approx(HALF_RATIO, rel=1e-12)
    assert result.sense_cell_a == pytest.approx(58.3e-6, rel=1e-12, abs=0)
    assert result.sense_keeper_a == pytest.approx(5.17e-6, rel=1e-12, abs=0)
    assert result.sense_ratio == pytest.approx(5.17 / 58.3, rel=1e-12)
    assert result.transient_ratio == pytest.approx(HALF_RATIO, rel=1e-12)


@pytest.mark.parametrize("share, passes", [
    (1 + RATIO_BOUND - 1e-3, True), (1 + RATIO_BOUND + 1e-3, False),
    (1 - RATIO_BOUND + 1e-3, True), (1 - RATIO_BOUND - 1e-3, False),
])
def test_ratio_bound(share, passes):
    larger = "transient" if share > 1 else "DC"
    where = "inside" if passes else "past"
    print(f"margins: {larger} ratio larger, the transient at {share:.3f} of the DC ratio, {where} the bound")
    log = keeper_log(HALF_RATIO * share)
    if passes:
        assert judge_keeper(log, SS, "deck").transient_ratio == pytest.approx(HALF_RATIO * share, rel=1e-9)
        return
    with pytest.raises(MarginError) as failure:
        judge_keeper(log, SS, "deck")
    assert f"{HALF_RATIO:.4g}" in str(failure.value) and f"{HALF_RATIO * share:.4g}" in str(failure.value)


def test_factor_two_ratio_fails_both_ways():
    print("margins: a transient ratio of twice or half the DC ratio fails")
    for share in (2.0, 0.5):
        with pytest.raises(MarginError, match="differ by more than 30%"):
            judge_keeper(keeper_log(HALF_RATIO * share), SS, "deck")


@pytest.mark.parametrize("case, log, status, message", [
    ("a missing result line", keeper_log(drop=f"{RESULT_TAG} off"), 0, "no 'off' result"),
    ("a missing sweep row", keeper_log(rows=16), 0, "16 sweep rows of 17"),
    ("a garbled result line", keeper_log().replace(f"{RESULT_TAG} on -", f"{RESULT_TAG} on x"), 0, "garbled"),
    ("a garbled row", keeper_log().replace(f"{ROW_TAG} 5 0.5 ", f"{ROW_TAG} 5 0.5"), 0, "garbled"),
    ("an ngspice error line", keeper_log(extra="Error: measure  slope_on failed:\n"), 0, "reports an error"),
    ("a nonzero exit status", keeper_log(), 1, "exited with 1"),
    ("no done tag", keeper_log(drop=DONE_TAG), 0, "stopped before the last result"),
    ("a transient at its point cap", keeper_log(points=(1500, 35000)), 0, "cap of 35000 time points"),
    ("a transient with no point count", keeper_log(drop=f"{POINTS_TAG} 1 "), 0, "no point count"),
])
def test_broken_keeper_log_fails(case, log, status, message):
    print(f"margins: keeper log with {case} fails")
    with pytest.raises(MarginError, match=message):
        judge_keeper(log, SS, "deck", status)


def test_flipped_cell_fails():
    print("margins: Q above VDD/2 on a row around VDD/2 or at the transient's crossing fails; elsewhere it is unused")
    with pytest.raises(MarginError, match="the cell flipped, Q is at 0.81 V with the line at 0.8 V"):
        judge_keeper(keeper_log(q_v={8: 0.81}), SS, "deck")
    with pytest.raises(MarginError, match="the cell flipped, Q is at 0.81 V with the line at 0.9 V"):
        judge_keeper(keeper_log(q_v={9: 0.81}), SS, "deck", sense_v=0.85)
    with pytest.raises(MarginError, match="keeper on at ss: the cell flipped"):
        judge_keeper(keeper_log(q_on=0.81), SS, "deck")
    assert judge_keeper(keeper_log(q_v={12: 0.81}), SS, "deck").ratio == pytest.approx(HALF_RATIO, rel=1e-12)


# trip judging

def test_trip_figures_from_a_log():
    print("margins: sense log gives the hand trip and the input at which the output crosses VDD/2")
    result = judge_trip(trip_log(), SS, "deck")
    assert result.trip_v == pytest.approx(TRIP_V, rel=1e-12)
    assert result.half_output_v == pytest.approx(HALF_OUTPUT_V, rel=1e-12)
    assert result.transient_v == TRIP_V


@pytest.mark.parametrize("share", [1 + TRIP_BOUND + 1e-4, 1 - TRIP_BOUND - 1e-4])
def test_trip_just_past_the_bound_fails(share):
    print(f"margins: a ramp trip at {share:.4f} of the DC trip fails")
    with pytest.raises(MarginError, match="differ by more than 2%"):
        judge_trip(trip_log(TRIP_V * share), SS, "deck")


@pytest.mark.parametrize("share", [1 + TRIP_BOUND - 1e-4, 1 - TRIP_BOUND + 1e-4])
def test_trip_just_inside_the_bound_passes(share):
    print(f"margins: a ramp trip at {share:.4f} of the DC trip passes")
    assert judge_trip(trip_log(TRIP_V * share), SS, "deck").transient_v == pytest.approx(TRIP_V * share, rel=1e-12)


def test_broken_trip_log_fails():
    print("margins: sense log with no ramp result, a garbled ramp, an error line or an exit status fails")
    with pytest.raises(MarginError, match="no 'ramp' result"):
        judge_trip(trip_log().replace(f"{RESULT_TAG} ramp", "ramp"), SS, "deck")
    with pytest.raises(MarginError, match="garbled"):
        judge_trip(trip_log().replace(f"{RESULT_TAG} ramp ", f"{RESULT_TAG} ramp 0.8 "), SS, "deck")
    with pytest.raises(MarginError, match="reports an error"):
        judge_trip(trip_log(extra="meas tran ramp_v find v(in) when v(out)=v(in) failed!\n"), SS, "deck")
    with pytest.raises(MarginError, match="exited with -9"):
        judge_trip(trip_log(), SS, "deck", -9)


# decks

def test_decks_use_the_macro_devices():
    print("margins: the keeper and sense devices are written as in the macro, and the bitcell is included")
    kit = open_kit()
    keeper = SIZES["keeper"]
    deck = keeper_deck(kit, SS)
    assert fet("Mkeeper_held", "keeper_line", "VGND", "VPWR", "VPB", "p", keeper["p"], keeper["l"]) in deck
    assert fet("Mkeeper_read", "bitline", "gate", "VPWR", "VPB", "p", keeper["p"], keeper["l"]) in deck
    assert f'.include "{BITCELL.resolve()}"' in deck and ".subckt" not in deck
    assert '.lib "' in deck and deck.count("stop after") == 2 and "alterparam keeper_gate=1.6" in deck
    assert inverter("sense", "in", "out", SIZES["sense"]) in trip_deck(kit, SS)


# ngspice runs

def test_keeper_ratio_at_ss(tmp_path):
    print("margins: keeper against cell at ss in ngspice, DC and transient ratios agree")
    result = keeper_ratio(open_kit(), SS, tmp_path)
    print(f"  cell {result.cell_a * 1e6:.3f} uA, keeper {result.keeper_a * 1e6:.3f} uA at {result.half_v:g} V, "
          f"ratio {result.ratio:.4f} DC, {result.transient_ratio:.4f} transient, {result.seconds:.2f} s")
    assert result.cell_a > result.keeper_a > 0
    assert abs(result.transient_ratio - result.ratio) <= RATIO_BOUND * result.ratio


@pytest.mark.parametrize("name", ["ff", "ss"])
def test_sense_trip(tmp_path, name):
    print(f"margins: sense trip at {name} in ngspice, DC sweep and ramp agree")
    at = corner(name)
    result = sense_trip(open_kit(), at, tmp_path)
    print(f"  trip {result.trip_v:.4f} V DC, {result.transient_v:.4f} V ramp, output at VDD/2 for "
          f"{result.half_output_v:.4f} V in, {result.seconds:.2f} s")
    assert 0.3 * at.vdd < result.trip_v < 0.7 * at.vdd
    assert abs(result.transient_v - result.trip_v) <= TRIP_BOUND * result.trip_v


# droop playback

# Synthetic playback at tt: the quiet line starts at VDD and falls to 1.5 V, a droop of 0.3 V.
PLAYBACK_MIN_V = 1.5
PLAYBACK = Droop("tt", 1.8, 16, 1.8, PLAYBACK_MIN_V, 0.3)

# Hand-made waves for the real run: CLK rises over 50 ps at 1 ns, and 300 ps later the neighbour BL
# falls linearly from VDD to 0 in 400 ps / 0.6, which takes it from 80% to 20% of VDD in 400 ps.
CLOCK_EDGE_S = 1e-9
CLOCK_RAMP_S = 50e-12
FALL_AFTER_S = 300e-12
FALL_S = 400e-12 / 0.6
PLAYBACK_STOP_S = 3e-9

# per-unit extraction values of the deck test, the coupling a third of the C to ground
TEST_GROUND_F = 7.5e-16
TEST_COUPLING_F = 2.5e-16


def droop_log(minimum_v=1.61, start_v=1.8, points=3020, drop=None, extra="") -> str:
    lines = ["Circuit: * taprow droop playback of 16 rows at tt", f"{POINTS_TAG} 0 {points} 65000",
             f"droop_min           =  {minimum_v:e} at=  1.966667e-09",
             f"{RESULT_TAG} droop {minimum_v!r} {start_v!r}", DONE_TAG]
    lines = [line for line in lines if drop is None or not line.startswith(drop)]
    return "\n".join(lines) + "\n" + extra


def extraction_file(folder, ground=TEST_GROUND_F, coupling=TEST_COUPLING_F, drop=None):
    """An extraction result holding only the quiet line's two values, one of them left out by its key."""
    result = {"lines": {"BLB": {"c_ground_per_unit_f": ground}},
              "couplings": {"BLB-BL right": {"per_unit_f": coupling}}}
    if drop == "c_ground_per_unit_f":
        del result["lines"]["BLB"][drop]
    if drop == "BLB-BL right":
        del result["couplings"][drop]
    path = folder / "extraction.json"
    path.write_text(json.dumps(result))
    return path


def hand_waves(vdd: float) -> tuple[list, list]:
    fall_at = CLOCK_EDGE_S + FALL_AFTER_S
    clock = [(0.0, 0.0), (CLOCK_EDGE_S, 0.0), (CLOCK_EDGE_S + CLOCK_RAMP_S, vdd), (PLAYBACK_STOP_S, vdd)]
    aggressor = [(0.0, vdd), (fall_at, vdd), (fall_at + FALL_S, 0.0), (PLAYBACK_STOP_S, 0.0)]
    return clock, aggressor


def test_droop_figures_from_a_log():
    print("margins: playback log gives the quiet line's start, minimum and VDD less the minimum")
    result = judge_droop(droop_log(), TT, 16, "deck", seconds=11.5)
    assert (result.corner, result.vdd, result.rows, result.seconds) == ("tt", 1.8, 16, 11.5)
    assert (result.start_v, result.minimum_v) == (1.8, 1.61)
    assert result.droop_v == pytest.approx(0.19, rel=1e-12)


@pytest.mark.parametrize("case, log, status, message", [
    ("no droop result", droop_log(drop=f"{RESULT_TAG} droop"), 0, "no 'droop' result"),
    ("a garbled droop result", droop_log().replace(f"{RESULT_TAG} droop 1.61", f"{RESULT_TAG} droop x"), 0,
     "garbled"),
    ("a droop result short of its start", droop_log().replace(" 1.8\n", "\n"), 0, "garbled"),
    ("an unset measure", droop_log().replace(f"{RESULT_TAG} droop 1.61", f"{RESULT_TAG} droop $&droop_min"), 0,
     "garbled"),
    ("an ngspice error line", droop_log(extra="Error: measure  droop_min failed:\n"), 0, "reports an error"),
    ("a nonzero exit status", droop_log(), 1, "exited with 1"),
    ("no done tag", droop_log(drop=DONE_TAG), 0, "stopped before the last result"),
    ("a transient at its point cap", droop_log(points=65000), 0, "cap of 65000 time points"),
    ("a transient with no point count", droop_log(drop=POINTS_TAG), 0, "no point count"),
    ("a line that was never precharged", droop_log(start_v=1.61, minimum_v=1.5), 0, "starts at 1.61 V"),
    ("a minimum above the start", droop_log(minimum_v=1.79, start_v=1.78), 0, "lies above the start"),
])
def test_broken_droop_log_fails(case, log, status, message):
    print(f"margins: playback log with {case} fails")
    with pytest.raises(MarginError, match=message):
        judge_droop(log, TT, 16, "deck", status)


def test_droop_log_starting_a_tenth_below_vdd_passes():
    print("margins: a quiet line that starts just inside a tenth of VDD below VDD passes, just past it fails")
    assert judge_droop(droop_log(start_v=1.621), TT, 16, "deck").start_v == 1.621
    with pytest.raises(MarginError, match="starts at 1.619 V"):
        judge_droop(droop_log(start_v=1.619), TT, 16, "deck")


@pytest.mark.parametrize("share, passes", [
    (1 + DROOP_BOUND - 1e-3, True), (1 + DROOP_BOUND + 1e-3, False),
    (1 - DROOP_BOUND + 1e-3, True), (1 - DROOP_BOUND - 1e-3, False),
])
def test_droop_bound(share, passes):
    larger = "bench" if share > 1 else "playback"
    where = "inside" if passes else "past"
    print(f"margins: {larger} droop larger, the bench droop at {share:.3f} of the playback's, {where} the bound")
    bench_droop = PLAYBACK.droop_v * share
    if passes:
        assert compare_droop(1.8 - bench_droop, PLAYBACK, 1.8) == pytest.approx(share - 1, rel=1e-9)
        return
    with pytest.raises(MarginError) as failure:
        compare_droop(1.8 - bench_droop, PLAYBACK, 1.8)
    assert f"{bench_droop:.4g} V" in str(failure.value) and "0.3 V" in str(failure.value)


def test_factor_two_droop_fails_both_ways():
    print("margins: a bench droop of twice or half the playback's fails")
    for share in (2.0, 0.5):
        with pytest.raises(MarginError, match="more than 30%"):
            compare_droop(1.8 - PLAYBACK.droop_v * share, PLAYBACK, 1.8)


def test_droop_compare_needs_a_reference():
    print("margins: a playback with no droop, another VDD or a non-finite bench minimum cannot be compared")
    flat = Droop("tt", 1.8, 16, 1.8, 1.8, 0.0)
    with pytest.raises(MarginError, match="no reference"):
        compare_droop(1.7, flat, 1.8)
    with pytest.raises(MarginError, match="the bench runs at 1.6 V and the playback at 1.8 V"):
        compare_droop(1.5, PLAYBACK, 1.6)
    with pytest.raises(MarginError, match="not a finite number"):
        compare_droop(math.nan, PLAYBACK, 1.8)


@pytest.mark.parametrize("case, wave, message", [
    ("an empty list", [], "is empty"),
    ("no list", None, "not a list of"),
    ("a non-finite time", [(0.0, 0.0), (math.inf, 1.8)], "sample 1 is not a finite"),
    ("a non-finite level", [(0.0, math.nan), (1e-9, 1.8)], "sample 0 is not a finite"),
    ("a sample of three values", [(0.0, 0.0, 1.0)], "sample 0 is not a finite"),
    ("a text time", [("0", 0.0)], "sample 0 is not a finite"),
    ("a repeated time", [(0.0, 0.0), (1e-9, 0.0), (1e-9, 1.8)], "must rise"),
    ("a time that goes back", [(0.0, 0.0), (2e-9, 0.0), (1e-9, 1.8)], "must rise"),
])
def test_bad_wave_fails(case, wave, message):
    print(f"margins: a played-back wave with {case} fails")
    with pytest.raises(MarginError, match=message):
        check_wave(wave, "clock")


def test_bad_wave_fails_before_ngspice(tmp_path):
    print("margins: a playback with a repeated aggressor time fails before any deck is written")
    clock, aggressor = hand_waves(TT.vdd)
    aggressor[2] = (aggressor[1][0], 0.0)
    with pytest.raises(MarginError, match="aggressor wave's time"):
        droop_playback(open_kit(), TT, 16, clock, aggressor, tmp_path / "runs")
    assert not (tmp_path / "runs").exists()


def test_times_that_the_shift_joins_fail(tmp_path):
    print("margins: two aggressor times one step of a double apart, which the shift to an early clock start joins, fail")
    clock = [(-1.0, 0.0), (3e-9, TT.vdd)]
    aggressor = [(1.0, TT.vdd), (math.nextafter(1.0, 2.0), 0.0)]
    with pytest.raises(MarginError, match="are equal once the wave starts at -1.0 s"):
        droop_deck(open_kit(), TT, 16, clock, aggressor, extraction_file(tmp_path))


@pytest.mark.parametrize("case, drop, message", [
    ("no C to ground", "c_ground_per_unit_f", "no lines 'BLB' c_ground_per_unit_f"),
    ("no coupling", "BLB-BL right", "no couplings 'BLB-BL right' per_unit_f"),
])
def test_missing_extraction_key_fails(tmp_path, case, drop, message):
    print(f"margins: an extraction result with {case} fails")
    with pytest.raises(MarginError, match=message):
        line_capacitance(16, extraction_file(tmp_path, drop=drop))


def test_missing_or_garbled_extraction_fails(tmp_path):
    print("margins: a missing extraction result, one that is not JSON, and a negative coupling fail")
    with pytest.raises(MarginError, match="is missing"):
        line_capacitance(16, tmp_path / "none.json")
    (tmp_path / "garbled.json").write_text("{ lines")
    with pytest.raises(MarginError, match="is not JSON"):
        line_capacitance(16, tmp_path / "garbled.json")
    with pytest.raises(MarginError, match="not a positive number"):
        line_capacitance(16, extraction_file(tmp_path, coupling=-2.5e-16))


def test_line_capacitance_scales_with_rows(tmp_path):
    print("margins: the quiet line carries the per-row C to ground and coupling times its rows, at 16 and 17")
    path = extraction_file(tmp_path)
    for rows in (16, 17):
        ground, coupling = line_capacitance(rows, path)
        assert ground == pytest.approx(rows * TEST_GROUND_F, rel=1e-12, abs=0)
        assert coupling == pytest.approx(rows * TEST_COUPLING_F, rel=1e-12, abs=0)
    for rows in (15, 257, 16.0, True):
        with pytest.raises(MarginError, match="row count"):
            line_capacitance(rows, path)


def test_droop_deck_plays_back_the_waves(tmp_path):
    print("margins: the playback deck shifts both waves to its own start, and carries the line C, the cells "
          "and the rendered periphery")
    vdd = TT.vdd
    clock = [(2.1e-9, 0.0), (2.5e-9, 0.0), (2.55e-9, vdd), (4.0e-9, vdd)]
    aggressor = [(2.0e-9, vdd), (2.8e-9, vdd), (3.4e-9, 0.0), (4.2e-9, 0.0)]
    deck = droop_deck(open_kit(), TT, 16, clock, aggressor, extraction_file(tmp_path))
    lines = deck.splitlines()

    # check the waves against the earlier start
    start = lines.index("Vclock clock 0 pwl(")
    shifted = [word for at, volts in clock for word in (spice_number(at - 2.0e-9), spice_number(volts))]
    assert lines[start + 1].split() == ["+"] + shifted and lines[start + 2] == "+ )"
    assert lines[lines.index("Vaggressor aggressor 0 pwl(") + 1].startswith("+ 0.0 1.8 ")
    assert f"tran 1e-12 {spice_number(4.2e-9 - 2.0e-9)}" in lines
    assert f"meas tran droop_start find v(victim) at={spice_number(2.1e-9 - 2.0e-9)}" in lines

    # check the line capacitors in farads
    capacitors = {line.split()[0]: (line.split()[1:3], float(line.split()[3])) for line in lines
                  if line.startswith("Cground") or line.startswith("Ccoupling")}
    assert capacitors["Cground"][0] == ["victim", "VGND"]
    assert capacitors["Cground"][1] == pytest.approx(16 * TEST_GROUND_F, rel=1e-12, abs=0)
    assert capacitors["Ccoupling"][0] == ["victim", "aggressor"]
    assert capacitors["Ccoupling"][1] == pytest.approx(16 * TEST_COUPLING_F, rel=1e-12, abs=0)

    # check the cells and the periphery
    assert sum(line.startswith("Xcell") and line.endswith(" word aggressor victim VGND VPWR bitcell")
               for line in lines) == 16
    assert ".ic v(xcell15.q)=0 v(xcell15.qb)=1.8" in lines and ".ic v(xcell16.q)=0 v(xcell16.qb)=1.8" not in lines
    assert render_block("precharge", columns=1).rstrip("\n") in deck
    assert render_block("sense_stage", columns=1).rstrip("\n") in deck
    assert "Xprecharge clock aggressor victim sense_aggressor sense_victim VPWR VGND VPB VNB precharge" in lines
    assert "Xsense aggressor victim sense_aggressor sense_victim VPWR VGND VPB VNB sense_stage" in lines
    assert f'.include "{BITCELL.resolve()}"' in deck and ".temp 25.0" in lines


def test_droop_playback_at_tt(tmp_path):
    print("margins: droop playback at tt, 16 rows, hand-made neighbour fall, below the coupling-only bound")
    clock, aggressor = hand_waves(TT.vdd)
    result = droop_playback(open_kit(), TT, 16, clock, aggressor, tmp_path)
    ground, coupling = line_capacitance(16)
    bound = TT.vdd * coupling / (coupling + ground)
    print(f"  droop {result.droop_v * 1e3:.1f} mV from {result.start_v:.4f} V, coupling-only bound "
          f"{bound * 1e3:.1f} mV ({coupling * 1e15:.3f} fF coupling, {ground * 1e15:.3f} fF to ground), "
          f"{result.seconds:.2f} s")
    assert 0 < result.droop_v < bound

