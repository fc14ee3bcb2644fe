"""Kit comparison study."""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from liberty.parser import parse_liberty

from hvcol.benches.order import OrderError, read_printed
from hvcol.benches.shoot import ShootError, subcircuit
from hvcol.characterise import spice

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "studies" / "kit_compare.sp"
EXTRACTED = ROOT / "build" / "extracted"
FOLDER = ROOT / "build" / "studies" / "kit"
DOC = ROOT / "doc" / "studies" / "kit_comparison.md"
PLOT = ROOT / "doc" / "studies" / "kit_comparison.png"
CONFIG = ROOT / "signoff" / "hvcol.toml"
REPORT = ROOT / "build" / "signoff" / "hvcol" / "report.json"
OUR_LIBERTY = ROOT / "lib" / "hvcol_tt_3p30V_25C.lib"
VENV_BIN = ROOT / ".venv" / "bin"

STDCELL = Path("ihp-sg13g2") / "libs.ref" / "sg13g2_stdcell"
KIT_NETLIST = STDCELL / "spice" / "sg13g2_stdcell.spice"
KIT_LIBERTY = STDCELL / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
KIT_LEF = STDCELL / "lef" / "sg13g2_stdcell.lef"
MODELS = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / "models"


@dataclass(frozen=True)
class Supply:
    name: str
    models: str
    vdd: float
    temp: float


SUPPLIES = {
    "hv": Supply("3.3 V thick oxide", "cornerMOShv.lib", 3.3, 25.0),
    "lv": Supply("1.2 V thin oxide", "cornerMOSlv.lib", 1.2, 25.0),
}
PROCESS = "mos_tt"

# Each cell with its supply: ours on their extracted netlists, the kit's on its schematic one.
# The wrapper ties the enable to the cell's own rail that holds it on: EN to VDD, TE_B to VSS.
CELLS = {
    "HVCOLDRV_X4": "hv", "HVTBUF_X4": "hv", "HVCOLDRV_X8": "hv", "HVTBUF_X8": "hv",
    "sg13g2_ebufn_4": "lv", "sg13g2_ebufn_8": "lv",
}
ENABLE_NETS = {"en": "vdd", "te_b": "vss"}
PORT_NETS = {"a": "a", "z": "z", "vdd": "vdd", "vss": "vss"}

# The kit Liberty's load indices, in pF, by figure tag
LOADS = {"0p88": 0.881552, "2p42": 2.41755}
LOAD_NAMES = {"0p88": "0.88 pF", "2p42": "2.42 pF"}
RUNS = {"ideal": "ideal supply", "lead": "20 nH leads"}
LBOND_NH = 20.0

# A's ramp from rail to rail; its 20-80 % time is the kit Liberty's second input-slew index.
RAMP_NS = 0.161
KIT_SLEW_NS = 0.0966
RAMP_TOLERANCE = 0.005

# Z at the end of each window lies within 0.2 % of VDD of its rail, the characteriser's
# settled level, so the energy integrated over the window holds the whole edge.
SETTLED = 0.002

# The bench's delay against the cell's own Liberty at the same input slew and load. Ours
# come from the same extracted netlists and the same kind of ramp, and differ by the
# Liberty's interpolation between its loads. The kit's come from its own characterisation,
# while the bench runs its schematic netlist without wiring, which is faster. 10 % allows
# for both and fails a factor of 2. A swap of rise and fall is caught by their order, which
# must be the Liberty's: a common offset of both edges leaves the order alone. Where the
# Liberty's two edges lie within 1 % of each other, a swap moves no figure by more than
# that, and the order is not judged, which the run prints.
DELAY_TOLERANCE = 0.10
ORDER_MARGIN = 0.01

FIGURES = ("ramp_rise_ns", "ramp_fall_ns", "delay_rise_ns", "delay_fall_ns", "slew_rise_ns",
           "slew_fall_ns", "slew10_rise_ns", "slew10_fall_ns", "ivdd_ma", "ivss_ma", "droop_mv",
           "bounce_mv", "z_high_v", "z_low_v")
LEVELS = ("vdd_v", "lbond_nh", "cload_pf", "rise_ns", "fall_ns", "stop_ns")
WAVE_FILE = "kit_wave.txt"
WAVE_COLUMNS = ["v(a)", "v(z)", "i(vidd)", "i(viss)"]
DECK_NAME = "kit_compare"

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
POWER_TABLES = ("rise_power", "fall_power")
TABLE_UNITS = {"cell_rise": "ns", "cell_fall": "ns", "rise_transition": "ns", "fall_transition": "ns",
               "rise_power": "pj", "fall_power": "pj"}
UNITS = {"time_unit": "1ns", "voltage_unit": "1v", "capacitive_load_unit": "1pf"}
THRESHOLDS = ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
              "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall")

