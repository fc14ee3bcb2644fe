"""Repository content tests."""
import subprocess

from tests.conftest import ROOT

BUILT = (".gds", ".gds.gz", ".oas", ".def", ".odb", ".spef", ".raw", ".vcd")


def test_no_built_layout_or_waveform_is_tracked():
    r = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stderr
    files = r.stdout.split()
    assert files, "git ls-files listed nothing"
    bad = [f for f in files if f.lower().endswith(BUILT)]
    assert not bad, f"built files tracked: {bad}"
