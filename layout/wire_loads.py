"""The top's own wiring capacitance on the nets that pll_top.sch loads with a cparasitic.

Magic's extraction of the macro (build/extracted/pll_top.spice) holds the wiring capacitance of the
leaves as well as the top's. Each leaf's own extraction (build/extracted/NAME.spice) holds the part
that the loop already simulates, so the top's share of a net is the macro's total on it less the
leaves' totals on the ports that it joins.

    python3 layout/wire_loads.py build/extracted
"""
import sys
from collections import defaultdict
from pathlib import Path

# top net: the leaf ports on it, as leaf.port
NETS = {
    "vctrl": ["lf.vctrl", "cp.vctrl", "vco.vctrl", "win.vctrl"],
    "ckd": ["d2s.ckd", "div.ckd"],
    "fdiv": [],
    "ck": ["d2s.ck"],
    "near_lo": ["win.near_lo"],
    "near_hi": ["win.near_hi"],
    "refb": ["pfd.ref", "win.ref"],
    "fdivp": ["pfd.fdiv"],
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    """A SPICE number in F, or None for a device's model name."""
    text = text.lower()
    scale = SCALE.get(text[-1], 1.0)
    try:
        return float(text[:-1] if text[-1] in SCALE else text) * scale
    except ValueError:
        return None


def wiring(path):
    """Every net's summed capacitance to all others, in F."""
    total = defaultdict(float)
    for line in Path(path).read_text().splitlines():
        words = line.split()
        farads = value(words[3]) if len(words) >= 4 and words[0][0] in "Cc" else None
        if farads is not None:
            total[words[1]] += farads
            total[words[2]] += farads
    return total


def main():
    folder = Path(sys.argv[1])
    macro = wiring(folder / "pll_top.spice")
    leaves = {}
    print("| net | macro (fF) | leaves (fF) | top wires (fF) |")
    print("|---|---|---|---|")
    for net, ports in NETS.items():
        inner = 0.0
        for port in ports:
            leaf, name = port.split(".")
            if leaf not in leaves:
                leaves[leaf] = wiring(folder / (leaf + ".spice"))
            inner += leaves[leaf][name]
        total = macro[net]
        print("| %s | %.1f | %.1f | %.1f |" % (net, total * 1e15, inner * 1e15, (total - inner) * 1e15))


if __name__ == "__main__":
    main()
