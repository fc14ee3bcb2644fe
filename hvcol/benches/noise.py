"""Driver supply noise."""
from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hvcol.benches.order import OrderError, first_crossing, read_printed
from hvcol.benches.shoot import REFERENCES
from hvcol.characterise import spice

# The driver and its unsegmented reference of equal output width, by deck prefix; each deck
# names HVCOLDRV_X4 and HVTBUF_X4, or HVCOLDRV_X8 and HVTBUF_X8, by the same prefixes.
DRIVER = "coldrv"
REFERENCE = "tbuf"
CELLS = {DRIVER: "HVCOLDRV_X4", REFERENCE: "HVTBUF_X4"}

LEVEL_NAMES = ("vdd_v", "lbond_nh", "cload_pf")
CELL_FIGURES = ("ivdd_ma", "ivss_ma", "droop_mv", "bounce_mv", "overshoot_mv", "undershoot_mv",
                "delay_rise_ns", "delay_fall_ns", "z_high_v", "z_low_v")

# The input that drives a deck's two events is the wave file's column after time. On an A
# deck the pull-up turns on as A rises and the pull-down as A falls after it. On an EN deck
# the pull-up turns on as EN first rises (A = 1) and the pull-down as EN rises again after
# it has fallen (A = 0).
INPUTS = {"v(a)": "A", "v(en)": "EN"}

# An EN deck also prints Z just before each EN rise: at VSS before the pull-up's, at VDD
# before the pull-down's, where the driver left it in the Z state. Each is a share of VDD.
HELD_FIGURES = {"z_held_low_v": (0.0, "VSS"), "z_held_high_v": (1.0, "VDD")}

# An EN deck takes each rail figure over its own event and prints the window in ns: the VDD
# droop from the first EN rise (A = 1) to the next EN edge, the VSS bounce from the second
# EN rise (A = 0) to the next. A switching while EN = 0 lies outside both; on an A deck the
# rail figures are the whole run's.
EVENT_WINDOWS = {"droop": ("droop_from_ns", "droop_to_ns"), "bounce": ("bounce_from_ns", "bounce_to_ns")}

# Compare moments to a femtosecond: a window printed in ns and read back in s misses the
# run's last time point by a rounding step.
TIME_SLACK = 1e-15

RATIOS = ("peak_ma", "droop_mv", "bounce_mv", "delay_rise_ns", "delay_fall_ns")
EXCURSIONS = ("overshoot_mv", "undershoot_mv")

RUN_LOG = "run.log"
WAVE_FILE = "noise_wave.txt"


def wave_columns(driving: str = "v(a)", cells: dict[str, str] = CELLS) -> list[str]:
    """The wave file's header: time, the driving input, then each cell's leads and Z."""
    columns = ["time", driving]
    for cell in cells:
        columns += [f"i(lvdd_{cell})", f"i(lvss_{cell})", f"v(z_{cell})"]
    return columns


WAVE_COLUMNS = wave_columns()

# Z at the end of each window lies within a tenth of VDD of the rail it is driven to, so
# the window held the whole edge, as in the order bench.
Z_RAIL_FRACTION = 0.1

# An output excursion under 1 % of VDD is the end of the edge's own settling, not bond-wire
# ringing, and a ratio of two such excursions says nothing.
EXCURSION_FLOOR_FRACTION = 0.01

# The lead current at its peak is the load's C x dV/dt plus what the cell draws itself:
# pre-driver current and, in HVTBUF_X4, which has no break-before-make, shoot-through as
# its output turns over. That comes to 8 % over C x dV/dt at ss. 15 % leaves room for it
# and still fails a factor of 2, a lead read on the wrong edge or in the wrong sense, and
# the rising and falling peaks swapped (the driver's differ by a fifth at tt).
CURRENT_TOLERANCE = 0.15

# The trapezoidal rule makes lbond x di/dt over a step the mean of the rail's excursion at
# its two ends, a few per cent under the sampled peak; 10 % leaves room for that.
RAIL_TOLERANCE = 0.10


class NoiseError(ValueError):
    pass


