#!/usr/bin/env python3
"""The ref pin's transition against the lock point, on the macro held at vpre.

Usage: python3 -m benches.ref_edge CORNER [FOLDER]   (default build/ref_edge/CORNER)

The loop aligns the PFD's inputs, so a change of the delay from the ref pin to the PFD's ref input moves
the static phase at the pins by the same amount. For each ref transition (10-90 %) the script prints the
pin's measured 10-90 % time, the rising delay from ref to the PFD's input (refb) and its change against
the rated 1 ns, the falling delay (win's latch takes the fall), and the rising delays from the divider's output to the PFD (fdivp) and to the pin (fdiv).
Not a sign-off row; it fails when a run or an edge is missing.
"""

import os
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

from model.spice import SimulationError, crossings, write_spiceinit

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "ref_edge.sp"
EDGES = (0.1e-9, 1e-9, 3e-9)
RATED = 1e-9
FIRST_EDGE = 19e-9     # the second reference edge, after the divider's first whole period
COLUMNS = ("ref", "refb", "fdivo", "fdivp", "fdiv")


def header(corner):
    limits = tomllib.loads((ROOT / "signoff" / "rollingrate.limits.toml").read_text())
    entry = next((c for c in limits["corner"] if c["name"] == corner), None)
    if entry is None:
        known = " ".join(c["name"] for c in limits["corner"])
        raise SimulationError(f"unknown corner '{corner}': the known corners are {known}")
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    models = pdk / "libs.tech" / "ngspice" / "models"
    process = entry["process"]
    return "\n".join([
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerMOShv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{entry.get('cap', 'typ')}",
        f".lib {models}/cornerHBT.lib hbt_{entry.get('hbt', 'typ')}",
        f".lib {models}/cornerDIO.lib dio_{process}",
        f".include {models}/sg13g2_bondpad.lib",
        f".include {pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        ".option seed=1 method=trap",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
    ]), float(entry["vdd"])


def run(folder, corner, edge):
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    head, vdd = header(corner)
    title, body = DECK.read_text().split("\n", 1)
    # a copy of the loop decks' macro with this run's transition in place of the rated one
    macro = (ROOT / "benches" / "loop" / "macro.sp").read_text()
    if ".param ref_edge=1n" not in macro:
        raise SimulationError("benches/loop/macro.sp sets no ref_edge of 1n")
    (folder / "macro.sp").write_text(macro.replace(".param ref_edge=1n", f".param ref_edge={edge:.6g}"))
    body = body.replace("$ROOT/benches/loop/macro.sp", "macro.sp").replace("$ROOT", str(ROOT))
    text = "\n".join([title, head, body])
    (folder / "deck.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        code = subprocess.call(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if code != 0 or not (folder / "edges.dat").exists():
        raise SimulationError(f"ngspice failed in {folder}")
    data = np.loadtxt(folder / "edges.dat", skiprows=1)
    return data[:, 0], {name: data[:, k + 1] for k, name in enumerate(COLUMNS)}, vdd


def first_after(times, t0, name):
    later = times[times > t0]
    if later.size == 0:
        raise SimulationError(f"no {name} edge after {t0 * 1e9:g} ns")
    return later[0]


def measure(t, v, vdd):
    ref10 = first_after(crossings(t, v["ref"], 0.1 * vdd), FIRST_EDGE, "ref")
    ref90 = first_after(crossings(t, v["ref"], 0.9 * vdd), ref10, "ref")
    fall90 = first_after(crossings(t, v["ref"], 0.9 * vdd, rising=False), FIRST_EDGE, "ref")
    fall10 = first_after(crossings(t, v["ref"], 0.1 * vdd, rising=False), fall90, "ref")
    ref = first_after(crossings(t, v["ref"], vdd / 2), FIRST_EDGE, "ref")
    refb = first_after(crossings(t, v["refb"], vdd / 2), ref, "refb")
    ref_fall = first_after(crossings(t, v["ref"], vdd / 2, rising=False), FIRST_EDGE, "ref")
    refb_fall = first_after(crossings(t, v["refb"], vdd / 2, rising=False), ref_fall, "refb")
    fdivo = first_after(crossings(t, v["fdivo"], vdd / 2), FIRST_EDGE, "fdivo")
    fdivp = first_after(crossings(t, v["fdivp"], vdd / 2), fdivo, "fdivp")
    fdiv = first_after(crossings(t, v["fdiv"], vdd / 2), fdivo, "fdiv")
    return {
        "rise_ps": (ref90 - ref10) * 1e12,
        "fall_ps": (fall10 - fall90) * 1e12,
        "ref_to_pfd_ps": (refb - ref) * 1e12,
        "ref_fall_ps": (refb_fall - ref_fall) * 1e12,
        "fdiv_to_pfd_ps": (fdivp - fdivo) * 1e12,
        "fdiv_to_pin_ps": (fdiv - fdivo) * 1e12,
    }


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    corner = argv[1]
    base = Path(argv[2]) if len(argv) > 2 else ROOT / "build" / "ref_edge" / corner
    results = {}
    for edge in EDGES:
        t, v, vdd = run(base / f"edge_{edge * 1e9:g}ns", corner, edge)
        results[edge] = measure(t, v, vdd)
    rated = results[RATED]["ref_to_pfd_ps"]
    for edge, figures in results.items():
        tag = f"edge_{edge * 1e9:g}ns"
        figures["phase_shift_ps"] = figures["ref_to_pfd_ps"] - rated
        for name, value in figures.items():
            print(f"{tag}.{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (SimulationError, OSError, ValueError) as error:
        print(f"ref_edge: failed: {error}", file=sys.stderr)
        sys.exit(1)