MACRO = re.compile(r"^\s*MACRO\s+(\S+)\s*$")
SIZE = re.compile(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;")


class KitError(ValueError):
    pass


def say(text: str) -> None:
    print(f"kit_compare: {text}", flush=True)


def pdk_file(relative: Path) -> Path:
    path = spice.pdk_root() / relative
    if not path.is_file():
        raise KitError(f"no {path}: the kit is missing it")
    return path


# Figures that pick one of two

def slower(rise: float, fall: float) -> float:
    """The slower of two delays."""
    return max(rise, fall)


def peak_ma(figures: dict[str, float]) -> float:
    """The greater of the VDD lead's peak as Z rises and the VSS lead's as Z falls."""
    return max(figures["ivdd_ma"], figures["ivss_ma"])


def ramp_slew(full_ns: float, lower_pct: float, upper_pct: float) -> float:
    """The time a straight rail-to-rail ramp takes between two thresholds."""
    if not 0 <= lower_pct < upper_pct <= 100:
        raise KitError(f"slew thresholds {lower_pct} % and {upper_pct} % are not in order")
    return full_ns * (upper_pct - lower_pct) / 100


# Printed figures

def read_figures(log: str) -> dict[str, float]:
    """Every figure the deck prints, each once and a finite number."""
    names = set(FIGURES) | set(LEVELS)
    try:
        found = read_printed(log, names)
    except OrderError as error:
        raise KitError(f"garbled figure in the log: {error}") from None
    figures = {}
    for name in sorted(names):
        value = found.get(name)
        if value is None:
            raise KitError(f"{name}: not printed; the measurement failed")
        if not math.isfinite(value):
            raise KitError(f"{name}: {value!r} is not a number")
        figures[name] = value
    for name in ("vdd_v", "cload_pf", "rise_ns", "fall_ns", "stop_ns"):
        if not figures[name] > 0:
            raise KitError(f"{name}: {figures[name]} is not positive")
    return figures


def check_ramp(figures: dict[str, float], tag: str) -> None:
    """A's 20-80 % time on both edges is the kit's input-slew index."""
    for name in ("ramp_rise_ns", "ramp_fall_ns"):
        value = figures[name]
        if abs(value / KIT_SLEW_NS - 1) > RAMP_TOLERANCE:
            raise KitError(f"{tag}: {name} = {value:.5f} ns, not {KIT_SLEW_NS} ns within "
                           f"{RAMP_TOLERANCE:.1%}")


def check_windows(figures: dict[str, float], tag: str) -> None:
    """Z reached its rail before each window ended."""
    vdd = figures["vdd_v"]
    window = SETTLED * vdd
    for name, rail, level in (("z_high_v", vdd, "VDD"), ("z_low_v", 0.0, "VSS")):
        z = figures[name]
        if abs(z - rail) > window:
            raise KitError(f"{tag}: {name}: Z is {z:.4f} V at the end of its window, not within "
                           f"{window * 1e3:.1f} mV of {level}; the window did not hold the edge")


# Energy

def edge_energy(t: np.ndarray, current: np.ndarray, vdd: float, start: float, end: float) -> float:
    """VDD times the charge through the lead from start to end, in J."""
    if not t[0] <= start < end <= t[-1]:
        raise KitError(f"window {start:.4g} s to {end:.4g} s lies outside the run, "
                       f"{t[0]:.4g} s to {t[-1]:.4g} s")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, current)], current[inside], [np.interp(end, t, current)]))
    return vdd * float(np.trapezoid(values, times))


@dataclass(frozen=True)
class Energy:
    rise_pj: float
    fall_pj: float
    load_pj: float     # C x VDD^2

    @property
    def own_pj(self) -> float:
        """The cell's own energy per cycle."""
        return self.rise_pj + self.fall_pj - self.load_pj


def energies(wave: dict[str, np.ndarray], figures: dict[str, float], tag: str) -> Energy:
    """Energy from VDD over each window, and the sense check of the rising one."""
    vdd = figures["vdd_v"]
    rise, fall, stop = (figures[name] * 1e-9 for name in ("rise_ns", "fall_ns", "stop_ns"))
    current = wave["i(vidd)"]
    found = Energy(edge_energy(wave["time"], current, vdd, rise, fall) * 1e12,
                   edge_energy(wave["time"], current, vdd, fall, stop) * 1e12,
                   figures["cload_pf"] * vdd * vdd)
    if not found.rise_pj > found.load_pj:
        raise KitError(f"{tag}: the energy drawn as Z rises, {found.rise_pj:.4f} pJ, is not above "
                       f"C x VDD^2 = {found.load_pj:.4f} pJ: a lead read in the wrong sense or on the wrong edge")
    return found


# Areas

def signoff_areas(report: Path, cells: list[str]) -> dict[str, float]:
    """Each cell's CELL.area_um2 figure from signoff's report."""
    try:
        figures = json.loads(report.read_text())["figures"]
    except OSError:
        raise KitError(f"no {report}: signoff wrote no report") from None
    except (ValueError, KeyError, TypeError):
        raise KitError(f"{report}: no figures in it") from None
    areas = {}
    for cell in cells:
        name = f"{cell}.area_um2"
        if name not in figures:
            raise KitError(f"{report}: no figure {name}")
        try:
            areas[cell] = float(figures[name])
        except (TypeError, ValueError):
            raise KitError(f"{report}: {name} = {figures[name]!r} is not a number") from None
        if not areas[cell] > 0:
            raise KitError(f"{report}: {name} = {areas[cell]} is not positive")
    return areas


def run_signoff_lvs() -> dict[str, float]:
    """signoff's area figures from a run of its lvs check alone."""
    env = dict(os.environ, PATH=f"{VENV_BIN}{os.pathsep}{os.environ.get('PATH', '')}")
    command = ["signoff", "run", str(CONFIG.relative_to(ROOT)), "--only", "lvs"]
    say(f"areas: {' '.join(command)}")
    started = time.time()
    try:
        done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    except FileNotFoundError:
        raise KitError("signoff is not on PATH") from None
    if done.returncode != 0:
        raise KitError(f"signoff exited {done.returncode}: {(done.stdout + done.stderr).strip()[-400:]}")
    if not REPORT.is_file() or REPORT.stat().st_mtime < started - 1:
        raise KitError(f"signoff wrote no fresh {REPORT}")
    return signoff_areas(REPORT, [cell for cell, supply in CELLS.items() if supply == "hv"])


def lef_sizes(text: str, cells: list[str]) -> dict[str, tuple[float, float]]:
    """Width and height of each named macro from its SIZE line."""
    sizes, macro = {}, None
    for line in text.splitlines():
        opened = MACRO.match(line)
        if opened:
            macro = opened[1]
            continue
        size = SIZE.match(line)
        if size and macro in cells and macro not in sizes:
            try:
                sizes[macro] = (float(size[1]), float(size[2]))
            except ValueError:
                raise KitError(f"MACRO {macro}: unreadable SIZE {size[1]} BY {size[2]}") from None
    for cell in cells:
        if cell not in sizes:
            raise KitError(f"no MACRO {cell} with a SIZE in the LEF")
    return sizes


# Liberty