def cells_of(driver: str) -> dict[str, str]:
    """A driver and its reference by deck prefix."""
    if driver not in REFERENCES:
        raise NoiseError(f"{driver} has no reference stage; known drivers: {', '.join(REFERENCES)}")
    return {DRIVER: driver, REFERENCE: REFERENCES[driver]}


def printed_names(cells: dict[str, str] = CELLS, driving: str = "v(a)") -> set[str]:
    figures = CELL_FIGURES + (tuple(HELD_FIGURES) if driving == "v(en)" else ())
    levels = LEVEL_NAMES + (sum(EVENT_WINDOWS.values(), ()) if driving == "v(en)" else ())
    return set(levels) | {f"{cell}_{figure}" for cell in cells for figure in figures}


def number(figures: dict[str, float | None], name: str) -> float:
    """One printed figure; a missing or non-finite one is an error."""
    value = figures.get(name)
    if value is None:
        raise NoiseError(f"{name}: not printed")
    if not math.isfinite(value):
        raise NoiseError(f"{name}: {value!r} is not a number")
    return value


def positive(figures: dict[str, float | None], name: str) -> float:
    value = number(figures, name)
    if value <= 0:
        raise NoiseError(f"{name}: {value} is not positive")
    return value


def read_figures(text: str, cells: dict[str, str] = CELLS, driving: str = "v(a)") -> dict[str, float]:
    """Every figure the deck prints, each present, finite and printed once."""
    names = printed_names(cells, driving)
    try:
        found = read_printed(text, names)
    except OrderError as error:
        raise NoiseError(str(error)) from None
    figures = {name: number(found, name) for name in sorted(names)}
    for name in LEVEL_NAMES:
        positive(figures, name)
    return figures


def check_windows(figures: dict[str, float], cells: dict[str, str] = CELLS, driving: str = "v(a)") -> None:
    """Z reached its rail before each window ended, and on an EN deck sat at the other before EN rose."""
    vdd = figures["vdd_v"]
    window = Z_RAIL_FRACTION * vdd
    for cell, name in cells.items():
        for edge, rail, level in (("high", vdd, "VDD"), ("low", 0.0, "VSS")):
            z = figures[f"{cell}_z_{edge}_v"]
            if abs(z - rail) > window:
                raise NoiseError(f"{cell}_z_{edge}_v: {name}'s Z is {z:.4f} V at the end of its window, "
                                 f"not within {window:.3f} V of {level}; the window did not hold the edge")
        if driving != "v(en)":
            continue
        for figure, (share, level) in HELD_FIGURES.items():
            rail = share * vdd
            z = figures[f"{cell}_{figure}"]
            if abs(z - rail) > window:
                raise NoiseError(f"{cell}_{figure}: {name}'s Z is {z:.4f} V before EN rises, not within "
                                 f"{window:.3f} V of {level}; the stimulus did not leave Z at the opposite rail")


def peak_ma(figures: dict[str, float], cell: str) -> float:
    """The greater of the VDD lead's peak as the pull-up turns on and the VSS lead's as the pull-down does."""
    return max(figures[f"{cell}_ivdd_ma"], figures[f"{cell}_ivss_ma"])


def ratio(driver: float, reference: float, name: str) -> float:
    """Driver over reference; a reference that is not positive gives no ratio."""
    if not (math.isfinite(driver) and math.isfinite(reference)):
        raise NoiseError(f"{name}: {driver!r} over {reference!r} is not a number")
    if reference <= 0:
        raise NoiseError(f"{name}: the reference's figure is {reference}, no ratio")
    return driver / reference


def ratios(figures: dict[str, float], cells: dict[str, str] = CELLS,
           suffix: str = "") -> tuple[dict[str, float], list[str]]:
    """First cell over second cell, with a note for each excursion ratio left unformed."""
    driver, reference = list(cells)
    values = dict(figures)
    for cell in cells:
        values[f"{cell}_peak_ma"] = peak_ma(figures, cell)
    found: dict[str, float] = {}
    for figure in RATIOS:
        name = figure.rsplit("_", 1)[0] + "_ratio" + suffix
        found[name] = ratio(values[f"{driver}_{figure}"], values[f"{reference}_{figure}"], name)
    notes = []
    floor_mv = EXCURSION_FLOOR_FRACTION * figures["vdd_v"] * 1e3
    for figure in EXCURSIONS:
        name = figure.rsplit("_", 1)[0] + "_ratio" + suffix
        value = figures[f"{reference}_{figure}"]
        if value < floor_mv:
            notes.append(f"{name} not formed: {cells[reference]}'s {figure} is {value:.3f}, "
                         f"under the floor of {floor_mv:.1f} mV ({EXCURSION_FLOOR_FRACTION:.0%} of VDD)")
            continue
        found[name] = ratio(figures[f"{driver}_{figure}"], value, name)
    return found, notes


