"""Bus hand-over between two column drivers."""
from __future__ import annotations

import argparse
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hvcol.benches import shoot
from hvcol.benches.shoot import ShootError
from hvcol.characterise import measure, spice

CELL = "HVCOLDRV_X4"
INSTANCES = ("x1", "x2")
SEGMENTS = ("1", "2", "3")

# Driver x1 holds the bus at 1 from the start. At HANDOVER_AT_S its EN falls as x2's EN
# rises with data 0, and SETTLE_S later x2's EN falls as x1's rises, so one run hands the
# bus over from a driver at 1 and from a driver at 0.
HANDOVER_AT_S = 2e-9
EDGE_S = shoot.EDGE_S
SETTLE_S = shoot.SETTLE_S

WAVE_FILE = "handover_wave.txt"
DECK_NAME = "handover"
THRESHOLD_DECK = "thresholds"
LEVELS = ["vtn_v", "vtp_v"]


@dataclass(frozen=True)
class Phase:
    """One hand-over: the driver that lets go, its data, and the driver that takes the bus."""
    name: str
    releases: str
    takes: str
    data: int

    @property
    def release_enable(self) -> str:
        return f"v(en{self.releases[-1]})"


PHASES = (Phase("from1", "x1", "x2", 1), Phase("from0", "x2", "x1", 0))


def second_edge_at() -> float:
    return HANDOVER_AT_S + EDGE_S + SETTLE_S


def stop_at() -> float:
    return second_edge_at() + EDGE_S + SETTLE_S


def gate(instance: str, side: str, segment: str) -> str:
    return f"v({instance}.g{side}{segment})"


def gate_vectors() -> list[str]:
    return [gate(instance, side, segment) for instance in INSTANCES for side in "pn" for segment in SEGMENTS]


def threshold_deck(header: Path) -> str:
    """The device thresholds of the order bench, in a deck of their own.

    The sweeps run apart from the drivers, since a DC sweep of the whole hand-over circuit
    takes longer than its transient.
    """
    return ("Device thresholds at 100 nA x W/L\n"
            f".include \"{header}\"\n"
            "vdd vdd 0 {vdd}\n"
            "vprobe_dn probe_dn 0 0.1\n"
            "vprobe_gn probe_gn 0 0\n"
            "xprobe_n probe_dn probe_gn 0 0 sg13_hv_nmos w=1u l=0.45u\n"
            "vprobe_dp probe_dp 0 {vdd-0.1}\n"
            "vprobe_gp probe_gp 0 {vdd}\n"
            "xprobe_p probe_dp probe_gp vdd vdd sg13_hv_pmos w=1u l=0.45u\n"
            ".control\n"
            "set num_threads=1\n"
            "dc vprobe_gn 0 3.6 1m\n"
            "let idn = -i(vprobe_dn)\n"
            "meas dc vtn find v(probe_gn) when idn=0.222e-6\n"
            "set vtn_text = $&vtn\n"
            "dc vprobe_gp 3.6 0 -1m\n"
            "let idp = i(vprobe_dp)\n"
            "meas dc vgp_on find v(probe_gp) when idp=0.222e-6\n"
            "let vtp_v = v(vdd)[0] - vgp_on\n"
            "let vtn_v = $vtn_text\n"
            "print vtn_v vtp_v\n"
            ".endc\n"
            ".end\n")


def handover_max_fc(cell: str) -> float:
    """The bound on handover_fC, on the same ground as shoot-through's: 1 % of the load charge
    at the lowest supply, on the driver's rated bus load (hvcol/benches/shoot.py)."""
    return shoot.shoot_max_fc(shoot.rated_load(cell))


