"""Driver noise against its bypassed delays."""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from hvcol import noise
from hvcol.characterise import spice
from hvcol.order import OrderError
from hvcol.shoot import DEVICE_MODELS, ShootError, subcircuit

ROOT = Path(__file__).resolve().parents[1]
BUS_DECK = ROOT / "benches" / "noise_bus.sp"

CELL = "HVCOLDRV_X4"
BYPASS = "HVCOLDRV_X4_BYPASS"
CELLS = {"coldrv": CELL, "bypass": BYPASS}
SUFFIX = "_bypass"
NETLIST_COPY = "bypass.spice"
DECK_NAME = "noise_bypass"

# Each later segment gate's pre-driver takes the delayed input at the gates of one NMOS and
# one PMOS, the pair of its NAND2 or NOR2 (cdl/HVCOLDRV_X4.cdl). The bypassed copy gives
# them the undelayed input instead: segment gate, its series node, delayed net, undelayed net.
SEGMENTS = {
    "gp2": ("gp2_s", "up_d1", "up"),
    "gp3": ("gp3_s", "up_d2", "up"),
    "gn2": ("gn2_s", "dn_d1", "dn_n"),
    "gn3": ("gn3_s", "dn_d2", "dn_n"),
}
PAIR = ["nmos", "pmos"]


class BypassError(ValueError):
    pass


# The bypassed copy

def base(net: str) -> str:
    """A net without the __N suffix of its extracted pieces."""
    return net.split("__", 1)[0]


def bypass_body(text: str, cell: str = CELL) -> tuple[list[str], list[str], dict[str, list[str]]]:
    """Ports, element lines with the later pre-drivers rewired, and the devices rewired per gate."""
    try:
        ports, body = subcircuit(text, cell)
    except ShootError as error:
        raise BypassError(str(error)) from None
    lines = []
    rewired: dict[str, list[tuple[str, str]]] = {gate: [] for gate in SEGMENTS}
    for words in body:
        head = [word for word in words if "=" not in word]
        if words[0][0] in "xm" and len(head) > 1 and head[-1] in DEVICE_MODELS:
            if len(head) != 6:
                raise BypassError(f"{cell}: {words[0]} has {len(head) - 2} nodes, expected drain, gate, "
                                  f"source and bulk")
            name, drain, gate, source, bulk, model = head
            for segment, (series, delayed, undelayed) in SEGMENTS.items():
                if base(gate) == delayed and {base(drain), base(source)} & {segment, series}:
                    rewired[segment].append((name, DEVICE_MODELS[model]))
                    gate = undelayed
                    break
            params = [word for word in words if "=" in word]
            lines.append(" ".join([name, drain, gate, source, bulk, model] + params))
        else:
            lines.append(" ".join(words))

    # one NAND2 or NOR2 pair per segment gate
    for segment, devices in rewired.items():
        kinds = sorted(kind for _, kind in devices)
        if kinds != PAIR:
            found = ", ".join(f"{name} ({kind})" for name, kind in devices) or "none"
            raise BypassError(f"{cell}: {segment.upper()}'s pre-driver: devices gated by "
                              f"{SEGMENTS[segment][1].upper()} on {segment.upper()} or "
                              f"{SEGMENTS[segment][0].upper()} are {found}, expected one NMOS and one PMOS")
    return ports, lines, {segment: [name for name, _ in devices] for segment, devices in rewired.items()}


def bypass_netlist(text: str) -> tuple[str, dict[str, list[str]]]:
    """The netlist with HVCOLDRV_X4_BYPASS added after it, and the devices rewired."""
    ports, lines, rewired = bypass_body(text)
    added = [f"* {BYPASS}: {CELL} with its later pre-drivers fed ahead of the delay elements, "
             "written by hvcol.noise_bypass",
             f".subckt {BYPASS.lower()} {' '.join(ports)}", *lines, f".ends {BYPASS.lower()}"]
    return text.rstrip("\n") + "\n\n" + "\n".join(added) + "\n", rewired


# The deck

