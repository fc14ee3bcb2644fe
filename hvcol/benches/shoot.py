"""Shoot-through charge of an output stage."""
from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hvcol.characterise import measure, spice
from hvcol.characterise.conventions import GRIDS

ROOT = Path(__file__).resolve().parents[2]

# Bench conditions: each cell on its rated bus load (doc/coldrv.md), driven by an ideal
# input edge. The X8 cells have twice the output width of the X4 cells and are rated for 5 pF.
RATED_LOAD_F = {
    "HVCOLDRV_X4": 2e-12, "HVTBUF_X4": 2e-12,
    "HVCOLDRV_X8": 5e-12, "HVTBUF_X8": 5e-12,
}
EDGE_S = 100e-12
STEP_S = EDGE_S / 10
RISE_AT_S = 1e-9

# Each edge gets 25 ns, 1.5 times the slowest settling seen: HVCOLDRV_X8's Z rising at ss on
# 5 pF, 16.8 ns after the input edge (HVCOLDRV_X4's on 2 pF takes 14.1 ns).
SETTLE_S = 25e-9

# Z has settled once it stays within 1 % of VDD of its rail. The channel current of the
# side that turned off has long ended by then; only leakage flows in the tail.
SETTLE_FRACTION = 0.01

# The row bound: 1 % of the load charge C x VDD at the lowest supply of the library
# corners, 2 pF x 3.0 V (ss) for the X4 cells and 5 pF x 3.0 V for the X8 cells.
# Shoot-through under it adds less to an edge's supply charge than switching the output
# stage's gates takes.
SHOOT_FRACTION = 0.01
LOWEST_VDD = 3.0

# At the least load of the Liberty grid Z is free, so any overlap of the two sides crosses as
# crowbar charge. A segmented driver passes at most a tenth of the plain stage's charge at the
# same load, edge and corner (architecture section 10, doc/coldrv.md). The plain stage is
# the HVTBUF of equal output width, read from the same extraction as the library's views.
LEAST_SHARE = 0.1
REFERENCES = {"HVCOLDRV_X4": "HVTBUF_X4", "HVCOLDRV_X8": "HVTBUF_X8"}
EXTRACTED = ROOT / "build" / "extracted"

# A reference under 1 fC has no overlap to speak of, and a tenth of it would judge the
# driver's gate coupling rather than its order: such a share is undecided and fails.
REFERENCE_FLOOR_FC = 1.0

# PSP reports ids as the size of the channel current, whichever way it flows, so the way is
# taken from the device's terminal voltages. A sample under -1 pA means the model's
# convention changed under us.
NEGATIVE_LIMIT_A = 1e-12

# Output devices and the rail across from Z
DEVICE_MODELS = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}
RAILS = {"nmos": "vss", "pmos": "vdd"}
PORTS = ("a", "en", "z", "vdd", "vss")
OUTPUT = "z"
INSTANCE = "x1"

WAVE_FILE = "shoot_wave.txt"
DECK_NAME = "shoot"

# Corners of runs outside signoff: the library's tt and ss (signoff/hvcol.limits.toml)
CORNERS = {
    "tt": {"process": "tt", "vdd": 3.3, "temp": 25.0},
    "ss": {"process": "ss", "vdd": 3.0, "temp": 125.0},
}


class ShootError(ValueError):
    pass


def rated_load(cell: str) -> float:
    """A cell's rated bus load, in F."""
    if cell not in RATED_LOAD_F:
        raise ShootError(f"{cell} has no rated load; known: {', '.join(RATED_LOAD_F)}")
    return RATED_LOAD_F[cell]


def reference_of(cell: str) -> str:
    """The plain stage of equal output width beside a segmented driver."""
    if cell not in REFERENCES:
        raise ShootError(f"{cell} has no reference stage; known drivers: {', '.join(REFERENCES)}")
    return REFERENCES[cell]


def shoot_max_fc(load: float) -> float:
    """The row bound at a load: 1 % of C x VDD at the lowest corner supply, in fC."""
    return SHOOT_FRACTION * load * LOWEST_VDD * 1e15


