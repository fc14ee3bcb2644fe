"""Driver noise against its bypassed delays."""
from __future__ import annotations

import argparse
import os
import sys
import time
from pathlib import Path

from hvcol.benches import noise
from hvcol.benches.order import OrderError
from hvcol.benches.shoot import DEVICE_MODELS, REFERENCES, ShootError, rated_load, subcircuit
from hvcol.characterise import spice

ROOT = Path(__file__).resolve().parents[2]

# Each driver runs on the conditions of its own noise_bus deck, its reference's place taken by
# the bypassed copy.
BUS_DECKS = {
    "HVCOLDRV_X4": ROOT / "benches" / "noise_bus.sp",
    "HVCOLDRV_X8": ROOT / "benches" / "noise_bus_x8.sp",
}
CELL = "HVCOLDRV_X4"
BYPASS_SUFFIX = "_BYPASS"
SUFFIX = "_bypass"
NETLIST_COPY = "bypass.spice"
DECK_NAME = "noise_bypass"

# Each later segment gate's pre-driver takes the delayed input at the gates of the NMOS and
# PMOS of its NAND2 or NOR2 (cdl/HVCOLDRV_X4.cdl). The bypassed copy gives them the undelayed
# input instead: segment gate, its series nodes, delayed net, undelayed net.
SEGMENTS = {
    "gp2": (("gp2_s", "gp2_t"), "up_d1", "up"),
    "gp3": (("gp3_s", "gp3_t"), "up_d2", "up"),
    "gn2": (("gn2_s", "gn2_t"), "dn_d1", "dn_n"),
    "gn3": (("gn3_s", "gn3_t"), "dn_d2", "dn_n"),
}

# Fingers of each kind gated by the delayed input, per later segment gate. HVCOLDRV_X8 splits
# each series pair into two stacks side by side and gives the parallel device of each gate
# two fingers, so it has two of each kind where HVCOLDRV_X4 has one. Fingers are counted,
# not devices: the extracted netlist has one device per finger, the schematic one device
# with ng = 2.
FINGERS = {"HVCOLDRV_X4": 1, "HVCOLDRV_X8": 2}
COUNT_WORDS = {1: "one", 2: "two"}


class BypassError(ValueError):
    pass


# The bypassed copy

def base(net: str) -> str:
    """A net without the __N suffix of its extracted pieces."""
    return net.split("__", 1)[0]


def bypass_name(cell: str) -> str:
    return cell + BYPASS_SUFFIX


def cells_of(cell: str) -> dict[str, str]:
    """The driver and its bypassed copy by deck prefix."""
    return {noise.DRIVER: cell, "bypass": bypass_name(cell)}


def fingers(words: list[str]) -> int:
    """A device's fingers: ng times m, each 1 unless given."""
    params = dict(word.split("=", 1) for word in words if "=" in word)
    try:
        count = float(params.get("ng", "1")) * float(params.get("m", "1"))
    except ValueError:
        raise BypassError(f"{words[0]}: ng={params.get('ng')} m={params.get('m')} is no finger count") from None
    if count != int(count) or count < 1:
        raise BypassError(f"{words[0]}: ng={params.get('ng', '1')} m={params.get('m', '1')} is no finger count")
    return int(count)


def bypass_body(text: str, cell: str = CELL) -> tuple[list[str], list[str], dict[str, list[str]]]:
    """Ports, element lines with the later pre-drivers rewired, and the devices rewired per gate."""
    if cell not in FINGERS:
        raise BypassError(f"{cell}: no finger count for its later pre-drivers; known: {', '.join(FINGERS)}")
    try:
        ports, body = subcircuit(text, cell)
    except ShootError as error:
        raise BypassError(str(error)) from None
    lines = []
    rewired: dict[str, list[tuple[str, str, int]]] = {gate: [] for gate in SEGMENTS}
    for words in body:
        head = [word for word in words if "=" not in word]
        if words[0][0] in "xm" and len(head) > 1 and head[-1] in DEVICE_MODELS:
            if len(head) != 6:
                raise BypassError(f"{cell}: {words[0]} has {len(head) - 2} nodes, expected drain, gate, "
                                  f"source and bulk")
            name, drain, gate, source, bulk, model = head
            for segment, (series, delayed, undelayed) in SEGMENTS.items():
                if base(gate) == delayed and {base(drain), base(source)} & {segment, *series}:
                    rewired[segment].append((name, DEVICE_MODELS[model], fingers(words)))
                    gate = undelayed
                    break
            params = [word for word in words if "=" in word]
            lines.append(" ".join([name, drain, gate, source, bulk, model] + params))
        else:
            lines.append(" ".join(words))

    # the NAND2 or NOR2 fingers of each segment gate
    expected = FINGERS[cell]
    for segment, devices in rewired.items():
        counts = {kind: sum(count for _, found, count in devices if found == kind) for kind in ("nmos", "pmos")}
        if counts != {"nmos": expected, "pmos": expected}:
            found = ", ".join(f"{name} ({kind}, {count} finger{'s' if count > 1 else ''})"
                              for name, kind, count in devices) or "none"
            series = " or ".join(net.upper() for net in SEGMENTS[segment][0])
            word = COUNT_WORDS.get(expected, str(expected))
            raise BypassError(f"{cell}: {segment.upper()}'s pre-driver: devices gated by "
                              f"{SEGMENTS[segment][1].upper()} on {segment.upper()}, {series} are {found}, "
                              f"expected {word} NMOS and {word} PMOS")
    return ports, lines, {segment: [name for name, _, _ in devices] for segment, devices in rewired.items()}