@dataclass(frozen=True)
class Table:
    slews: tuple[float, ...]
    loads: tuple[float, ...]
    values: tuple[tuple[float, ...], ...]

    def covers(self, slew: float, load: float) -> bool:
        return self.slews[0] <= slew <= self.slews[-1] and self.loads[0] <= load <= self.loads[-1]


def bilinear(table: Table, slew: float, load: float) -> float:
    """The table's value at a slew and load inside its indices, interpolated in both."""
    if not table.covers(slew, load):
        raise KitError(f"slew {slew:g} and load {load:g} lie outside the table's indices, "
                       f"slew {table.slews[0]:g} to {table.slews[-1]:g} and load {table.loads[0]:g} "
                       f"to {table.loads[-1]:g}")

    def step(index: tuple[float, ...], x: float) -> tuple[int, float]:
        i = min(max(int(np.searchsorted(index, x, side="right")) - 1, 0), len(index) - 2)
        return i, (x - index[i]) / (index[i + 1] - index[i])

    i, u = step(table.slews, slew)
    j, v = step(table.loads, load)
    q = table.values
    return ((1 - u) * (1 - v) * q[i][j] + u * (1 - v) * q[i + 1][j]
            + (1 - u) * v * q[i][j + 1] + u * v * q[i + 1][j + 1])


def unquoted(value) -> str:
    return str(value).strip().strip('"')


def read_liberty(path: Path):
    try:
        return parse_liberty(path.read_text())
    except OSError:
        raise KitError(f"no {path}") from None
    except Exception as error:        # the parser raises its own errors
        raise KitError(f"{path} is unreadable: {error}") from None


def thresholds(library, path: Path) -> dict[str, float]:
    """The library's slew thresholds, after its units are checked to be ns, V and pF."""
    for name, unit in UNITS.items():
        value = library[name]
        if value is None:
            raise KitError(f"{path}: no {name}")
        text = "".join(str(part) for part in value) if isinstance(value, list) else unquoted(value)
        if text.lower().replace(" ", "") != unit:
            raise KitError(f"{path}: {name} is {text!r}, the study reads {unit}")
    found = {}
    for name in THRESHOLDS:
        value = library[name]
        if value is None:
            raise KitError(f"{path}: no {name}")
        found[name] = float(value)
    return found


def group_named(groups, name: str, what: str, where: str):
    for group in groups:
        if unquoted(group.args[0]) == name:
            return group
    raise KitError(f"{where}: no {what} {name}")


def table_of(group, kind: str, where: str) -> Table:
    tables = group.get_groups(kind)
    if len(tables) != 1:
        raise KitError(f"{where}: {len(tables)} {kind} tables, expected one")
    try:
        slews = tuple(float(x) for x in tables[0].get_array("index_1")[0])
        loads = tuple(float(x) for x in tables[0].get_array("index_2")[0])
        values = tuple(tuple(float(x) for x in row) for row in tables[0].get_array("values"))
    except (TypeError, ValueError, IndexError, AttributeError) as error:
        raise KitError(f"{where}: {kind} is unreadable: {error}") from None
    if len(values) != len(slews) or any(len(row) != len(loads) for row in values):
        raise KitError(f"{where}: {kind} does not fill its indices")
    if len(slews) < 2 or len(loads) < 2:
        raise KitError(f"{where}: {kind} has fewer than two indices on a side")
    return Table(slews, loads, values)


def arc_tables(library, cell: str, path: Path) -> dict[str, Table]:
    """Delay, transition and internal energy tables of Z related to A."""
    where = f"{path.name}: {cell}"
    group = group_named(library.get_groups("cell"), cell, "cell", path.name)
    pin = group_named(group.get_groups("pin"), "Z", "pin", where)
    arcs = [timing for timing in pin.get_groups("timing")
            if unquoted(timing["related_pin"]) == "A"
            and unquoted(timing["timing_type"] or "combinational") == "combinational"]
    if len(arcs) != 1:
        raise KitError(f"{where}: {len(arcs)} timing arcs from A to Z, expected one")
    tables = {kind: table_of(arcs[0], kind, f"{where} A to Z") for kind in TIMING_TABLES}
    powers = [power for power in pin.get_groups("internal_power") if unquoted(power["related_pin"]) == "A"]
    if len(powers) != 1:
        raise KitError(f"{where}: {len(powers)} internal_power groups of Z related to A, expected one")
    tables |= {kind: table_of(powers[0], kind, f"{where} internal power") for kind in POWER_TABLES}
    return tables


@dataclass(frozen=True)
class LibertyPoint:
    covered: bool
    values: dict[str, float]
    note: str = ""


@dataclass(frozen=True)
class Liberty:
    path: Path
    slew_ns: float          # the input slew that matches the bench's ramp, in its thresholds
    lower_pct: float
    upper_pct: float
    points: dict[tuple[str, str], LibertyPoint]


def liberty_points(path: Path, cells: list[str]) -> Liberty:
    """Each cell's tables at the bench's input slew and each load, or why a load lies outside."""
    say(f"Liberty: reading {path}")
    library = read_liberty(path)
    found = thresholds(library, path)
    lower, upper = found["slew_lower_threshold_pct_rise"], found["slew_upper_threshold_pct_rise"]
    if (lower, upper) != (found["slew_lower_threshold_pct_fall"], found["slew_upper_threshold_pct_fall"]):
        raise KitError(f"{path}: rise and fall slew thresholds differ")
    slew = ramp_slew(RAMP_NS, lower, upper)
    points = {}
    for cell in cells:
        tables = arc_tables(library, cell, path)
        last = min(table.loads[-1] for table in tables.values())
        for tag, load in LOADS.items():
            if load > last:
                points[cell, tag] = LibertyPoint(False, {}, f"{LOAD_NAMES[tag]} lies beyond its tables, "
                                                            f"whose loads end at {last:g} pF")
                continue
            try:
                values = {kind: bilinear(table, slew, load) for kind, table in tables.items()}
            except KitError as error:
                raise KitError(f"{path.name}: {cell}: {error}") from None
            points[cell, tag] = LibertyPoint(True, values)
    return Liberty(path, slew, lower, upper, points)


