"""HVHITLAT_X1 hit latch."""
from __future__ import annotations

from .. import template as T
from ..draw import rnm
from .coldrv import Arc, Column, Design, draw_islands
from .registry import CellDef, register

# Islands left to right: the nodes X1 and X2, the logic, the nodes X3 and X4 (doc/hitlat.md).
# Every row that holds a storage node has 1.0 um fingers, so each of its strips takes three
# contacts; the wider devices are two or three fingers. X2 and X3 stand in two islands each,
# which puts the terminals of each trunk in the order its track needs (doc/hitlat.md, layout).
ISLANDS = [
    ("x1", (1000, ["X1", "DB", "X1", "VSS", "X1", "VSS"], ["GE", "GE", "R", "R", "X2"]),
           (1000, ["X1", "DB", "X1", "VDD"], ["GE_N", "GE_N", "X4"])),
    ("x2", (1000, ["X2", "VSS"], ["X3"], 1),
           (1000, ["VDD", "X2", "DN", "X2"], ["X1", "GE_N", "GE_N"])),
    ("x2_clear", (1000, ["X2", "DN", "X2"], ["GE", "GE"]),
                 (1000, ["VDD", "X2", "VDD", "X2"], ["RN", "RN", "RN"])),
    ("output", (1000, ["VSS", "Q"], ["X2"]),
               (2000, ["VDD", "Q"], ["X2"])),
    ("data_b", (2000, ["VSS", "DB"], ["DI"], 1),
               (2000, ["DB", "VDD", "DB"], ["DI", "DI"])),
    ("clear", (1000, ["R", "VSS"], ["RN"]),
              (2000, ["R", "VDD"], ["RN"])),
    ("enable", (2000, ["GE_N", "GE_S", "VSS", "GE"], ["RN", "G", "GE_N"]),
               (2000, ["VDD", "GE_N", "VDD", "GE", "VDD"], ["RN", "G", "GE_N", "GE_N"])),
    ("data_n", (1000, ["DI", "VSS", "DN", "VSS"], ["D", "D", "D"]),
               (2000, ["DI", "VDD", "DN", "VDD"], ["D", "D", "D"])),
    ("x3", (1000, ["X3", "VSS", "X3", "DB", "X3"], ["R", "R", "GE", "GE"]),
           (1000, ["X3", "DB", "X3", "VDD"], ["GE_N", "GE_N", "X2"], 2)),
    ("x3_hold", (1000, ["X3", "VSS"], ["X4"]), None),
    ("x4", (1000, ["X4", "DN", "X4", "VSS"], ["GE", "GE", "X1"], 1),
           (1000, ["VDD", "X4", "DN", "X4", "VDD", "X4", "VDD"], ["X3", "GE_N", "GE_N", "RN", "RN", "RN"])),
]

# Four channel lines between the rings. A via's Metal1 pad stands V1.c past the via across
# its line and V1.c1 along it, so the lines sit at pad + M1.b + half a line apart.
PAD = rnm("v1_w") // 2 + rnm("v1_enc_m1")
LINE_PITCH = PAD + rnm("m1_s") + T.CNT // 2
FIRST_LINE = T.Y_PTAP + T.RING_M1 // 2 + rnm("m1_s") + PAD
LINES = tuple(FIRST_LINE + k * LINE_PITCH for k in range(4))
if LINES[-1] + PAD + rnm("m1_s") > T.Y_NTAP - T.RING_M1 // 2:
    raise ValueError("HVHITLAT_X1: four channel lines do not fit between the rings")

# Metal2 tracks below the NMOS rows and above the PMOS rows, nearest the rows first, on the
# column drivers' pitch of M2.a + M2.b. A column to a far track crosses the nearer ones, so
# each side holds nested trunks: a nearer trunk lies between two columns of every farther one.
TRACK_PITCH = rnm("v1_w") + 2 * rnm("m2_enc_v1") + rnm("m2_s")
BELOW = tuple(1790 - k * TRACK_PITCH for k in range(4))
ABOVE = tuple(6700 + k * TRACK_PITCH for k in range(4))

# The storage nodes run on Metal2 tracks, GE and GE_N on channel lines across the cell. DB, DN,
# R and RN each change between a track and a line at their driver's column.
ROUTES = {
    "X1": (Arc(track=BELOW[3]),),
    "X3": (Arc(track=BELOW[2]),),
    "DN": (Arc(track=BELOW[1], upto=Column("data_n", "n", "sd", 2)), Arc(line=2)),
    "RN": (Arc(track=BELOW[0], upto=Column("enable", "n", "gate", 0)), Arc(line=1)),
    "X4": (Arc(track=ABOVE[3]),),
    "X2": (Arc(track=ABOVE[2]),),
    "DB": (Arc(line=2, upto=Column("data_b", "p", "sd", 0)), Arc(track=ABOVE[1])),
    "R": (Arc(line=1, upto=Column("clear", "n", "sd", 0)), Arc(track=ABOVE[0])),
    "GE": (Arc(line=0),),
    "GE_N": (Arc(line=3),),
    "DI": (Arc(line=2),),
}
STORAGE = ("X1", "X2", "X3", "X4")
PAIRS = (("X1", "X3"), ("X2", "X4"))

# The control nets each reach two storage nodes of one value, so the critical-charge bench
# strikes them too (doc/hitlat.md). GE_S, the series node of the NAND, has only its strip.
CONTROLS = ("GE", "GE_N", "GE_S", "R", "DB", "DN")

# DI leaves the DB inverter at its second PMOS gate, one pitch clear of DB's channel via.
DESIGN = Design(ISLANDS, {}, {"D": ("data_n", 1), "G": ("enable", 1), "RN": ("clear", 0)}, STORAGE + CONTROLS,
                channel=LINES, line_pad=PAD, plate=None, strip_pins={"Q": ("output", 1)}, routes=ROUTES,
                double=STORAGE, vias={("data_b", "p", "DI"): 1})

register(CellDef("HVHITLAT_X1", ("D", "G", "RN", "Q", "VDD", "VSS"),
                 {"D": "INPUT", "G": "INPUT", "RN": "INPUT", "Q": "OUTPUT", "VDD": "INOUT", "VSS": "INOUT"},
                 {"Q": "IQ"}, lambda: draw_islands("HVHITLAT_X1", DESIGN), "logic", storage=STORAGE,
                 probes=STORAGE + CONTROLS, about="hardened D latch with clear, Q = D while G = 1",
                 latch={"enable": "G", "data_in": "D", "clear": "!RN"}, pairs=PAIRS))
