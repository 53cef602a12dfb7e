"""Model co-simulation from a path with capitals"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SEQUENCER = ROOT / "build" / "read_sequencer.vvp"
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402

# EN and SEL rise on the clock edge at 5.3 us, 104 cycles after the first
# edge, once the release has restarted the count at 100
EN_RISE = 5.3e-6
HALF_CYCLE = 25e-9

# Run the edge deck through the copy's own run preparation
# Icarus that cannot open its design can leave ngspice waiting for ever, so
# the run has a time limit and is stopped when it overruns.
DRIVER = """\
import subprocess
import sys
sys.path.insert(0, "model")
import runs
folders = runs.Runs("runs", "unused", "unused")
handle = folders.start("edge", sys.argv[1], params={"vddl": 1.2}, files=folders.sequencer_files())
try:
    handle["process"].wait(timeout=30)
except subprocess.TimeoutExpired:
    folders.stop()
    sys.exit("ngspice ran for over 30 s")
"""


# Project copy
def copy_project(destination):
    def skipped(folder, names):
        if Path(folder) == ROOT:
            return [name for name in names if name in (".git", "build")]
        return [name for name in names if name in ("__pycache__", ".pytest_cache")]

    shutil.copytree(ROOT, destination, ignore=skipped)
    (destination / "build").mkdir()
    shutil.copyfile(SEQUENCER, destination / "build" / SEQUENCER.name)


def test_cosim_runs_from_a_path_with_capitals(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    assert SEQUENCER.is_file(), f"{SEQUENCER} is missing, build it with make"
    copy = tmp_path / "Sensor_Projects" / "RegentColumn"
    copy_project(copy)
    deck = copy / "tests" / "cases" / "model_cosim_edge.sp"
    result = subprocess.run([sys.executable, "-c", DRIVER, str(deck)], cwd=copy,
                            capture_output=True, text=True, timeout=120)
    folder = copy / "runs" / "edge"
    errors = (folder / "ngspice.err").read_text(errors="replace")
    assert "Unable to open input file" not in errors
    assert result.returncode == 0, result.stdout + result.stderr
    values = measure.parse_scalars((folder / "ngspice.log").read_text(errors="replace"))
    edges = measure.require(values, ["ten", "tsel"], "edge run")
    assert edges["ten"] == pytest.approx(EN_RISE, abs=HALF_CYCLE)
    assert edges["tsel"] == pytest.approx(EN_RISE, abs=HALF_CYCLE)
