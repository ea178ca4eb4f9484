"""Compact device cards."""

import re
import threading
from pathlib import Path

import pytest

from taprow.corners import corner as named_corner
from taprow.kit import open_kit
from taprow.macro.cards import (DEVICES, CardError, DeviceSize, Expression, KitModels, kit_models, spice_value,
                                split_assignments)
from taprow.macro.netlist import render
from taprow.spice.runner import prepare_folder, run_deck, spice_number

CASES = Path(__file__).parent / "cases" / "compact_kit"
LIBRARY = CASES / "models.lib.spice"
NFET, PFET = DEVICES


def _models(section: str = "tt") -> KitModels:
    return KitModels(LIBRARY, section)


def test_expression_by_hand():
    print("cards: expressions with powers, suffixes, functions and braces against hand values")
    values = {"w": 0.5, "l": 0.15}
    lookup = lambda name, where: values[name]
    assert Expression("2+3*4**2", "t").evaluate(lookup) == 50
    assert Expression("2^3", "t").evaluate(lookup) == 8
    assert Expression("{0.14/w}", "t").evaluate(lookup) == pytest.approx(0.28, rel=1e-15)
    assert Expression("1.5u*2", "t").evaluate(lookup) == pytest.approx(3e-6, rel=1e-15)
    assert Expression("2meg", "t").evaluate(lookup) == 2e6
    assert Expression("sqrt(l*w*4)", "t").evaluate(lookup) == pytest.approx((0.15 * 0.5 * 4) ** 0.5, rel=1e-15)
    assert Expression("-(w-l)", "t").evaluate(lookup) == pytest.approx(-0.35, rel=1e-15)
    assert spice_value("1.0u") == 1e-6


def test_statistical_terms_follow_the_draw():
    print("cards: agauss and gauss give their nominal at draw 0 and move at draw 1")
    lookup = lambda name, where: 0.0
    assert Expression("agauss(1, 0.1, 1)", "t").evaluate(lookup, 0.0) == 1.0
    assert Expression("agauss(1, 0.1, 1)", "t").evaluate(lookup, 1.0) == pytest.approx(1.1)
    assert Expression("gauss(2, 0.1, 1)", "t").evaluate(lookup, 1.0) == pytest.approx(2.2)


@pytest.mark.parametrize("text", ["0.5+*2", "(1+2", "1+", "max(1)", "bogus(1,2)", "1/0", "3 4", "a@b"])
def test_garbled_expression_fails(text):
    print(f"cards: the expression '{text}' fails")
    with pytest.raises(CardError, match="t:"):
        Expression(text, "t").evaluate(lambda name, where: 1.0)


def test_assignments_split_at_names():
    print("cards: a .param tail with a braced value and a trailing term splits at each name")
    found = split_assignments(" a = {1 + 2} + b*c b=3 c = gauss(0, 1, 1)", "t")
    assert found == [("a", "{1 + 2} + b*c"), ("b", "3"), ("c", "gauss(0, 1, 1)")]
    with pytest.raises(CardError, match="not a list"):
        split_assignments("junk a = 1", "t")
    with pytest.raises(CardError, match="unbalanced"):
        split_assignments("a = {1", "t")


def test_width_between_bins_picks_by_bounds():
    print("cards: widths inside, on and just past the bin edges of the small library")
    models = _models()
    cases = {0.42: 1, 0.7: 1, 0.999999: 1, 1.0: 2, 1.000001: 2, 4.99: 2}
    for width, expected in cases.items():
        chosen = models.bin_of(DeviceSize(NFET, width, 0.15))
        assert chosen.number == expected, width
        metres = width * models.scale
        assert chosen.wmin * (1 - 1e-9) <= metres < chosen.wmax * (1 - 1e-9)


def test_size_just_off_a_bound():
    print("cards: a width 0.5e-9 short of a bin edge stands on it, and one 2e-9 short belongs to the bin below")
    models = _models()
    assert models.bin_of(DeviceSize(NFET, 1.0 * (1 - 0.5e-9), 0.15)).number == 2
    assert models.bin_of(DeviceSize(NFET, 1.0 * (1 - 2e-9), 0.15)).number == 1
    assert models.bin_of(DeviceSize(NFET, 0.42 * (1 - 0.5e-9), 0.15)).number == 1
    with pytest.raises(CardError, match="no bin"):
        models.bin_of(DeviceSize(NFET, 0.42 * (1 - 2e-9), 0.15))


def test_size_with_no_bin_fails():
    print("cards: a width past the last bin and a length past every bin fail, naming device and size")
    models = _models()
    with pytest.raises(CardError, match=r"sky130_fd_pr__nfet_01v8 w=5 l=0.15"):
        models.card(DeviceSize(NFET, 5.0, 0.15))
    with pytest.raises(CardError, match=r"sky130_fd_pr__pfet_01v8 w=1 l=3"):
        models.card(DeviceSize(PFET, 1.0, 3.0))
    with pytest.raises(CardError, match="no device"):
        models.card(DeviceSize("sky130_fd_pr__nfet_g5v0d10v5", 1.0, 0.5))


def test_card_values_by_hand():
    print("cards: rsh, nrd and delvto of w 0.7 against hand values, and the card's own name and bounds")
    card = _models().card(DeviceSize(NFET, 0.7, 0.15))
    assert card.bin_name == "nmodel.1"
    rsh = float(re.search(r"rsh=(\S+)", card.text).group(1))
    assert rsh == pytest.approx(100 / 0.7 + 400, rel=1e-14)
    assert card.instance["nrd"] == pytest.approx(0.14 / 0.7, rel=1e-14)
    assert card.instance["delvto"] == pytest.approx(0.01 * (0.05 * 7 / 0.7 + 0.95), rel=1e-14)
    assert card.text.startswith(".model taprow_nfet_01v8_w0p7_l0p15 nmos\n")
    assert "wmin=4.2E-7" in card.text and "vth0=0.45" in card.text
    assert not {"l", "w", "ad", "as", "pd", "ps"} & set(card.instance)