def order_judged(lib_rise: float, lib_fall: float) -> bool:
    """Whether the Liberty's rise and fall delays lie far enough apart to tell a swap."""
    return abs(lib_rise - lib_fall) > ORDER_MARGIN * max(lib_rise, lib_fall)


def delay_check(bench_rise: float, bench_fall: float, lib_rise: float, lib_fall: float,
                tolerance: float = DELAY_TOLERANCE) -> list[str]:
    """The ways a bench's delays miss its Liberty's; empty when they hold."""
    misses = []
    for edge, bench, own in (("rise", bench_rise, lib_rise), ("fall", bench_fall, lib_fall)):
        if not own > 0:
            misses.append(f"the Liberty's {edge} delay is {own}, no ratio")
            continue
        ratio = bench / own
        if abs(ratio - 1) > tolerance:
            misses.append(f"{edge} delay {bench:.4f} ns is {ratio:.3f} times the Liberty's {own:.4f} ns, "
                          f"outside 1 +- {tolerance}")
    if order_judged(lib_rise, lib_fall) and (bench_rise > bench_fall) != (lib_rise > lib_fall):
        misses.append(f"rise {bench_rise:.4f} ns and fall {bench_fall:.4f} ns lie in the other order than "
                      f"the Liberty's {lib_rise:.4f} ns and {lib_fall:.4f} ns: rise and fall swapped")
    return misses


# Runs

def corner_text(supply: Supply) -> str:
    library = spice.pdk_root() / MODELS / supply.models
    if not library.is_file():
        raise KitError(f"no {library}: the kit's models are missing")
    return (f"* tt, {supply.name}, written by hvcol.kit_compare\n"
            f".lib \"{library}\" {PROCESS}\n.temp {supply.temp:g}\n.param vdd={supply.vdd:g}\n")


def netlist_of(cell: str, extracted: Path) -> Path:
    if CELLS[cell] == "hv":
        path = extracted / f"{cell}.spice"
        if not path.is_file():
            raise KitError(f"no {path}; run make extract")
        return path
    return pdk_file(KIT_NETLIST)


def cell_text(cell: str, netlist: Path) -> str:
    """The cell's netlist and the wrapper DUT a z vdd vss with the enable held on."""
    try:
        ports, _ = subcircuit(netlist.read_text(errors="replace"), cell)
    except ShootError as error:
        raise KitError(f"{netlist}: {error}") from None
    nets = PORT_NETS | ENABLE_NETS
    unknown = [port for port in ports if port not in nets]
    if unknown or sorted(ports) != sorted(set(ports)):
        raise KitError(f"{netlist}: {cell} has ports {' '.join(ports)}; the wrapper knows "
                       f"{', '.join(sorted(nets))}")
    if not any(port in ENABLE_NETS for port in ports):
        raise KitError(f"{netlist}: {cell} has no enable port ({' or '.join(ENABLE_NETS)})")
    return (f"* {cell}, enabled, written by hvcol.kit_compare\n.include \"{netlist}\"\n"
            f".subckt DUT a z vdd vss\nx1 {' '.join(nets[port] for port in ports)} {cell}\n.ends DUT\n")


def run_text(load_pf: float, run: str) -> str:
    if run == "ideal":
        leads = ".param lbond=0\nvlead_vdd vdd_lead vdd 0\nvlead_vss vss vss_lead 0\n"
    else:
        leads = f".param lbond={LBOND_NH:g}n\nllead_vdd vdd_lead vdd {{lbond}}\nllead_vss vss vss_lead {{lbond}}\n"
    return f"* {RUNS[run]}, written by hvcol.kit_compare\n.param cload={load_pf:g}p\n{leads}"


@dataclass(frozen=True)
class Result:
    figures: dict[str, float]
    energy: Energy | None


def simulate(cell: str, tag: str, run: str, extracted: Path, folder: Path) -> Result:
    """One run of the deck: its figures, and on the ideal supply its energies."""
    name = f"{cell} {LOAD_NAMES[tag]} {RUNS[run]}"
    folder = spice.prepare(folder / f"{cell}_{tag}_{run}")
    supply = SUPPLIES[CELLS[cell]]
    (folder / "corner.inc").write_text(corner_text(supply))
    (folder / "cell.inc").write_text(cell_text(cell, netlist_of(cell, extracted)))
    (folder / "run.inc").write_text(run_text(LOADS[tag], run))
    (folder / WAVE_FILE).unlink(missing_ok=True)
    started = time.monotonic()
    try:
        log = spice.run(DECK.read_text(), folder, DECK_NAME)
    except spice.SpiceError as error:
        raise KitError(f"{name}: {error}") from None
    figures = read_figures(log)
    if abs(figures["vdd_v"] - supply.vdd) > 1e-6 or abs(figures["cload_pf"] - LOADS[tag]) > 1e-6:
        raise KitError(f"{name}: the run printed VDD {figures['vdd_v']} V and load {figures['cload_pf']} pF")
    check_ramp(figures, name)
    check_windows(figures, name)
    energy = None
    if run == "ideal":
        try:
            wave = spice.waves(folder / WAVE_FILE, WAVE_COLUMNS, figures["stop_ns"] * 1e-9)
        except spice.SpiceError as error:
            raise KitError(f"{name}: {error}") from None
        energy = energies(wave, figures, name)
    say(f"{name}: done in {time.monotonic() - started:.1f} s in {folder.relative_to(ROOT)}")
    return Result(figures, energy)


def workers() -> int:
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


# The run's name

