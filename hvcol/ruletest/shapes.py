"""Acceptance drawing primitives."""
from __future__ import annotations

from math import isqrt

from ..draw import rnm
from ..layers import LAYERS

STEP = 5                     # nm, the manufacturing grid
X, Y = 2000, 5000            # anchor of a structure in its window

Box = tuple[str, int, int, int, int]


class RuletestError(RuntimeError):
    """The acceptance run can't be drawn or judged; the message says why."""


def box(layer: str, x0: int, y0: int, x1: int, y1: int) -> Box:
    if layer not in LAYERS:
        raise KeyError(layer)
    return (layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


def cont(x: int, y: int, m1: bool = True) -> list[Box]:
    """Cont of the table's size centred at (x, y), with a Metal1 pad meeting M1.c1 and M1.d."""
    h = rnm("cnt_w") // 2
    out = [box("Cont", x - h, y - h, x + h, y + h)]
    if m1:
        e = 180
        out.append(box("Metal1", x - e, y - e, x + e, y + e))
    return out


def ptap(x: int, y: int) -> list[Box]:
    """Substrate tie: 0.6 um Activ, pSD, one contact; lower-left corner at (x, y)."""
    return [box("Activ", x, y, x + 600, y + 600), box("pSD", x - 100, y - 100, x + 700, y + 700),
            *cont(x + 300, y + 300)]


def ntap(x: int, y: int, well: bool = True) -> list[Box]:
    """NWell tie: 0.6 um Activ, one contact, in its own NWell unless told."""
    out = [box("Activ", x, y, x + 600, y + 600), *cont(x + 300, y + 300)]
    if well:
        e = rnm("nw_enc_ntap")
        out.append(box("NWell", x - e, y - e, x + 600 + e, y + 600 + e))
    return out


def mos(x: int, y: int, w: int, length: int, ext: int = 600, endcap: int = 300) -> list[Box]:
    """Activ from x, gate at x + ext; endcap above and below."""
    return [box("Activ", x, y, x + 2 * ext + length, y + w),
            box("GatPoly", x + ext, y - endcap, x + ext + length, y + w + endcap)]


def pmos(x: int, y: int, w: int, length: int, ext: int = 600, endcap: int = 300,
         psd_enc: int | None = None) -> list[Box]:
    """PMOS in its own NWell with a tie; pSD round the Activ."""
    p = psd_enc if psd_enc is not None else rnm("psd_enc_pgate")
    a = mos(x, y, w, length, ext, endcap)
    x1 = x + 2 * ext + length
    e = rnm("nw_enc_pact")
    out = a + [box("pSD", x - p, y - p, x1 + p, y + w + p)]
    tie_x = x1 + p + 400
    out += ntap(tie_x, y, well=False)
    out.append(box("NWell", x - e, y - e, tie_x + 600 + e, y + w + e))
    return out


def area_sides(area_um2: float, least: int = 0) -> tuple[int, int]:
    """Sides (width, height) in nm of the on-grid rectangle of least area at or above the value.

    Where several have that area, the squarest wins.  Both sides are at least
    `least` and at least half the square root, so no side is drawn thinner
    than its layer allows or the rectangle longer than four times its width.
    Height is the least on-grid height for its width, so a height one grid
    step shorter always falls under the value.
    """
    target = round(area_um2 * 1_000_000)
    if target <= 0:
        raise RuletestError(f"area {area_um2} um2 is not positive")

    # bound the width: at least half the root, at most the root
    k = isqrt(target // (4 * STEP * STEP))
    while (2 * k * STEP) ** 2 < target:
        k += 1
    low = max(k * STEP, -(-least // STEP) * STEP)
    high = isqrt(target) // STEP * STEP
    if low > high:
        raise RuletestError(f"no rectangle of {area_um2} um2 has both sides at least {low / 1000:.3f} um")

    # least area, squarest on a tie
    best = None
    for width in range(low, high + 1, STEP):
        height = -(-target // (width * STEP)) * STEP
        if best is None or width * height <= best[0] * best[1]:
            best = (width, height)
    return best
