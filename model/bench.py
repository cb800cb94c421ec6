import os
import pickle
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from model import pll
from model.fit import fit
from model.spice import children_cpu
from model.timing import read_timing


def worst(values, pick=max):
    """The worst of named values, with its name; every value must be a number."""
    if not values:
        raise ValueError("nothing to pick from")
    bad = [name for name, value in values.items() if not np.isfinite(value)]
    if bad:
        raise ValueError(f"not a number: {bad}")
    name = pick(values, key=values.get)
    return name, values[name]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# each ratio's closed loop, and each hop, is an independent run of the model: they go to a pool

WORKERS = 3


def closed_loop(params, n, band, freqs):
    v = pll.lock_point(params, n, band)
    bw, peak = pll.bandwidth_peaking(freqs, pll.phase_transfer(params, n, band, freqs))
    bw_s, peak_s = pll.bandwidth_peaking(freqs, pll.transfer_s_domain(params, n, band, freqs))
    return v, abs(pll.dlnf_dv(params, band, v)), bw, peak, bw_s, peak_s


def hop(params, a, b, bands, timing):
    if bands[a] == bands[b]:
        return pll.hop_settle(params, a, b, bands[a])
    return pll.band_hop(params, a, bands[a], b, bands[b], timing)


def fitted(folder):
    """The blocks fitted at the corner, their values printed, and the logic's timing."""
    timing = read_timing()
    cpu = children_cpu()
    params = fit(Path(folder) / "fit")
    fit_cpu = children_cpu() - cpu
    started = time.process_time() + children_cpu()

    # fitted values
    figure("icp_vpre_ua", 1e6 * pll.pump_current(params, params.vpre))
    figure("r_kohm", params.r / 1e3)
    figure("c1_pf", params.c1 * 1e12)
    figure("c2_pf", params.c2 * 1e12)
    figure("g_leak_ns", params.g_leak * 1e9)
    figure("r_hold_kohm", params.r_hold / 1e3)
    figure("t_rst_ps", params.t_rst * 1e12)
    figure("t_div_ps", params.t_div * 1e12)
    figure("div_high_cycles", params.div_high)
    figure("tau_bias_ns", params.tau_bias * 1e9)
    figure("vpre_v", params.vpre)
    figure("fit_cpu_min", fit_cpu / 60)
    return params, timing, started


def main(argv):
    if argv:
        sys.exit(f"model: unknown arguments {argv}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/model"))
    params, timing, started = fitted(folder)
    # for model/gain_study.py
    (folder / "params.pkl").write_bytes(pickle.dumps(params))

    bands = pll.table(params, timing)
    freqs = np.concatenate([np.linspace(10e3, 1e6, 100), np.linspace(1e6, params.fref / 2, 2000)[1:]])
    bw, peak, bw_s, peak_s = {}, {}, {}, {}
    # hops between adjacent ratios, both directions
    pairs = [(a, b) for n in range(8, 15) for a, b in ((n, n + 1), (n + 1, n))]
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        loops = {n: pool.submit(closed_loop, params, n, bands[n], freqs) for n in range(8, 16)}
        hops = {pair: pool.submit(hop, params, *pair, bands, timing) for pair in pairs}
        for n, job in loops.items():
            v, gain, bw[n], peak[n], bw_s[n], peak_s[n] = job.result()
            figure(f"band_n{n}", bands[n])
            figure(f"vlock_n{n}_v", v)
            figure(f"dlnf_dv_n{n}", gain)
            figure(f"bw_n{n}_mhz", bw[n] / 1e6)
            figure(f"peaking_n{n}_db", peak[n])
        settle = {(a, b): job.result() for (a, b), job in hops.items() if bands[a] == bands[b]}
        relock = {(a, b): job.result() for (a, b), job in hops.items() if bands[a] != bands[b]}

    figure("bw_min_mhz", worst(bw, min)[1] / 1e6)
    figure("bw_max_mhz", worst(bw, max)[1] / 1e6)
    figure("peaking_max_db", worst(peak, max)[1])
    figure("bw_sdomain_min_mhz", worst(bw_s, min)[1] / 1e6)
    figure("bw_sdomain_max_mhz", worst(bw_s, max)[1] / 1e6)
    figure("peaking_sdomain_max_db", worst(peak_s, max)[1])

    if not settle:
        sys.exit("model: no adjacent pair shares a band, so hop_settle cannot be measured")
    for (a, b), value in sorted(settle.items()):
        figure(f"hop_{a}_{b}_us", value * 1e6)
    for (a, b), value in sorted(relock.items()):
        figure(f"band_hop_{a}_{b}_us", value * 1e6)
    figure("hop_settle_us", worst(settle, max)[1] * 1e6)
    if relock:
        figure("band_hop_relock_us", worst(relock, max)[1] * 1e6)

    figure("model_cpu_min", (time.process_time() + children_cpu() - started) / 60)


if __name__ == "__main__":
    main(sys.argv[1:])
