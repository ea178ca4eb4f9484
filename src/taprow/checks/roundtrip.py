"""Liberty round-trip check."""

import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

from ..liberty.model import LibertyError, difference
from ..liberty.operations import arcs
from ..liberty.reader import read
from ..liberty.writer import write
from .readers import ReaderError, check_liberty


@dataclass
class RoundTrip:
    path: str
    cells: int = 0
    arcs: int = 0
    parse_seconds: float = 0.0
    seconds: float = 0.0
    failure: str = ""

    @property
    def passed(self) -> bool:
        return not self.failure


def round_trip(path, readers: bool = False) -> RoundTrip:
    """Parse, write and parse again, and compare; optionally read the written file with OpenSTA and Yosys."""
    start = time.monotonic()
    result = RoundTrip(str(path))
    try:
        first = read(path)
        result.parse_seconds = time.monotonic() - start
        result.cells = len(first.children("cell"))
        result.arcs = sum(arcs(first).values())
        with tempfile.TemporaryDirectory(prefix="taprow-roundtrip-") as folder:
            written = write(first, Path(folder) / Path(path).name)
            second = read(written)
            reason = difference(first, second)
            if reason:
                result.failure = f"written file differs: {reason}"
            elif readers:
                check_liberty(written)
    except (LibertyError, ReaderError, OSError) as error:
        result.failure = str(error)
    result.seconds = time.monotonic() - start
    return result