@dataclass(frozen=True)
class OutputDevice:
    name: str
    model: str
    gate: str
    instance: str = INSTANCE

    @property
    def kind(self) -> str:
        return DEVICE_MODELS[self.model]

    @property
    def vector(self) -> str:
        return f"@n.{self.instance}.{self.name}.n{self.model}[ids]"

    @property
    def column(self) -> str:
        return f"ids_{self.instance}_{self.name}"


# Netlist reading

def logical_lines(text: str) -> list[str]:
    """SPICE lines with continuations joined and comments dropped, in lower case."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise ShootError("the netlist begins with a continuation line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.lower() for line in lines]


def subcircuit(text: str, cell: str) -> tuple[list[str], list[list[str]]]:
    """Ports and element lines of a cell's first definition, which is the one ngspice keeps."""
    lines = logical_lines(text)
    name = cell.lower()
    for index, line in enumerate(lines):
        words = line.split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == name:
            ports = [word for word in words[2:] if "=" not in word]
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0] == ".ends":
                    return ports, body
                if inner.split()[0] == ".subckt":
                    raise ShootError(f"{cell}: a .subckt opens inside it")
                body.append(inner.split())
            raise ShootError(f"{cell}: no .ends")
    raise ShootError(f"{cell}: no .subckt in the netlist")


def output_devices(text: str, cell: str, instance: str = INSTANCE) -> list[OutputDevice]:
    """The devices with drain or source on Z, each checked to reach its own rail."""
    ports, body = subcircuit(text, cell)
    if sorted(ports) != sorted(PORTS):
        raise ShootError(f"{cell}: ports {' '.join(ports)}, expected {' '.join(p.upper() for p in PORTS)}")
    found = []
    for words in body:
        head = [word for word in words if "=" not in word]
        nodes = head[1:-1]
        if words[0][0] not in "xm" or OUTPUT not in nodes:
            continue
        model = head[-1]
        if words[0][0] != "x" or model not in DEVICE_MODELS or len(nodes) != 4:
            raise ShootError(f"{cell}: {words[0]} on Z is no {' or '.join(DEVICE_MODELS)} instance")
        drain, gate, source, _ = nodes
        if OUTPUT not in (drain, source):
            continue
        other = source if drain == OUTPUT else drain
        rail = RAILS[DEVICE_MODELS[model]]
        if other != rail:
            raise ShootError(f"{cell}: {words[0]} ({model}) runs from Z to {other}, not to {rail.upper()}")
        found.append(OutputDevice(words[0], model, gate, instance))
    for kind in ("nmos", "pmos"):
        if not any(device.kind == kind for device in found):
            raise ShootError(f"{cell}: no {kind.upper()} with drain or source on Z")
    return found


def instance_line(text: str, cell: str, name: str, nets: dict[str, str]) -> str:
    """An instance of a cell with its ports taken in the netlist's order."""
    ports, _ = subcircuit(text, cell)
    try:
        return f"{name} {' '.join(nets[port] for port in ports)} {cell}"
    except KeyError as missing:
        raise ShootError(f"{cell}: port {missing} has no net in the bench") from None


def schematic_netlist(cdl: str) -> str:
    """A CDL cell as a simulation subcircuit: the kit models each device as a subcircuit."""
    return "\n".join(("X" + line) if line[:1] in "Mm" else line
                     for line in cdl.splitlines() if not line.startswith("*.PININFO"))


# Deck

@dataclass(frozen=True)
class Timing:
    """A rising then a falling input edge, each followed by time for Z to settle."""
    rise_edge: float = EDGE_S
    fall_edge: float = EDGE_S
    settle: float = SETTLE_S
    rise_at: float = RISE_AT_S

    @property
    def fall_at(self) -> float:
        return self.rise_at + self.rise_edge + self.settle

    @property
    def stop(self) -> float:
        return self.fall_at + self.fall_edge + self.settle


