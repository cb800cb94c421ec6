import dataclasses
import math
import os
import pickle
import re
import subprocess
import sys
import time
from contextlib import contextmanager
from pathlib import Path
from xml.etree import ElementTree

import numpy as np

from model import pll
from model.fit import FREF, Ring, fit, ring_bands
from model.spice import children_cpu

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl"
TOP = "rr_ctrl"
MODULE = "benches.logic.cases"

# the drift case's temperatures (D4)
COLD, HOT = -40, 125

FIGURES = ("failures", "hops_checked", "refstop_failed")
CASES = ("calibrate", "hops", "gate_pulses", "refstop_search", "holdover", "status_ref_stopped", "dead_ring",
         "ratio_write", "lock_detector", "drift", "near_edge", "ratio_pairs", "ratio_pairs_fast", "ratio_during_hop",
         "stale_entry", "en_ref_stopped", "ref_gap_search", "fdiv_stall_hop", "relock_window_ends",
         "discharged_start", "command_status", "command_status_fast", "ref_absent_start", "ref_absent_start_fast")


class BenchError(Exception):
    pass


# fits

@contextmanager
def header_at(folder, temp):
    """The corner's header with its temperature line changed, for the fits of the drift case."""
    source = os.environ.get("SIGNOFF_HEADER")
    if not source or not Path(source).is_file():
        raise BenchError("SIGNOFF_HEADER does not name the corner's header")
    text = Path(source).read_text()
    changed, count = re.subn(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp}", text)
    if count != 1:
        raise BenchError(f"{source}: expected one .temp line, found {count}")
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(changed)
    os.environ["SIGNOFF_HEADER"] = str(path)
    try:
        yield
    finally:
        os.environ["SIGNOFF_HEADER"] = source


def vpre_frequencies(ring, vpre):
    found = []
    for band in range(8):
        found.append(ring.frequency(band, vpre, 1.3 * found[-1] if found else 0.4e9))
    return found


def ring_curves(ring, f_pre, bands, params):
    """ln f of every band: a quadratic through vwlo, vpre and vwhi for the fitted bands, the shape of
    the nearest fitted band through its own vpre point for the others, as model.fit builds it."""
    vwlo, vpre, vwhi = params.vwlo, params.vpre, params.vwhi
    curves = {}
    for band in bands:
        curves[band] = {
            vpre: f_pre[band],
            vwlo: ring.frequency(band, vwlo, f_pre[band] * math.exp(3.5 * (vpre - vwlo))),
            vwhi: ring.frequency(band, vwhi, f_pre[band] * math.exp(-5.0 * (vwhi - vpre))),
        }
    shapes = {}
    for band in range(8):
        nearest = min(curves, key=lambda fitted: abs(fitted - band))
        v, f = zip(*sorted(curves[nearest].items()))
        coeffs = np.polyfit(v, np.log(f), 2)
        coeffs[-1] += math.log(f_pre[band]) - np.polyval(coeffs, vpre)
        shapes[band] = (params.vwlo, params.vwhi, coeffs)
    return shapes


def drift_ratio(cold_pre, hot_pre, timing):
    """The ratio whose cold band, chosen as band search would from the vpre frequencies, runs furthest
    from N fref once hot."""
    def band_of(f_pre, n):
        def counts(window):
            return lambda band: round(window * f_pre[band] / (n * FREF))

        return pll.choose_band(counts(timing.window), counts(timing.fine), timing)

    return max(range(8, 16), key=lambda n: abs(math.log(n * FREF / hot_pre[band_of(cold_pre, n)])))


