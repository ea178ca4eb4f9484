"""Two-half predecode taps."""

import dataclasses

import pytest

from taprow.wire import predecode
from taprow.wire.predecode import (
    PREDECODE_DRIVER_OHM,
    LineLoad,
    Slowest,
    address_bits,
    bus_order,
    halves,
    line_taps,
    neighbour_codes,
    row_lines,
    slowest,
    tap_delays,
    taps,
)

# measured tt load of a predecode line, with the driver of reports/predecode_driver.md
MEASURED = LineLoad(r_unit_ohm=2.164, c_tapped_f=1.2563e-15, c_passing_f=0.9691e-15, r_stub_ohm=616.4,
                    c_tap_f={"PA": 1.978e-15, "PB": 1.637e-15}, driver_ohm=PREDECODE_DRIVER_OHM)

# round numbers for the hand count, with unequal tap device C in the two halves
ROUND = LineLoad(r_unit_ohm=10.0, c_tapped_f=2e-15, c_passing_f=1e-15, r_stub_ohm=100.0,
                 c_tap_f={"PA": 3e-15, "PB": 5e-15}, driver_ohm=100.0)


@pytest.mark.parametrize("rows", [15, 257])
def test_row_count_outside_the_range_fails(rows):
    print(f"predecode: R {rows} is outside 16 to 256 and must fail")
    for function in (address_bits, halves, taps):
        with pytest.raises(ValueError, match=f"{rows} rows is outside the macro's range of 16 to 256"):
            function(rows)


@pytest.mark.parametrize("rows", [24.0, 24.5, "24", True, None])
def test_row_count_that_is_not_a_whole_number_fails(rows):
    print(f"predecode: R {rows!r} is not a whole number and must fail")
    with pytest.raises(TypeError, match="the row count must be a whole number"):
        address_bits(rows)
    with pytest.raises(TypeError, match="the row count must be a whole number"):
        taps(rows)


def test_range_ends_pass():
    print("predecode: R 16 gives 4 address bits and R 256 gives 8")
    assert address_bits(16) == 4
    assert address_bits(256) == 8
    assert address_bits(17) == 5


def test_24_rows():
    print("predecode: R 24 gives 5 address bits, halves (3, 2), 8 PA and 4 PB lines")
    assert address_bits(24) == 5
    assert halves(24) == (3, 2)
    lines = taps(24)
    assert list(lines) == ["PA", "PB"]
    assert len(lines["PA"]) == 8
    assert len(lines["PB"]) == 4

    # count by hand: PA k at rows k and k + 8 and k + 16, PB on blocks of 8 rows, PB3 untapped
    assert lines["PA"][5] == [5, 13, 21]
    assert lines["PB"] == [list(range(0, 8)), list(range(8, 16)), list(range(16, 24)), []]


@pytest.mark.parametrize("rows, lines, each", [(16, 4, 4), (256, 16, 16)])
def test_every_line_has_the_same_taps_at_a_power_of_two(rows, lines, each):
    print(f"predecode: at R {rows} each half has {lines} lines of {each} taps")
    counted = taps(rows)
    for half in ("PA", "PB"):
        assert len(counted[half]) == lines
        assert [len(tapped) for tapped in counted[half]] == [each] * lines

    # check one line of each half by hand
    if rows == 16:
        assert counted["PA"][1] == [1, 5, 9, 13]
        assert counted["PB"][1] == [4, 5, 6, 7]
    else:
        assert counted["PA"][3] == list(range(3, 256, 16))
        assert counted["PB"][15] == list(range(240, 256))


def test_200_rows():
    print("predecode: at R 200 PB11 has 16 taps, PB12 has 8 and PB13 to PB15 none")
    assert halves(200) == (4, 4)
    counted = taps(200)
    assert len(counted["PA"]) == 16 and len(counted["PB"]) == 16
    assert counted["PB"][11] == list(range(176, 192))
    assert counted["PB"][11][-1] == 191
    assert counted["PB"][12] == list(range(192, 200))
    assert counted["PB"][13] == counted["PB"][14] == counted["PB"][15] == []

    # count by hand: 200 = 12 x 16 + 8, so PA0 to PA7 have 13 taps and PA8 to PA15 have 12
    assert [len(tapped) for tapped in counted["PA"]] == [13] * 8 + [12] * 8

    # check that each row taps one PA line and one PB line
    for half in ("PA", "PB"):
        tapped = sorted(row for line in counted[half] for row in line)
        assert tapped == list(range(200))
    for row in range(200):
        first, second = row_lines(row, 200)
        assert [index for index, line in enumerate(counted["PA"]) if row in line] == [first]
        assert [index for index, line in enumerate(counted["PB"]) if row in line] == [second]
    assert row_lines(199, 200) == (7, 12)


