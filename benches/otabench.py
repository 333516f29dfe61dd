"""Runs an OTA deck whose loop must be broken inside the OTA, on the netlist that signoff sets."""

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import bench_env  # noqa: E402

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}


def environment(name):
    return bench_env.environment(name, "otabench")


def join_continuations(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def break_sink_gates(netlist, cell="ota", net="ctrl"):
    """Copy of CELL as CELL_cmbreak whose MOS gates on NET move to NET_gate behind a probe.

    The probe is a 0 V source vcmbreak from NET_gate to NET and a current source icmbreak
    into NET_gate, both with zero AC until the deck alters them.
    """
    lines = join_continuations(netlist)
    start = next((k for k, line in enumerate(lines)
                  if line.split()[:2] == [".subckt", cell]), None)
    if start is None:
        raise ValueError(f"no subcircuit {cell} in the netlist")
    end = next((k for k in range(start, len(lines)) if lines[k].split()[:1] == [".ends"]), None)
    if end is None:
        raise ValueError(f"subcircuit {cell} has no .ends")

    body = []
    moved = 0
    for line in lines[start + 1:end]:
        words = line.split()
        model = next((word for word in words[1:] if word in MOS_MODELS), None)
        if words and words[0][0] in "xXmM" and model and words.index(model) >= 5 and words[2] == net:
            words[2] = f"{net}_gate"
            line = " ".join(words)
            moved += 1
        body.append(line)
    if moved == 0:
        raise ValueError(f"no MOS gate of {cell} is on net {net}")

    header = lines[start].split()
    header[1] = f"{cell}_cmbreak"
    probe = [f"vcmbreak {net}_gate {net} dc 0 ac 0", f"icmbreak 0 {net}_gate dc 0 ac 0"]
    return "\n".join([" ".join(header)] + body + probe + [f".ends {cell}_cmbreak"]) + "\n", moved


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: otabench.py DECK")
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST"))
    text = netlist.read_text()
    broken, moved = break_sink_gates(text)
    (folder / "netlist.spice").write_text(text + "\n" + broken)

    deck = (ROOT / argv[1]).read_text()
    for token, value in {"@HEADER@": environment("SIGNOFF_HEADER"), "@NETLIST@": str(folder / "netlist.spice"),
                         "@ROOT@": str(ROOT)}.items():
        deck = deck.replace(token, value)
    (folder / "deck.sp").write_text(deck)
    output = bench_env.run_ngspice(folder, "otabench")

    print(f"cmfb_gates_probed = {moved}")
    for line in output.splitlines():
        match = bench_env.FIGURE.match(line)
        if match:
            float(match.group(2))
            print(f"{match.group(1)} = {match.group(2)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