def deck(title: str, header: Path, netlist: Path, devices: list[shoot.OutputDevice],
         cell: str = CELL, load: float | None = None) -> tuple[str, list[str]]:
    """The hand-over deck on the driver's rated bus load, and the vectors it writes after time."""
    if load is None:
        load = shoot.rated_load(cell)
    text = netlist.read_text(errors="replace")
    first, second = HANDOVER_AT_S, second_edge_at()
    columns = ["v(en1)", "v(en2)", "v(z)", "v(vdd)", "v(vss)"] + gate_vectors() + [d.column for d in devices]
    lets = "".join(f"let {device.column} = {device.vector}\n" for device in devices)
    instances = "".join(
        shoot.instance_line(text, cell, name, {"a": f"a{index}", "en": f"en{index}", "z": "z", "vdd": "vdd", "vss": "vss"}) + "\n"
        for index, name in enumerate(INSTANCES, 1))
    body = (f"{title}\n"
            f".include \"{header}\"\n"
            f".include \"{netlist}\"\n"
            "vdd vdd 0 {vdd}\n"
            "vss vss 0 0\n"
            "va1 a1 0 {vdd}\n"
            "va2 a2 0 0\n"
            f"ven1 en1 0 pwl(0 {{vdd}} {first:.6e} {{vdd}} {first + EDGE_S:.6e} 0 "
            f"{second:.6e} 0 {second + EDGE_S:.6e} {{vdd}})\n"
            f"ven2 en2 0 pwl(0 0 {first:.6e} 0 {first + EDGE_S:.6e} {{vdd}} "
            f"{second:.6e} {{vdd}} {second + EDGE_S:.6e} 0)\n"
            f"{instances}"
            f"cl z 0 {load:g}\n"
            ".control\n"
            "set num_threads=1\n"
            "set wr_singlescale\n"
            "set wr_vecnames\n"
            "option numdgt=12\n"
            f"save v(en1) v(en2) v(z) v(vdd) v(vss) {' '.join(gate_vectors())} "
            f"{' '.join(device.vector for device in devices)}\n"
            f"tran {shoot.STEP_S:.6e} {stop_at():.6e} 0 {shoot.STEP_S:.6e}\n"
            f"{lets}"
            f"wrdata {WAVE_FILE} {' '.join(columns)}\n"
            ".endc\n"
            ".end\n")
    return body, columns


# Waveform arithmetic

def last_off(times: dict[str, float]) -> float:
    """The latest of the releasing side's turn-offs."""
    if not times:
        raise ShootError("no turn-off to hand over from")
    return max(times.values())


def first_on(times: dict[str, float]) -> float:
    """The earliest of the taking side's turn-ons."""
    if not times:
        raise ShootError("no turn-on to hand over to")
    return min(times.values())


def worst_charge(charges: dict[str, float]) -> tuple[str, float]:
    """The phase with the most charge through both output stages."""
    if not charges:
        raise ShootError("no hand-over charge to judge")
    name = max(charges, key=lambda key: charges[key])
    return name, charges[name]


def least_gap(gaps: dict[str, float]) -> tuple[str, float]:
    """The phase with the least hand-over gap."""
    if not gaps:
        raise ShootError("no hand-over gap to judge")
    name = min(gaps, key=lambda key: gaps[key])
    return name, gaps[name]


def both_conduct(t, pull_up, pull_down, start: float, end: float) -> float:
    """The charge that passes through pull-up and pull-down at once, in fC."""
    pull_up = np.asarray(pull_up, dtype=float)
    pull_down = np.asarray(pull_down, dtype=float)
    if pull_up.shape != pull_down.shape or pull_up.shape != np.shape(t):
        raise ShootError("pull-up and pull-down currents are not sampled alike")
    return measure.integral(t, np.minimum(pull_up, pull_down), start, end) * 1e15


def crossings(wave: dict[str, np.ndarray], instance: str, side: str, level: float, sense: str,
              after: float, before: float) -> dict[str, float]:
    """Each segment gate's first crossing of its device's threshold in a window."""
    found = {}
    for segment in SEGMENTS:
        name = gate(instance, side, segment)
        try:
            moment = measure.crossing(wave["time"], wave[name], level, sense, after)
        except measure.MeasureError as error:
            raise ShootError(f"{name}: {error}") from None
        if moment >= before:
            raise ShootError(f"{name}: no {sense} crossing of {level:.4f} V before {before:.4g} s")
        found[f"{instance}.g{side}{segment}"] = moment
    return found


