"""Two-half predecode taps."""

import pytest

from taprow.wire.predecode import address_bits, halves, row_lines, taps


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