# Waveforms for the second checks

@dataclass(frozen=True)
class Wave:
    time: np.ndarray
    columns: dict[str, np.ndarray]
    driving: str = "v(a)"

    def __getitem__(self, name: str) -> np.ndarray:
        return self.columns[name]


def read_wave(path: Path, cells: dict[str, str] = CELLS) -> Wave:
    """The deck's wrdata file, column by column, and the input that drives its events."""
    try:
        header = [word.lower() for word in path.read_text().split("\n", 1)[0].split()]
    except OSError:
        raise NoiseError(f"{path}: missing") from None
    driving = header[1] if len(header) > 1 else ""
    if driving not in INPUTS:
        raise NoiseError(f"{path}: header {' '.join(header)!r} names no driving input "
                         f"({' or '.join(INPUTS)}) after time")
    columns = wave_columns(driving, cells)
    try:
        wave = spice.waves(path, columns[1:], 0.0)
    except spice.SpiceError as error:
        raise NoiseError(str(error)) from None
    return Wave(wave["time"], wave, driving)


def input_edges(wave: Wave, vdd: float) -> tuple[float, float]:
    """The driving input at VDD/2 as the pull-up turns on and as the pull-down turns on."""
    name, values = INPUTS[wave.driving], wave[wave.driving]
    rise = first_crossing(wave.time, values, vdd / 2, rising=True)
    if rise is None:
        raise NoiseError(f"{name} never rises through VDD/2")
    fall = first_crossing(wave.time, values, vdd / 2, rising=False, after=rise)
    if fall is None:
        raise NoiseError(f"{name} never falls through VDD/2 after it rises")
    if wave.driving == "v(a)":
        return rise, fall
    again = first_crossing(wave.time, values, vdd / 2, rising=True, after=fall)
    if again is None:
        raise NoiseError(f"{name} never rises through VDD/2 again after it falls")
    return rise, again


def input_crossings(wave: Wave, vdd: float) -> np.ndarray:
    """Every crossing of VDD/2 by the driving input, either way, interpolated."""
    values = wave[wave.driving]
    above = values >= vdd / 2
    index = np.flatnonzero(above[1:] != above[:-1])
    share = (vdd / 2 - values[index]) / (values[index + 1] - values[index])
    return wave.time[index] + share * (wave.time[index + 1] - wave.time[index])


def event_windows(figures: dict[str, float], wave: Wave) -> dict[str, tuple[float, float]]:
    """The span in s of each rail figure: on an EN deck its printed window, which must hold
    its own EN rise and no other EN edge; on an A deck the whole run."""
    if wave.driving != "v(en)":
        return {figure: (-math.inf, math.inf) for figure in EVENT_WINDOWS}
    events = dict(zip(EVENT_WINDOWS, input_edges(wave, figures["vdd_v"])))
    crossings = input_crossings(wave, figures["vdd_v"])
    windows = {}
    for figure, (start_name, end_name) in EVENT_WINDOWS.items():
        start, end = figures[start_name] * 1e-9, figures[end_name] * 1e-9
        span = f"the {figure} window from {start * 1e9:.3f} to {end * 1e9:.3f} ns"
        if not (wave.time[0] - TIME_SLACK <= start < end <= wave.time[-1] + TIME_SLACK):
            raise NoiseError(f"{span} does not lie within the run, {wave.time[0] * 1e9:.3f} to "
                             f"{wave.time[-1] * 1e9:.3f} ns")
        inside = crossings[(crossings >= start) & (crossings <= end)]
        if len(inside) != 1 or abs(inside[0] - events[figure]) > TIME_SLACK:
            held = ", ".join(f"{moment * 1e9:.3f}" for moment in inside) or "none"
            raise NoiseError(f"{span} holds EN edges at {held} ns, not EN's rise at "
                             f"{events[figure] * 1e9:.3f} ns alone")
        windows[figure] = (start, end)
    return windows


