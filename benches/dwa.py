"""Runs the DWA's self-checking Icarus testbench and prints its figures."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURES = ("failures", "unknown_after_reset", "cycles")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dwa")
    folder.mkdir(parents=True, exist_ok=True)
    vvp = folder / "dwa_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(vvp), str(ROOT / "rtl" / "dwa.sv"),
                    str(ROOT / "benches" / "dwa_tb.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True)
    found = dict(re.findall(r"^(\w+) = (-?\d+)$", result.stdout, flags=re.MULTILINE))
    missing = [name for name in FIGURES if name not in found]
    if missing or "$finish called" not in result.stdout + result.stderr:
        sys.stdout.write(result.stdout)
        raise SystemExit(f"dwa: the testbench did not finish with {', '.join(missing) or 'its figures'}")
    for name in FIGURES:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
