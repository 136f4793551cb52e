#!/usr/bin/env python3
# ============================================================================
# run_seq.py  compiles and runs the sequencer testbench in Icarus
# ============================================================================

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "bw_seq.sv", ROOT / "tb" / "bw_seq_tb.sv"]
FIGURES = ("errors", "checks", "unknown_outputs")


def run(command, folder):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    with (Path(folder) / "icarus.log").open("a") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        sys.exit(f"{command[0]} failed with exit code {result.returncode}")
    return result.stdout


def simulate(folder):
    run(["iverilog", "-g2012", "-o", "bw_seq_tb.vvp"] + [str(path) for path in SOURCES], folder)
    output = run(["vvp", "-n", "bw_seq_tb.vvp"], folder)

    values = {}
    for name in FIGURES:
        found = re.findall(rf"^{name} = (\d+)\s*$", output, re.MULTILINE)
        if not found:
            sys.exit(f"figure {name} missing from the simulation output")
        values[name] = int(found[-1])

    for name in FIGURES:
        print(f"{name} = {values[name]}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if folder:
        Path(folder).mkdir(parents=True, exist_ok=True)
        simulate(folder)
    else:
        with tempfile.TemporaryDirectory() as scratch:
            simulate(scratch)


if __name__ == "__main__":
    main()
