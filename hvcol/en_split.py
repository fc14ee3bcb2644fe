"""Driver VDD current on EN rising, by share."""
from __future__ import annotations

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hvcol.benches.noise_bypass import base
from hvcol.benches.shoot import CORNERS, DEVICE_MODELS, ShootError, corner_header, subcircuit
from hvcol.characterise import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "studies" / "coldrv_en_split.sp"
EXTRACTED = ROOT / "build" / "extracted"
FOLDER = ROOT / "build" / "studies" / "en_split"

CELLS = {"coldrv": "HVCOLDRV_X4", "tbuf": "HVTBUF_X4"}
INVERTER = "HVINV_X1"
SUFFIX = "_SPLIT"
WAVE_FILE = "en_split_wave.txt"
LBOND = 20e-9

# MPE1 to MPE3 of HVCOLDRV_X4: PMOS from VDD to a pull-up segment gate, gated by EN
SEGMENT_GATES = {"gp1", "gp2", "gp3"}
MPE_COUNT = {"HVCOLDRV_X4": 3, "HVTBUF_X4": 0}

# The EN rise of the deck and the end of its window
EN_RISES_S = 8e-9
STOP_S = 30e-9

SHARES = ("inv1", "inv2", "out", "rest")
SHARE_NAMES = {"inv1": "first EN inverter", "inv2": "second EN inverter", "out": "output pull-up",
               "rest": "rest of the cell"}

# The droop at EN's edge is told from the droop as the output turns on by this window.
EDGE_S = 0.2e-9


class SplitError(ValueError):
    pass


# The split copy

def split_cell(text: str, cell: str) -> tuple[str, int, int]:
    """A cell's subcircuit with its output pull-up on VDD_OUT and its MPE gates on EN_MPE."""
    try:
        ports, body = subcircuit(text, cell)
    except ShootError as error:
        raise SplitError(str(error)) from None
    lines, outputs, mpe = [], 0, 0
    for words in body:
        head = [word for word in words if "=" not in word]
        params = [word for word in words if "=" in word]
        if words[0][0] == "x" and head[-1] in DEVICE_MODELS:
            if len(head) != 6:
                raise SplitError(f"{cell}: {words[0]} has {len(head) - 2} nodes, expected four")
            name, drain, gate, source, bulk, model = head
            ends = {base(drain), base(source)}
            if DEVICE_MODELS[model] == "pmos" and ends == {"z", "vdd"}:
                drain, source = [("vdd_out" if base(net) == "vdd" else net) for net in (drain, source)]
                outputs += 1
            elif DEVICE_MODELS[model] == "pmos" and base(gate) == "en" and "vdd" in ends and ends & SEGMENT_GATES:
                gate = "en_mpe"
                mpe += 1
            lines.append(" ".join([name, drain, gate, source, bulk, model] + params))
        else:
            lines.append(" ".join(words))
    if outputs == 0:
        raise SplitError(f"{cell}: no PMOS from VDD to Z")
    if mpe != MPE_COUNT[cell]:
        raise SplitError(f"{cell}: {mpe} PMOS from VDD to GP1, GP2 or GP3 gated by EN, expected {MPE_COUNT[cell]}")
    name = (cell + SUFFIX).lower()
    text = "\n".join([f".subckt {name} {' '.join(ports)} vdd_out en_mpe", *lines, f".ends {name}"])
    return text, outputs, mpe


def split_netlist(extracted: Path) -> str:
    """Both split cells and the EN inverter, as the deck includes them."""
    parts = ["* split copies of the extracted cells, written by hvcol.en_split"]
    for cell in CELLS.values():
        path = extracted / f"{cell}.spice"
        if not path.is_file():
            raise SplitError(f"no {path}; run make extract")
        text, outputs, mpe = split_cell(path.read_text(errors="replace"), cell)
        print(f"en_split: {cell}: {outputs} output PMOS on VDD_OUT, {mpe} MPE gates on EN_MPE", flush=True)
        parts.append(text)
    inverter = extracted / f"{INVERTER}.spice"
    if not inverter.is_file():
        raise SplitError(f"no {inverter}; run make extract")
    parts.append(inverter.read_text(errors="replace"))
    return "\n".join(parts) + "\n"


# Shares of the droop