def run_name() -> str:
    """The commit the study ran on, and whether the tree had local changes."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
        status = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise KitError("git is not on PATH; the run cannot be named") from None
    if head.returncode != 0 or status.returncode != 0 or not head.stdout.strip():
        raise KitError(f"git cannot name the commit: {(head.stderr + status.stderr).strip()}")
    commit = head.stdout.strip()
    return f"{commit} with local changes" if status.stdout.strip() else commit


# Study

@dataclass
class Study:
    run: str
    areas: dict[str, float]
    sizes: dict[str, tuple[float, float]]
    liberties: dict[str, Liberty]
    results: dict[tuple[str, str, str], Result]

    def figures(self, cell: str, tag: str, run: str) -> dict[str, float]:
        return self.results[cell, tag, run].figures

    def energy(self, cell: str, tag: str) -> Energy:
        energy = self.results[cell, tag, "ideal"].energy
        if energy is None:
            raise KitError(f"{cell} {LOAD_NAMES[tag]}: no energy from the ideal run")
        return energy

    def liberty(self, cell: str) -> Liberty:
        return self.liberties[CELLS[cell]]


def printed(study: Study) -> list[str]:
    """Every figure as a name = number line."""
    lines = []
    for cell in CELLS:
        lines.append(f"{cell}_area_um2 = {study.areas[cell]:.4f}")
    for cell in CELLS:
        for tag in LOADS:
            for run in RUNS:
                figures = study.figures(cell, tag, run)
                for name in FIGURES:
                    lines.append(f"{cell}_{tag}_{run}_{name} = {figures[name]:.6g}")
                lines.append(f"{cell}_{tag}_{run}_peak_ma = {peak_ma(figures):.6g}")
            energy = study.energy(cell, tag)
            lines += [f"{cell}_{tag}_ideal_energy_rise_pj = {energy.rise_pj:.6g}",
                      f"{cell}_{tag}_ideal_energy_fall_pj = {energy.fall_pj:.6g}",
                      f"{cell}_{tag}_ideal_energy_own_pj = {energy.own_pj:.6g}"]
            point = study.liberty(cell).points[cell, tag]
            if point.covered:
                lines += [f"{cell}_{tag}_liberty_{kind}_{TABLE_UNITS[kind]} = {value:.6g}"
                          for kind, value in point.values.items()]
    return lines


def second_checks(study: Study) -> tuple[list[str], list[str]]:
    """Each cell's bench delays against its Liberty: the lines to print, and the misses."""
    lines, misses = [], []
    for cell in CELLS:
        checked = 0
        for tag in LOADS:
            point = study.liberty(cell).points[cell, tag]
            if not point.covered:
                lines.append(f"kit_compare: {cell} {LOAD_NAMES[tag]}: delay not checked against the Liberty: "
                             f"{point.note}")
                continue
            figures = study.figures(cell, tag, "ideal")
            rise, fall = figures["delay_rise_ns"], figures["delay_fall_ns"]
            lib_rise, lib_fall = point.values["cell_rise"], point.values["cell_fall"]
            found = delay_check(rise, fall, lib_rise, lib_fall)
            if not order_judged(lib_rise, lib_fall):
                lines.append(f"kit_compare: {cell} {LOAD_NAMES[tag]}: the order of rise and fall not judged: "
                             f"the Liberty's lie within {ORDER_MARGIN:.0%} of each other")
            misses += [f"{cell} {LOAD_NAMES[tag]}: {miss}" for miss in found]
            lines.append(f"{cell}_{tag}_delay_rise_check = {rise / lib_rise:.4f}")
            lines.append(f"{cell}_{tag}_delay_fall_check = {fall / lib_fall:.4f}")
            checked += 1
        if not checked:
            misses.append(f"{cell}: no load inside its Liberty's tables; its delay went unchecked")
    return lines, misses


def gather(extracted: Path, folder: Path) -> Study:
    name = run_name()
    say(f"run of {name}")

    # areas
    areas = run_signoff_lvs()
    kit_cells = [cell for cell, supply in CELLS.items() if supply == "lv"]
    lef = pdk_file(KIT_LEF)
    say(f"areas: reading {lef}")
    sizes = lef_sizes(lef.read_text(errors="replace"), kit_cells)
    areas |= {cell: width * height for cell, (width, height) in sizes.items()}

    # Liberty figures
    ours = [cell for cell, supply in CELLS.items() if supply == "hv"]
    liberties = {"hv": liberty_points(OUR_LIBERTY, ours), "lv": liberty_points(pdk_file(KIT_LIBERTY), kit_cells)}
    for key, liberty in liberties.items():
        say(f"Liberty of the {SUPPLIES[key].name} cells: slew {liberty.lower_pct:g}-{liberty.upper_pct:g} %, "
            f"input slew {liberty.slew_ns:.4f} ns")

    # runs
    jobs = [(cell, tag, run) for cell in CELLS for tag in LOADS for run in RUNS]
    count = min(workers(), len(jobs))
    say(f"{len(jobs)} runs of {DECK.relative_to(ROOT)} on {count} workers, one thread each")
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = {job: pool.submit(simulate, *job, extracted, folder) for job in jobs}
        try:
            results = {job: future.result() for job, future in futures.items()}
        except Exception:
            # drop the runs not started yet: the study has failed
            for future in futures.values():
                future.cancel()
            raise
    return Study(name, areas, sizes, liberties, results)


# Tables

def supplies_line(study: Study) -> str:
    hv, lv = SUPPLIES["hv"], SUPPLIES["lv"]
    return f"{lv.name} against {hv.name}, tt, 25 C; run of `python -m hvcol.kit_compare` at {study.run}."


def number(value: float, digits: int = 3) -> str:
    return f"{value:.{digits}f}"


def area_table(study: Study) -> str:
    rows = [f"Area, {supplies_line(study)}", "",
            "| cell | supply | size in the kit LEF (um) | area (um2) | source |", "|---|---|---|---|---|"]
    for cell in CELLS:
        supply = SUPPLIES[CELLS[cell]]
        if cell in study.sizes:
            width, height = study.sizes[cell]
            size, source = f"{width:g} x {height:g}", "kit LEF, SIZE"
        else:
            size, source = "", f"signoff, {cell}.area_um2"
        rows.append(f"| {cell} | {supply.name} | {size} | {study.areas[cell]:.2f} | {source} |")
    return "\n".join(rows)


