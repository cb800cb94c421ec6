#!/usr/bin/env python3
"""Post of the divider's ratio-change deck (benches/divhop.sp): the fdiv periods after every change.

Usage: python3 -m benches.divhop_post [RUN_FOLDER] [--expect-wrong K]

Reads RUN_FOLDER/divhop_fall.txt or divhop_rise.txt (RUN_FOLDER defaults to $SIGNOFF_DIR), an ngspice
wrdata table with one time column and a header of vector names. Crossings of vdd/2 are interpolated
linearly. The input period is the median of ckd's rising periods. A launch is a change of p, and it
must follow an fdiv edge of the file's kind by less than half an input cycle. Each change of D must lie
at least a quarter cycle from every clock edge of the flip-flops, between its own launch and the one
before. The changes must be the 14 adjacent ones.

A hop's periods are those of fdiv's rising edges that end after its launch and no later than the next
launch. One is wrong-way when it is not a whole number of input cycles within 0.25, is neither the old
nor the new ratio, or is the old ratio after the new one has appeared, and every missing one of the
first three counts as wrong. The read edges of the cells (p0 at fdiv's fall, p1 at its rise, p2 two
input cycles before the next rise) predict the first three periods. Launched at the fall they are the
old ratio and then twice the new one. Launched at the rise the first one counts the new p0 with the
old p1 and p2.

Prints one line a hop, hop_wrong_periods and hop_rule_mismatches. Exits 2 when the table is missing
or garbled or the run did not change p as the deck intends. With --expect-wrong it also exits 1 unless
hop_wrong_periods is K and every period follows the read edges.
"""

import os
import sys
from pathlib import Path

import numpy as np

from model.spice import crossings

KINDS = ("fall", "rise")
VECTORS = ("v(fdiv)", "v(ckd)", "v(d0)", "v(p0)", "v(p1)", "v(p2)", "v(vdd)")
PAIRS = {(n, n + 1) for n in range(8, 15)} | {(n + 1, n) for n in range(8, 15)}
SHOWN = 3          # periods printed and predicted for each change
TOL = 0.25         # a whole period within a quarter input cycle
T_CLOCK = 5e-9     # ckd's first periods are left out of the input period
D_MARGIN = 0.25    # least distance of a D change from a clock edge, input cycles


class Unmeasurable(Exception):
    pass