@dataclass(frozen=True)
class Share:
    peak_ma: float       # largest current of the share after EN rises
    charge_pc: float     # its charge from EN rising to the end of the window
    at_droop_mv: float   # lbond x its di/dt at the deepest droop


@dataclass(frozen=True)
class Split:
    edge_mv: float       # deepest droop within EDGE_S of EN rising
    edge_at_ns: float
    later_mv: float      # deepest droop after that, while the output turns on
    shares: dict[str, Share]
    mpe_pc: float        # charge into the MPE gates
    en_rest_pc: float    # charge into the rest of EN

    @property
    def droop_mv(self) -> float:
        return max(self.edge_mv, self.later_mv)


def split(wave: dict[str, np.ndarray], cell: str, start: float = EN_RISES_S) -> Split:
    """The droop at EN's edge and after it, and each share's part in the deepest droop at the edge."""
    t = wave["time"]
    inside = t >= start
    edge = inside & (t <= start + EDGE_S)
    later = t > start + EDGE_S
    if edge.sum() < 3 or later.sum() < 3:
        raise SplitError(f"{cell}: the run does not cover {EDGE_S * 1e9:g} ns and more after EN rises "
                         f"at {start * 1e9:g} ns")
    droop = wave[f"v(sup_{cell})"] - wave[f"v(vdd_{cell})"]
    deepest = int(np.flatnonzero(edge)[np.argmax(droop[edge])])

    # check the shares against the lead
    total = sum(wave[f"i(v{share}_{cell})"] for share in SHARES)
    if not np.allclose(total, wave[f"i(lvdd_{cell})"], rtol=1e-3, atol=1e-6):
        raise SplitError(f"{cell}: the shares do not add up to the lead current")

    # each share's part
    shares = {}
    for share in SHARES:
        current = wave[f"i(v{share}_{cell})"]
        slope = np.gradient(current, t)
        shares[share] = Share(float(np.max(current[inside])) * 1e3,
                              float(np.trapezoid(current[inside], t[inside])) * 1e12,
                              float(slope[deepest]) * LBOND * 1e3)
    return Split(float(droop[deepest]) * 1e3, float(t[deepest]) * 1e9, float(np.max(droop[later])) * 1e3, shares,
                 float(np.trapezoid(wave[f"i(vmpe_{cell})"][inside], t[inside])) * 1e12,
                 float(np.trapezoid(wave[f"i(venpin_{cell})"][inside], t[inside])) * 1e12)


def columns() -> list[str]:
    names = ["v(en)"]
    for cell in CELLS:
        names += [f"v(sup_{cell})", f"v(vdd_{cell})", f"i(lvdd_{cell})"]
        names += [f"i(v{share}_{cell})" for share in SHARES]
        names += [f"i(vmpe_{cell})", f"i(venpin_{cell})", f"v(z_{cell})"]
    return names


# Variants of HVCOLDRV_X4's side of the deck, each a change to the netlist or the deck

def narrow_mpe(netlist: str) -> str:
    """MPE1 to MPE3 at 1.0 um: 6 um of the 14.5 um of EN gate taken off."""
    out, narrowed = [], 0
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 2 and words[2] == "en_mpe" and "w=3u" in words:
            line = " ".join("w=1u" if word == "w=3u" else word for word in words)
            narrowed += 1
        out.append(line)
    if narrowed != 3:
        raise SplitError(f"{narrowed} MPE of 3.0 um on EN_MPE to narrow, expected 3")
    return "\n".join(out) + "\n"


def with_decap(farad: str):
    def change(deck: str) -> str:
        return replace_line(deck, "cl_coldrv ", f"cl_coldrv z_coldrv 0 {{cload}}\n"
                                                f"cdecap_coldrv vrest_coldrv vss_coldrv {farad}")
    return change


def inverters_alone(farad: str):
    """The cell on ideal rails with an ideal EN; the inverters drive a capacitor on their rails."""
    def change(deck: str) -> str:
        return replace_line(deck, "x1 ", "x1 a en_ideal z_coldrv sup_coldrv 0 sup_coldrv en_ideal HVCOLDRV_X4_SPLIT\n"
                                         "ven_ideal en_ideal 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 8n 0 8.1n {vdd})\n"
                                         f"cen_coldrv en_coldrv vss_coldrv {farad}\n"
                                         "cmpe_coldrv enmpe_coldrv vss_coldrv 1e-18")
    return change