def liberty_value(study: Study, cell: str, tag: str, kind: str) -> str:
    point = study.liberty(cell).points[cell, tag]
    return number(point.values[kind]) if point.covered else "outside"


def delay_table(study: Study) -> str:
    hv, lv = study.liberties["hv"], study.liberties["lv"]
    rows = [f"A to Z 50 % delay on the ideal supply, bench beside the cell's own Liberty, in ns; "
            f"{supplies_line(study)} The Liberty is read at the bench's input ramp: "
            f"{lv.slew_ns:.4f} ns ({lv.lower_pct:g}-{lv.upper_pct:g} %) in the kit's, "
            f"{hv.slew_ns:.4f} ns ({hv.lower_pct:g}-{hv.upper_pct:g} %) in ours.", "",
            "| cell | supply | load | rise, bench | rise, Liberty | fall, bench | fall, Liberty |",
            "|---|---|---|---|---|---|---|"]
    for tag in LOADS:
        for cell in CELLS:
            figures = study.figures(cell, tag, "ideal")
            rows.append(f"| {cell} | {SUPPLIES[CELLS[cell]].name} | {LOAD_NAMES[tag]} | "
                        f"{number(figures['delay_rise_ns'])} | {liberty_value(study, cell, tag, 'cell_rise')} | "
                        f"{number(figures['delay_fall_ns'])} | {liberty_value(study, cell, tag, 'cell_fall')} |")
    return "\n".join(rows)


def slew_table(study: Study) -> str:
    rows = [f"Output slew on the ideal supply, in ns, at 20-80 % (the kit's thresholds) and 10-90 % (ours), "
            f"with the Liberty's transition in its own thresholds; {supplies_line(study)}", "",
            "| cell | supply | load | rise 20-80 % | fall 20-80 % | rise 10-90 % | fall 10-90 % "
            "| Liberty thresholds | rise, Liberty | fall, Liberty |",
            "|---|---|---|---|---|---|---|---|---|---|"]
    for tag in LOADS:
        for cell in CELLS:
            figures = study.figures(cell, tag, "ideal")
            liberty = study.liberty(cell)
            rows.append(f"| {cell} | {SUPPLIES[CELLS[cell]].name} | {LOAD_NAMES[tag]} | "
                        f"{number(figures['slew_rise_ns'])} | {number(figures['slew_fall_ns'])} | "
                        f"{number(figures['slew10_rise_ns'])} | {number(figures['slew10_fall_ns'])} | "
                        f"{liberty.lower_pct:g}-{liberty.upper_pct:g} % | "
                        f"{liberty_value(study, cell, tag, 'rise_transition')} | "
                        f"{liberty_value(study, cell, tag, 'fall_transition')} |")
    return "\n".join(rows)


def energy_table(study: Study) -> str:
    rows = [f"Energy drawn from VDD on the ideal supply, in pJ, and the cell's own energy per cycle "
            f"(rise + fall less C x VDD^2) beside its Liberty's internal energy of Z related to A "
            f"(rise_power + fall_power, pJ from each header's 1 pF and 1 V units); {supplies_line(study)}", "",
            "| cell | supply | load | Z rising | Z falling | C x VDD^2 | own per cycle | Liberty, per cycle |",
            "|---|---|---|---|---|---|---|---|"]
    for tag in LOADS:
        for cell in CELLS:
            energy = study.energy(cell, tag)
            point = study.liberty(cell).points[cell, tag]
            liberty = (number(point.values["rise_power"] + point.values["fall_power"], 4) if point.covered
                       else "outside")
            rows.append(f"| {cell} | {SUPPLIES[CELLS[cell]].name} | {LOAD_NAMES[tag]} | "
                        f"{number(energy.rise_pj, 3)} | {number(energy.fall_pj, 4)} | {number(energy.load_pj, 3)} | "
                        f"{number(energy.own_pj, 4)} | {liberty} |")
    return "\n".join(rows)


def lead_table(study: Study) -> str:
    rows = [f"On 20 nH leads into VDD and out of VSS, no decoupling: peak supply current, VDD droop, "
            f"VSS bounce and the A to Z delays; {supplies_line(study)}", "",
            "| cell | supply | load | peak current (mA) | VDD droop (mV) | VSS bounce (mV) "
            "| delay rise (ns) | delay fall (ns) |",
            "|---|---|---|---|---|---|---|---|"]
    for tag in LOADS:
        for cell in CELLS:
            figures = study.figures(cell, tag, "lead")
            rows.append(f"| {cell} | {SUPPLIES[CELLS[cell]].name} | {LOAD_NAMES[tag]} | "
                        f"{number(peak_ma(figures), 3)} | {figures['droop_mv']:.1f} | {figures['bounce_mv']:.1f} | "
                        f"{number(figures['delay_rise_ns'])} | {number(figures['delay_fall_ns'])} |")
    return "\n".join(rows)


def tables(study: Study) -> str:
    return "\n\n".join((area_table(study), delay_table(study), slew_table(study), energy_table(study),
                        lead_table(study))) + "\n"


# The picture

