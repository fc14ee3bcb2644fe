"""Driver supply noise."""
from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hvcol.order import OrderError, first_crossing, read_printed

# The driver and its unsegmented reference of equal output width, by deck prefix
DRIVER = "coldrv"
REFERENCE = "tbuf"
CELLS = {DRIVER: "HVCOLDRV_X4", REFERENCE: "HVTBUF_X4"}

LEVEL_NAMES = ("vdd_v", "lbond_nh", "cload_pf")
CELL_FIGURES = ("ivdd_ma", "ivss_ma", "droop_mv", "bounce_mv", "overshoot_mv", "undershoot_mv",
                "delay_rise_ns", "delay_fall_ns", "z_high_v", "z_low_v")
RATIOS = ("peak_ma", "droop_mv", "bounce_mv", "delay_rise_ns", "delay_fall_ns")
EXCURSIONS = ("overshoot_mv", "undershoot_mv")

RUN_LOG = "run.log"
WAVE_FILE = "noise_wave.txt"
WAVE_COLUMNS = ["time", "v(a)", "i(lvdd_coldrv)", "i(lvss_coldrv)", "v(z_coldrv)",
                "i(lvdd_tbuf)", "i(lvss_tbuf)", "v(z_tbuf)"]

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


def printed_names() -> set[str]:
    return set(LEVEL_NAMES) | {f"{cell}_{figure}" for cell in CELLS for figure in CELL_FIGURES}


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


def read_figures(text: str) -> dict[str, float]:
    """Every figure the deck prints, each present, finite and printed once."""
    try:
        found = read_printed(text, printed_names())
    except OrderError as error:
        raise NoiseError(str(error)) from None
    figures = {name: number(found, name) for name in sorted(printed_names())}
    for name in LEVEL_NAMES:
        positive(figures, name)
    return figures


def check_windows(figures: dict[str, float]) -> None:
    """Z reached its rail before each window ended."""
    vdd = figures["vdd_v"]
    window = Z_RAIL_FRACTION * vdd
    for cell, name in CELLS.items():
        for edge, rail, level in (("high", vdd, "VDD"), ("low", 0.0, "VSS")):
            z = figures[f"{cell}_z_{edge}_v"]
            if abs(z - rail) > window:
                raise NoiseError(f"{cell}_z_{edge}_v: {name}'s Z is {z:.4f} V at the end of its window, "
                                 f"not within {window:.3f} V of {level}; the window did not hold the edge")


def peak_ma(figures: dict[str, float], cell: str) -> float:
    """The greater of the VDD lead's peak on A rising and the VSS lead's on A falling."""
    return max(figures[f"{cell}_ivdd_ma"], figures[f"{cell}_ivss_ma"])


def ratio(driver: float, reference: float, name: str) -> float:
    """Driver over reference; a reference that is not positive gives no ratio."""
    if not (math.isfinite(driver) and math.isfinite(reference)):
        raise NoiseError(f"{name}: {driver!r} over {reference!r} is not a number")
    if reference <= 0:
        raise NoiseError(f"{name}: the reference's figure is {reference}, no ratio")
    return driver / reference


def ratios(figures: dict[str, float]) -> tuple[dict[str, float], list[str]]:
    """Driver to reference ratios, with a note for each excursion ratio left unformed."""
    values = dict(figures)
    for cell in CELLS:
        values[f"{cell}_peak_ma"] = peak_ma(figures, cell)
    found: dict[str, float] = {}
    for figure in RATIOS:
        name = figure.rsplit("_", 1)[0] + "_ratio"
        found[name] = ratio(values[f"{DRIVER}_{figure}"], values[f"{REFERENCE}_{figure}"], name)
    notes = []
    floor_mv = EXCURSION_FLOOR_FRACTION * figures["vdd_v"] * 1e3
    for figure in EXCURSIONS:
        name = figure.rsplit("_", 1)[0] + "_ratio"
        reference = figures[f"{REFERENCE}_{figure}"]
        if reference < floor_mv:
            notes.append(f"{name} not formed: {CELLS[REFERENCE]}'s {figure} is {reference:.3f}, "
                         f"under the floor of {floor_mv:.1f} mV ({EXCURSION_FLOOR_FRACTION:.0%} of VDD)")
            continue
        found[name] = ratio(figures[f"{DRIVER}_{figure}"], reference, name)
    return found, notes


# Waveforms for the second checks

@dataclass(frozen=True)
class Wave:
    time: np.ndarray
    columns: dict[str, np.ndarray]

    def __getitem__(self, name: str) -> np.ndarray:
        return self.columns[name]


