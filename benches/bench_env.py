"""Environment that signoff gives a command bench, and the ngspice set-up of its run folder."""

import os
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"error", re.IGNORECASE)


def environment(name, bench):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{bench}: {name} is not set; run this bench through signoff")
    return value


def write_spiceinit(folder, bench):
    models = pathlib.Path(environment("PDK_ROOT", bench)) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {models / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_ngspice(folder, bench):
    """Runs deck.sp in FOLDER and returns ngspice's output. Any error line but a figure (such as
    settling_error) or the OSDI loader's debug notes stops the bench."""
    write_spiceinit(folder, bench)
    log = folder / "deck.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    errors = [line for line in output.splitlines()
              if ERROR.search(line) and not FIGURE.match(line) and "OSDI(debug)" not in line]
    if result.returncode != 0 or errors:
        raise SystemExit(f"{bench}: ngspice failed ({result.returncode}): {errors[:5]}; see {log}")
    return output


def build_logic(folder):
    """The DWA and its d_cosim wrapper, compiled by Icarus into FOLDER/dwa.vvp."""
    subprocess.run(["iverilog", "-g2012", "-o", str(folder / "dwa.vvp"), str(ROOT / "rtl" / "dwa.sv"),
                    str(ROOT / "benches" / "dwa_cosim.sv")], check=True)
