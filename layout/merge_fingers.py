import re
import sys
from collections import defaultdict

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\w*)\s+(.*)$")
PARAMETER = re.compile(r"(\w+)=(\S+)")
JUNCTION = ("ad", "as", "pd", "ps")


def merge(lines):
    """Magic's netlist with the fingers of every transistor, which it writes one by one, merged into one
    instance with m. Fingers are joined when their model, gate, bulk, width, length and pair of
    diffusion nets agree; their junction areas and perimeters are averaged, so the totals stay."""
    groups = defaultdict(list)
    order = []
    kept = []
    for line in lines:
        found = MOS.match(line)
        if not found:
            kept.append(line)
            continue
        name, drain, gate, source, bulk, model, rest = found.groups()
        values = dict(PARAMETER.findall(rest))
        if set(values) - {"w", "l", *JUNCTION}:
            raise ValueError(f"{name}: unexpected parameters in {rest!r}")
        key = (model, tuple(sorted((drain, source))), gate, bulk, values["w"], values["l"])
        if key not in groups:
            order.append((key, drain, source, len(kept)))
            kept.append(None)
        groups[key].append(values)

    for key, drain, source, index in order:
        model, _, gate, bulk, width, length = key
        fingers = groups[key]
        junction = " ".join(f"{name}={sum(float(f[name]) for f in fingers) / len(fingers):.6g}" for name in JUNCTION)
        count = len(fingers)
        kept[index] = (f"Xm_{index} {drain} {gate} {source} {bulk} {model} {junction} w={width} l={length}"
                       f" m={count} mult={count}")
    return kept


def main(source, target):
    with open(source) as handle:
        lines = handle.read().splitlines()
    merged = merge(lines)
    with open(target, "w") as handle:
        handle.write(f"* written by layout/merge_fingers.py from {source}\n")
        handle.write("\n".join(merged) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: merge_fingers.py MAGIC_NETLIST OUT")
    main(*sys.argv[1:])
