#!/usr/bin/env python3
"""kw_ctrl reset test in Icarus"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/tb"))
    work.mkdir(parents=True, exist_ok=True)
    binary = work / "kw_ctrl_reset_tb"
    print("logic_bench: compiling the reset testbench", flush=True)
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(binary),
                    str(ROOT / "rtl/kw_ctrl.sv"), str(ROOT / "tb/kw_ctrl_reset_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    print(result.stdout, end="", flush=True)
    match = re.search(r"^x_outputs = (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise SystemExit("logic_bench: the reset testbench printed no x_outputs")


if __name__ == "__main__":
    main()