@pytest.mark.parametrize("row", [-1, 200, 256])
def test_row_outside_the_array_fails(row):
    print(f"predecode: row {row} of a 200-row array must fail")
    with pytest.raises(ValueError, match=f"row {row} is not in an array of 200 rows"):
        row_lines(row, 200)


@pytest.mark.parametrize("rows", [15, 257])
def test_row_count_outside_the_range_fails_for_the_line_delays(rows):
    print(f"predecode: R {rows} must fail in the bus order, line taps, tap delays, slowest row and codes")
    for function in (bus_order, line_taps):
        with pytest.raises(ValueError, match=f"{rows} rows is outside the macro's range of 16 to 256"):
            function(rows)
    for function in (tap_delays, slowest, neighbour_codes):
        with pytest.raises(ValueError, match=f"{rows} rows is outside the macro's range of 16 to 256"):
            function(rows, MEASURED)


def test_bus_order_and_line_taps_at_24_rows():
    print("predecode: at R 24 the bus runs PA0 to PA7 and then PB0 to PB3, and line_taps follows it")
    assert bus_order(24) == ["PA0", "PA1", "PA2", "PA3", "PA4", "PA5", "PA6", "PA7", "PB0", "PB1", "PB2", "PB3"]
    lines = line_taps(24)
    assert list(lines) == bus_order(24)
    assert lines["PA5"] == [5, 13, 21]
    assert lines["PB2"] == list(range(16, 24))
    assert lines["PB3"] == []


def test_tap_delays_against_a_hand_count_at_16_rows():
    print("predecode: tap delays of PB0, PA3 and PB3 at R 16 match a hand count with round numbers")
    delays = tap_delays(16, ROUND)
    assert list(delays) == bus_order(16)
    assert list(delays["PB0"]) == [0, 1, 2, 3]
    assert list(delays["PA3"]) == [3, 7, 11, 15]

    # R 16 has halves (2, 2). A tapped node carries 2 + 5 = 7 fF on a PB line and 2 + 3 = 5 fF on a PA line,
    # a passing node 1 fF. The driver term is 100 ohm x C_total, the stub term 100 ohm x the tap device C.
    #
    # PB0 taps rows 0 to 3, so C_total = 4 x 7 + 12 x 1 = 40 fF and C_beyond(0..3) = 40, 33, 26, 19 fF.
    #   row 0: 100 x 40 fF + 10 x 40 fF + 100 x 5 fF = 4 + 0.4 + 0.5 = 4.90 ps
    #   row 3: 4 + 10 x (40 + 33 + 26 + 19) fF + 0.5 = 4 + 1.18 + 0.5 = 5.68 ps
    assert delays["PB0"][0] == pytest.approx(4.90e-12, rel=1e-12, abs=0)
    assert delays["PB0"][3] == pytest.approx(5.68e-12, rel=1e-12, abs=0)

    # PA3 taps rows 3, 7, 11 and 15, so C_total = 4 x 5 + 12 x 1 = 32 fF, and C_beyond(k) in fF is
    # 32 31 30 29 | 24 23 22 21 | 16 15 14 13 | 8 7 6 5, whose four groups sum to 122, 90, 58 and 26.
    #   row 3: 100 x 32 fF + 10 x 122 fF + 100 x 3 fF = 3.2 + 1.22 + 0.3 = 4.72 ps
    #   row 15: 3.2 + 10 x (122 + 90 + 58 + 26) fF + 0.3 = 3.2 + 2.96 + 0.3 = 6.46 ps
    assert delays["PA3"][3] == pytest.approx(4.72e-12, rel=1e-12, abs=0)
    assert delays["PA3"][15] == pytest.approx(6.46e-12, rel=1e-12, abs=0)

    # PB3 taps rows 12 to 15, so C_total = 12 x 1 + 4 x 7 = 40 fF, C_beyond(k) = 40 - k fF for k = 0 to 12,
    # and then 21, 14 and 7 fF. The sum to row 12 is 13 x 40 - 78 = 442 fF and to row 15 is 442 + 42 = 484 fF.
    #   row 12: 100 x 40 fF + 10 x 442 fF + 100 x 5 fF = 4 + 4.42 + 0.5 = 8.92 ps
    #   row 15: 4 + 10 x 484 fF + 0.5 = 4 + 4.84 + 0.5 = 9.34 ps
    assert delays["PB3"][12] == pytest.approx(8.92e-12, rel=1e-12, abs=0)
    assert delays["PB3"][15] == pytest.approx(9.34e-12, rel=1e-12, abs=0)


