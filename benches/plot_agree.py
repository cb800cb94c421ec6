#!/usr/bin/env python3
"""The agree bench's responses: the model against the transistor loop, edge by edge.

Usage: python3 benches/plot_agree.py RUN_FOLDER OUT.png "LABEL"
Reads RUN_FOLDER/transistors/traces.txt (written by benches/agree/bench.py) and writes OUT.png: the
ref-to-fdiv phase error at each reference edge and the output frequency over each reference cycle.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = 5


def read_traces(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no traces {path}")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[1] != COLUMNS or table.shape[0] < 10 or not np.all(np.isfinite(table[:-1])):
        raise ValueError(f"{path}: not {COLUMNS} columns of numbers over at least 10 edges")
    return table


def main(args):
    if len(args) != 3:
        sys.exit(__doc__)
    table = read_traces(Path(args[0]) / "transistors" / "traces.txt")
    edge = table[:, 0]
    fig, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2), dpi=100)
    top.plot(edge, table[:, 1], "-", lw=1.0, color="tab:blue", label="model")
    top.plot(edge, table[:, 2], ".", ms=3, color="tab:red", label="transistors")
    top.set_ylabel("t(fdiv) - t(ref) (ps)")
    top.set_title(args[2], fontsize=8)
    bottom.plot(edge[:-1], table[:-1, 3], "-", lw=1.0, color="tab:blue", label="model")
    bottom.plot(edge[:-1], table[:-1, 4], ".", ms=3, color="tab:red", label="transistors")
    bottom.set_ylabel("output frequency (MHz)")
    bottom.set_xlabel("reference edge")
    for axis in (top, bottom):
        axis.grid(True, lw=0.3)
        axis.tick_params(labelsize=8)
        axis.legend(loc="upper right", fontsize=7)
    fig.tight_layout()
    out = Path(args[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ValueError as why:
        sys.exit(f"plot_agree: {why}")