def steepest(time: np.ndarray, values: np.ndarray, start: float = -math.inf,
             end: float = math.inf) -> float:
    """Greatest rate of rise over one step with both ends in [start, end]."""
    step = np.diff(time)
    inside = (time[:-1] >= start) & (time[1:] <= end) & (step > 0)
    if not np.any(inside):
        raise NoiseError(f"no step between {start * 1e9:.3f} and {end * 1e9:.3f} ns")
    return float(np.max(np.diff(values)[inside] / step[inside]))


@dataclass(frozen=True)
class SecondCheck:
    name: str
    figure: float
    hand: float
    unit: str
    basis: str
    tolerance: float

    @property
    def ratio(self) -> float:
        if not self.hand > 0:
            raise NoiseError(f"{self.name}: {self.basis} is {self.hand:.4g} {self.unit}, "
                             f"no peak to hold the figure against")
        return self.figure / self.hand

    @property
    def met(self) -> bool:
        return abs(self.ratio - 1) <= self.tolerance


def second_checks(figures: dict[str, float], wave: Wave, cells: dict[str, str] = CELLS) -> list[SecondCheck]:
    """Peak lead currents against C_load x dV/dt of Z, rail excursions against lbond x di/dt."""
    vdd = figures["vdd_v"]
    cload = figures["cload_pf"] * 1e-12
    lbond = figures["lbond_nh"] * 1e-9
    rise, fall = input_edges(wave, vdd)
    windows = event_windows(figures, wave)
    checks = []
    for cell in cells:
        z = wave[f"v(z_{cell})"]
        checks.append(SecondCheck(
            f"{cell}_current_rise_check", figures[f"{cell}_ivdd_ma"],
            cload * steepest(wave.time, z, rise, fall) * 1e3, "mA", "C_load x dV/dt of Z rising", CURRENT_TOLERANCE))
        checks.append(SecondCheck(
            f"{cell}_current_fall_check", figures[f"{cell}_ivss_ma"],
            cload * steepest(wave.time, -z, fall) * 1e3, "mA", "C_load x dV/dt of Z falling", CURRENT_TOLERANCE))
        checks.append(SecondCheck(
            f"{cell}_droop_check", figures[f"{cell}_droop_mv"],
            lbond * steepest(wave.time, wave[f"i(lvdd_{cell})"], *windows["droop"]) * 1e3, "mV",
            "lbond x di/dt into VDD", RAIL_TOLERANCE))
        checks.append(SecondCheck(
            f"{cell}_bounce_check", figures[f"{cell}_bounce_mv"],
            lbond * steepest(wave.time, wave[f"i(lvss_{cell})"], *windows["bounce"]) * 1e3, "mV",
            "lbond x di/dt out of VSS", RAIL_TOLERANCE))
    return checks


# The post script of benches/noise_bus.sp, benches/noise_pad.sp and benches/noise_en.sp

