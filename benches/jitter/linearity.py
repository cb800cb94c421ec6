"""Kicks of twice the bench's charge at a finished jitter run's lock point, against its own kicks.

Usage: python3 -m benches.jitter.linearity RUN_FOLDER, the jitter bench's run folder at one corner.
The two new runs take isf_plus's setup with every kick doubled and are written beside it.
"""
import re
import sys
from pathlib import Path

import numpy as np

from benches.jitter import isf
from benches.jitter.bench import CHARGE, CORES, STEPS, WAVE, kick_lines, kick_schedule
from benches.jitter.spice import Run, SimulationError, run_all

SCALE = 2
PARAMETER = re.compile(r"^\.param (\w+)=(\S+)$")


class Rerun(Run):
    """A kicked ring run on a finished run's setup and deck, with its own kick sources."""

    def __init__(self, workdir, name, setup, lines):
        super().__init__(workdir, name, "ring.sp", {}, lines)
        self.setup = setup

    def write(self):
        self.folder.mkdir(parents=True, exist_ok=True)
        kept = [line for line in self.setup if not line.startswith("Ik")]
        (self.folder / "setup.spice").write_text("\n".join(kept + renamed(self.setup, self.lines)) + "\n")
        (self.folder / "control.spice").write_text(".control\n.endc\n")
        (self.folder / "deck.sp").write_text((self.folder.parent / "isf_plus" / "deck.sp").read_text())


def renamed(setup, lines):
    """Kick sources on the nodes that the finished run's own sources named (the netlist's names)."""
    nodes = {line.split()[0]: line.split()[2] for line in setup if line.startswith("Ik")}
    out = []
    for line in lines:
        words = line.split(" ", 3)
        if words[0] not in nodes:
            raise SimulationError(f"{words[0]}: no such kick source in the finished run")
        out.append(" ".join([words[0], words[1], nodes[words[0]], words[3]]))
    return out


def sensitivity(plus, minus, kicks, charge):
    columns = 1 + len(WAVE)
    wave_plus, wave_minus = plus.table("wave.txt", columns), minus.table("wave.txt", columns)
    return isf.kick_response(wave_plus[:, :2].T, wave_minus[:, :2].T, kicks, charge)[0]


def main(folder):
    folder = Path(folder)
    setup_file = folder / "isf_plus" / "setup.spice"
    if not setup_file.is_file():
        raise SimulationError(f"{setup_file}: missing")
    setup = setup_file.read_text().splitlines()
    params = {m.group(1): float(m.group(2)) for m in map(PARAMETER.match, setup) if m}
    if "tmax" not in params or not any(line.startswith("Ik") for line in setup):
        raise SimulationError(f"{setup_file}: no time step or no kick sources")
    kick_times, kick_nodes = kick_schedule(params["tmax"] * STEPS)

    own = [Run(folder, name, "ring.sp", {}) for name in ("isf_plus", "isf_minus")]
    large = [Rerun(folder, f"isf_x{SCALE}_{name}", setup, kick_lines(kick_times, kick_nodes, sign * SCALE * CHARGE))
             for name, sign in (("plus", 1), ("minus", -1))]
    run_all(large, CORES)
    gamma = sensitivity(*own, kick_times, CHARGE)
    gamma_large = sensitivity(*large, kick_times, SCALE * CHARGE)
    rms, peak = isf.linearity(gamma, gamma_large)
    print(f"charge_fc = {CHARGE * 1e15:.6g}")
    print(f"charge_large_fc = {SCALE * CHARGE * 1e15:.6g}")
    print(f"linearity_rms_pct = {rms:.6g}")
    print(f"linearity_peak_pct = {peak:.6g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m benches.jitter.linearity RUN_FOLDER")
    try:
        sys.exit(main(sys.argv[1]))
    except (SimulationError, ValueError, OSError) as error:
        print(f"linearity: failed: {error}", file=sys.stderr)
        sys.exit(1)