def plot(study: Study, out: Path) -> None:
    """Falling delay against VSS bounce on 20 nH leads, every cell at both loads."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    say(f"plotting {out.relative_to(ROOT)}")
    figure, axis = plt.subplots(figsize=(6.4, 4.2), layout="constrained")
    markers = {"0p88": "o", "2p42": "s"}
    for index, cell in enumerate(CELLS):
        colour = f"C{index}"
        points = [(study.figures(cell, tag, "lead")["bounce_mv"], study.figures(cell, tag, "lead")["delay_fall_ns"])
                  for tag in LOADS]
        axis.plot(*zip(*points), color=colour, linewidth=0.8, alpha=0.6)
        for (bounce, delay), tag in zip(points, LOADS):
            axis.plot(bounce, delay, marker=markers[tag], color=colour, linestyle="none")
        axis.plot([], [], color=colour, label=f"{cell}, {SUPPLIES[CELLS[cell]].name}")
    for tag, marker in markers.items():
        axis.plot([], [], marker=marker, color="grey", linestyle="none", label=LOAD_NAMES[tag])
    axis.set_xlabel("VSS bounce on a 20 nH lead (mV)")
    axis.set_ylabel("A to Z 50 % delay, Z falling (ns)")
    axis.set_title(f"1.2 V thin oxide against 3.3 V thick oxide, tt, 25 C, hvcol.kit_compare at {study.run}",
                   fontsize=8)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100, metadata={"Software": "python -m hvcol.kit_compare (make study-kit)",
                                           "Description": f"kit comparison, run of {study.run}"})
    plt.close(figure)


# The document

PAIRS = (("HVCOLDRV_X4", "HVTBUF_X4", "sg13g2_ebufn_4"), ("HVCOLDRV_X8", "HVTBUF_X8", "sg13g2_ebufn_8"))


def times(value: float) -> str:
    return f"{value:.3g} times"


def percent(value: float) -> str:
    return f"{value * 100:.1f} %"


def listed(parts: list[str]) -> str:
    return parts[0] if len(parts) == 1 else ", ".join(parts[:-1]) + " and " + parts[-1]


def reading(study: Study) -> str:
    """A few paragraphs read off the figures; every number in them is a ratio or a share."""
    heavy = "2p42"
    paragraphs = []

    # area
    parts = [f"{driver} takes {times(study.areas[driver] / study.areas[kit])} the area of {kit} and {buffer} "
             f"{times(study.areas[buffer] / study.areas[kit])}." for driver, buffer, kit in PAIRS]
    paragraphs.append("The 3.3 V cells pay for their supply in area. " + " ".join(parts) + " Each hive-columns "
                      "cell is built from thick-oxide devices at L = 0.45 um inside its own guard rings, and the "
                      "drivers add the delay elements between their segments.")

    # energy
    total = {cell: study.energy(cell, heavy).rise_pj + study.energy(cell, heavy).fall_pj for cell in CELLS}
    own = {cell: study.energy(cell, heavy).own_pj for cell in CELLS}
    square = (SUPPLIES["hv"].vdd / SUPPLIES["lv"].vdd) ** 2
    parts = [f"{driver} draws {times(total[driver] / total[kit])} the energy of {kit}" for driver, _, kit in PAIRS]
    owns = [f"{times(own[cell] / own[kit])} in {cell}" for driver, buffer, kit in PAIRS for cell in (driver, buffer)]
    segmented = [times(own[driver] / own[buffer]) for driver, buffer, _ in PAIRS]
    paragraphs.append(
        f"They pay in energy too. Per cycle on 2.42 pF, {parts[0]}, and {parts[1]}. Most of it is the load's "
        f"C x VDD^2, which alone grows {times(square)} from 1.2 V to 3.3 V. The cells' own energy per cycle "
        f"differs far more: against the kit's cell of the same drive it is {listed(owns)}. The segmented "
        f"drivers' own energy is {segmented[0]} (X4) and {segmented[1]} (X8) that of the plain buffer of equal "
        f"output width.")

    # delay
    slowest = {(cell, tag): slower(study.figures(cell, tag, "ideal")["delay_rise_ns"],
                                   study.figures(cell, tag, "ideal")["delay_fall_ns"])
               for cell in CELLS for tag in LOADS}
    first, *rest = LOADS
    sentences = [f"At {LOAD_NAMES[first]}, "
                 + " ".join(f"{driver} takes {times(slowest[driver, first] / slowest[kit, first])} as long as "
                            f"{kit}, and {buffer} {times(slowest[buffer, first] / slowest[kit, first])}."
                            for driver, buffer, kit in PAIRS)]
    for tag in rest:
        ratios = [f"{slowest[cell, tag] / slowest[kit, tag]:.3g}" for driver, buffer, kit in PAIRS
                  for cell in (driver, buffer)]
        sentences.append(f"At {LOAD_NAMES[tag]} the same ratios are {listed(ratios)}.")
    drivers_slower = all(slowest[driver, tag] > slowest[kit, tag] for driver, _, kit in PAIRS for tag in LOADS)
    buffers_faster = all(slowest[buffer, tag] < slowest[kit, tag] for _, buffer, kit in PAIRS for tag in LOADS)
    if drivers_slower and buffers_faster:
        sentences.append("The plain buffers are faster than the kit's cells at both loads and the segmented "
                         "drivers slower, since their segments turn on one after another.")
    paragraphs.append(
        "On the ideal supply, take the slower of each cell's two edges against that of the kit's cell of the "
        "same drive. " + " ".join(sentences) + " At 2.42 pF sg13g2_ebufn_4 runs at twice its max_capacitance, "
        "and the X4 cells above their rated 2 pF.")

    # supply noise
    share = {cell: study.figures(cell, heavy, "lead")["bounce_mv"] / (SUPPLIES[CELLS[cell]].vdd * 1e3)
             for cell in CELLS}
    current = {cell: peak_ma(study.figures(cell, heavy, "lead")) for cell in CELLS}
    shares = [f"{percent(share[cell])} in {cell}" for cell in CELLS]
    currents = [f"{times(current[cell] / current[kit])} in {cell}" for driver, buffer, kit in PAIRS
                for cell in (driver, buffer)]
    text = (f"On 20 nH leads at 2.42 pF, the VSS bounce as a share of the cell's own VDD is {listed(shares)}. "
            f"The peak supply current against that of the kit's cell of the same drive is {listed(currents)}.")
    if all(share[driver] < min(share[buffer], share[kit]) for driver, buffer, kit in PAIRS):
        text += (" Each segmented driver bounces by a smaller share of its supply than the plain buffer of its "
                 "output width and than the kit's cell of its drive.")
    paragraphs.append(text)

    # second checks
    checked = {cell: [] for cell in CELLS}
    unchecked = []
    for cell in CELLS:
        for tag in LOADS:
            point = study.liberty(cell).points[cell, tag]
            if not point.covered:
                unchecked.append((cell, tag))
                continue
            figures = study.figures(cell, tag, "ideal")
            checked[cell] += [figures["delay_rise_ns"] / point.values["cell_rise"],
                              figures["delay_fall_ns"] / point.values["cell_fall"]]
    ours = [ratio for cell in CELLS if CELLS[cell] == "hv" for ratio in checked[cell]]
    kits = [ratio for cell in CELLS if CELLS[cell] == "lv" for ratio in checked[cell]]
    worst = {name: max(abs(ratio - 1) for ratio in ratios) for name, ratios in (("ours", ours), ("kit", kits))}
    side = "below" if max(kits) < 1 else ("above" if min(kits) > 1 else "on either side of")
    text = (f"Where the Liberty's tables reach the load, the bench's delays of our cells lie within "
            f"{percent(worst['ours'])} of our Liberty. Those of the kit's cells lie within {percent(worst['kit'])} "
            f"of the kit's Liberty, every one {side} it.")
    for tag in LOADS:
        short = [cell for cell in CELLS if (cell, tag) in unchecked]
        if short:
            text += (f" The Liberty tables of {listed(short)} end below {LOAD_NAMES[tag]}, so their delays there "
                     f"are not checked.")
    paragraphs.append(text)
    return "\n\n".join(paragraphs)


def document(study: Study, text: str) -> str:
    hv, lv = SUPPLIES["hv"], SUPPLIES["lv"]
    return f"""<!-- Generated by the study of make study-kit (hvcol/kit_compare.py), written with python -m hvcol.kit_compare --doc; do not edit. -->

