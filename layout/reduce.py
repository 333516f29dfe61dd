"""Reduced extracted netlist of a drawn cell, for the modulator's benches.

    reduce.py MAGIC.spice REDUCED.spice [CTHRESH_F]

Magic's netlist of a cell keeps every finger and half of a matched device as its own
instance, its dummies, and every coupling capacitance it finds. In the 256-cycle loop that
costs 27 % more CPU than the schematics. This writes the same circuit with:

- devices whose terminals are all one net dropped (the dummies; they carry no current and
  no charge);
- parallel MOS devices with the same nets and the same parameters written once with m set
  to their count, a source-drain swap included where it swaps ad with as and pd with ps
  too (the kit's models multiply every current and charge by m, and scale the mismatch
  sigma of vth and mobility by 1/sqrt(m), as for separate devices);
- a coupling capacitance under CTHRESH_F (default 100 aF) between two nets other than the
  ground net moved to ground at both ends, so that each net keeps its total capacitance
  and only that coupling is lost; capacitances to ground of one net are summed.

Everything else, comments and the port line included, is copied unchanged. The summary
on stderr gives the counts and the capacitance moved.
"""

import re
import sys

GROUND = ("vss", "0")
DEFAULT_CTHRESH = 100e-18
MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
VALUE = re.compile(r"^(\S+?)=(\S+)$")


def parse_instance(tokens):
    """Nets, model and parameters of an X line: parameters are the name=value tokens."""
    params = [t for t in tokens[1:] if "=" in t]
    plain = [t for t in tokens[1:] if "=" not in t]
    return plain[:-1], plain[-1], params


def mos_key(nets, model, params):
    """A key equal for parallel devices with equal parameters, drain and source in order."""
    drain, gate, source, bulk = nets
    values = dict(VALUE.match(p).groups() for p in params)
    if "m" in values:
        return None
    swapped = dict(values)
    for a, b in (("ad", "as"), ("pd", "ps")):
        if a in values or b in values:
            swapped[a], swapped[b] = values.get(b), values.get(a)
    straight = (drain, gate, source, bulk, model, tuple(sorted(values.items())))
    crossed = (source, gate, drain, bulk, model, tuple(sorted((k, v) for k, v in swapped.items()
                                                              if v is not None)))
    return min(straight, crossed)


def reduce_cell(lines, cthresh):
    """The lines of one subcircuit body reduced, and counts of what changed."""
    kept, devices, merged = [], {}, {}
    ground_caps, counts = {}, {"dummies": 0, "merged": 0, "moved": 0, "moved_f": 0.0}
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0].startswith("*") or tokens[0].startswith("+"):
            kept.append(line)
            continue
        if tokens[0][0] in "Cc":
            a, b, value = tokens[1], tokens[2], float(tokens[3])
            if b in GROUND and a not in GROUND:
                a, b = b, a
            if a in GROUND and b not in GROUND:
                ground_caps[b] = ground_caps.get(b, 0.0) + value
                continue
            if a not in GROUND and value < cthresh:
                for net in (a, b):
                    ground_caps[net] = ground_caps.get(net, 0.0) + value
                counts["moved"] += 1
                counts["moved_f"] += value
                continue
            kept.append(line)
            continue
        if tokens[0][0] in "Xx":
            nets, model, params = parse_instance(tokens)
            if len(set(nets)) == 1:
                counts["dummies"] += 1
                continue
            if MOS.search(model) and len(nets) == 4:
                key = mos_key(nets, model, params)
                if key is not None and key in devices:
                    merged[devices[key]] += 1
                    counts["merged"] += 1
                    continue
                if key is not None:
                    devices[key] = len(kept)
                    merged[len(kept)] = 1
        kept.append(line)
    for index, count in merged.items():
        if count > 1:
            kept[index] = f"{kept[index]} m={count}"
    for number, (net, value) in enumerate(sorted(ground_caps.items())):
        kept.append(f"Cg{number} {net} {GROUND[0]} {value:.6g}")
    return kept, counts


def reduce_netlist(text, cthresh=DEFAULT_CTHRESH):
    """The whole netlist reduced subcircuit by subcircuit; totals of what changed."""
    out, body, inside = [], [], False
    totals = {"dummies": 0, "merged": 0, "moved": 0, "moved_f": 0.0}
    for line in text.splitlines():
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            if inside:
                raise ValueError("a .subckt inside another")
            inside, body = True, []
            out.append(line)
        elif head == ".ends":
            if not inside:
                raise ValueError(".ends without .subckt")
            reduced, counts = reduce_cell(body, cthresh)
            out += reduced
            out.append(line)
            for key in totals:
                totals[key] += counts[key]
            inside = False
        elif inside:
            body.append(line)
        else:
            out.append(line)
    if inside:
        raise ValueError("a .subckt without .ends")
    return "\n".join(out) + "\n", totals


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit(__doc__)
    source, target = argv[1], argv[2]
    cthresh = float(argv[3]) if len(argv) == 4 else DEFAULT_CTHRESH
    with open(source) as stream:
        text, totals = reduce_netlist(stream.read(), cthresh)
    with open(target, "w") as stream:
        stream.write(f"* Reduced by layout/reduce.py from {source}; generated, do not edit\n")
        stream.write(text)
    sys.stderr.write(f"{target}: {totals['dummies']} dummies dropped, {totals['merged']} parallel "
                     f"devices merged, {totals['moved']} couplings under {cthresh * 1e18:.0f} aF "
                     f"({totals['moved_f'] * 1e15:.2f} fF) moved to ground\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
