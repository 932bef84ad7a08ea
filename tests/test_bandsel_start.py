# ==============================================================================
# test_bandsel_start.py    Search start with late and silent prescaler
# ==============================================================================

import os
import re
import shutil
import subprocess

from casefiles import CASES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_search_start(tmp_path):
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    image = str(tmp_path / "bandsel_start.vvp")
    sources = [os.path.join(CASES, "bandsel_start_tb.sv"), os.path.join(ROOT, "rtl", "bandsel.sv")]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + sources,
                              capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    simulated = subprocess.run(["vvp", "-n", image], capture_output=True, text=True, timeout=120)
    assert simulated.returncode == 0, simulated.stdout + simulated.stderr
    counts = re.findall(r"^failures = (\d+)$", simulated.stdout, re.MULTILINE)
    assert counts == ["0"], simulated.stdout
