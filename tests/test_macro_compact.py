"""Compact form of the macro netlist."""

import dataclasses
import re
from pathlib import Path

import pytest

from taprow.corners import corner as named_corner
from taprow.kit import open_kit
from taprow.macro.cards import KitModels
from taprow.macro.netlist import MacroError, compact, count_transistors, model_lines, render, write

CASES = Path(__file__).parent / "cases"
EXTRACTION = CASES / "macro" / "extraction.json"
SMALL_KIT = KitModels(CASES / "compact_kit" / "models.lib.spice", "tt")

_ELEMENT = re.compile(r"^(M\S+) (\S+ \S+ \S+ \S+) (taprow_\S+) (w=\S+ l=\S+ ad=\S+ pd=\S+ as=\S+ ps=\S+) (.*)$")
_INSTANCE = re.compile(r"^X(\S+) (\S+ \S+ \S+ \S+) (sky130_fd_pr__\S+) (w=\S+ l=\S+ ad=\S+ pd=\S+ as=\S+ ps=\S+)$")


@pytest.fixture(scope="module")
def forms():
    subckt = render(16, 4, EXTRACTION)
    return subckt, compact(subckt, SMALL_KIT)


def _lines(pattern, text) -> dict:
    return {match.group(1): match.groups()[1:] for match in map(pattern.match, text.splitlines()) if match}


def test_every_transistor_keeps_its_nodes_and_geometry(forms):
    print("compact: every kit instance of R 16, W 4 is one M element with the same nodes, width, length, area "
          "and perimeter")
    subckt, small = forms
    instances, elements = _lines(_INSTANCE, subckt.text), _lines(_ELEMENT, small.text)
    assert len(instances) == len(elements) > 100
    assert set(instances) == set(elements)
    for name, (nodes, device, geometry) in instances.items():
        element_nodes, card, element_geometry, values = elements[name]
        assert (element_nodes, element_geometry) == (nodes, geometry), name
        assert card.startswith("taprow_" + device.split("__")[1]), name
        assert "sky130_fd_pr" not in values
    assert count_transistors(small.text)[small.size.name] == subckt.transistors == 790


def test_one_card_a_distinct_size(forms):
    print("compact: one card for each distinct device size, written once at the top level")
    subckt, small = forms
    sizes = {(device, re.search(r"w=(\S+) l=(\S+)", geometry).groups())
             for _, device, geometry in _lines(_INSTANCE, subckt.text).values()}
    cards = re.findall(r"^\.model (\S+) ", small.text, re.MULTILINE)
    assert len(cards) == len(set(cards)) == len(sizes) == small.cards
    used = {card for _, card, _, _ in _lines(_ELEMENT, small.text).values()}
    assert used == set(cards)
    assert small.text.index(".model") < small.text.index(".subckt")
    assert ".option scale=1e-06" in small.text


def test_compact_netlist_is_written_under_its_corner(tmp_path, forms):
    print("compact: the netlist is written as OUT/CORNER/NAME.sp, and the subcircuit form as OUT/NAME.sp")
    subckt, small = forms
    assert write(dataclasses.replace(small), tmp_path) == tmp_path / "tt" / "taprow_r16_w4.sp"
    assert write(dataclasses.replace(subckt), tmp_path) == tmp_path / "taprow_r16_w4.sp"


def test_bench_models_by_form(forms):
    print("compact: a bench loads the kit's library for the subcircuit form, nothing for the compact form, and "
          "refuses cards of another corner")
    subckt, small = forms
    kit = open_kit()
    assert model_lines(kit, subckt, named_corner("ss")) == [f'.lib "{kit.models}" ss']
    assert model_lines(kit, small, named_corner("tt")) == []
    with pytest.raises(MacroError, match="cards are those of tt, and the bench runs at ss"):
        model_lines(kit, small, named_corner("ss"))


def test_compact_form_is_made_once(forms):
    print("compact: a compact netlist cannot be made compact again")
    with pytest.raises(MacroError, match="already in the compact form"):
        compact(forms[1], SMALL_KIT)


def test_unread_device_line_fails(forms):
    print("compact: a kit device line in a form the renderer does not write fails, naming the line")
    subckt = forms[0]
    blocks = dict(subckt.blocks)
    blocks["precharge"] += "Xodd a b c d sky130_fd_pr__nfet_01v8 l=0.15 w=0.42\n"
    with pytest.raises(MacroError, match="cannot read the device line 'Xodd"):
        compact(dataclasses.replace(subckt, blocks=blocks), SMALL_KIT)
