"""Environment that signoff gives a command bench, and the ngspice set-up of its run folder."""

import os
import pathlib

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def environment(name, bench):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{bench}: {name} is not set; run this bench through signoff")
    return value


def write_spiceinit(folder, bench):
    models = pathlib.Path(environment("PDK_ROOT", bench)) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {models / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
