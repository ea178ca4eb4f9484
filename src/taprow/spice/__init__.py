"""ngspice runner and job pool."""

from .runner import Bench, Point, Session, SpiceError, load_bench, parse_bench, run_batch

__all__ = ["Bench", "Point", "Session", "SpiceError", "load_bench", "parse_bench", "run_batch"]