def fit_all(folder, timing):
    """tt in full at the corner's own temperature; at COLD and HOT only the ring (every band at vpre,
    the curves of the bands the drift case uses), the rest from tt."""
    typical = fit(folder / "fit_tt", workers=2)
    vdd = typical.vdd
    rings = {}
    for name, temp in (("cold", COLD), ("hot", HOT)):
        with header_at(folder / f"fit_{name}", temp):
            ring = Ring(folder / f"fit_{name}" / "ring", vdd, typical.vpre)
            try:
                rings[name] = (ring, vpre_frequencies(ring, typical.vpre))
            except Exception:
                ring.close()
                raise
    try:
        n_drift = drift_ratio(rings["cold"][1], rings["hot"][1], timing)
        bands = set()
        for ring, f_pre in rings.values():
            bands |= set(ring_bands(f_pre, [n_drift]))
        found = {"tt": typical}
        for name, temp in (("cold", COLD), ("hot", HOT)):
            with header_at(folder / f"fit_{name}", temp):
                ring, f_pre = rings[name]
                found[name] = dataclasses.replace(typical, ring=ring_curves(ring, f_pre, sorted(bands), typical))
    finally:
        for ring, _ in rings.values():
            ring.close()
    return found, n_drift


# the cocotb run

def sources():
    found = sorted(RTL.glob("*.sv"))
    if not found:
        raise BenchError(f"no SystemVerilog in {RTL}")
    return found


def simulate(folder, design=None, testcase=None, module=MODULE):
    """Build rr_ctrl in Icarus and run the cases of module; the results file."""
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as why:
        raise BenchError(f"cocotb is not installed: {why}") from None

    build = folder / "sim"
    log = folder / "cocotb.log"
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT), os.environ.get("PYTHONPATH", "")]),
           "RR_LOGIC_DIR": str(folder)}
    try:
        runner = get_runner("icarus")
        runner.build(sources=[str(path) for path in (design or sources())], includes=[str(RTL)], hdl_toplevel=TOP,
                     build_dir=build, always=True, timescale=("1ns", "1fs"), log_file=log.with_suffix(".build.log"))
        return runner.test(test_module=module, hdl_toplevel=TOP, build_dir=build, test_dir=folder,
                           extra_env=env, seed=1, log_file=log, testcase=testcase)
    except SystemExit as stop:
        raise BenchError(f"the simulation stopped: {stop.code} (see {log})") from None
    except (RuntimeError, subprocess.CalledProcessError) as why:
        raise BenchError(f"{why} (see {log.with_suffix('.build.log')})") from None


def results(path, expected=CASES):
    """Each case's name and whether it passed; a missing or garbled results file, or a case that did
    not run, is an error."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no results file {path}")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as why:
        raise BenchError(f"garbled results file {path}: {why}") from None
    cases = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path}: a case without a name")
        cases[name] = not any(case.find(tag) is not None for tag in ("failure", "error", "skipped"))
    missing = [name for name in expected if name not in cases]
    if missing or not cases:
        raise BenchError(f"{path}: cases that did not run: {', '.join(missing) or 'all'}")
    return cases


def figures(folder, cases):
    import json

    path = folder / "figures.json"
    found = json.loads(path.read_text()) if path.is_file() else {}
    failed = sorted(name for name, passed in cases.items() if not passed)
    found["failures"] = len(failed)
    for name in ("hops_checked", "refstop_failed"):
        if name not in found:
            raise BenchError(f"the cases wrote no {name}")
    return found, failed


def report(found, failed, names):
    """The failed cases on stderr, then the named figures first and every other after them."""
    for name in failed:
        print(f"failed case: {name}", file=sys.stderr)
    for name in names:
        print(f"{name} = {found[name]}", flush=True)
    for name, value in sorted(found.items()):
        if name not in names:
            print(f"{name} = {value}", flush=True)


def closed_loop(workdir):
    from model.timing import read_timing

    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: the closed loop runs under signoff (signoff sim CONFIG logic)")
    folder = (workdir / "closed").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.json"):
        stale.unlink()
    timing = read_timing()
    cpu, started = children_cpu(), time.process_time()

    params, n_drift = fit_all(folder, timing)
    for name, value in params.items():
        with open(folder / f"params_{name}.pkl", "wb") as handle:
            pickle.dump(value, handle)
    (folder / "cases.json").write_text(f'{{"drift_n": {n_drift}}}\n')
    fit_cpu = children_cpu() - cpu

    found, failed = figures(folder, results(simulate(folder)))
    report(found, failed, FIGURES)
    print(f"fit_cpu_min = {fit_cpu / 60:.3f}", flush=True)
    print(f"cases_cpu_min = {(children_cpu() - cpu - fit_cpu + time.process_time() - started) / 60:.3f}", flush=True)
