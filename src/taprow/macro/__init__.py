"""Macro netlist renderer and stored pattern."""
