# -----------------------------------------------------------------------------
# test_logic.py  lock controller benches run every case
# -----------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]


# The figures and the planted carry are judged by sign-off; this only keeps
# a case that stops printing from going unseen.
def test_every_case_prints():
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    run = subprocess.run(["sh", "rtl/logic.sh"], cwd=REPO, capture_output=True, text=True,
                         timeout=600)
    assert run.returncode == 0, run.stderr
    cases = [line for line in run.stdout.splitlines() if line.startswith("tb_bhal_lock: case ")]
    assert len(cases) == 14
