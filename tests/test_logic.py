# -----------------------------------------------------------------------------
# test_logic.py  lock controller benches and the planted carry
# -----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

REPO  = Path(__file__).resolve().parents[1]
FAULT = REPO / "tests" / "faults" / "fine_carry.patch"
SKIP  = shutil.ignore_patterns(".git", "build", "__pycache__", ".pytest_cache")


def logic(tree):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    run = subprocess.run(["sh", "rtl/logic.sh"], cwd=tree, capture_output=True, text=True,
                         timeout=600)
    figures = {}
    for line in run.stdout.splitlines():
        name, sep, value = line.partition(" = ")
        if sep:
            figures[name] = int(value)
    return run, figures


# =============================================================================
# Real tree
# =============================================================================

@pytest.fixture(scope="module")
def real_tree():
    return logic(REPO)


def test_benches_pass(real_tree):
    run, figures = real_tree
    assert run.returncode == 0, run.stderr
    assert figures == {"failures": 0, "unknowns": 0}
    assert run.stdout.splitlines()[-2:] == ["failures = 0", "unknowns = 0"]


def test_every_case_prints(real_tree):
    run, _ = real_tree
    cases = [line for line in run.stdout.splitlines() if line.startswith("tb_bhal_lock: case ")]
    assert len(cases) == 14
    assert all(line.endswith(", 0 failed") for line in cases)


# =============================================================================
# Planted carry
# =============================================================================

def test_fine_carry_fails(tmp_path):
    assert FAULT.read_text().startswith("Deliberate test bug")
    assert shutil.which("patch"), "patch is not on PATH"
    tree = tmp_path / "tree"
    shutil.copytree(REPO, tree, ignore=SKIP)
    applied = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tree,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    run, figures = logic(tree)
    assert run.returncode == 0, run.stderr
    assert figures["failures"] > 0
    assert "FAIL sweep_tracking: current moved against the decision" in run.stdout