def stimulus(tm: Timing) -> str:
    return (f"va a 0 pwl(0 0 {tm.rise_at:.6e} 0 {tm.rise_at + tm.rise_edge:.6e} {{vdd}} "
            f"{tm.fall_at:.6e} {{vdd}} {tm.fall_at + tm.fall_edge:.6e} 0)\n")


def deck(title: str, header: Path, netlist: Path, cell: str, devices: list[OutputDevice],
         tm: Timing, load: float) -> tuple[str, list[str]]:
    """The bench deck and the vectors it writes after time."""
    text = netlist.read_text(errors="replace")
    columns = ["v(a)", "v(z)", "v(vdd)", "v(vss)"] + [device.column for device in devices]
    lets = "".join(f"let {device.column} = {device.vector}\n" for device in devices)
    body = (f"{title}\n"
            f".include \"{header}\"\n"
            f".include \"{netlist}\"\n"
            "vdd vdd 0 {vdd}\n"
            "vss vss 0 0\n"
            "ven en 0 {vdd}\n"
            f"{stimulus(tm)}"
            f"{instance_line(text, cell, INSTANCE, {p: p for p in PORTS})}\n"
            f"cl z 0 {load:g}\n"
            ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            "option numdgt=12\n"
            f"save v(a) v(z) v(vdd) v(vss) {' '.join(device.vector for device in devices)}\n"
            f"tran {STEP_S:.6e} {tm.stop:.6e} 0 {STEP_S:.6e}\n"
            f"{lets}"
            f"wrdata {WAVE_FILE} {' '.join(columns)}\n"
            ".endc\n"
            ".end\n")
    return body, columns


# Waveform arithmetic