def bypass_netlist(text: str, cell: str = CELL) -> tuple[str, dict[str, list[str]]]:
    """The netlist with the driver's bypassed copy added after it, and the devices rewired."""
    ports, lines, rewired = bypass_body(text, cell)
    bypass = bypass_name(cell).lower()
    added = [f"* {bypass_name(cell)}: {cell} with its later pre-drivers fed ahead of the delay elements, "
             "written by hvcol.benches.noise_bypass",
             f".subckt {bypass} {' '.join(ports)}", *lines, f".ends {bypass}"]
    return text.rstrip("\n") + "\n\n" + "\n".join(added) + "\n", rewired


# The deck

def bus_deck(header: Path, netlist: Path, bus: str, cell: str = CELL) -> str:
    """The driver's noise_bus deck with the bypassed copy in its reference's place and the includes added."""
    reference = REFERENCES[cell]
    lines = bus.splitlines()
    if not lines or "tbuf" not in bus or reference not in bus:
        raise BypassError(f"{BUS_DECKS[cell]}: no {reference} bench to take the conditions from")
    body = "\n".join(lines[1:]).replace(reference, bypass_name(cell)).replace("tbuf", "bypass")
    return (f"Supply noise of {cell} beside itself with its delay elements bypassed on the "
            f"{rated_load(cell) * 1e12:g} pF column bus\n"
            f".include \"{header}\"\n"
            f".include \"{netlist}\"\n"
            f"{body}\n")


# A run

def measure(log: str, folder: Path, cell: str = CELL) -> tuple[dict[str, float], dict[str, float],
                                                               list[noise.SecondCheck]]:
    """Figures, ratios and second checks of one run, as the noise post script forms them."""
    cells = cells_of(cell)
    wave = noise.read_wave(folder / noise.WAVE_FILE, cells)
    if wave.driving != "v(a)":
        raise BypassError(f"{folder / noise.WAVE_FILE}: driven by {noise.INPUTS[wave.driving]}, expected A")
    figures = noise.read_figures(log, cells, wave.driving)
    noise.check_windows(figures, cells, wave.driving)
    found, _ = noise.ratios(figures, cells, SUFFIX)
    checks = noise.second_checks(figures, wave, cells)
    missed = [check for check in checks if not check.met]
    if missed:
        raise BypassError("; ".join(f"{check.name}: the printed figure is {check.ratio:.3f} times "
                                    f"{check.basis}, outside 1 +- {check.tolerance}" for check in missed))
    return figures, found, checks


def simulate(header: Path, netlist: Path, folder: Path,
             cell: str = CELL) -> tuple[dict[str, float], dict[str, float], float]:
    """Write the bypassed copy and the deck, run it and measure it."""
    if cell not in BUS_DECKS:
        raise BypassError(f"{cell}: no noise_bus deck; known drivers: {', '.join(BUS_DECKS)}")
    bus = BUS_DECKS[cell]
    for path, what in ((netlist, "netlist"), (header, "model header"), (bus, "noise_bus deck")):
        if not path.is_file():
            raise BypassError(f"no {what} {path}")
    text, rewired = bypass_netlist(netlist.read_text(errors="replace"), cell)
    for segment, names in rewired.items():
        print(f"noise_bypass: {segment.upper()}: {' and '.join(names)} take "
              f"{SEGMENTS[segment][2].upper()} for {SEGMENTS[segment][1].upper()}", flush=True)
    copy = folder / NETLIST_COPY
    copy.write_text(text)
    deck = bus_deck(header.resolve(), copy.resolve(), bus.read_text(), cell)
    (folder / noise.WAVE_FILE).unlink(missing_ok=True)
    began = time.monotonic()
    try:
        log = spice.run(deck, folder, DECK_NAME)
    except spice.SpiceError as error:
        raise BypassError(str(error)) from None
    seconds = time.monotonic() - began
    figures, found, checks = measure(log, folder, cell)
    for check in checks:
        print(f"noise_bypass: {check.name}: {check.figure:.4g} {check.unit} printed, "
              f"{check.basis} {check.hand:.4g} {check.unit}", flush=True)
    return figures, found, seconds


def report(figures: dict[str, float], found: dict[str, float], seconds: float, cell: str = CELL) -> None:
    print(f"noise_bypass: run took {seconds:.1f} s", flush=True)
    for prefix in cells_of(cell):
        for figure in ("droop_mv", "bounce_mv", "delay_rise_ns", "delay_fall_ns"):
            print(f"{prefix}_{figure} = {figures[f'{prefix}_{figure}']:.4f}")
    for name in (f"droop_ratio{SUFFIX}", f"bounce_ratio{SUFFIX}", f"delay_rise_ratio{SUFFIX}",
                 f"delay_fall_ratio{SUFFIX}"):
        print(f"{name} = {found[name]:.4f}")
    for name, value in found.items():
        if not name.startswith(("droop_", "bounce_", "delay_")):
            print(f"noise_bypass: {name} {value:.4f}", flush=True)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hvcol.benches.noise_bypass",
                                     description="signoff's command bench: a driver's droop and bounce on its "
                                                 "rated bus load over the same cell's with its delay elements "
                                                 "bypassed.")
    parser.add_argument("--cell", default=CELL, choices=sorted(BUS_DECKS),
                        help=f"the driver (default: {CELL})")
    args = parser.parse_args(argv)
    cell = args.cell
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER") if not os.environ.get(name)]
    if missing:
        print(f"noise_bypass: FAIL: {', '.join(missing)} not set; run under signoff", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    print(f"noise_bypass: {cell} at {os.environ.get('SIGNOFF_CORNER', '?')} from {netlist} in {folder}", flush=True)
    try:
        figures, found, seconds = simulate(header, netlist, folder, cell)
    except (BypassError, noise.NoiseError, OrderError, OSError) as error:
        print(f"noise_bypass: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    report(figures, found, seconds, cell)
    return 0


if __name__ == "__main__":
    sys.exit(main())