def replace_line(deck: str, head: str, new: str) -> str:
    lines = deck.splitlines()
    found = [index for index, line in enumerate(lines) if line.startswith(head)]
    if len(found) != 1:
        raise SplitError(f"the deck has {len(found)} lines starting {head!r}, expected one")
    lines[found[0]] = new
    return "\n".join(lines) + "\n"


def same(text: str) -> str:
    return text


VARIANTS = {
    "drawn": ("HVCOLDRV_X4 as drawn", same, same),
    "mpe_1um": ("MPE1 to MPE3 at 1.0 um", narrow_mpe, same),
    "decap_200f": ("200 fF more between the cell's rails", same, with_decap("200f")),
    "decap_500f": ("500 fF more between the cell's rails", same, with_decap("500f")),
    "en_1f": ("the EN inverters alone, into 1 fF", same, inverters_alone("1f")),
    "en_32f": ("the EN inverters alone, into 32 fF", same, inverters_alone("32f")),
}


def run_corner(corner: str, variant: str, extracted: Path, folder: Path) -> dict[str, Split]:
    _, netlist_change, deck_change = VARIANTS[variant]
    folder = spice.prepare(folder / f"{corner}_{variant}")
    header = corner_header(corner, folder)
    (folder / "corner.inc").write_text(header.read_text())
    (folder / "split.spice").write_text(netlist_change(split_netlist(extracted)))
    (folder / WAVE_FILE).unlink(missing_ok=True)
    spice.run(deck_change(DECK.read_text()), folder, "coldrv_en_split")
    wave = spice.waves(folder / WAVE_FILE, columns(), STOP_S)
    vdd = float(wave["v(sup_coldrv)"][0])
    for cell in CELLS:
        z = wave[f"v(z_{cell})"]
        if z[-1] < 0.9 * vdd:
            raise SplitError(f"{cell}: Z is {z[-1]:.3f} V at the end, not at VDD: the pull-up did not turn on")
    return {cell: split(wave, cell) for cell in CELLS}


def report(corner: str, variant: str, found: dict[str, Split]) -> None:
    tag = f"en_split {corner} {variant}"
    for cell, result in found.items():
        print(f"{tag} {CELLS[cell]}: droop at the EN edge {result.edge_mv:.1f} mV at {result.edge_at_ns:.3f} ns, "
              f"later {result.later_mv:.1f} mV; charge into EN: MPE gates {result.mpe_pc * 1e3:.1f} fC, "
              f"rest of EN {result.en_rest_pc * 1e3:.1f} fC", flush=True)
        for share in SHARES:
            s = result.shares[share]
            print(f"{tag} {CELLS[cell]}: {SHARE_NAMES[share]}: peak {s.peak_ma:.3f} mA, "
                  f"charge {s.charge_pc * 1e3:.1f} fC, lbond x di/dt at the deepest droop at the edge "
                  f"{s.at_droop_mv:.1f} mV", flush=True)
    ratio = found["coldrv"].droop_mv / found["tbuf"].droop_mv
    print(f"{tag}: droop {found['coldrv'].droop_mv:.1f} mV against {found['tbuf'].droop_mv:.1f} mV, "
          f"ratio {ratio:.3f}", flush=True)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hvcol.en_split",
                                     description="Split HVCOLDRV_X4's and HVTBUF_X4's VDD current on EN rising.")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of extracted netlists")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="run folder")
    args = parser.parse_args(argv)

    # the drawn cell at both corners, then the variants at ss, where the row misses
    runs = [("tt", "drawn"), ("ss", "drawn")] + [("ss", variant) for variant in VARIANTS if variant != "drawn"]
    for corner, variant in runs:
        print(f"en_split: {corner}, {VARIANTS[variant][0]}, in {args.folder / f'{corner}_{variant}'}", flush=True)
        try:
            report(corner, variant, run_corner(corner, variant, args.extracted, args.folder))
        except (SplitError, ShootError, spice.SpiceError, OSError) as error:
            print(f"en_split: FAIL: {error}", file=sys.stderr, flush=True)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
