"""HVHITLAT_X1 before its layout."""
# Drop this module and the --stand-in option once hvcol/cells/latch.py registers the cell with
# its layout and `signoff extract` writes its netlist.
from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

from .. import cells
from .jobs import EXTRACTED, CharacteriseError

NAME = "HVHITLAT_X1"
SCHEMATIC = Path("cdl") / f"{NAME}.cdl"
MARK = f"* {NAME} from {SCHEMATIC} by hvcol.characterise.stand_in, until signoff extract writes it"

# The area reads 0 until the layout exists.
CELL = cells.CellDef(
    NAME, ("D", "G", "RN", "Q", "VDD", "VSS"),
    {"D": "INPUT", "G": "INPUT", "RN": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
    {"Q": "IQ"}, lambda: SimpleNamespace(width=0, height=0), "logic",
    storage=("X1", "X2", "X3", "X4"),
    latch={"enable": "G", "data_in": "D", "clear": "!RN"},
    about="hardened D latch, transparent while G = 1, cleared while RN = 0")


def register() -> cells.CellDef:
    """The registered cell: the real one where the cell library has it, else this stand-in."""
    cells.get("HVINV_X1")
    if NAME not in cells.REGISTRY:
        cells.register(CELL)
    return cells.REGISTRY[NAME]


def netlist(schematic: Path = SCHEMATIC, folder: Path | None = None) -> Path:
    """The schematic as a simulation netlist: each device called as the kit's subcircuit."""
    folder = EXTRACTED if folder is None else folder
    path = folder / f"{NAME}.spice"
    if not schematic.is_file():
        raise CharacteriseError(f"no {schematic}")
    if path.is_file() and not path.read_text().startswith(MARK):
        raise CharacteriseError(f"{path} is an extracted netlist; the stand-in leaves it be")
    lines = [MARK]
    for line in schematic.read_text().splitlines():
        if line.startswith("*.PININFO"):
            continue
        lines.append("X" + line if line[:1] in ("M", "m") else line)
    if not any(line.upper().startswith(f".SUBCKT {NAME} ") for line in lines):
        raise CharacteriseError(f"{schematic} holds no subcircuit {NAME}")
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path