@pytest.mark.parametrize("section, message", [
    ("mismatch", "statistical term"),
    ("twice", "sw_shift is defined more than once"),
    ("noscale", "no scale option"),
    ("lost", "nowhere.spice is missing"),
    ("garbled", "swx_nrds\\*"),
    ("nokit", "has no section 'nokit'"),
])
def test_broken_library_fails(section, message):
    print(f"cards: section {section} of the small library fails with '{message}'")
    with pytest.raises(CardError, match=message):
        _models(section).card(DeviceSize(NFET, 0.7, 0.15))


def test_missing_library_fails(tmp_path):
    print("cards: a model library that is not there fails")
    with pytest.raises(CardError, match="is missing"):
        KitModels(tmp_path / "none.lib.spice", "tt")


def test_garbled_library_fails(tmp_path):
    print("cards: a library whose first statement is a continuation line fails")
    broken = tmp_path / "broken.lib.spice"
    broken.write_text("+ level = 54\n.lib tt\n.endl tt\n")
    with pytest.raises(CardError, match="continuation"):
        KitModels(broken, "tt")


# The kit itself: which bin ngspice takes for the kit's subcircuit, and whether the compact element
# behaves as that subcircuit does.

EDGE_WIDTHS = (0.42, 0.55, 0.64, 0.84, 1.0, 1.26, 1.68, 2.0, 0.5, 0.7)
FIGURES = ("id", "gm", "gds", "cgg", "cgs", "cgd", "cbd", "cbs")


def _kit_sizes() -> list:
    sizes = {DeviceSize(device, width, 0.15) for device in DEVICES for width in EDGE_WIDTHS}
    for line in render(16, 4).text.splitlines():
        match = re.match(r"^X\S+ \S+ \S+ \S+ \S+ (sky130_fd_pr__[np]fet_01v8) w=(\S+) l=(\S+)", line)
        if match:
            sizes.add(DeviceSize(match.group(1), float(match.group(2)), float(match.group(3))))
    return sorted(sizes, key=lambda size: (size.device, size.l, size.w))


def _pair_deck(kit, corner, models, sizes) -> str:
    lines = [f"* both forms of {len(sizes)} sizes at {corner.name}", f'.lib "{kit.models}" {corner.process}',
             f".temp {spice_number(corner.temp)}", "Vdrain d 0 1.2", "Vgate g 0 0.9", "Vpdrain dp 0 0.6",
             "Vpgate gp 0 0.9", f"Vwell vb 0 {spice_number(corner.vdd)}"]
    control = [".control", "op"]
    for index, size in enumerate(sizes):
        card = models.card(size)
        values = " ".join(f"{key}={value:.12g}" for key, value in card.instance.items())
        nodes = "d g 0 0" if size.device == DEVICES[0] else "dp gp vb vb"
        geometry = f"w={size.w:.6g} l={size.l:.6g} ad=0.2 pd=2 as=0.2 ps=2"
        lines += [card.text, f"X{index} {nodes} {size.device} {geometry}", f"Mcard{index} {nodes} {size.card} {geometry} {values}"]
        # ngspice prints at most 21 characters of the model name, so the instance name is kept short
        inner = f"m.x{index}.m{size.device}"
        control += [f"echo taprow_pair {index} {name} $&@{inner}[{name}] $&@mcard{index}[{name}]" for name in FIGURES]
        control += [f"showmod {inner} : vth0"]
    return "\n".join(lines + control + ["quit", ".endc", ".end"]) + "\n"


def test_kit_bins_and_figures_match_the_subcircuit(tmp_path):
    print("cards: every R 16, W 4 size and the bin-edge widths, kit subcircuit against compact element, "
          "at tt, ss and ff, one ngspice process a corner")
    kit = open_kit()
    sizes = _kit_sizes()
    results = {}

    def run(name):
        corner = named_corner(name)
        models = kit_models(kit.models, corner.process)
        folder = prepare_folder(tmp_path / name, kit.spinit)
        (folder / "pair.sp").write_text(_pair_deck(kit, corner, models, sizes))
        results[name] = (models, run_deck(folder / "pair.sp", 300.0))

    threads = [threading.Thread(target=run, args=(name,)) for name in ("tt", "ss", "ff")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    for name in ("tt", "ss", "ff"):
        models, (status, log, seconds) = results[name]
        assert status == 0, log[-2000:]
        picked = re.findall(r"model\s+x(\d+):(\S+)", log)
        assert len(picked) == len(sizes)
        for index, bin_name in picked:
            chosen = models.bin_of(sizes[int(index)])
            assert f"{chosen.name}.{chosen.number}" == bin_name, sizes[int(index)]
        pairs = re.findall(r"^taprow_pair (\d+) (\w+) (\S+) (\S+)$", log, re.MULTILINE)
        assert len(pairs) == len(sizes) * len(FIGURES)
        worst = 0.0
        for index, figure, kit_value, card_value in pairs:
            first, second = float(kit_value), float(card_value)
            if first or second:
                worst = max(worst, abs(first - second) / max(abs(first), abs(second)))
        print(f"  {name}: {len(sizes)} sizes, bins as ngspice picks them, worst figure difference {worst:.1e}, "
              f"{seconds:.1f} s")
        assert worst <= 1e-9