def settle_time(t, z, rail: float, band: float, start: float, end: float) -> float:
    """The time from which Z stays within band of rail up to end; Z must leave it first."""
    t = np.asarray(t, dtype=float)
    z = np.asarray(z, dtype=float)
    if not t[0] <= start < end <= t[-1]:
        raise ShootError(f"window {start:.4g} to {end:.4g} s lies outside the run ({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t >= start) & (t <= end)
    times, values = t[inside], z[inside]
    away = np.abs(values - rail) > band
    if not away.any():
        raise ShootError(f"Z is within {band:.4g} V of {rail:.4g} V all through {start:.4g} to {end:.4g} s, "
                         "so it never made the edge")
    if away[-1]:
        raise ShootError(f"Z is {values[-1]:.4g} V at {times[-1]:.4g} s, not within {band:.4g} V of "
                         f"{rail:.4g} V: it has not settled before the next edge")
    last = int(np.flatnonzero(away)[-1])
    level = rail - band if values[last] < rail else rail + band
    share = (level - values[last]) / (values[last + 1] - values[last])
    return float(times[last] + share * (times[last + 1] - times[last]))


@dataclass(frozen=True)
class Edge:
    name: str
    z_rises: bool
    start: float
    settled: float
    charges_fc: dict[str, float]

    @property
    def total_fc(self) -> float:
        return sum(self.charges_fc.values())


def conduction(wave: dict[str, np.ndarray], device: OutputDevice) -> np.ndarray:
    """A device's channel current from its rail to Z or on, the way shoot-through flows.

    Current the other way is left out: as the output gates move, their gate-drain charge
    pushes Z past a rail, and the device still on carries it back from that rail.
    """
    ids = wave[device.column]
    if np.min(ids) < -NEGATIVE_LIMIT_A:
        raise ShootError(f"{device.name}: ids reads {np.min(ids):.4g} A; the model no longer gives "
                         "the channel current's size")
    if device.kind == "nmos":
        across = wave["v(z)"] - wave["v(vss)"]
    else:
        across = wave["v(vdd)"] - wave["v(z)"]
    return np.where(across > 0, ids, 0.0)


def edge_charge(wave: dict[str, np.ndarray], devices: list[OutputDevice], name: str,
                z_rises: bool, after: float, before: float) -> Edge:
    """Channel charge of the side that turns off, from the input edge until Z settles.

    A rising Z edge's shoot-through runs through the NMOS from Z to VSS, a falling one's
    through the PMOS from VDD to Z.
    """
    t, a, z, vdd_wave = wave["time"], wave["v(a)"], wave["v(z)"], wave["v(vdd)"]
    vdd = float(vdd_wave[0])
    if not vdd > 0:
        raise ShootError(f"VDD is {vdd} V in the run")
    band = SETTLE_FRACTION * vdd
    try:
        start = measure.crossing(t, a, 0.5 * vdd, "rise" if z_rises else "fall", after)
    except measure.MeasureError as error:
        raise ShootError(f"{name}: input edge: {error}") from None
    if start >= before:
        raise ShootError(f"{name}: the input edge comes at {start:.4g} s, after the window ends at {before:.4g} s")
    origin = 0.0 if z_rises else vdd
    z_start = measure.value_at(t, z, start)
    if abs(z_start - origin) > band:
        raise ShootError(f"{name}: Z is {z_start:.4g} V as A crosses VDD/2, not within {band:.4g} V of "
                         f"{origin:.4g} V: the previous edge had not settled")
    try:
        settled = settle_time(t, z, vdd - origin, band, start, before)
    except ShootError as error:
        raise ShootError(f"{name}: {error}") from None
    kind = "nmos" if z_rises else "pmos"
    charges = {}
    for device in devices:
        if device.kind != kind:
            continue
        charge = measure.integral(t, conduction(wave, device), start, settled) * 1e15
        if not math.isfinite(charge):
            raise ShootError(f"{name}: {device.name}: channel charge is not a number")
        charges[device.name] = charge
    if not charges:
        raise ShootError(f"{name}: no {kind.upper()} output device to integrate")
    return Edge(name, z_rises, start, settled, charges)


def by_gate(edge: Edge, devices: list[OutputDevice]) -> dict[str, float]:
    """An edge's charges summed over the devices of each gate net."""
    gates = {device.name: device.gate for device in devices}
    summed: dict[str, float] = {}
    for name, charge in edge.charges_fc.items():
        summed[gates[name]] = summed.get(gates[name], 0.0) + charge
    return summed


def least_load(cell: str) -> float:
    """The least load of a cell's Liberty grid, in F."""
    grid = GRIDS.get(cell)
    if grid is None:
        raise ShootError(f"{cell} has no characterisation grid")
    return grid.loads_pf[0] * 1e-12


def shares(driver: dict[str, float], reference: dict[str, float],
           floor: float = REFERENCE_FLOOR_FC) -> dict[str, float]:
    """Each edge's driver charge over the reference's at the same load, edge and corner."""
    found = {}
    for edge in ("rise", "fall"):
        if edge not in driver or edge not in reference:
            raise ShootError(f"{edge}: no charge to compare")
        ours, theirs = driver[edge], reference[edge]
        if not (math.isfinite(ours) and ours >= 0):
            raise ShootError(f"{edge}: the driver's charge is {ours} fC")
        if not (math.isfinite(theirs) and theirs >= floor):
            raise ShootError(f"{edge}: the reference's charge is {theirs} fC, under the {floor:g} fC "
                             "that a share needs")
        found[edge] = ours / theirs
    return found


# Runs

def corner_header(corner: str, folder: Path) -> Path:
    """A model header for a standalone run at one library corner."""
    if corner not in CORNERS:
        raise ShootError(f"no corner {corner!r}; known: {', '.join(CORNERS)}")
    values = CORNERS[corner]
    library = spice.pdk_root() / spice.KIT / "libs.tech" / "ngspice" / "models" / "cornerMOShv.lib"
    if not library.is_file():
        raise ShootError(f"no {library}: the kit's models are missing")
    path = folder / "header.spice"
    path.write_text(f"* {corner}, written by hvcol.benches.shoot\n"
                    f".lib \"{library}\" mos_{values['process']}\n"
                    f".temp {values['temp']:g}\n"
                    f".param vdd={values['vdd']:g}\n")
    return path


def run(text: str, folder: Path, name: str) -> str:
    """Run a deck in its folder; any ngspice failure fails the bench."""
    try:
        return spice.run(text, folder, name)
    except spice.SpiceError as error:
        raise ShootError(str(error)) from None


def read_waves(path: Path, columns: list[str], stop: float) -> dict[str, np.ndarray]:
    """A run's wrdata file, which must hold every column up to stop."""
    try:
        return spice.waves(path, columns, stop)
    except spice.SpiceError as error:
        raise ShootError(str(error)) from None


def simulate(header: Path, netlist: Path, cell: str, folder: Path, title: str,
             tm: Timing = Timing(), load: float | None = None) -> tuple[list[OutputDevice], list[Edge], float]:
    """One run of the bench on a cell: its output devices, both edges and the seconds taken."""
    if not netlist.is_file():
        raise ShootError(f"no netlist {netlist}")
    if not header.is_file():
        raise ShootError(f"no model header {header}")
    header, netlist = header.resolve(), netlist.resolve()
    if load is None:
        load = rated_load(cell)
    devices = output_devices(netlist.read_text(errors="replace"), cell)
    text, columns = deck(title, header, netlist, cell, devices, tm, load)
    (folder / WAVE_FILE).unlink(missing_ok=True)
    began = time.monotonic()
    run(text, folder, DECK_NAME)
    wave = read_waves(folder / WAVE_FILE, columns, tm.stop)
    seconds = time.monotonic() - began
    edges = [edge_charge(wave, devices, "rise", True, 0.0, tm.fall_at),
             edge_charge(wave, devices, "fall", False, tm.fall_at, float(wave["time"][-1]))]
    return devices, edges, seconds


def report(cell: str, devices: list[OutputDevice], edges: list[Edge], seconds: float,
           figures: bool = True) -> None:
    """Progress lines and, unless the caller prints its own, the figures of one run."""
    kinds = {kind: sum(device.kind == kind for device in devices) for kind in ("pmos", "nmos")}
    print(f"shoot: {cell}: {kinds['pmos']} PMOS and {kinds['nmos']} NMOS on Z, run took {seconds:.1f} s",
          flush=True)
    for edge in edges:
        parts = ", ".join(f"{gate} {charge:.4f} fC" for gate, charge in sorted(by_gate(edge, devices).items()))
        print(f"shoot: Z {edge.name}s, window {edge.start * 1e9:.3f} to {edge.settled * 1e9:.3f} ns: {parts}",
              flush=True)
    if figures:
        for edge in edges:
            print(f"shoot_{edge.name}_fC = {edge.total_fc:.4f}")


def signoff_run(tool: str) -> tuple[Path, Path, Path, str] | None:
    """Run folder, header, netlist and corner that signoff sets for a command bench."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER") if not os.environ.get(name)]
    if missing:
        print(f"{tool}: FAIL: {', '.join(missing)} not set; run under signoff or use --corner", file=sys.stderr)
        return None
    return (Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]),
            Path(os.environ["SIGNOFF_NETLIST"]), os.environ.get("SIGNOFF_CORNER", "?"))


def bench(cell: str) -> int:
    """signoff's command: one corner's run in $SIGNOFF_DIR."""
    run = signoff_run("shoot")
    if run is None:
        return 1
    folder, header, netlist, corner = run
    try:
        load = rated_load(cell)
        print(f"shoot: {cell} at {corner}, {load * 1e12:g} pF, in {folder}", flush=True)
        devices, edges, seconds = simulate(header, netlist, cell, folder,
                                           f"Shoot-through of {cell} at {corner}", load=load)
    except (ShootError, measure.MeasureError, OSError) as error:
        print(f"shoot: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    report(cell, devices, edges, seconds)
    return 0


def bench_least(cell: str, reference: str | None = None) -> int:
    """signoff's command at the least load: the driver, then the reference beside it."""
    run = signoff_run("shoot")
    if run is None:
        return 1
    folder, header, netlist, corner = run
    try:
        reference = reference or reference_of(cell)
        load = least_load(cell)
        if least_load(reference) != load:
            raise ShootError(f"{cell} and {reference} have different least loads")
        other = EXTRACTED / f"{reference}.spice"
        print(f"shoot: {cell} at {corner}, {load * 1e15:g} fF, beside {reference} from {other}, in {folder}",
              flush=True)
        found = {}
        for name, path in ((cell, netlist), (reference, other)):
            own = folder / name.lower()
            own.mkdir(exist_ok=True)

            # take the run folder's ngspice set-up along, where it has one of its own
            if (folder / ".spiceinit").is_file():
                shutil.copyfile(folder / ".spiceinit", own / ".spiceinit")
            devices, edges, seconds = simulate(header, path, name, own,
                                               f"Shoot-through of {name} at {corner}, least load", load=load)
            report(name, devices, edges, seconds, figures=False)
            found[name] = {edge.name: edge.total_fc for edge in edges}
        share = shares(found[cell], found[reference])
    except (ShootError, measure.MeasureError, OSError) as error:
        print(f"shoot: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    for edge in ("rise", "fall"):
        print(f"shoot_{edge}_fC = {found[cell][edge]:.4f}")
        print(f"reference_{edge}_fC = {found[reference][edge]:.4f}")
        print(f"{edge}_share = {share[edge]:.4f}")
    return 0


def standalone(cell: str, corner: str, netlist: Path, folder: Path) -> int:
    """One run outside signoff, on a netlist at one library corner."""
    print(f"shoot: {cell} at {corner} from {netlist} in {folder}", flush=True)
    try:
        spice.prepare(folder)
        header = corner_header(corner, folder)
        devices, edges, seconds = simulate(header, netlist, cell, folder, f"Shoot-through of {cell} at {corner}",
                                           load=rated_load(cell))
    except (ShootError, spice.SpiceError, measure.MeasureError, OSError) as error:
        print(f"shoot: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    report(cell, devices, edges, seconds)
    return 0


# Second check (architecture section 12)

# HVTBUF_X4 is compared, at the rated and at the least load, since the segmented driver's
# figures are near zero on both netlists and would agree whatever the measurement did. Slow
# input ramps make its output devices conduct together for about a nanosecond, so the charge
# is tens of fC or more and set by the devices and the ramp more than by the pre-drivers'
# wiring, where schematic and layout differ. The edges get different ramps, so that their
# figures differ about threefold on 2 pF and twofold on 10 fF, and an exchanged edge cannot pass.
SECOND_CELL = "HVTBUF_X4"
SECOND_CORNER = "tt"
SECOND_TIMING = Timing(rise_edge=1e-9, fall_edge=2e-9)

# A factor of sqrt(2) either way is the widest band outside which a doubled or halved figure
# falls whenever schematic and layout agree.
SECOND_TOLERANCE = math.sqrt(2)

# The schematic's output devices by their CDL names, read on their own, and integrated by
# ngspice between its own crossings
SECOND_VECTORS = {"rise": "@n.x1.xmn.nsg13_hv_nmos[ids]", "fall": "@n.x1.xmp.nsg13_hv_pmos[ids]"}
SECOND_FIGURES = ["second_rise_fc", "second_fall_fc"]
SECOND_DECK = "second"


def second_loads() -> tuple[float, float]:
    """The rated bus load of the rows and the least load of the grid, as the benches take them."""
    return rated_load(SECOND_CELL), least_load(SECOND_CELL)


def second_deck(header: Path, netlist: Path, tm: Timing, cell: str = SECOND_CELL, load: float | None = None) -> str:
    """The schematic's deck: the same definition, written without the bench's code, by default on
    the rated load of the checked cell."""
    if load is None:
        load = rated_load(SECOND_CELL)
    nmos, pmos = SECOND_VECTORS["rise"], SECOND_VECTORS["fall"]
    return (f"Shoot-through second check of {cell} on its schematic\n"
            f".include \"{header}\"\n"
            f".include \"{netlist}\"\n"
            "vdd vdd 0 {vdd}\n"
            "vss vss 0 0\n"
            "ven en 0 {vdd}\n"
            f"{stimulus(tm)}"
            f"x1 a en z vdd vss {cell}\n"
            f"cl z 0 {load:g}\n"
            ".control\n"
            "set num_threads=1\n"
            f"save v(a) v(z) v(vdd) v(vss) {nmos} {pmos}\n"
            f"tran {STEP_S:.6e} {tm.stop:.6e} 0 {STEP_S:.6e}\n"
            "let vdd_v = v(vdd)[0]\n"
            "let half = 0.5 * vdd_v\n"
            f"let near_vdd = {1 - SETTLE_FRACTION} * vdd_v\n"
            f"let near_vss = {SETTLE_FRACTION} * vdd_v\n"
            "meas tran rise_start when v(a)=half rise=1\n"
            "meas tran rise_end when v(z)=near_vdd rise=1\n"
            "meas tran fall_start when v(a)=half fall=1\n"
            "meas tran fall_end when v(z)=near_vss fall=1\n"
            f"let into_vss = {nmos} * (v(z) gt v(vss))\n"
            f"let from_vdd = {pmos} * (v(vdd) gt v(z))\n"
            "meas tran q_rise integ into_vss from=$&rise_start to=$&rise_end\n"
            "meas tran q_fall integ from_vdd from=$&fall_start to=$&fall_end\n"
            "let second_rise_fc = q_rise * 1e15\n"
            "let second_fall_fc = q_fall * 1e15\n"
            "print second_rise_fc second_fall_fc\n"
            ".endc\n"
            ".end\n")


def second_figures(text: str, folder: Path) -> dict[str, float]:
    """Run the schematic's deck and read its two figures, each printed once."""
    log = run(text, folder, SECOND_DECK)
    try:
        found = spice.figures(log, SECOND_FIGURES)
    except spice.SpiceError as error:
        raise ShootError(str(error)) from None
    return {"rise": found["second_rise_fc"], "fall": found["second_fall_fc"]}


def second_misses(extracted: dict[str, float], schematic: dict[str, float],
                  tolerance: float = SECOND_TOLERANCE) -> list[str]:
    """Each edge's extracted figure against the schematic's, within a factor either way."""
    misses = []
    for edge in ("rise", "fall"):
        if edge not in extracted or edge not in schematic:
            misses.append(f"{edge}: no figure to compare")
            continue
        ours, theirs = extracted[edge], schematic[edge]
        if not (math.isfinite(ours) and math.isfinite(theirs) and ours > 0 and theirs > 0):
            misses.append(f"{edge}: extracted {ours} fC and schematic {theirs} fC are not both positive")
            continue
        ratio = ours / theirs
        if not 1 / tolerance <= ratio <= tolerance:
            misses.append(f"{edge}: extracted {ours:.4f} fC is {ratio:.3f} times the schematic's "
                          f"{theirs:.4f} fC, outside 1/{tolerance:.4g} to {tolerance:.4g}")
    return misses


def second_load(extracted_netlist: Path, cdl: Path, folder: Path, load: float) -> list[str]:
    """One load's figures, extracted by the bench's code and schematic by its own deck, and their misses."""
    # extracted, by the bench's code
    extracted_folder = spice.prepare(folder / "extracted")
    header = corner_header(SECOND_CORNER, extracted_folder)
    print(f"shoot: running the bench's measurement on {extracted_netlist}", flush=True)
    _, edges, seconds = simulate(header, extracted_netlist, SECOND_CELL, extracted_folder,
                                 f"Shoot-through of {SECOND_CELL} at {SECOND_CORNER}", SECOND_TIMING, load)
    extracted = {edge.name: edge.total_fc for edge in edges}
    print(f"shoot: extracted: rise {extracted['rise']:.4f} fC, fall {extracted['fall']:.4f} fC "
          f"({seconds:.1f} s)", flush=True)

    # schematic, by its own deck
    schematic_folder = spice.prepare(folder / "schematic")
    header = corner_header(SECOND_CORNER, schematic_folder)
    if not cdl.is_file():
        raise ShootError(f"no {cdl}")
    netlist = schematic_folder / f"{SECOND_CELL}.spice"
    netlist.write_text(schematic_netlist(cdl.read_text()))
    print(f"shoot: running the schematic deck on {cdl}", flush=True)
    began = time.monotonic()
    schematic = second_figures(second_deck(header.resolve(), netlist.resolve(), SECOND_TIMING, load=load),
                               schematic_folder)
    print(f"shoot: schematic: rise {schematic['rise']:.4f} fC, fall {schematic['fall']:.4f} fC "
          f"({time.monotonic() - began:.1f} s)", flush=True)

    # verdict
    misses = second_misses(extracted, schematic)
    for edge in ("rise", "fall"):
        print(f"shoot: {edge}: extracted over schematic {extracted[edge] / schematic[edge]:.3f}", flush=True)
    return misses


def second_check(folder: Path) -> int:
    """The bench's figure of HVTBUF_X4 on the extracted netlist against its schematic, at each load."""
    extracted_netlist = ROOT / "build" / "extracted" / f"{SECOND_CELL}.spice"
    cdl = ROOT / "cdl" / f"{SECOND_CELL}.cdl"
    misses = []
    for load in second_loads():
        print(f"shoot: second check of {SECOND_CELL} at {SECOND_CORNER} on {load * 1e15:g} fF, input ramps "
              f"{SECOND_TIMING.rise_edge * 1e9:g} ns rising and {SECOND_TIMING.fall_edge * 1e9:g} ns falling, "
              f"in {folder}", flush=True)
        try:
            misses += [f"{load * 1e15:g} fF: {miss}"
                       for miss in second_load(extracted_netlist, cdl, folder / f"{load * 1e15:g}fF", load)]
        except (ShootError, spice.SpiceError, measure.MeasureError, OSError) as error:
            print(f"shoot: second check FAIL: {error}", file=sys.stderr, flush=True)
            return 1
    if misses:
        for miss in misses:
            print(f"shoot: second check FAIL: {miss}", file=sys.stderr, flush=True)
        return 1
    print(f"shoot: second check PASS: both edges at both loads within a factor of {SECOND_TOLERANCE:.4g}",
          flush=True)
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hvcol.benches.shoot",
                                     description="Shoot-through charge of an output stage on its rated bus load.")
    parser.add_argument("--cell", help=f"the cell to measure ({', '.join(RATED_LOAD_F)})")
    parser.add_argument("--corner", choices=sorted(CORNERS),
                        help="run outside signoff at this corner (default: signoff's run in $SIGNOFF_DIR)")
    parser.add_argument("--netlist", type=Path, help="with --corner: the netlist (default: build/extracted/CELL.spice)")
    parser.add_argument("--folder", type=Path, help="outside signoff: the run folder (default: under build/shoot/)")
    parser.add_argument("--least-load", action="store_true",
                        help="at the least load of the cell's Liberty grid, beside its plain stage of equal "
                             "output width (signoff's run only)")
    parser.add_argument("--second-check", action="store_true",
                        help="HVTBUF_X4's extracted figures against its schematic, at tt")
    args = parser.parse_args(argv)
    if args.second_check:
        if args.cell or args.corner or args.netlist or args.least_load:
            parser.error("--second-check takes only --folder")
        return second_check(args.folder or ROOT / "build" / "shoot" / "second")
    if not args.cell:
        parser.error("--cell is needed")
    if args.least_load:
        if args.corner or args.netlist or args.folder:
            parser.error("--least-load runs under signoff only")
        return bench_least(args.cell)
    if args.corner:
        netlist = args.netlist or ROOT / "build" / "extracted" / f"{args.cell}.spice"
        return standalone(args.cell, args.corner, netlist, args.folder or ROOT / "build" / "shoot" / f"{args.cell}_{args.corner}")
    if args.netlist or args.folder:
        parser.error("--netlist and --folder go with --corner")
    return bench(args.cell)


if __name__ == "__main__":
    sys.exit(main())