def test_untapped_line_has_no_delays():
    print("predecode: at R 200 PB13 to PB15 have no taps and so no delays")
    delays = tap_delays(200, MEASURED)
    assert delays["PB13"] == delays["PB14"] == delays["PB15"] == {}
    assert len(delays["PB12"]) == 8


@pytest.mark.parametrize("driver_ohm", [0, PREDECODE_DRIVER_OHM, 10 * PREDECODE_DRIVER_OHM])
def test_slowest_row_at_200_rows_is_the_end_of_pb11(driver_ohm):
    print(f"predecode: at R 200 with a {driver_ohm} ohm driver the slowest row is 191 on PB11, not 199")
    load = dataclasses.replace(MEASURED, driver_ohm=driver_ohm)
    found = slowest(200, load)
    assert (found.row, found.line, found.other_line) == (191, "PB11", "PA15")

    # compare with row 199, whose later line is PA7 or PB12
    delays = tap_delays(200, load)
    assert found.delay_s == delays["PB11"][191]
    assert found.other_delay_s == delays["PA15"][191]
    assert found.delay_s > max(delays["PA7"][199], delays["PB12"][199])


@pytest.mark.parametrize("driver_ohm, line", [(0, "PB15"), (PREDECODE_DRIVER_OHM, "PA15"),
                                              (10 * PREDECODE_DRIVER_OHM, "PA15")])
def test_slowest_row_at_256_rows_is_the_last(driver_ohm, line):
    print(f"predecode: at R 256 with a {driver_ohm} ohm driver the slowest row is 255 on {line}")
    found = slowest(256, dataclasses.replace(MEASURED, driver_ohm=driver_ohm))
    assert (found.row, found.line) == (255, line)


def _fake_delays(rows: int, picks: dict):
    # give every tap 1 ps, and each picked (row, line) its own delay
    def fake(count, load):
        assert count == rows
        delays = {line: {row: 1e-12 for row in tapped} for line, tapped in line_taps(rows).items()}
        for (row, line), delay in picks.items():
            delays[line][row] = delay
        return delays
    return fake


@pytest.mark.parametrize("picks, expected", [
    # equal delays, the lower row on its PA line and the higher on its PB line, and the other way round
    ({(3, "PA3"): 5e-12, (9, "PB2"): 5e-12}, (9, "PB2")),
    ({(3, "PB0"): 5e-12, (9, "PA1"): 5e-12}, (9, "PA1")),
    # unequal delays in both orders
    ({(3, "PA3"): 6e-12, (9, "PB2"): 5e-12}, (3, "PA3")),
    ({(3, "PA3"): 5e-12, (9, "PB2"): 6e-12}, (9, "PB2")),
    # the later line of one row in both orders, and PB named on equal delays
    ({(6, "PA2"): 5e-12, (6, "PB1"): 4e-12}, (6, "PA2")),
    ({(6, "PA2"): 4e-12, (6, "PB1"): 5e-12}, (6, "PB1")),
    ({(6, "PA2"): 5e-12, (6, "PB1"): 5e-12}, (6, "PB1")),
])
def test_slowest_picks_the_latest_row_and_the_higher_on_a_tie(monkeypatch, picks, expected):
    print(f"predecode: delays {picks} at R 16 make row {expected[0]} on {expected[1]} the slowest")
    monkeypatch.setattr(predecode, "tap_delays", _fake_delays(16, picks))
    found = slowest(16, MEASURED)
    assert (found.row, found.line) == expected
    assert found.delay_s == max(picks.values())