def bus_deck(header: Path, netlist: Path, bus: str) -> str:
    """benches/noise_bus.sp with the bypassed copy in HVTBUF_X4's place and the includes added."""
    lines = bus.splitlines()
    if not lines or "tbuf" not in bus or "HVTBUF_X4" not in bus:
        raise BypassError(f"{BUS_DECK}: no HVTBUF_X4 bench to take the conditions from")
    body = "\n".join(lines[1:]).replace("HVTBUF_X4", BYPASS).replace("tbuf", "bypass")
    return (f"Supply noise of {CELL} beside itself with its delay elements bypassed on the 2 pF column bus\n"
            f".include \"{header}\"\n"
            f".include \"{netlist}\"\n"
            f"{body}\n")


# A run

def measure(log: str, folder: Path) -> tuple[dict[str, float], dict[str, float], list[noise.SecondCheck]]:
    """Figures, ratios and second checks of one run, as the noise post script forms them."""
    wave = noise.read_wave(folder / noise.WAVE_FILE, CELLS)
    if wave.driving != "v(a)":
        raise BypassError(f"{folder / noise.WAVE_FILE}: driven by {noise.INPUTS[wave.driving]}, expected A")
    figures = noise.read_figures(log, CELLS, wave.driving)
    noise.check_windows(figures, CELLS, wave.driving)
    found, _ = noise.ratios(figures, CELLS, SUFFIX)
    checks = noise.second_checks(figures, wave, CELLS)
    missed = [check for check in checks if not check.met]
    if missed:
        raise BypassError("; ".join(f"{check.name}: the printed figure is {check.ratio:.3f} times "
                                    f"{check.basis}, outside 1 +- {check.tolerance}" for check in missed))
    return figures, found, checks


def simulate(header: Path, netlist: Path, folder: Path) -> tuple[dict[str, float], dict[str, float], float]:
    """Write the bypassed copy and the deck, run it and measure it."""
    for path, what in ((netlist, "netlist"), (header, "model header"), (BUS_DECK, "noise_bus deck")):
        if not path.is_file():
            raise BypassError(f"no {what} {path}")
    text, rewired = bypass_netlist(netlist.read_text(errors="replace"))
    for segment, names in rewired.items():
        print(f"noise_bypass: {segment.upper()}: {' and '.join(names)} take "
              f"{SEGMENTS[segment][2].upper()} for {SEGMENTS[segment][1].upper()}", flush=True)
    copy = folder / NETLIST_COPY
    copy.write_text(text)
    deck = bus_deck(header.resolve(), copy.resolve(), BUS_DECK.read_text())
    (folder / noise.WAVE_FILE).unlink(missing_ok=True)
    began = time.monotonic()
    try:
        log = spice.run(deck, folder, DECK_NAME)
    except spice.SpiceError as error:
        raise BypassError(str(error)) from None
    seconds = time.monotonic() - began
    figures, found, checks = measure(log, folder)
    for check in checks:
        print(f"noise_bypass: {check.name}: {check.figure:.4g} {check.unit} printed, "
              f"{check.basis} {check.hand:.4g} {check.unit}", flush=True)
    return figures, found, seconds


def report(figures: dict[str, float], found: dict[str, float], seconds: float) -> None:
    print(f"noise_bypass: run took {seconds:.1f} s", flush=True)
    for cell in CELLS:
        print(f"{cell}_droop_mv = {figures[f'{cell}_droop_mv']:.4f}")
        print(f"{cell}_bounce_mv = {figures[f'{cell}_bounce_mv']:.4f}")
    for name in (f"droop_ratio{SUFFIX}", f"bounce_ratio{SUFFIX}"):
        print(f"{name} = {found[name]:.4f}")
    for name, value in found.items():
        if not name.startswith(("droop_", "bounce_")):
            print(f"noise_bypass: {name} {value:.4f}", flush=True)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hvcol.noise_bypass",
                                     description=f"signoff's command bench: {CELL}'s droop and bounce on the "
                                                 "2 pF bus over the same cell's with its delay elements bypassed.")
    parser.parse_args(argv)
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER") if not os.environ.get(name)]
    if missing:
        print(f"noise_bypass: FAIL: {', '.join(missing)} not set; run under signoff", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    print(f"noise_bypass: {CELL} at {os.environ.get('SIGNOFF_CORNER', '?')} from {netlist} in {folder}", flush=True)
    try:
        figures, found, seconds = simulate(header, netlist, folder)
    except (BypassError, noise.NoiseError, OrderError, OSError) as error:
        print(f"noise_bypass: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    report(figures, found, seconds)
    return 0


if __name__ == "__main__":
    sys.exit(main())
