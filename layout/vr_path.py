import argparse

import numpy as np

# KIT AND ESTIMATE
SHEET_OHMS = {"met1": 0.125, "met2": 0.125, "met3": 0.047}
CUT_OHMS = {"via1": 4.5, "via2": 3.41}
ESTIMATE = {"met1": 0.65, "met2": 0.65, "met3": 1.5, "via1": 0.07, "via2": 0.11}   # mA/um or mA a cut

# DRAWN PATH
# Sizes as layout/vco_ring.tcl draws them, in um and cuts. The source's 38 drain stripes sit on a
# 2.58 um pitch from x = 23.52, and each stage's pfet takes its share at x0 + 3.5.
TILE = 47.5
DRAINS = [23.52 + 2.58 * index for index in range(38)]
DRAIN_BAR = 3.21
RISER = 3.0
RISER_LENGTH = 26.0
EXTENSION = 3.21
RAIL = 0.8
PLATE = 2.24
PIN = 2.8
BOTTOM_CUTS = 49
TOP_CUTS = 42
EXTENSION_CUTS = 105
LANDING_CUTS = (160, 80, 80)
DRAIN_CUTS = 9        # via1 on each of the source's drains
SOURCE_CUTS = 10      # via1 on each source of a stage's pfet


def solve(source_ma, tuning_ma):
    """Largest current (mA) in each piece of the vr path, with the ring's current split equally
    between the stages, the source's current spread evenly over its drains, and the tuning
    current entering at the pin."""
    nodes = {}
    pieces = []

    def node(name):
        return nodes.setdefault(name, len(nodes))

    def wire(a, b, layer, length, width, name):
        pieces.append((node(a), node(b), SHEET_OHMS[layer] * length / width, name, layer, width))

    def cuts(a, b, layer, count, name):
        pieces.append((node(a), node(b), CUT_OHMS[layer] / count, name, layer, count))

    # bar over the drains and the met1 rail, in 1 um pieces
    for x in range(22, 121):
        wire(f"bar{x}", f"bar{x + 1}", "met2", 1, DRAIN_BAR, "drain bar")
    for x in range(-2, 147):
        wire(f"rail{x}", f"rail{x + 1}", "met1", 1, RAIL, "vr rail")

    # risers, landings and plates
    for stage in range(3):
        x0 = TILE * stage
        if stage == 0:
            wire("extension2", "top0", "met3", RISER_LENGTH, RISER, "riser 0")
        else:
            cuts(f"bar{int(x0 + 2.5)}", f"bottom{stage}", "via2", BOTTOM_CUTS, f"riser {stage} bottom cuts")
            wire(f"bottom{stage}", f"top{stage}", "met3", RISER_LENGTH, RISER, f"riser {stage}")
        cuts(f"top{stage}", f"pad{stage}", "via2", TOP_CUTS, f"riser {stage} top cuts")
        cuts(f"pad{stage}", f"rail{int(x0 + 2)}", "via1", LANDING_CUTS[stage], f"rail landing {stage}")
        wire(f"pad{stage}", f"sources{stage}", "met2", 1.9, PLATE, f"plate {stage}")

    # stage 0's riser reaches the bar through a met3 extension
    for x in range(2, 26):
        wire(f"extension{x}", f"extension{x + 1}", "met3", 1, EXTENSION, "extension")
    for x in range(24, 30):
        cuts(f"extension{min(x, 26)}", f"bar{x}", "via2", EXTENSION_CUTS / 6, "extension cuts, a sixth")

    # pin strap
    for x in range(-2, 2):
        wire(f"pin{x}", f"pin{x + 1}", "met2", 1, PIN, "pin strap")
    wire("pin2", "pad0", "met2", 0.5, PIN, "pin strap")

    size = len(nodes)
    conductance = np.zeros((size, size))
    injected = np.zeros(size)
    for a, b, ohms, *_ in pieces:
        conductance[a, a] += 1 / ohms
        conductance[b, b] += 1 / ohms
        conductance[a, b] -= 1 / ohms
        conductance[b, a] -= 1 / ohms
    for x in DRAINS:
        injected[nodes[f"bar{int(x)}"]] += source_ma / len(DRAINS)
    injected[nodes["pin-2"]] += tuning_ma
    for stage in range(3):
        injected[nodes[f"sources{stage}"]] -= (source_ma + tuning_ma) / 3

    # sources of stage 0 as the reference
    keep = [index for index in range(size) if index != nodes["sources0"]]
    volts = np.zeros(size)
    volts[keep] = np.linalg.solve(conductance[np.ix_(keep, keep)], injected[keep])
    # a drain stripe serves 2 of the source's 76 fingers, and the pfet's middle source 2 of its 4
    largest = {
        "drain cuts, each stripe": (source_ma / len(DRAINS), "via1", DRAIN_CUTS),
        "pfet source cuts, middle stripe": ((source_ma + tuning_ma) / 6, "via1", SOURCE_CUTS),
    }
    for a, b, ohms, name, layer, width in pieces:
        current = abs(volts[a] - volts[b]) / ohms
        if name not in largest or current > largest[name][0]:
            largest[name] = (current, layer, width)
    return largest


def main():
    parser = argparse.ArgumentParser(description="Current and density in every piece of the drawn vr path.")
    parser.add_argument("--source", type=float, nargs="+", default=[1.7, 1.91], help="ring current up the risers, mA")
    parser.add_argument("--tuning", type=float, default=0.5, help="tuning current at the pin, mA, run with 1.2 mA from the source")
    arguments = parser.parse_args()

    cases = [(source, 0.0) for source in arguments.source] + [(1.2, arguments.tuning)]
    results = [solve(*case) for case in cases]
    heads = [f"{source:g} + {tuning:g} mA" for source, tuning in cases]
    print("| piece | layer | width or cuts | " + " | ".join(heads) + " | half the estimate |")
    print("|---|---|---|" + "---|" * len(cases) + "---|")
    worst = 0.0
    for name, (_, layer, width) in results[0].items():
        unit = "cuts" if layer.startswith("via") else "um"
        cells = []
        for result in results:
            density = result[name][0] / width
            worst = max(worst, density / (ESTIMATE[layer] / 2))
            cells.append(f"{result[name][0]:.3f} mA, {density:.3f}")
        print(f"| {name} | {layer} | {width:g} {unit} | " + " | ".join(cells) + f" | {ESTIMATE[layer] / 2:g} |")
    print(f"largest share of half the estimate: {worst:.2f}")


if __name__ == "__main__":
    main()
