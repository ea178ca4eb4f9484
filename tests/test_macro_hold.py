"""Hold of the stored pattern in the rendered macro."""

from pathlib import Path

import pytest

from taprow.corners import corner
from taprow.kit import open_kit
from taprow.macro.hold import DONE_TAG, RESULT_TAG, HoldError, hold_deck, judge_hold, moved_cells, run_hold
from taprow.macro.layout import DEFAULT_CAPACITANCE, line_load, stored_pattern, tap_layout, write_macro
from taprow.macro.netlist import DEFAULT_EXTRACTION, render
from taprow.macro.pattern import StoredPattern
from taprow.spice.runner import POINTS_TAG

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "macro"
VDD = 1.8


def _log(pattern: StoredPattern, levels=None, done=True) -> str:
    # one result line a cell at the rails of its stored bit, with some cells replaced
    levels = levels or {}
    lines = ["Circuit: taprow hold", f"{POINTS_TAG} 0 400 7000"]
    for row in range(pattern.rows):
        for column in range(pattern.width):
            stored = pattern.bit(row, column)
            true_v, complement_v = levels.get((row, column), (VDD if stored else 0.0, 0.0 if stored else VDD))
            lines.append(f"{RESULT_TAG} {row} {column} {true_v!r} {complement_v!r}")
    if done:
        lines.append(DONE_TAG)
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def pattern():
    return StoredPattern.default(16, 4)


def test_rendered_macro_holds_every_bit(tmp_path):
    print("macro hold: R 16, W 4 at tt holds every stored bit through the operating point and 2 ns with CLK low")
    extraction, capacitance = ROOT / DEFAULT_EXTRACTION, ROOT / DEFAULT_CAPACITANCE
    for path in (extraction, capacitance):
        assert path.is_file(), f"{path} is missing; make test builds it with make wire"
    netlist, layout, pattern = write_macro(16, 4, tmp_path / "netlist", extraction, capacitance)
    assert pattern.all_zero_rows() and pattern.all_one_rows()
    moved, seconds = run_hold(open_kit(), corner("tt"), netlist, pattern, tmp_path / "run")
    print(f"macro hold: {netlist.transistors} transistors, ngspice took {seconds:.1f} s, {len(moved)} bits moved")
    assert moved == [], "\n".join(str(bit) for bit in moved)


def test_hold_deck_sets_every_cell(tmp_path, pattern):
    print("macro hold: the deck gives every cell an initial condition and a measure, with CLK low")
    netlist = render(16, 4, CASES / "extraction.json")
    with pytest.raises(HoldError, match="is not written to a file"):
        hold_deck(open_kit(), corner("tt"), netlist, pattern)
    netlist.path = tmp_path / "taprow_r16_w4.sp"
    deck = hold_deck(open_kit(), corner("tt"), netlist, pattern, address=5)
    assert "Vclock CLK 0 0" in deck
    assert "Vaddress0 A0 0 1.8" in deck and "Vaddress1 A1 0 0" in deck and "Vaddress2 A2 0 1.8" in deck
    assert deck.count("[taprow_last]") == 16 * 4 * 2 and "meas tran" not in deck
    assert sum(line.count("v(xmacro.xcolumn") for line in deck.splitlines() if line.startswith(".ic")) == 128
    with pytest.raises(HoldError, match="address 16 does not fit 4 address bits"):
        hold_deck(open_kit(), corner("tt"), netlist, pattern, address=16)
    with pytest.raises(HoldError, match="the stored pattern is 24 by 4"):
        hold_deck(open_kit(), corner("tt"), netlist, StoredPattern.default(24, 4))


def test_judge_passes_cells_at_their_rails(pattern):
    print("macro hold: every cell at its rails holds")
    assert judge_hold(_log(pattern), pattern, VDD, "deck") == []


@pytest.mark.parametrize("shift, moves", [(0.001, True), (-0.001, False)])
def test_judge_limit_of_a_tenth_of_vdd(pattern, shift, moves):
    where = "just past" if moves else "just inside"
    print(f"macro hold: a low node {where} 0.1 VDD, and a high node {where} 0.9 VDD")
    stored_one = next((row, column) for row in range(16) for column in range(4) if pattern.bit(row, column))
    stored_zero = next((row, column) for row in range(16) for column in range(4) if not pattern.bit(row, column))
    low = 0.1 * VDD + shift
    high = 0.9 * VDD - shift
    for cell, levels in ((stored_one, (VDD, low)), (stored_one, (high, 0.0)),
                         (stored_zero, (low, VDD)), (stored_zero, (0.0, high))):
        moved = judge_hold(_log(pattern, {cell: levels}), pattern, VDD, "deck")
        assert bool(moved) == moves
        if moves:
            assert (moved[0].row, moved[0].column) == cell


