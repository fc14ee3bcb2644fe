"""ngspice runs and their output."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

KIT = "ihp-sg13g2"
# A hung run fails the point; the grids and searches are bounded by count, not by this.
HANG_SECONDS = 600
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*) = ({NUMBER})\s*$")
ERROR = re.compile(r"^\s*(?:\*\*\s*)?error\b|\berror:|doAnalyses|timestep too small|singular matrix",
                   re.IGNORECASE)


class SpiceError(RuntimeError):
    pass


def pdk_root() -> Path:
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def prepare(folder: Path) -> Path:
    """A run folder holding the kit's .spiceinit, which loads the OSDI models."""
    folder.mkdir(parents=True, exist_ok=True)
    source = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise SpiceError(f"no {source}: the kit's ngspice set-up is missing")
    shutil.copyfile(source, folder / ".spiceinit")
    return folder


def models(process: str, temp: float) -> str:
    return f".lib cornerMOShv.lib mos_{process}\n.temp {temp:g}\n"


def run(deck: str, folder: Path, name: str) -> str:
    """Run one deck in batch in its folder; return ngspice's output."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root()), OMP_NUM_THREADS="1")
    if shutil.which("ngspice") is None:
        raise SpiceError("ngspice is not on PATH")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=HANG_SECONDS)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"ngspice ran past {HANG_SECONDS} s on {path}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(log)
    if done.returncode != 0:
        raise SpiceError(f"ngspice exited {done.returncode} on {path}")
    bad = [line.strip() for line in log.splitlines() if ERROR.search(line)]
    if bad:
        raise SpiceError(f"ngspice reported on {path}: {bad[0]}")
    return log


def figures(log: str, names: list[str]) -> dict[str, float]:
    """Lines 'name = number' of the given names, each exactly once."""
    seen: dict[str, list[float]] = {}
    for line in log.splitlines():
        m = FIGURE.match(line.strip())
        if m and m.group(1) in names:
            seen.setdefault(m.group(1), []).append(float(m.group(2)))
    out = {}
    for n in names:
        values = seen.get(n, [])
        if len(values) != 1:
            raise SpiceError(f"figure {n} printed {len(values)} times, expected once")
        if not np.isfinite(values[0]):
            raise SpiceError(f"figure {n} is not a finite number")
        out[n] = values[0]
    return out


def waves(path: Path, names: list[str], stop: float) -> dict[str, np.ndarray]:
    """Columns of a wrdata file with its vector names; the run must reach stop."""
    if not path.is_file():
        raise SpiceError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path} is empty")

    # check the header names
    header = lines[0].split()
    want = ["time"] + [n.lower() for n in names]
    if [h.lower() for h in header] != want:
        raise SpiceError(f"{path}: header {header} is not {want}")

    # read the rows
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]], dtype=float)
    except ValueError as e:
        raise SpiceError(f"{path}: unreadable row ({e})") from None
    if data.ndim != 2 or data.shape[0] < 3 or data.shape[1] != len(want):
        raise SpiceError(f"{path}: rows do not hold {len(want)} columns")
    if not np.all(np.isfinite(data)):
        raise SpiceError(f"{path}: a value is not finite")
    t = data[:, 0]
    if np.any(np.diff(t) < 0):
        raise SpiceError(f"{path}: time runs backwards")
    if t[-1] < stop * (1 - 1e-6):
        raise SpiceError(f"{path}: run ends at {t[-1]:.4g} s before {stop:.4g} s")
    return {n: data[:, i] for i, n in enumerate(["time"] + list(names))}
