"""Takes the DWA through the kit's stock OpenROAD flow and prints its worst slacks and routing violations."""

import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "dwa"


def last_match(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if not found:
        raise SystemExit(f"flow: no {what} in the flow's output")
    return found


def main():
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ["FLOW_HOME"]
    with open(work / "flow.log", "w") as log:
        subprocess.run(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
                        f"WORK_HOME={work}", "NUM_CORES=2"], cwd=work, stdout=log, stderr=subprocess.STDOUT,
                       check=True)
    route_log = (work / "logs" / "ihp-sg13g2" / "dwa" / "base" / "5_2_route.log").read_text()
    violations = int(last_match(r"Number of violations = (\d+)", route_log, "routing violation count")[-1])

    results = work / "results" / "ihp-sg13g2" / "dwa" / "base"
    timing = subprocess.run(["sta", "-no_init", "-exit", str(DESIGN / "sta.tcl")], capture_output=True, text=True,
                            env={**os.environ, "RESULTS": str(results)}, check=True).stdout
    setup = [float(x) for x in last_match(r"^worst slack max (-?[\d.]+)", timing, "setup slack")]
    hold = [float(x) for x in last_match(r"^worst slack min (-?[\d.]+)", timing, "hold slack")]
    if len(setup) != 2 or len(hold) != 2:
        raise SystemExit("flow: expected one setup and one hold slack at each of two corners")

    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
