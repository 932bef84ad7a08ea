#!/usr/bin/env python3
# ==============================================================================
# bandsel_reset.py    Icarus reset test of the band-select logic
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys

from benchlib import BenchError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SOURCES = ("rtl/bandsel.sv", "benches/bandsel_reset_tb.sv")
CASES = 5 * 5 * 4 * 8


def parse_log(text, cases=CASES):
    """x_outputs from the testbench's log, which must report every case."""
    found = {}
    for name in ("cases", "x_outputs"):
        values = re.findall(rf"^{name} = (\d+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"{name} printed {len(values)} times by the testbench")
        found[name] = int(values[0])
    if found["cases"] != cases:
        raise BenchError(f"the testbench ran {found['cases']} cases, not {cases}")
    return found["x_outputs"]


def run(folder):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    image = os.path.join(folder, "bandsel_reset.vvp")
    sources = [os.path.join(ROOT, name) for name in SOURCES]
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0 or not os.path.isfile(image):
        raise BenchError(f"iverilog failed: {compiled.stdout}{compiled.stderr}".strip())
    simulated = subprocess.run(["vvp", "-n", image], capture_output=True, text=True,
                               timeout=300)
    with open(os.path.join(folder, "bandsel_reset.log"), "w") as handle:
        handle.write(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        raise BenchError(f"vvp exited with {simulated.returncode}")
    return parse_log(simulated.stdout)


def main():
    folder = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "bandsel", "reset"))
    os.makedirs(folder, exist_ok=True)
    try:
        x_outputs = run(folder)
    except (BenchError, OSError, subprocess.TimeoutExpired) as error:
        print(f"bandsel_reset: {error}", file=sys.stderr)
        return 1
    print(f"x_outputs = {x_outputs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