# Kit comparison

This page sets the hive-columns drivers HVCOLDRV_X4 and HVCOLDRV_X8 and the
three-state buffers HVTBUF_X4 and HVTBUF_X8 ({hv.name}) beside the kit's
three-state buffers sg13g2_ebufn_4 and sg13g2_ebufn_8 ({lv.name}), as
architecture section 10 asks: area, delay and energy at equal load, and peak
supply current. Every figure comes from one run of the study, `python -m
hvcol.kit_compare --doc`, at {study.run}.

## Bench

Every cell runs on the same deck, `benches/studies/kit_compare.sp`, at tt
and 25 C. Our cells run at 3.3 V on the kit's `cornerMOShv.lib` models and
on the netlists that `signoff extract` writes, wiring included. The kit's
cells run at 1.2 V on `cornerMOSlv.lib` and on the kit's SPICE netlist, a
schematic without wiring. That flatters the kit: its delays and energies
carry no wiring capacitance, while ours do. A wrapper holds the enable on at
the cell's own rail, EN at VDD for ours and TE_B at VSS for the kit's. That
is nearer to the column than the ideal source on EN of the `noise_bus`
benches, and it raises HVCOLDRV_X8's bounce (design review K1).

A is a straight ramp from rail to rail in 0.161 ns, scaled to the cell's
VDD. Its 20-80 % time, 0.0966 ns, is the kit Liberty's second input-slew
index, and its 10-90 % time is 0.1288 ns. A rises and then falls, 30 ns
apart, and Z must settle within 0.2 % of VDD of its rail before each window
ends. The loads are two of the kit Liberty's load indices, 0.88 pF and
2.42 pF.

Each cell and load runs twice:

| run | supply | figures |
|---|---|---|
| ideal | 0 V sources as leads, which read the supply current | delays, slews, energy drawn from VDD over each window |
| 20 nH leads | 20 nH into VDD and 20 nH out of VSS, no decoupling capacitor, as in `benches/noise_bus.sp` | peak supply current, VDD droop, VSS bounce, delays |

The energy of an edge is VDD times the charge through the VDD lead over its
window. The cell's own energy per cycle is that of both edges less C x VDD^2.

The study checks each cell's bench delays against its own Liberty wherever
the Liberty's tables reach the load, at the Liberty's input slew for the
bench's ramp in its own thresholds. Each delay must lie within
{DELAY_TOLERANCE * 100:g} % of the Liberty's, and rise and fall must come in the
Liberty's order, so a factor of 2 or a swap of the two edges fails the study.
The energy drawn as Z rises must exceed C x VDD^2. The Liberty figures are
interpolated bilinearly in input slew and load, and a table says "outside"
where the load lies beyond the Liberty's last index.

## Results

{text}
![Falling delay against VSS bounce on 20 nH leads, every cell at both loads](kit_comparison.png)

## Reading

{reading(study)}

## What was not run

Only tt at 25 C was run, on A edges with the enable held on. The EN and TE_B
edges, the three-state leakage and the ss corner were not compared. The
delays on 20 nH leads are not checked against anything.

Run `make study-kit`, or `python -m hvcol.kit_compare --doc` after `make
extract`, to make this page again. It runs signoff's lvs check for the area
figures, which empties `build/signoff/hvcol`, so the study runs before `make
signoff`.
"""


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hvcol.kit_compare",
                                     description="HVCOLDRV and HVTBUF beside the kit's sg13g2_ebufn cells.")
    parser.add_argument("--doc", action="store_true",
                        help=f"also write {DOC.relative_to(ROOT)} and {PLOT.relative_to(ROOT)}")
    parser.add_argument("--extracted", type=Path, default=EXTRACTED, help="folder of extracted netlists")
    parser.add_argument("--folder", type=Path, default=FOLDER, help="run folder")
    args = parser.parse_args(argv)
    try:
        study = gather(args.extracted.resolve(), args.folder.resolve())
        for line in printed(study):
            print(line, flush=True)
        lines, misses = second_checks(study)
        for line in lines:
            print(line, flush=True)
        if misses:
            raise KitError("the bench misses its Liberty: " + "; ".join(misses))
        text = tables(study)
        table_path = args.folder / "tables.md"
        table_path.parent.mkdir(parents=True, exist_ok=True)
        table_path.write_text(text)
        say(f"wrote {table_path}")
        if args.doc:
            DOC.parent.mkdir(parents=True, exist_ok=True)
            DOC.write_text(document(study, text))
            say(f"wrote {DOC.relative_to(ROOT)}")
            plot(study, PLOT)
    except (KitError, OSError) as error:
        print(f"kit_compare: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
