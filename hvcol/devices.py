"""Thick-oxide MOS rows."""
from __future__ import annotations

from dataclasses import dataclass

from . import template as T
from .draw import Layout, Shape, rnm
from .rules import v

PAIR = (rnm("cnt_w") + rnm("cnt_s")) // 2     # contact centre from the gate centre, two-contact pad


@dataclass
class MosRow:
    kind: str                 # "n" or "p"
    x0: int                   # centre of the first source/drain column, nm
    w: int                    # finger width (Activ), nm
    sd: list[str]             # net of each source/drain column
    gates: list[str]          # net of each gate, len(sd) - 1
    double: tuple[int, ...] = ()   # gates contacted by a pad of two Cont (HR.CNT)

    def __post_init__(self):
        if self.kind not in ("n", "p"):
            raise ValueError(f"MOS row kind {self.kind!r} is not n or p")
        if len(self.gates) != len(self.sd) - 1 or not self.gates:
            raise ValueError("a MOS row needs one gate between each pair of source/drain columns")
        lim = T.WN_MAX if self.kind == "n" else T.WP_MAX
        if self.w > lim or self.w < rnm("act_w"):
            raise ValueError(f"finger width {self.w} nm outside {rnm('act_w')}..{lim} nm")
        if any(not 0 <= j < len(self.gates) for j in self.double):
            raise ValueError(f"two-contact pad on gate {self.double} of a row of {len(self.gates)} gates")

    @property
    def pitch(self) -> int:
        return T.L + T.SD_MID

    def sd_x(self, i: int) -> int:
        return self.x0 + i * self.pitch

    def gate_x(self, j: int) -> int:
        return self.x0 + T.CNT // 2 + rnm("cnt_act_s_gat") + T.L // 2 + j * self.pitch

    @property
    def act_y(self) -> tuple[int, int]:
        if self.kind == "n":
            return T.N_ACT_TOP - self.w, T.N_ACT_TOP
        return T.P_ACT_BOT, T.P_ACT_BOT + self.w

    @property
    def act_x(self) -> tuple[int, int]:
        e = T.CNT // 2 + rnm("cnt_enc_act")
        return self.sd_x(0) - e, self.sd_x(len(self.sd) - 1) + e

    @property
    def pad_y(self) -> int:
        """Centre of the gate contacts."""
        y0, y1 = self.act_y
        return y1 + T.GATE_CNT_OFF if self.kind == "n" else y0 - T.GATE_CNT_OFF

    def cont_ys(self) -> list[int]:
        y0, y1 = self.act_y
        e = rnm("cnt_enc_act") + T.CNT // 2
        lo, hi = y0 + e, y1 - e

        # keep the strips' Metal1 ends M1.b from a two-contact pad, whose Metal1 starts at Cnt.e
        if self.double:
            clear = rnm("cnt_gat_s_act") - rnm("m1_s") - rnm("m1_endcap_cnt") - T.CNT // 2
            if self.kind == "n":
                hi = min(hi, y1 + clear)
            else:
                lo = max(lo, y0 - clear)
        p = T.CNT + rnm("cnt_s")
        n = (hi - lo) // p + 1

        # centre the column on the grid
        mid = (lo + hi) // 2
        mid -= mid % 5
        first = mid - (n - 1) * p // 2
        first -= first % 5
        return [first + i * p for i in range(n)]

    def sd_span(self) -> tuple[int, int]:
        """Metal1 strip y range over a contact column."""
        ys = self.cont_ys()
        e = T.CNT // 2 + rnm("m1_endcap_cnt")
        return ys[0] - e, ys[-1] + e

    def draw(self, lay: Layout, to_rail: tuple[int, ...] = (), strip_w: dict[int, tuple[int, int]] | None = None):
        """Draw the row; to_rail strips reach the rail, strip_w sets wider strips (x0, x1)."""
        strip_w = strip_w or {}

        # draw the Activ
        ax0, ax1 = self.act_x
        ay0, ay1 = self.act_y
        lay.rect("Activ", ax0, ay0, ax1, ay1)

        # run gates to contacts towards the cell middle, so no GatPoly crosses a ring
        endcap = rnm("gat_endcap")
        pad_far = T.GATE_CNT_OFF + T.CNT // 2 + rnm("cnt_enc_gat")
        for j, _ in enumerate(self.gates):
            x = self.gate_x(j)
            if self.kind == "n":
                lay.rect("GatPoly", x - T.L // 2, ay0 - endcap, x + T.L // 2, ay1 + pad_far)
            else:
                lay.rect("GatPoly", x - T.L // 2, ay0 - pad_far, x + T.L // 2, ay1 + endcap)
            if j not in self.double:
                lay.cont(x, self.pad_y)
                continue

            # widen the pad for two contacts side by side
            hx = PAIR + T.CNT // 2 + rnm("cnt_enc_gat")
            hy = T.CNT // 2 + rnm("cnt_enc_gat")
            lay.rect("GatPoly", x - hx, self.pad_y - hy, x + hx, self.pad_y + hy)
            lay.cont(x - PAIR, self.pad_y)
            lay.cont(x + PAIR, self.pad_y)

        # record each source/drain region with its net
        for i, net in enumerate(self.sd):
            left = self.gate_x(i - 1) + T.L // 2 if i > 0 else ax0
            right = self.gate_x(i) - T.L // 2 if i < len(self.gates) else ax1
            lay.regions.append(Shape("Activ", (left, ay0, right, ay1), net))

        # contact the source/drain columns
        s0, s1 = self.sd_span()
        for i, net in enumerate(self.sd):
            x = self.sd_x(i)
            for y in self.cont_ys():
                lay.cont(x, y)
            y0, y1 = s0, s1
            if i in to_rail:
                if self.kind == "n":
                    y0 = 0
                else:
                    y1 = T.HEIGHT
            x0, x1 = strip_w.get(i, (x - T.SD_M1 // 2, x + T.SD_M1 // 2))

            # lengthen a short strip for M1.d, away from the gate contacts
            short = -(-round(v("m1_area") * 1e6) // (x1 - x0)) - (y1 - y0)
            if short > 0:
                short = -(-short // 5) * 5
                if self.kind == "n":
                    y0 -= short
                else:
                    y1 += short
            lay.rect("Metal1", x0, y0, x1, y1, net)

    def gate_pad(self, lay: Layout, j: int, via_x: int | None = None, via: bool = True) -> tuple[int, int]:
        """Draw gate j's Metal1 pad and Via1 (at via_x, else over the contact); return the via centre."""
        if j in self.double:
            if via_x is not None:
                raise ValueError(f"gate {j}: a two-contact pad takes its via on its own Metal1")
            return self._double_pad(lay, j, via)
        x = self.gate_x(j)
        net = self.gates[j]

        # size the pad for V1.c1 and M1.d
        hy = rnm("v1_w") // 2 + rnm("v1_endcap_m1")
        area_nm2 = round(v("m1_area") * 1e6)
        wid = -(-area_nm2 // (2 * hy))

        # round the width up to 10 nm to keep its half on the grid
        wid = -(-wid // 10) * 10
        hx = max(wid // 2, T.CNT // 2 + rnm("m1_endcap_cnt"), hy)
        lay.rect("Metal1", x - hx, self.pad_y - hy, x + hx, self.pad_y + hy, net)

        # add the via
        vx = x if via_x is None else via_x
        if via:
            lay.via1(vx, self.pad_y, net)
        return vx, self.pad_y

    def _double_pad(self, lay: Layout, j: int, via: bool) -> tuple[int, int]:
        """Metal1 over both contacts of a two-contact pad, with the via on its ring side."""
        x = self.gate_x(j)
        sign = 1 if self.kind == "n" else -1

        # start the Metal1 at the contacts' edge towards the Activ, as the strips keep M1.b from it
        near = self.pad_y - sign * T.CNT // 2
        vy = near + sign * (rnm("v1_enc_m1") + rnm("v1_w") // 2)
        far = vy + sign * (rnm("v1_w") // 2 + rnm("v1_enc_m1"))
        hx = PAIR + T.CNT // 2 + rnm("m1_endcap_cnt")
        lay.rect("Metal1", x - hx, min(near, far), x + hx, max(near, far), self.gates[j])

        # add the via without a pad of its own: the wide Metal1 encloses it
        if via:
            h = rnm("v1_w") // 2
            lay.rect("Via1", x - h, vy - h, x + h, vy + h)
        return x, vy

    def gate_bar(self, lay: Layout, first: int, last: int) -> None:
        """Join gates first..last in GatPoly across their contact row."""
        h = T.CNT // 2 + rnm("cnt_enc_gat")
        lay.rect("GatPoly", self.gate_x(first) - T.L // 2, self.pad_y - h,
                 self.gate_x(last) + T.L // 2, self.pad_y + h)

    def strip_via(self, lay: Layout, i: int, near: bool = False) -> tuple[int, int]:
        """Via1 on source/drain strip i; return its centre.

        The via sits on the contact farthest from the gate pads, or with near on the second
        nearest, since a via pad on the nearest contact comes within M1.b of a gate pad.
        """
        ys = self.cont_ys()
        if near:
            if len(ys) < 3:
                raise ValueError(f"{self.kind} strip {i}: too few contacts for a via near the gate pads")
            y = ys[-2] if self.kind == "n" else ys[1]
        else:
            y = ys[0] if self.kind == "n" else ys[-1]
        x = self.sd_x(i)
        lay.via1(x, y, self.sd[i])
        return x, y