def post(folder: Path, cells: dict[str, str] = CELLS) -> int:
    """Read one run of a noise bench and print its ratios; 1 when anything is amiss."""
    log = folder / RUN_LOG
    print(f"noise: reading {log}, {' beside '.join(cells.values())}", flush=True)
    try:
        if not log.is_file():
            raise NoiseError(f"{log}: missing")
        wave = read_wave(folder / WAVE_FILE, cells)
        print(f"noise: events driven by {INPUTS[wave.driving]}, second checks from {folder / WAVE_FILE}",
              flush=True)
        figures = read_figures(log.read_text(errors="replace"), cells, wave.driving)
        check_windows(figures, cells, wave.driving)
        if wave.driving == "v(en)":
            for figure, (start, end) in event_windows(figures, wave).items():
                print(f"noise: {figure} taken from {start * 1e9:.3f} to {end * 1e9:.3f} ns, "
                      f"the event of its own EN rise", flush=True)
        found, notes = ratios(figures, cells)
        checks = second_checks(figures, wave, cells)
        for check in checks:
            print(f"noise: {check.name}: {check.figure:.4g} {check.unit} printed, "
                  f"{check.basis} {check.hand:.4g} {check.unit}", flush=True)
        missed = [check for check in checks if not check.met]
        if missed:
            raise NoiseError("; ".join(f"{check.name}: the printed figure is {check.ratio:.3f} times "
                                       f"{check.basis}, outside 1 +- {check.tolerance}"
                                       for check in missed))
    except (NoiseError, OrderError, OSError) as error:
        print(f"noise: FAIL: {error}", file=sys.stderr, flush=True)
        return 1

    # print the figures
    for note in notes:
        print(f"noise: {note}")
    driver, reference = cells.values()
    print(f"noise: {driver} beside {reference}: droop ratio {found['droop_ratio']:.3f} and bounce ratio "
          f"{found['bounce_ratio']:.3f} at delay ratios {found['delay_rise_ratio']:.3f} (Z rising) and "
          f"{found['delay_fall_ratio']:.3f} (Z falling), delays from {INPUTS[wave.driving]}", flush=True)
    for cell in cells:
        print(f"{cell}_peak_ma = {peak_ma(figures, cell):.4f}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    for check in checks:
        print(f"{check.name} = {check.ratio:.4f}")
    return 0


# The supply current picture

def plot(folder: Path, out: Path, span_ns: float = 10.0, cells: dict[str, str] = CELLS) -> None:
    """Lead currents of both cells after each event, from one run's waveform file."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    wave = read_wave(folder / WAVE_FILE, cells)
    figures = read_figures((folder / RUN_LOG).read_text(errors="replace"), cells, wave.driving)
    rise, fall = input_edges(wave, figures["vdd_v"])
    name = INPUTS[wave.driving]
    if wave.driving == "v(a)":
        titles = ("A rising: current into VDD", "A falling: current out of VSS")
    else:
        titles = ("EN rising, A = 1: current into VDD", "EN rising, A = 0: current out of VSS")
    print(f"noise: plotting {folder / WAVE_FILE} to {out}", flush=True)

    # one panel per edge
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 2.8), sharey=True, layout="constrained")
    panels = ((axes[0], rise, "i(lvdd", titles[0]),
              (axes[1], fall, "i(lvss", titles[1]))
    for axis, edge, lead, title in panels:
        shown = (wave.time >= edge - 0.5e-9) & (wave.time <= edge + span_ns * 1e-9)
        for cell, label in cells.items():
            axis.plot((wave.time[shown] - edge) * 1e9, wave[f"{lead}_{cell})"][shown] * 1e3, label=label)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel(f"time after {name} at VDD/2 (ns)", fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("supply current (mA)", fontsize=8)
    axes[0].legend(fontsize=8)
    figure.suptitle(f"{folder.parent.name} at {folder.name}: {figures['cload_pf']:g} pF, "
                    f"lbond {figures['lbond_nh']:g} nH, VDD {figures['vdd_v']:g} V", fontsize=9)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100, metadata={"Description": f"made by python -m hvcol.benches.noise --plot from "
                                                           f"{folder.parent.name} at {folder.name}"})
    plt.close(figure)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hvcol.benches.noise",
                                     description="Ratios and second checks of one noise bench run, "
                                                 "or its supply current picture.")
    parser.add_argument("--folder", type=Path, default=None,
                        help="the run's folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--plot", type=Path, default=None, metavar="PNG",
                        help="draw the lead currents of the run into PNG instead")
    parser.add_argument("--driver", default=CELLS[DRIVER], choices=sorted(REFERENCES),
                        help=f"the driver the deck runs beside its reference (default: {CELLS[DRIVER]})")
    args = parser.parse_args(argv)
    cells = cells_of(args.driver)
    folder = args.folder
    if folder is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("noise: FAIL: no --folder and no SIGNOFF_DIR", file=sys.stderr)
            return 1
        folder = Path(os.environ["SIGNOFF_DIR"])
    if args.plot is None:
        return post(folder, cells)
    try:
        plot(folder, args.plot, cells=cells)
    except (NoiseError, OrderError, OSError) as error:
        print(f"noise: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