@dataclass(frozen=True)
class Handover:
    phase: Phase
    start: float
    settled: float
    last_off: float
    first_on: float
    charge_fc: float

    @property
    def gap_ps(self) -> float:
        return (self.first_on - self.last_off) * 1e12


def handover(wave: dict[str, np.ndarray], devices: list[shoot.OutputDevice], phase: Phase,
             vtn: float, vtp: float, after: float, before: float) -> Handover:
    """One hand-over's gap and the charge through both output stages until Z settles."""
    t = wave["time"]
    vdd = float(wave["v(vdd)"][0])
    if not vdd > 0:
        raise ShootError(f"VDD is {vdd} V in the run")
    if not 0 < vtn < vdd or not 0 < vtp < vdd:
        raise ShootError(f"thresholds Vtn {vtn} V and |Vtp| {vtp} V do not lie inside the supply")
    band = shoot.SETTLE_FRACTION * vdd
    on_n, on_p = vtn, vdd - vtp

    # the releasing driver's EN edge
    try:
        start = measure.crossing(t, wave[phase.release_enable], 0.5 * vdd, "fall", after)
    except measure.MeasureError as error:
        raise ShootError(f"{phase.name}: {phase.release_enable}: {error}") from None
    if start >= before:
        raise ShootError(f"{phase.name}: EN falls at {start:.4g} s, after the window ends at {before:.4g} s")

    # Z before and after
    held = vdd if phase.data else 0.0
    z_start = measure.value_at(t, wave["v(z)"], start)
    if abs(z_start - held) > band:
        raise ShootError(f"{phase.name}: Z is {z_start:.4g} V as EN falls, not within {band:.4g} V of "
                         f"{held:.4g} V: the releasing driver did not hold the bus")
    try:
        settled = shoot.settle_time(t, wave["v(z)"], vdd - held, band, start, before)
    except ShootError as error:
        raise ShootError(f"{phase.name}: {error}") from None

    # segment gates: the releasing side turns off, the other driver's side turns on
    if phase.data:
        off = crossings(wave, phase.releases, "p", on_p, "rise", start, before)
        on = crossings(wave, phase.takes, "n", on_n, "rise", start, before)
    else:
        off = crossings(wave, phase.releases, "n", on_n, "fall", start, before)
        on = crossings(wave, phase.takes, "p", on_p, "fall", start, before)

    # channel currents of both drivers, each side summed
    pull_up = sum(shoot.conduction(wave, d) for d in devices if d.kind == "pmos")
    pull_down = sum(shoot.conduction(wave, d) for d in devices if d.kind == "nmos")
    charge = both_conduct(t, pull_up, pull_down, start, settled)
    return Handover(phase, start, settled, last_off(off), first_on(on), charge)


# Runs

def output_devices(text: str, cell: str = CELL) -> list[shoot.OutputDevice]:
    devices = []
    for instance in INSTANCES:
        devices += shoot.output_devices(text, cell, instance)
    return devices


def thresholds(header: Path, folder: Path) -> dict[str, float]:
    """Vtn and |Vtp| at the run's corner, each printed once."""
    log = shoot.run(threshold_deck(header), folder, THRESHOLD_DECK)
    try:
        return spice.figures(log, LEVELS)
    except spice.SpiceError as error:
        raise ShootError(str(error)) from None


def simulate(header: Path, netlist: Path, folder: Path, title: str,
             cell: str = CELL, load: float | None = None) -> tuple[list[Handover], float]:
    """One run of both hand-overs and the seconds it took."""
    if not netlist.is_file():
        raise ShootError(f"no netlist {netlist}")
    if not header.is_file():
        raise ShootError(f"no model header {header}")
    header, netlist = header.resolve(), netlist.resolve()
    devices = output_devices(netlist.read_text(errors="replace"), cell)
    text, columns = deck(title, header, netlist, devices, cell, load)
    (folder / WAVE_FILE).unlink(missing_ok=True)
    began = time.monotonic()
    levels = thresholds(header, folder)
    shoot.run(text, folder, DECK_NAME)
    wave = shoot.read_waves(folder / WAVE_FILE, columns, stop_at())
    seconds = time.monotonic() - began
    vtn, vtp = levels["vtn_v"], levels["vtp_v"]
    print(f"handover: device thresholds Vtn {vtn:.4f} V and |Vtp| {vtp:.4f} V", flush=True)
    bounds = [(0.0, second_edge_at()), (second_edge_at(), float(wave["time"][-1]))]
    return [handover(wave, devices, phase, vtn, vtp, after, before)
            for phase, (after, before) in zip(PHASES, bounds)], seconds


