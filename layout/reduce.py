"""Merge the parallel fingers of an extracted netlist into one instance each.

Magic writes every finger of the drawn vco as its own transistor (1528 of them), which made a
loop step cost about 3.5 times the schematic's (doc/notes/vco-extraction-models.md). Fingers that share gate, bulk, model, w and l
and join the same two nets (in either order) are one device of m fingers: this writes them as one
instance with m = their count and each finger's mean junction areas and perimeters, oriented as the
first finger found. MIM units between the same two plates with the same size become one instance of
m units, top plate first as drawn. Resistors and the extracted wiring capacitors are kept as written.

    python3 layout/reduce.py build/extracted/vco.spice build/layout/vco_merged.spice
"""
import sys
from collections import OrderedDict

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
CAPS = ("cap_cmim", "cap_rfcmim")
JUNCTIONS = ("ad", "as", "pd", "ps")


def parse_value(text):
    """A SPICE number with an engineering suffix (0.19p, 1.38u, 95f) as a float."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}
    text = text.strip().lower()
    if text and text[-1] in scale:
        return float(text[:-1]) * scale[text[-1]]
    return float(text)


def fmt(value):
    return "%.6g" % value


def logical_lines(lines):
    """Join SPICE continuation lines (a leading '+') to the line before."""
    out = []
    for line in lines:
        if line.startswith("+") and out:
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def reduce_netlist(lines):
    """Return the netlist's lines with parallel MOS fingers merged, and (fingers, devices)."""
    groups = OrderedDict()
    body = []            # (kind, payload): kind "line" keeps a line, "mos" a group's key
    fingers = 0
    units = 0
    for line in logical_lines(lines):
        words = line.split()
        if len(words) >= 6 and words[0][:1] in "xX" and words[5] in MOS:
            name, d, g, s, b, model = words[:6]
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            if int(parse_value(params.get("m", "1"))) != 1:
                raise ValueError("a finger with m != 1: " + line)
            swapped = s < d
            ends = (s, d) if swapped else (d, s)
            key = (model, ends, g, b, params["w"], params["l"])
            if swapped:       # keep drain-side junctions with the drain of the group's orientation
                params["ad"], params["as"] = params.get("as"), params.get("ad")
                params["pd"], params["ps"] = params.get("ps"), params.get("pd")
            if key not in groups:
                groups[key] = {"name": name, "count": 0, "sums": dict.fromkeys(JUNCTIONS, 0.0),
                               "extra": {k: v for k, v in params.items()
                                         if k not in JUNCTIONS + ("w", "l", "m")}}
                body.append(("mos", key))
            group = groups[key]
            group["count"] += 1
            for j in JUNCTIONS:
                group["sums"][j] += parse_value(params.get(j, "0"))
            fingers += 1
        elif len(words) >= 4 and words[0][:1] in "xX" and words[3] in CAPS:
            # MIM units between the same plates: one instance with m = their count
            name, top, bottom, model = words[:4]
            params = dict(w.split("=", 1) for w in words[4:] if "=" in w)
            if int(parse_value(params.get("m", "1"))) != 1:
                raise ValueError("a MIM unit with m != 1: " + line)
            key = (model, top, bottom, params["w"], params["l"])
            if key not in groups:
                groups[key] = {"name": name, "count": 0}
                body.append(("cap", key))
            groups[key]["count"] += 1
            units += 1
        else:
            body.append(("line", line))
    out = []
    for kind, payload in body:
        if kind == "line":
            out.append(payload)
            continue
        if kind == "cap":
            model, top, bottom, w, l = payload
            out.append("%s %s %s %s w=%s l=%s m=%d" % (groups[payload]["name"], top, bottom, model, w, l,
                                                      groups[payload]["count"]))
            continue
        model, (d, s), g, b, w, l = payload
        group = groups[payload]
        n = group["count"]
        junctions = " ".join("%s=%s" % (j, fmt(group["sums"][j] / n)) for j in JUNCTIONS)
        extra = "".join(" %s=%s" % kv for kv in group["extra"].items())
        out.append("%s %s %s %s %s %s w=%s l=%s %s m=%d%s"
                   % (group["name"], d, g, s, b, model, w, l, junctions, n, extra))
    mos = sum(1 for kind, _ in body if kind == "mos")
    return out, fingers, mos, units, len(groups) - mos


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: reduce.py EXTRACTED.spice MERGED.spice")
    with open(argv[1]) as f:
        lines = f.readlines()
    out, fingers, devices, units, caps = reduce_netlist(lines)
    header = ("* generated by layout/reduce.py from %s: %d MOS fingers merged into %d instances (m = count,"
              " mean junctions), %d MIM units into %d; do not edit" % (argv[1], fingers, devices, units, caps))
    with open(argv[2], "w") as f:
        f.write(header + "\n" + "\n".join(out) + "\n")
    print("reduce: %d MOS fingers into %d instances, %d MIM units into %d" % (fingers, devices, units, caps))


if __name__ == "__main__":
    main(sys.argv)
