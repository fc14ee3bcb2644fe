"""Cell reading for the hardening checks."""
from __future__ import annotations

from dataclasses import dataclass, field
from decimal import Decimal
from fractions import Fraction
from pathlib import Path

import klayout.db as db

from ..layers import LAYERS

DRAWN = ("Activ", "GatPoly", "Cont", "Metal1", "Metal2", "pSD", "Via1", "NWell", "ThickGateOx")
LABELS = {"Metal1": ("Metal1.pin", "Metal1.text"), "Metal2": ("Metal2.pin", "Metal2.text")}
GDS_HEADER = b"\x00\x06\x00\x02"
GZIP_MAGIC = b"\x1f\x8b"


class CannotRun(Exception):
    """A check that cannot run; the message says why."""


@dataclass
class Gates:
    nmos: db.Region
    pmos: db.Region
    straddling: db.Region    # across the NWell edge: neither kind


@dataclass
class Nets:
    l2n: db.LayoutToNetlist
    circuit: db.Circuit
    sd: db.Region            # Activ not under GatPoly: each source/drain region its own shape
    gatpoly: db.Region
    cont: db.Region
    metal1: db.Region


@dataclass
class Cell:
    """The top cell of one GDS, flattened, in database units."""
    name: str
    path: Path
    layout: db.Layout
    top: db.Cell
    region: dict[str, db.Region]
    _gates: Gates | None = field(default=None, repr=False)
    _nets: Nets | None = field(default=None, repr=False)

    @property
    def dbu(self) -> Decimal:
        return Decimal(repr(self.layout.dbu))

    def units(self, um: float) -> int:
        """A rule value in database units; one off the database grid cannot be checked."""
        n = Decimal(repr(um)) / self.dbu
        if n != n.to_integral_value():
            raise CannotRun(f"{um} um is not a whole number of {self.dbu} um database units")
        return int(n)

    def um(self, value) -> str:
        """A length in database units (int or Fraction) as um, exact to the nm."""
        d = Decimal(Fraction(value).numerator) / Decimal(Fraction(value).denominator) * self.dbu
        return f"{d.quantize(Decimal('0.001')):f}"

    def at(self, x, y) -> str:
        return f"({self.um(x)}, {self.um(y)})"

    def centre(self, box: db.Box) -> str:
        return self.at(Fraction(box.left + box.right, 2), Fraction(box.bottom + box.top, 2))

    def gates(self) -> Gates:
        if self._gates is None:
            self._gates = _gates(self.region)
        return self._gates

    def nets(self) -> Nets:
        if self._nets is None:
            self._nets = _nets(self)
        return self._nets


def read(path) -> Cell:
    """Read a GDS with exactly one top cell; refuse anything else."""
    path = Path(path)

    # refuse a missing or foreign file
    if not path.is_file():
        raise CannotRun("no such file")
    try:
        with path.open("rb") as stream:
            head = stream.read(4)
    except OSError as error:
        raise CannotRun(f"cannot open: {error.strerror}") from None
    if not (head == GDS_HEADER or head.startswith(GZIP_MAGIC)):
        raise CannotRun("not a GDS file (no GDS header)")

    # read it
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "read error"
        raise CannotRun(f"unreadable GDS: {reason}") from None

    # take the one top cell
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(top.name for top in tops) or "none"
        raise CannotRun(f"{len(tops)} top cells ({names}); a cell is checked alone")
    top = tops[0]

    # flatten, so nets never split at a cell boundary
    top.flatten(True)

    # take the drawn layers
    region = {}
    for name in DRAWN:
        index = layout.find_layer(*LAYERS[name])
        region[name] = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    if all(shapes.is_empty() for shapes in region.values()):
        raise CannotRun(f"top cell {top.name} holds no drawn shapes")
    return Cell(top.name, path, layout, top, region)


def _gates(region: dict[str, db.Region]) -> Gates:
    # split gates by well
    gate = (region["GatPoly"] & region["Activ"]).merged()
    nwell = region["NWell"]
    pmos = gate.inside(nwell)
    nmos = gate.outside(nwell)
    straddling = gate - pmos - nmos
    return Gates(nmos, pmos, straddling)


def _nets(cell: Cell) -> Nets:
    layout = cell.layout
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell.top, []))

    # register conductors, with Activ split by GatPoly
    def layer(name):
        return l2n.make_layer(layout.layer(*LAYERS[name]), name)

    activ, gatpoly, cont = layer("Activ"), layer("GatPoly"), layer("Cont")
    metal1, via1, metal2 = layer("Metal1"), layer("Via1"), layer("Metal2")
    sd = activ - gatpoly
    l2n.register(sd, "sd")

    # connect the stack
    for conductor in (sd, gatpoly, cont, metal1, via1, metal2):
        l2n.connect(conductor)
    for lower, upper in ((sd, cont), (gatpoly, cont), (cont, metal1), (metal1, via1), (via1, metal2)):
        l2n.connect(lower, upper)

    # attach labels on the pin and text datatypes
    for metal, conductor in (("Metal1", metal1), ("Metal2", metal2)):
        for name in LABELS[metal]:
            texts = l2n.make_text_layer(layout.layer(*LAYERS[name]), name)
            l2n.connect(conductor, texts)

    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise CannotRun(f"no circuit extracted for {cell.name}")
    return Nets(l2n, circuit, sd, gatpoly, cont, metal1)


def net_label(net: db.Net | None) -> str | None:
    """The label text of a net, or None for an unlabelled one (several labels join with commas)."""
    if net is None or not net.name:
        return None
    return net.name