def read(folder):
    found = [kind for kind in KINDS if (folder / f"divhop_{kind}.txt").is_file()]
    if len(found) != 1:
        raise Unmeasurable(f"{folder}: expected one of divhop_fall.txt and divhop_rise.txt, found {found}")
    kind = found[0]
    path = folder / f"divhop_{kind}.txt"
    lines = path.read_text().splitlines()
    if not lines:
        raise Unmeasurable(f"{path}: empty")
    names = lines[0].split()
    if names[1:] != list(VECTORS):
        raise Unmeasurable(f"{path}: columns {names}, expected time and {list(VECTORS)}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as err:
        raise Unmeasurable(f"{path}: {err}") from None
    if data.shape[1] != len(names) or data.shape[0] < 100 or not np.all(np.isfinite(data)):
        raise Unmeasurable(f"{path}: not a table of {len(names)} finite columns")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise Unmeasurable(f"{path}: time does not increase")
    return kind, data[:, 0], dict(zip(VECTORS, data[:, 1:].T))


def input_period(t, ckd, half):
    rises = crossings(t, ckd, half)
    rises = rises[rises > T_CLOCK]
    if len(rises) < 20:
        raise Unmeasurable(f"ckd: {len(rises)} rising edges after {T_CLOCK * 1e9:g} ns")
    periods = np.diff(rises)
    period = float(np.median(periods))
    if np.max(np.abs(periods / period - 1)) > 0.05:
        raise Unmeasurable("ckd: its periods differ by more than 5 %")
    return period


def decode(t, bits, half, at):
    return sum(int(np.interp(at, t, bit) > half) << k for k, bit in enumerate(bits))


def launches(t, bits, half, period):
    """Changes of p: bit crossings within half an input cycle of the first form one, with p before and after."""
    events = np.sort(np.concatenate([crossings(t, bit, half, rising) for bit in bits for rising in (True, False)]))
    groups = []
    for x in events:
        if groups and x - groups[-1][0] < period / 2:
            groups[-1].append(x)
        else:
            groups.append([x])
    out = []
    for group in groups:
        old = decode(t, bits, half, group[0] - period / 4)
        new = decode(t, bits, half, group[-1] + period / 4)
        if old == new:
            raise Unmeasurable(f"p glitched at {group[0] * 1e9:.3f} ns")
        out.append((group[0], old + 8, new + 8))
    return out


def launch_edge(edges, at, period):
    """The fdiv edge ('rise' or 'fall') that a launch follows, and its delay."""
    before = {kind: edges[kind][edges[kind] < at] for kind in KINDS}
    if not all(len(times) for times in before.values()):
        raise Unmeasurable(f"launch at {at * 1e9:.3f} ns comes before fdiv has both edges")
    kind = max(KINDS, key=lambda k: before[k][-1])
    delay = at - before[kind][-1]
    if delay >= period / 2:
        raise Unmeasurable(f"launch at {at * 1e9:.3f} ns is {delay / period:.2f} cycles after fdiv's last edge")
    return kind, delay


def check_changes(changes, clock_edges, starts, period):
    if len(changes) != len(starts):
        raise Unmeasurable(f"{len(changes)} changes of D for {len(starts)} launches")
    for i, x in enumerate(changes):
        gap = np.min(np.abs(clock_edges - x)) / period
        if gap < D_MARGIN:
            raise Unmeasurable(f"D changed {gap:.2f} cycles from a clock edge at {x * 1e9:.3f} ns")
        if not (i == 0 or starts[i - 1] < x) or not x < starts[i]:
            raise Unmeasurable(f"D change at {x * 1e9:.3f} ns is not between its launch and the one before")


def predicted(old, new, kind):
    """The first periods after a launch under the cells' read edges."""
    first = old if kind == "fall" else old - (old & 1) + (new & 1)
    return [first] + [new] * (SHOWN - 1)


def judge(periods, old, new):
    """Wrong-way periods of one change: not whole, neither ratio, or the old ratio after the new one."""
    wrong = 0
    seen_new = False
    for x in periods:
        count = round(x)
        if abs(x - count) > TOL or count not in (old, new) or (count == old and seen_new):
            wrong += 1
        seen_new = seen_new or (abs(x - count) <= TOL and count == new)
    return wrong + max(0, SHOWN - len(periods))


def mismatches(periods, expected):
    shown = [round(x) if abs(x - round(x)) <= TOL else None for x in periods[:len(expected)]]
    return sum(a != b for a, b in zip(shown, expected)) + len(expected) - len(shown)


def measure(folder):
    kind, t, v = read(folder)
    half = v["v(vdd)"][-1] / 2
    period = input_period(t, v["v(ckd)"], half)
    edges = {"rise": crossings(t, v["v(fdiv)"], half, True), "fall": crossings(t, v["v(fdiv)"], half, False)}
    hops = launches(t, [v["v(p0)"], v["v(p1)"], v["v(p2)"]], half, period)
    if {(old, new) for _, old, new in hops} != PAIRS or len(hops) != len(PAIRS):
        raise Unmeasurable(f"changes {[(old, new) for _, old, new in hops]} are not the 14 adjacent ones")
    starts = [at for at, _, _ in hops]
    delays = []
    for at in starts:
        edge, delay = launch_edge(edges, at, period)
        if edge != kind:
            raise Unmeasurable(f"launch at {at * 1e9:.3f} ns follows fdiv's {edge}, the run is for its {kind}")
        delays.append(delay)
    d_changes = np.sort(np.concatenate([crossings(t, v["v(d0)"], half, r) for r in (True, False)]))
    check_changes(d_changes, edges[kind], starts, period)

    rises = edges["rise"]
    ends = rises[1:]
    lengths = np.diff(rises) / period
    results = []
    for i, (at, old, new) in enumerate(hops):
        until = starts[i + 1] if i + 1 < len(hops) else t[-1]
        periods = lengths[(ends > at) & (ends <= until)]
        results.append((old, new, periods, delays[i]))
    return kind, period, results


def report(kind, period, results):
    wrong = rule = 0
    for old, new, periods, delay in results:
        shown = " ".join(f"{x:.0f}" if abs(x - round(x)) <= TOL else f"{x:.2f}" for x in periods[:SHOWN])
        bad = judge(periods, old, new)
        off = mismatches(periods, predicted(old, new, kind))
        note = f", {bad} wrong-way" if bad else ""
        note += f", {off} unlike the read edges" if off else ""
        print(f"divhop {old} -> {new}: {shown} ({delay * 1e12:.0f} ps after fdiv's {kind}{note})")
        wrong += bad
        rule += off
    print(f"divhop: input clock {1e-6 / period:.1f} MHz, launched at fdiv's {kind}")
    print(f"hop_wrong_periods = {wrong}")
    print(f"hop_rule_mismatches = {rule}")
    return wrong, rule


def main(argv):
    args = argv[1:]
    expect = None
    if "--expect-wrong" in args:
        i = args.index("--expect-wrong")
        try:
            expect = int(args[i + 1])
        except (IndexError, ValueError):
            print("divhop: --expect-wrong needs a count", file=sys.stderr)
            return 2
        del args[i:i + 2]
    if len(args) > 1 or (not args and not os.environ.get("SIGNOFF_DIR")):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    folder = Path(args[0] if args else os.environ["SIGNOFF_DIR"])
    try:
        wrong, rule = report(*measure(folder))
    except Unmeasurable as err:
        print(f"divhop: {err}", file=sys.stderr)
        return 2
    if expect is not None and (wrong != expect or rule != 0):
        print(f"divhop: expected {expect} wrong-way periods, all by the read edges", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