def read_wave(path: Path) -> Wave:
    """The deck's wrdata file, column by column."""
    if not path.is_file():
        raise NoiseError(f"{path}: missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise NoiseError(f"{path}: empty")
    header = [word.lower() for word in lines[0].split()]
    if header != WAVE_COLUMNS:
        raise NoiseError(f"{path}: header {lines[0].strip()!r}, expected {' '.join(WAVE_COLUMNS)}")
    rows = []
    for line_number, line in enumerate(lines[1:], 2):
        words = line.split()
        if len(words) != len(WAVE_COLUMNS):
            raise NoiseError(f"{path}: line {line_number}: {len(words)} columns, expected {len(WAVE_COLUMNS)}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise NoiseError(f"{path}: line {line_number}: cannot read {line.strip()!r}") from None
    data = np.array(rows, dtype=float).reshape(-1, len(WAVE_COLUMNS))
    if len(data) < 2:
        raise NoiseError(f"{path}: fewer than two points")
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: a value is not a number")
    if np.any(np.diff(data[:, 0]) < 0):
        raise NoiseError(f"{path}: time runs backwards")
    return Wave(data[:, 0], {name: data[:, index] for index, name in enumerate(WAVE_COLUMNS)})


def input_edges(wave: Wave, vdd: float) -> tuple[float, float]:
    """A's rise and A's fall through VDD/2."""
    rise = first_crossing(wave.time, wave["v(a)"], vdd / 2, rising=True)
    if rise is None:
        raise NoiseError("A never rises through VDD/2")
    fall = first_crossing(wave.time, wave["v(a)"], vdd / 2, rising=False, after=rise)
    if fall is None:
        raise NoiseError("A never falls through VDD/2 after it rises")
    return rise, fall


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


def second_checks(figures: dict[str, float], wave: Wave) -> list[SecondCheck]:
    """Peak lead currents against C_load x dV/dt of Z, rail excursions against lbond x di/dt."""
    vdd = figures["vdd_v"]
    cload = figures["cload_pf"] * 1e-12
    lbond = figures["lbond_nh"] * 1e-9
    rise, fall = input_edges(wave, vdd)
    checks = []
    for cell in CELLS:
        z = wave[f"v(z_{cell})"]
        checks.append(SecondCheck(
            f"{cell}_current_rise_check", figures[f"{cell}_ivdd_ma"],
            cload * steepest(wave.time, z, rise, fall) * 1e3, "mA", "C_load x dV/dt of Z rising", CURRENT_TOLERANCE))
        checks.append(SecondCheck(
            f"{cell}_current_fall_check", figures[f"{cell}_ivss_ma"],
            cload * steepest(wave.time, -z, fall) * 1e3, "mA", "C_load x dV/dt of Z falling", CURRENT_TOLERANCE))
        checks.append(SecondCheck(
            f"{cell}_droop_check", figures[f"{cell}_droop_mv"],
            lbond * steepest(wave.time, wave[f"i(lvdd_{cell})"]) * 1e3, "mV", "lbond x di/dt into VDD", RAIL_TOLERANCE))
        checks.append(SecondCheck(
            f"{cell}_bounce_check", figures[f"{cell}_bounce_mv"],
            lbond * steepest(wave.time, wave[f"i(lvss_{cell})"]) * 1e3, "mV", "lbond x di/dt out of VSS", RAIL_TOLERANCE))
    return checks


# The post script of benches/noise_bus.sp and benches/noise_pad.sp

def post(folder: Path) -> int:
    """Read one run of a noise bench and print its ratios; 1 when anything is amiss."""
    log = folder / RUN_LOG
    print(f"noise: reading {log}", flush=True)
    try:
        if not log.is_file():
            raise NoiseError(f"{log}: missing")
        figures = read_figures(log.read_text(errors="replace"))
        check_windows(figures)
        found, notes = ratios(figures)
        print(f"noise: second checks from {folder / WAVE_FILE}", flush=True)
        checks = second_checks(figures, read_wave(folder / WAVE_FILE))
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
    for cell in CELLS:
        print(f"{cell}_peak_ma = {peak_ma(figures, cell):.4f}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}")
    for check in checks:
        print(f"{check.name} = {check.ratio:.4f}")
    return 0


# The supply current picture

def plot(folder: Path, out: Path, span_ns: float = 10.0) -> None:
    """Lead currents of both cells after each A edge, from one run's waveform file."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figures = read_figures((folder / RUN_LOG).read_text(errors="replace"))
    wave = read_wave(folder / WAVE_FILE)
    rise, fall = input_edges(wave, figures["vdd_v"])
    print(f"noise: plotting {folder / WAVE_FILE} to {out}", flush=True)

    # one panel per edge
    figure, axes = plt.subplots(1, 2, figsize=(7.5, 2.8), sharey=True, layout="constrained")
    panels = ((axes[0], rise, "i(lvdd", "A rising: current into VDD"),
              (axes[1], fall, "i(lvss", "A falling: current out of VSS"))
    for axis, edge, lead, title in panels:
        shown = (wave.time >= edge - 0.5e-9) & (wave.time <= edge + span_ns * 1e-9)
        for cell, name in CELLS.items():
            axis.plot((wave.time[shown] - edge) * 1e9, wave[f"{lead}_{cell})"][shown] * 1e3, label=name)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time after A at VDD/2 (ns)", fontsize=8)
        axis.tick_params(labelsize=8)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("supply current (mA)", fontsize=8)
    axes[0].legend(fontsize=8)
    figure.suptitle(f"{folder.parent.name} at {folder.name}: {figures['cload_pf']:g} pF, "
                    f"lbond {figures['lbond_nh']:g} nH, VDD {figures['vdd_v']:g} V", fontsize=9)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=100, metadata={"Description": f"made by python -m hvcol.noise --plot from "
                                                           f"{folder.parent.name} at {folder.name}"})
    plt.close(figure)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hvcol.noise",
                                     description="Ratios and second checks of one noise bench run, "
                                                 "or its supply current picture.")
    parser.add_argument("--folder", type=Path, default=None,
                        help="the run's folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--plot", type=Path, default=None, metavar="PNG",
                        help="draw the lead currents of the run into PNG instead")
    args = parser.parse_args(argv)
    folder = args.folder
    if folder is None:
        if not os.environ.get("SIGNOFF_DIR"):
            print("noise: FAIL: no --folder and no SIGNOFF_DIR", file=sys.stderr)
            return 1
        folder = Path(os.environ["SIGNOFF_DIR"])
    if args.plot is None:
        return post(folder)
    try:
        plot(folder, args.plot)
    except (NoiseError, OrderError, OSError) as error:
        print(f"noise: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
