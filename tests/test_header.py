"""Kit Liberty header."""

import pytest

from taprow.liberty.header import HeaderError, header_text, read_header, unit_scale


def test_shipped_tt_header(kit_liberty):
    print(f"header: reading {kit_liberty.name} in place")
    header = read_header(kit_liberty)
    assert header.units["time_unit"] == "1ns"
    assert header.units["voltage_unit"] == "1V"
    assert header.capacitive_load_unit == (1.0, "pf")
    assert header.time_scale == pytest.approx(1e-9)
    assert header.capacitance_scale == pytest.approx(1e-12, abs=0)
    for edge in ("rise", "fall"):
        assert header.thresholds[f"input_threshold_pct_{edge}"] == 50.0
        assert header.thresholds[f"output_threshold_pct_{edge}"] == 50.0
        assert header.thresholds[f"slew_lower_threshold_pct_{edge}"] == 20.0
        assert header.thresholds[f"slew_upper_threshold_pct_{edge}"] == 80.0
    assert header.fraction("slew_upper_threshold_pct_rise") == pytest.approx(0.8)
    assert header.slew_derate_from_library == 1.0


def test_small_good_header(cases):
    print("header: the small good case reads")
    header = read_header(cases / "header_good.lib")
    assert header.units["current_unit"] == "1mA"
    assert header.scale("pulling_resistance_unit") == pytest.approx(1e3)


def test_missing_file_fails(tmp_path):
    print("header: a missing file fails")
    with pytest.raises(HeaderError, match="does not exist"):
        read_header(tmp_path / "absent.lib")


# (case file, words the message must hold)
BAD_HEADERS = [
    ("header_garbled.lib", "does not parse"),
    ("header_no_time_unit.lib", "lacks time_unit"),
    ("header_threshold_range.lib", "input_threshold_pct_fall"),
    ("header_slew_order.lib", "not in order"),
]


@pytest.mark.parametrize("name, words", BAD_HEADERS)
def test_bad_header_fails(cases, name, words):
    print(f"header: {name} fails with '{words}'")
    with pytest.raises(HeaderError, match=words):
        read_header(cases / name)


def test_header_without_cell_fails():
    print("header: a library with no cell group has no end")
    with pytest.raises(HeaderError, match="no cell group"):
        header_text('library ("x") {\n  time_unit : "1ns";\n}\n', "inline")


@pytest.mark.parametrize("text, scale", [("1ns", 1e-9), ("10ps", 1e-11), ("1V", 1.0), ("1kohm", 1e3), ("1nW", 1e-9)])
def test_unit_scale(text, scale):
    print(f"unit_scale: {text} is {scale}")
    assert unit_scale(text) == pytest.approx(scale)


def test_unit_scale_rejects_text():
    print("unit_scale: a unit without a number fails")
    with pytest.raises(HeaderError):
        unit_scale("ns")