def report(results: list[Handover], seconds: float) -> None:
    """Progress lines and the figures of one run."""
    print(f"handover: run took {seconds:.1f} s", flush=True)
    for result in results:
        phase = result.phase
        print(f"handover: {phase.releases} lets go of the bus at {phase.data}, {phase.takes} takes it: last segment "
              f"off {(result.last_off - result.start) * 1e12:.1f} ps and first on "
              f"{(result.first_on - result.start) * 1e12:.1f} ps after EN, Z settled "
              f"{(result.settled - result.start) * 1e9:.3f} ns after EN", flush=True)
    charges = {result.phase.name: result.charge_fc for result in results}
    gaps = {result.phase.name: result.gap_ps for result in results}
    worst_name, worst = worst_charge(charges)
    least_name, least = least_gap(gaps)
    print(f"handover: most charge in {worst_name}, least gap in {least_name}", flush=True)
    for result in results:
        print(f"handover_{result.phase.name}_fC = {result.charge_fc:.4f}")
        print(f"gap_{result.phase.name}_ps = {result.gap_ps:.2f}")
    print(f"handover_fC = {worst:.4f}")
    print(f"handover_gap_ps = {least:.2f}")


def bench(cell: str = CELL) -> int:
    """signoff's command: one corner's run in $SIGNOFF_DIR."""
    run = shoot.signoff_run("handover")
    if run is None:
        return 1
    folder, header, netlist, corner = run
    try:
        print(f"handover: two {cell} at {corner} on {shoot.rated_load(cell) * 1e12:g} pF in {folder}", flush=True)
        results, seconds = simulate(header, netlist, folder, f"Bus hand-over between two {cell} at {corner}", cell)
        report(results, seconds)
    except (ShootError, measure.MeasureError, OSError) as error:
        print(f"handover: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


def standalone(cell: str, corner: str, netlist: Path, folder: Path) -> int:
    """One run outside signoff, on a netlist at one library corner."""
    print(f"handover: two {cell} at {corner} from {netlist} in {folder}", flush=True)
    try:
        spice.prepare(folder)
        header = shoot.corner_header(corner, folder)
        results, seconds = simulate(header, netlist, folder, f"Bus hand-over between two {cell} at {corner}", cell)
        report(results, seconds)
    except (ShootError, spice.SpiceError, measure.MeasureError, OSError) as error:
        print(f"handover: FAIL: {error}", file=sys.stderr, flush=True)
        return 1
    return 0


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m hvcol.benches.handover",
                                     description="Two column drivers handing their rated bus load over.")
    parser.add_argument("--cell", default=CELL, help=f"the driver, with segment gates gp1 to gn3 (default: {CELL})")
    parser.add_argument("--corner", choices=sorted(shoot.CORNERS),
                        help="run outside signoff at this corner (default: signoff's run in $SIGNOFF_DIR)")
    parser.add_argument("--netlist", type=Path, help="with --corner: the netlist (default: build/extracted/CELL.spice)")
    parser.add_argument("--folder", type=Path, help="with --corner: the run folder (default: build/handover/CELL_CORNER)")
    args = parser.parse_args(argv)
    if args.corner:
        netlist = args.netlist or shoot.ROOT / "build" / "extracted" / f"{args.cell}.spice"
        folder = args.folder or shoot.ROOT / "build" / "handover" / f"{args.cell}_{args.corner}"
        return standalone(args.cell, args.corner, netlist, folder)
    if args.netlist or args.folder:
        parser.error("--netlist and --folder go with --corner")
    return bench(args.cell)


if __name__ == "__main__":
    sys.exit(main())
