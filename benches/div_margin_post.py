#!/usr/bin/env python3
"""Post of the divider-alone deck (benches/div_margin.sp): is every ratio counted at FCK?

Usage: python3 -m benches.div_margin_post RUN_FOLDER FCK

Reads RUN_FOLDER/fdiv_N.txt for N = 8..15 (ngspice wrdata of v(fdiv) and v(vdd): time, fdiv, time, vdd).
Rising fdiv crossings of vdd/2, linearly interpolated, are taken after SETTLE*N input cycles from
T_START; there must be at least MIN_EDGES of them, and every period between them must be within
TOL input cycles of N. Prints one line a ratio and `failures = K`; exits 1 when K > 0, and 2 when a
file is missing or can't be read.
"""

import sys
from pathlib import Path

import numpy as np

from model.spice import crossings

RATIOS = range(8, 16)
T_START = 1e-9     # the deck's first ns: the clock source starts
SETTLE = 4         # input cycles a ratio, times N, dropped after T_START
MIN_EDGES = 4      # three periods at least
TOL = 0.25         # a period within a quarter input cycle of N


class Unmeasurable(Exception):
    pass


def read(path):
    if not path.is_file():
        raise Unmeasurable(f"no data file {path}")
    try:
        data = np.loadtxt(path)
    except ValueError as err:
        raise Unmeasurable(f"{path}: {err}") from None
    if data.ndim != 2 or data.shape[1] < 4 or data.shape[0] < 10 or not np.all(np.isfinite(data)):
        raise Unmeasurable(f"{path}: not a wrdata table of fdiv and vdd")
    return data[:, 0], data[:, 1], data[:, 3]


def judge(t, fdiv, vdd, n, fck):
    """Edges after the settling time and the worst period in input cycles (None with fewer than two edges)."""
    edges = crossings(t, fdiv, vdd[-1] / 2)
    edges = edges[edges > T_START + SETTLE * n / fck]
    if len(edges) < 2:
        return len(edges), None
    periods = np.diff(edges) * fck
    return len(edges), float(periods[np.argmax(np.abs(periods - n))])


def main(argv):
    if len(argv) != 3:
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    folder = Path(argv[1])
    try:
        fck = float(argv[2])
        if not fck > 0:
            raise ValueError(argv[2])
    except ValueError:
        print(f"div_margin: FCK {argv[2]!r} is not a frequency", file=sys.stderr)
        return 2
    failures = 0
    try:
        for n in RATIOS:
            count, worst = judge(*read(folder / f"fdiv_{n}.txt"), n, fck)
            bad = count < MIN_EDGES or worst is None or abs(worst - n) > TOL
            shown = "none" if worst is None else f"{worst:.3f}"
            print(f"div_margin N = {n}: {count} edges, worst period {shown} cycles{', wrong' if bad else ''}")
            failures += bad
    except Unmeasurable as err:
        print(f"div_margin: {err}", file=sys.stderr)
        return 2
    print(f"failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
