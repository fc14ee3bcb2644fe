"""gdstk drawing helpers."""
from __future__ import annotations

from dataclasses import dataclass, field

import gdstk

from .layers import LAYERS, PIN_OF, TEXT_OF
from .rules import v

GRID_NM = 5
SUPPLIES = ("VDD", "VSS")


class GridError(ValueError):
    pass


def nm(um: float) -> int:
    """Convert um to integer nm, refusing values off the grid."""
    n = round(um * 1000)
    if abs(n - um * 1000) > 1e-6 or n % GRID_NM:
        raise GridError(f"{um} um is off the 0.005 um grid")
    return n


def rnm(name: str) -> int:
    """Rule table value in nm."""
    return nm(v(name))


@dataclass
class Shape:
    layer: str
    box: tuple[int, int, int, int]
    net: str | None = None


@dataclass
class Label:
    layer: str
    text: str
    x: int
    y: int


@dataclass
class Layout:
    """One cell's geometry in nm, with the net of each metal shape."""
    name: str
    width: int
    height: int
    shapes: list[Shape] = field(default_factory=list)
    labels: list[Label] = field(default_factory=list)
    pins: dict[str, str] = field(default_factory=dict)   # net -> metal layer of its pin
    regions: list[Shape] = field(default_factory=list)   # source/drain Activ of each strip and its net; not drawn

    def rect(self, layer: str, x0: int, y0: int, x1: int, y1: int, net: str | None = None) -> None:
        if layer not in LAYERS:
            raise KeyError(f"unknown layer {layer!r}")

        for c in (x0, y0, x1, y1):
            if c % GRID_NM:
                raise GridError(f"{self.name}: {layer} edge {c / 1000} um is off the 0.005 um grid")
        if x1 <= x0 or y1 <= y0:
            raise GridError(f"{self.name}: empty {layer} rectangle {(x0, y0, x1, y1)}")

        self.shapes.append(Shape(layer, (x0, y0, x1, y1), net))

    def cont(self, x: int, y: int) -> None:
        h = rnm("cnt_w") // 2
        self.rect("Cont", x - h, y - h, x + h, y + h)

    def via1(self, x: int, y: int, net: str) -> None:
        """Draw Via1 and its Metal1 pad; m2_line draws the Metal2."""
        h = rnm("v1_w") // 2
        self.rect("Via1", x - h, y - h, x + h, y + h)
        e1 = h + rnm("v1_endcap_m1")
        self.rect("Metal1", x - e1, y - e1, x + e1, y + e1, net)

    def m2_line(self, x: int, y0: int, y1: int, net: str) -> None:
        """Draw vertical Metal2 over vias at y0 and y1, long enough for M2.d."""
        if y1 < y0:
            y0, y1 = y1, y0

        # enclose the end vias
        hw = rnm("v1_w") // 2 + rnm("m2_enc_v1")
        end = rnm("v1_w") // 2 + rnm("m2_endcap_v1")
        a0, a1 = y0 - end, y1 + end

        # grow both ends to meet M2.d
        need = round(v("m2_area") * 1e6) // (2 * hw) + 1
        if a1 - a0 < need:
            grow = -(-(need - (a1 - a0)) // 10) * 5
            a0, a1 = a0 - grow, a1 + grow
        self.rect("Metal2", x - hw, a0, x + hw, a1, net)

    def pin(self, net: str, layer: str, x: int, y: int) -> None:
        """Label a pin at (x, y), which must lie on metal of the net."""
        self._on_net(net, layer, x, y)
        self.labels.append(Label(PIN_OF[layer], net, x, y))
        self.pins[net] = layer

    def probe(self, net: str, layer: str, x: int, y: int) -> None:
        """Label an inner net that a bench probes."""
        self._on_net(net, layer, x, y)
        self.labels.append(Label(TEXT_OF[layer], net, x, y))

    def _on_net(self, net: str, layer: str, x: int, y: int) -> None:
        if not any(s.net == net and s.layer == layer and s.box[0] <= x <= s.box[2] and s.box[1] <= y <= s.box[3]
                   for s in self.shapes):
            raise ValueError(f"{self.name}: label {net} at ({x / 1000}, {y / 1000}) is not on {layer} of net {net}")

    def check_spacing(self) -> None:
        """Refuse metal of two nets closer than M1.b or M2.b: a short or a spacing error drawn by the generator."""
        for layer, rule in (("Metal1", "m1_s"), ("Metal2", "m2_s")):
            space = rnm(rule)
            shapes = sorted((s for s in self.shapes if s.layer == layer and s.net), key=lambda s: s.box[0])
            for i, a in enumerate(shapes):
                for b in shapes[i + 1:]:
                    if b.box[0] >= a.box[2] + space:
                        break
                    if a.net == b.net:
                        continue
                    dx = max(0, b.box[0] - a.box[2], a.box[0] - b.box[2])
                    dy = max(0, b.box[1] - a.box[3], a.box[1] - b.box[3])
                    if dx * dx + dy * dy < space * space:
                        x, y = (max(a.box[0], b.box[0]) / 1000, max(a.box[1], b.box[1]) / 1000)
                        raise ValueError(f"{self.name}: {layer} of {a.net} and {b.net} closer than {space / 1000} um "
                                         f"near ({x}, {y})")

    def net_shapes(self, net: str | None) -> list[Shape]:
        return [s for s in self.shapes if s.net == net and s.layer in ("Metal1", "Metal2")]

    def pin_shapes(self, net: str) -> list[Shape]:
        """Shapes on the pin's layer under its label; the rest of the net is inner metal."""
        layer = self.pins[net]
        spots = [(lb.x, lb.y) for lb in self.labels if lb.text == net and lb.layer == PIN_OF[layer]]
        return [s for s in self.shapes if s.net == net and s.layer == layer
                and any(s.box[0] <= x <= s.box[2] and s.box[1] <= y <= s.box[3] for x, y in spots)]

    def to_gdstk(self) -> gdstk.Cell:
        cell = gdstk.Cell(self.name)

        # draw the shapes
        for s in self.shapes:
            ly, dt = LAYERS[s.layer]
            x0, y0, x1, y1 = (c / 1000 for c in s.box)
            cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))

        # copy pin shapes to pin datatype, the whole layer of a supply
        for net, layer in self.pins.items():
            ly, dt = LAYERS[PIN_OF[layer]]
            shapes = self.pin_shapes(net) if net not in SUPPLIES else \
                [s for s in self.shapes if s.net == net and s.layer == layer]
            for s in shapes:
                x0, y0, x1, y1 = (c / 1000 for c in s.box)
                cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=ly, datatype=dt))

        # add labels and boundary
        for lb in self.labels:
            ly, dt = LAYERS[lb.layer]
            cell.add(gdstk.Label(lb.text, (lb.x / 1000, lb.y / 1000), layer=ly, texttype=dt))
        ly, dt = LAYERS["prBoundary"]
        cell.add(gdstk.rectangle((0, 0), (self.width / 1000, self.height / 1000), layer=ly, datatype=dt))
        return cell
