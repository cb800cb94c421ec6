"""How evenly a pump-current code can set the loop's bandwidth over every ratio and corner.

    python3 -m model.gain_study TT SS_HOT FF_COLD

Each argument is a model bench run folder holding its fitted params.pkl. For each filter below, the
code is chosen per ratio and corner from a quantity measured at the lock point, as the logic would
from its counts: exactly (a continuous code) or from four codes spanning the quantity's spread. The
printed spread is half the ratio of the highest to the lowest -3 dB bandwidth of the sampled model.
R and C keep each corner's ratio to tt.
"""
import dataclasses
import math
import pickle
import sys
from pathlib import Path

import numpy as np

from model import pll
from model.timing import read_timing

FREQS = np.concatenate([np.linspace(10e3, 1e6, 100), np.linspace(1e6, 32e6, 2000)[1:]])

# C1, C1/C2, R
FILTERS = ((None, None, None), (80e-12, 15, 3000.0), (80e-12, 15, 2000.0), (60e-12, 20, 2500.0))


def ramp_gain(p, n, band):
    """Icp Kvco / (C1 + C2): vctrl's ramp with the pump held on, in frequency."""
    v = pll.lock_point(p, n, band)
    return pll.pump_current(p, v) * pll.kvco(p, band, v) / (p.c1 + p.c2)


def step_gain(p, n, band):
    """Icp R Kvco: the frequency step through R as the pump turns on."""
    v = pll.lock_point(p, n, band)
    return pll.pump_current(p, v) * p.r * pll.kvco(p, band, v)


def with_filter(p, typical, c1, ratio, r):
    if c1 is None:
        return p
    return dataclasses.replace(p, r=r * p.r / typical.r, c1=c1 * p.c1 / typical.c1,
                               c2=c1 / ratio * p.c1 / typical.c1)


def scaled(p, k):
    return dataclasses.replace(p, iup=tuple(k * x for x in p.iup), idn=tuple(k * x for x in p.idn),
                               idle=tuple(k * x for x in p.idle))


def spread(cases, measure, codes):
    """Bandwidth spread (+-%), middle (Hz) and largest peaking (dB) with a code chosen from measure/N."""
    values = {key: measure(p, n, band) / n for key, (p, n, band) in cases.items()}
    top, span = max(values.values()), max(values.values()) / min(values.values())
    steps = [span ** (i / (codes - 1)) for i in range(codes)] if codes else []
    bws, peaks = [], []
    for key, (p, n, band) in cases.items():
        if codes:
            k = min(steps, key=lambda s: abs(math.log(s * values[key] / top)))
        else:
            k = top / values[key]
        bw, peak = pll.bandwidth_peaking(FREQS, pll.phase_transfer(scaled(p, k), n, band, FREQS))
        bws.append(bw)
        peaks.append(peak)
    ratio = max(bws) / min(bws)
    return 100 * (math.sqrt(ratio) - 1), math.sqrt(max(bws) * min(bws)), max(peaks), span


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    corners = [pickle.loads((Path(folder) / "params.pkl").read_bytes()) for folder in argv]
    timing = read_timing()
    tables = [pll.table(p, timing) for p in corners]
    print("| C1, C2, R | measured | code | bandwidth spread | middle | peaking | quantity's span |")
    print("|---|---|---|---|---|---|---|")
    for c1, ratio, r in FILTERS:
        filtered = [with_filter(p, corners[0], c1, ratio, r) for p in corners]
        cases = {(k, n): (p, n, tables[k][n]) for k, p in enumerate(filtered) for n in range(8, 16)}
        first = filtered[0]
        label = f"{first.c1 * 1e12:.0f} pF, {first.c2 * 1e12:.2f} pF, {first.r / 1e3:.2f} kOhm"
        for name, measure in (("Icp Kvco / (C1 + C2)", ramp_gain), ("Icp R Kvco", step_gain)):
            for codes in (None, 4):
                half, middle, peak, span = spread(cases, measure, codes)
                print(f"| {label} | {name} | {'continuous' if codes is None else codes} | +-{half:.1f} % "
                      f"| {middle / 1e6:.2f} MHz | {peak:.2f} dB | {span:.2f} |", flush=True)


if __name__ == "__main__":
    main(sys.argv[1:])