def test_judge_names_a_flipped_cell(pattern):
    print("macro hold: a cell that flipped is named with its row, column and levels")
    cell = (3, 2)
    stored = pattern.bit(*cell)
    flipped = (0.0, VDD) if stored else (VDD, 0.0)
    moved = judge_hold(_log(pattern, {cell: flipped}), pattern, VDD, "deck")
    assert [(bit.row, bit.column, bit.stored) for bit in moved] == [(3, 2, stored)]
    assert "row 3 column 2" in str(moved[0])


def test_judge_fails_on_a_broken_log(pattern):
    print("macro hold: a missing cell, a garbled or doubled line, an error, an exit code or no end tag fails")
    full = _log(pattern)
    lines = full.splitlines()
    with pytest.raises(HoldError, match="no level for row 15 column 3"):
        judge_hold("\n".join(line for line in lines if not line.startswith(f"{RESULT_TAG} 15 3 ")), pattern, VDD, "d")
    with pytest.raises(HoldError, match="garbled result line"):
        judge_hold(full.replace(f"{RESULT_TAG} 4 1 ", f"{RESULT_TAG} 4 1 x"), pattern, VDD, "d")
    with pytest.raises(HoldError, match="garbled result line"):
        judge_hold(full + f"{RESULT_TAG} 4\n", pattern, VDD, "d")
    with pytest.raises(HoldError, match="reported twice"):
        judge_hold(full + lines[2] + "\n", pattern, VDD, "d")
    with pytest.raises(HoldError, match="reports an error"):
        judge_hold("Error: no such vector xmacro.xcolumn0.q0\n" + full, pattern, VDD, "d")
    with pytest.raises(HoldError, match="exited with 1"):
        judge_hold(full, pattern, VDD, "d", status=1)
    with pytest.raises(HoldError, match="stopped before the last result"):
        judge_hold(_log(pattern, done=False), pattern, VDD, "d")
    with pytest.raises(HoldError, match="garbled result line"):
        judge_hold(_log(pattern, {(4, 1): (float("nan"), 0.0)}), pattern, VDD, "d")
    with pytest.raises(HoldError, match="cap of 7000 time points"):
        judge_hold(full.replace(f"{POINTS_TAG} 0 400 ", f"{POINTS_TAG} 0 7000 "), pattern, VDD, "d")
    with pytest.raises(HoldError, match="no point count"):
        judge_hold(full.replace(f"{POINTS_TAG} 0 400 7000\n", ""), pattern, VDD, "d")


def test_layout_of_the_hold_size():
    print("macro hold: at R 16 the all-zero word sits at the slowest row and the all-one word at the step's start")
    layout = tap_layout(16, line_load(CASES / "capacitance.json", CASES / "extraction.json"))
    pattern = stored_pattern(render(16, 4, CASES / "extraction.json").size, layout)
    assert pattern.all_zero_rows() == (layout["slowest"]["row"],)
    assert pattern.all_one_rows() == (layout["neighbour_codes"]["from"],)


def test_moved_cells_at_the_rail_share(pattern):
    print("moved_cells: a node 0.1 VDD off its rail holds, one just past it moves, and a missing cell fails")
    levels = {(row, column): (VDD if pattern.bit(row, column) else 0.0, 0.0 if pattern.bit(row, column) else VDD)
              for row in range(16) for column in range(4)}
    high = 1 if pattern.bit(3, 2) else 0
    for shift, count in ((0.099 * VDD, 0), (0.101 * VDD, 1)):
        changed = dict(levels)
        changed[3, 2] = (VDD - shift, 0.0) if high else (shift, VDD)
        assert len(moved_cells(changed, pattern, VDD)) == count
    del levels[15, 3]
    with pytest.raises(HoldError, match="deck: ngspice gave no level for row 15 column 3"):
        moved_cells(levels, pattern, VDD, HoldError, "deck")
