import json
import os
import pickle
import subprocess
import sys
import time
from pathlib import Path

from benches.logic import closed
from model.fit import fit
from model.spice import SimulationError, children_cpu

ROOT = Path(__file__).resolve().parents[2]
MODULE = "benches.firmware.cases"
CASES = ("power_up", "table_build", "ratios", "recover_lol", "recover_ref_lost", "recover_cal_err",
         "recover_dead_ring", "near_edge", "garbled_status", "ref_absent_start")
FIGURES = ("failures", "ratios_locked")


def build(folder):
    """The library by the Makefile's own target and flags."""
    done = subprocess.run(["make", "--no-print-directory", "-s", "fw", f"FW_DIR={folder}"], cwd=ROOT,
                          capture_output=True, text=True)
    library = folder / "librr_fw.so"
    if done.returncode != 0 or not library.is_file():
        raise closed.BenchError(f"make fw failed: {done.stdout.strip()} {done.stderr.strip()}")
    return library


def main():
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise closed.BenchError(f"{', '.join(missing)} not set: the bench runs under signoff "
                                "(signoff sim CONFIG firmware)")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/firmware")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.json"):
        stale.unlink()
    started, cpu = time.monotonic(), children_cpu()
    os.environ["RR_FW_LIB"] = str(build(folder / "lib"))

    params = fit(folder / "fit_tt", workers=2)
    with open(folder / "params_tt.pkl", "wb") as handle:
        pickle.dump(params, handle)
    fit_cpu = children_cpu() - cpu

    cases = closed.results(closed.simulate(folder, module=MODULE), CASES)
    path = folder / "figures.json"
    found = json.loads(path.read_text()) if path.is_file() else {}
    if "ratios_locked" not in found:
        raise closed.BenchError("the cases wrote no ratios_locked")
    failed = sorted(name for name, passed in cases.items() if not passed)
    found["failures"] = len(failed)
    closed.report(found, failed, FIGURES)
    print(f"fit_cpu_min = {fit_cpu / 60:.3f}", flush=True)
    print(f"cases_cpu_min = {(children_cpu() - cpu - fit_cpu) / 60:.3f}", flush=True)
    print(f"wall_s = {time.monotonic() - started:.1f}", flush=True)
    return 0


try:
    sys.exit(main())
except (closed.BenchError, SimulationError, ValueError, OSError) as error:
    print(f"firmware: failed: {error}", file=sys.stderr)
    sys.exit(1)