def test_neighbour_codes_at_200_rows():
    print("predecode: at R 200 the step onto row 191 comes from row 175, which selects PB10 beside PB11")
    assert neighbour_codes(200, MEASURED) == (175, 191)
    assert row_lines(175, 200) == (15, 10)


@pytest.mark.parametrize("row, line, expected", [(21, "PA5", 20), (16, "PA0", 17), (5, "PB0", 13)])
def test_neighbour_codes_of_each_half(monkeypatch, row, line, expected):
    print(f"predecode: at R 24 the step onto row {row} on {line} comes from row {expected}")
    monkeypatch.setattr(predecode, "slowest", lambda rows, load: Slowest(row, line, 2e-12, "other", 1e-12))
    assert neighbour_codes(24, MEASURED) == (expected, row)


def test_neighbour_code_outside_the_array_fails(monkeypatch):
    print("predecode: at R 17 a slowest row 16 on PA0 needs code 17, which is not a row, and must fail")
    monkeypatch.setattr(predecode, "slowest", lambda rows, load: Slowest(16, "PA0", 2e-12, "PB2", 1e-12))
    with pytest.raises(ValueError, match="code 17, which selects PA1 beside PA0 of slowest row 16, is not a row "
                                         "of an array of 17 rows"):
        neighbour_codes(17, MEASURED)


@pytest.mark.parametrize("field, value, message", [
    ("c_tapped_f", float("nan"), "c_tapped_f must be a finite number"),
    ("r_unit_ohm", float("inf"), "r_unit_ohm must be a finite number"),
    ("c_passing_f", -1e-15, "c_passing_f must be positive"),
    ("c_tapped_f", -1e-15, "c_tapped_f must be positive"),
    ("r_unit_ohm", 0.0, "r_unit_ohm must be positive"),
    ("driver_ohm", -1.0, "driver_ohm must be zero or positive"),
    ("r_stub_ohm", -1.0, "r_stub_ohm must be zero or positive"),
    ("driver_ohm", "2009", "driver_ohm must be a finite number"),
    ("r_stub_ohm", True, "r_stub_ohm must be a finite number"),
    ("c_tap_f", {"PA": 1.978e-15}, "c_tap_f must give the tap device C of PA and PB alone"),
    ("c_tap_f", {"PA": 1.978e-15, "PB": 1.637e-15, "PC": 1e-15}, "c_tap_f must give"),
    ("c_tap_f", 1.978e-15, "c_tap_f must give"),
    ("c_tap_f", {"PA": 1.978e-15, "PB": float("nan")}, "c_tap_f\\['PB'\\] must be a finite number"),
    ("c_tap_f", {"PA": 0.0, "PB": 1.637e-15}, "c_tap_f\\['PA'\\] must be positive"),
])
def test_line_load_refuses_a_bad_value(field, value, message):
    print(f"predecode: LineLoad {field} = {value!r} must fail")
    with pytest.raises(ValueError, match=message):
        dataclasses.replace(MEASURED, **{field: value})


def test_line_load_takes_a_zero_driver_and_stub_and_copies_the_taps():
    print("predecode: LineLoad takes 0 ohm for the driver and the stub, and keeps its own copy of c_tap_f")
    taps_of_halves = {"PA": 1.978e-15, "PB": 1.637e-15}
    load = dataclasses.replace(MEASURED, driver_ohm=0, r_stub_ohm=0, c_tap_f=taps_of_halves)
    taps_of_halves["PA"] = 9e-15
    assert load.c_tap_f == {"PA": 1.978e-15, "PB": 1.637e-15}


def test_driver_resistance_against_its_saturation_current():
    print("predecode: the driver's measured resistance lies within 25% of 3/4 VDD over its saturation current")

    # Drain current at VGS = VDS = 1.8 V and tt of the driver's pfet, 4.0/0.15 um, as `taprow model-bins`
    # printed it for the rendered R 16, W 4 netlist. 3/4 VDD / I is the usual hand figure of the effective
    # resistance of a step into a capacitor.
    pull_up_amps = 754.707e-6
    hand = 0.75 * 1.8 / pull_up_amps
    assert hand == pytest.approx(1788.8, rel=1e-4)
    assert 0.8 < PREDECODE_DRIVER_OHM / hand < 1.25
