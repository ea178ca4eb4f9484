"""Hold of the stored pattern with CLK low."""

import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

from ..corners import Corner
from ..kit import Kit
from ..spice.runner import SpiceError, check_log, prepare_folder, run_deck, spice_number, transient_lines
from .netlist import Netlist, model_lines
from .pattern import StoredPattern, storage_paths

DEFAULT_RUNS = Path("build/runs/macro_hold")
DECK_NAME = "macro_hold"
INSTANCE = "xmacro"
SETTLE_S = 2e-9
STEP_S = 10e-12
RESULT_TAG = "taprow_hold"
DONE_TAG = "taprow_done"

# a node holds its bit while it stays within this share of VDD of its rail
RAIL_SHARE = 0.1

# seconds that one hold run may take, far above the run at R 16, W 4
TIME_LIMIT = 600.0

class HoldError(RuntimeError):
    """A hold run that failed or could not be judged."""


@dataclass(frozen=True)
class Moved:
    """One stored bit that did not hold."""

    row: int
    column: int
    stored: int
    true_v: float
    complement_v: float

    def __str__(self) -> str:
        return (f"row {self.row} column {self.column} stored {self.stored}: "
                f"Q {self.true_v:.3f} V, QB {self.complement_v:.3f} V")


def cell_level_lines(rows: int, width: int, tag: str) -> list:
    """Control lines that echo both storage nodes of every cell at the transient's last time point, one
    line a cell of TAG, row, column and the two levels.

    The levels are read at the last point, because a measure at the stop time can fall a rounding error
    past the last point and fail as out of interval.
    """
    lines = ["let taprow_last = length(time) - 1"]
    for row in range(rows):
        for column in range(width):
            true_path, complement_path = storage_paths(row, column)
            lines += [
                f"let c_{row}_{column} = v({INSTANCE}.{true_path})[taprow_last]",
                f"let cb_{row}_{column} = v({INSTANCE}.{complement_path})[taprow_last]",
                f'echo "{tag} {row} {column} $&c_{row}_{column} $&cb_{row}_{column}"',
            ]
    return lines


def hold_deck(kit: Kit, corner: Corner, netlist: Netlist, pattern: StoredPattern, address: int = 0) -> str:
    """A deck that holds CLK low with one address applied, settles the operating point with the stored
    pattern as initial conditions, and runs a transient of SETTLE_S."""
    size = netlist.size
    if netlist.path is None:
        raise HoldError(f"the netlist of {size.name} is not written to a file")
    if (pattern.rows, pattern.width) != (size.rows, size.width):
        raise HoldError(f"the stored pattern is {pattern.rows} by {pattern.width}, and the netlist "
                        f"{size.rows} by {size.width}")
    if not 0 <= address < 1 << size.address_bits:
        raise HoldError(f"address {address} does not fit {size.address_bits} address bits")
    vdd = spice_number(corner.vdd)
    lines = [
        f"* taprow hold of the stored pattern of {size.name} at {corner.name}, CLK low",
        *model_lines(kit, netlist, corner),
        f'.include "{Path(netlist.path).resolve()}"',
        f".temp {spice_number(corner.temp)}",
        "",
        "* supplies",
        f"Vsupply VPWR 0 {vdd}",
        "Vground VGND 0 0",
        f"Vwell VPB 0 {vdd}",
        "Vsubstrate VNB 0 0",
        "",
        f"* CLK low, address {address}, data low",
        "Vclock CLK 0 0",
    ]
    lines += [f"Vaddress{bit} A{bit} 0 {vdd if address >> bit & 1 else 0}" for bit in range(size.address_bits)]
    lines += [f"Vdata{bit} D{bit} 0 0" for bit in range(size.width)]
    ports = (["CLK"] + [f"A{bit}" for bit in range(size.address_bits)] + [f"D{bit}" for bit in range(size.width)]
             + [f"Q{bit}" for bit in range(size.width)] + ["VPWR", "VGND", "VPB", "VNB"])
    lines += ["", f"X{INSTANCE[1:]} {' '.join(ports)} {size.name}", "", "* stored pattern"]
    lines += pattern.ic_lines(INSTANCE, corner.vdd)

    # measure both nodes of every cell at the end
    lines += ["", ".control", "set noaskquit", *transient_lines(STEP_S, SETTLE_S)]
    lines += cell_level_lines(size.rows, size.width, RESULT_TAG)
    lines += [f'echo "{DONE_TAG}"', "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def moved_cells(levels: dict, pattern: StoredPattern, vdd: float, error=HoldError, where: str = "") -> list:
    """The stored bits that did not hold, from the two node levels of each cell by (row, column). A cell
    holds while its high node is above VDD less RAIL_SHARE of VDD and its low node below RAIL_SHARE of VDD.
    A cell with no level raises error."""
    moved = []
    margin = RAIL_SHARE * vdd
    for row in range(pattern.rows):
        for column in range(pattern.width):
            if (row, column) not in levels:
                raise error(f"{where}: ngspice gave no level for row {row} column {column}")
            true_v, complement_v = levels[row, column]
            stored = pattern.bit(row, column)
            high, low = (true_v, complement_v) if stored else (complement_v, true_v)
            if high < vdd - margin or low > margin:
                moved.append(Moved(row, column, stored, true_v, complement_v))
    return moved


def judge_hold(log: str, pattern: StoredPattern, vdd: float, deck, status: int = 0) -> list:
    """The stored bits that did not hold; an error, a gap or a garbled line in the log fails."""
    lines = log.splitlines()
    try:
        check_log(log, deck, status, {0: "the hold transient"}, {0: 1}, DONE_TAG)
    except SpiceError as error:
        raise HoldError(str(error)) from None

    # read one line a cell
    levels = {}
    for line in lines:
        words = line.split()
        if not words or words[0] != RESULT_TAG:
            continue
        try:
            row, column = int(words[1]), int(words[2])
            true_v, complement_v = float(words[3]), float(words[4])
        except (IndexError, ValueError):
            raise HoldError(f"{deck}: garbled result line '{line.strip()}'") from None
        if len(words) != 5 or not (math.isfinite(true_v) and math.isfinite(complement_v)):
            raise HoldError(f"{deck}: garbled result line '{line.strip()}'")
        if (row, column) in levels:
            raise HoldError(f"{deck}: row {row} column {column} is reported twice")
        levels[row, column] = (true_v, complement_v)

    moved = moved_cells(levels, pattern, vdd, HoldError, str(deck))
    if len(levels) != pattern.rows * pattern.width:
        raise HoldError(f"{deck}: ngspice reported {len(levels)} cells of {pattern.rows * pattern.width}")
    return moved


def run_hold(kit: Kit, corner: Corner, netlist: Netlist, pattern: StoredPattern, folder=DEFAULT_RUNS,
             address: int = 0) -> tuple[list, float]:
    """Run the hold deck in its own folder; returns the bits that moved and the seconds taken."""
    folder = prepare_folder(Path(folder), kit.spinit)
    deck = folder / f"{DECK_NAME}.sp"
    deck.write_text(hold_deck(kit, corner, netlist, pattern, address))
    try:
        status, log, seconds = run_deck(deck, TIME_LIMIT)
    except subprocess.TimeoutExpired:
        raise HoldError(f"{deck}: ngspice took longer than {TIME_LIMIT:g} s") from None
    return judge_hold(log, pattern, corner.vdd, deck, status), seconds
