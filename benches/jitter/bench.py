import os
import resource
from pathlib import Path

import numpy as np

from benches.jitter import isf
from benches.jitter import phase_noise as pn
from benches.jitter.spice import Run, SimulationError, need, run_all
from model.fit import fit
from model.pll import kvco, lock_point, phase_transfer, pump_current, table

N = 15
F_LOW, F_HIGH = 1e4, 32e6
CORES = 2

# ring transients
SETTLE = 8              # periods before the first kick
SPACING = 2             # periods from one kick to the next
PHASES = 12             # kicks on each of stage 2's three nodes
STEPS = 80              # time steps a period while kicking
CHARGE = 8e-15          # C a kick, 2 fC for each of the four device copies; checked for linearity at twice this
KICK_WIDTH = 20e-12
# schematic names: Run renames them as the simulated netlist has them
KICKED = ["xvco.xring.n2p", "xvco.xring.n2n", "xvco.xring.t2"]
VCTRL_STEP = 0.01       # V either side of the model's lock point
BIAS_STEP = 0.005       # V either side on vbn or vbp for the ring's gains

# .noise through the cycle
POINTS = 16
NOISE_LOW, NOISE_HIGH = 1e5, 1e8
HOLDS = ["vh1p", "vh1n", "vh1t", "vh2p", "vh2n", "vh2t", "vh3p", "vh3n", "vh3t"]
WAVE = ["diff", "n1p", "n1n", "t1", "n2p", "n2n", "t2", "ckp", "ckn", "t3", "vbn", "vbp", "power"]


def column(name):
    return 1 + WAVE.index(name)


def band_bits(band):
    return {"b0": band & 1, "b1": (band >> 1) & 1, "b2": (band >> 2) & 1}


def wave(run):
    return run.table("wave.txt", {"ring.sp": 1 + len(WAVE), "ring_gain.sp": 2}[run.deck])


def ring_frequency(run, skip_periods, period_guess):
    data = wave(run)
    keep = data[:, 0] > skip_periods * period_guess
    times, directions = isf.crossings(data[keep, 0], data[keep, 1])
    return 1 / isf.period(times, directions)


def kick_schedule(period):
    """Kick times and nodes: the three nodes in turn, each one's phase a twelfth further on."""
    times, nodes = [], []
    for index in range(PHASES * len(KICKED)):
        node = index % len(KICKED)
        fraction = (index // len(KICKED) + node / len(KICKED)) / PHASES
        times.append((SETTLE + SPACING * index + fraction) * period)
        nodes.append(KICKED[node])
    return times, nodes


def kick_lines(times, nodes, charge):
    """One PWL current source a node: triangles of the given charge, centred on the kick times."""
    lines = []
    peak = 2 * charge / KICK_WIDTH
    for node in KICKED:
        points = ["0 0"]
        for time, target in zip(times, nodes):
            if target == node:
                points.append(f"{time - KICK_WIDTH / 2:.6e} 0 {time:.6e} {peak:.6e} "
                              f"{time + KICK_WIDTH / 2:.6e} 0")
        lines.append(f"Ik{node.split('.')[-1]} 0 {node} pwl({' '.join(points)})")
    return lines


def noise_control(points):
    lines = [".control", "set num_threads=1"]
    for index, values in enumerate(points):
        for hold, value in zip(HOLDS, values):
            lines.append(f"alter {hold} dc = {value:.9f}")
        for output in ("p", "t", "pt"):
            lines.append(f"noise v(s{output}) vbn dec 1 {NOISE_LOW:g} {NOISE_HIGH:g} 1")
            lines.append("setplot previous")
            lines.append("let y = onoise_spectrum")
            lines.append("let f = frequency")
            lines.append("let x = y[0]")
            lines.append(f'echo "{output}_low_{index} = $&x"')
            lines.append("let x = y[3]")
            lines.append(f'echo "{output}_high_{index} = $&x"')
            lines.append("let x = real(f[3])")
            lines.append(f'echo "f_high_{index} = $&x"')
    lines.append(".endc")
    return lines


def fit_filter(points):
    """R, C1, C2 from the admittance Y of R + 1/(sC1) in parallel with 1/(sC2).

    Y (1 + s C1 R) = s (C1 + C2) + s^2 C1 C2 R is linear in C1 + C2, C1 C2 R and C1 R.
    """
    f, real, imag = np.asarray(points, dtype=float).T
    s = 2j * np.pi * f
    y = real + 1j * imag
    matrix = np.column_stack([s, s ** 2, -s * y])
    rows = np.vstack([matrix.real, matrix.imag])
    scale = np.linalg.norm(rows, axis=0)
    solution, *_ = np.linalg.lstsq(rows / scale, np.concatenate([y.real, y.imag]), rcond=None)
    total, product, c1r = solution / scale
    c2 = product / c1r
    c1 = total - c2
    return c1r / c1, c1, c2


def noise_spectrum(run, name):
    data = run.table(name, 2)
    return data[:, 0], data[:, 1]


def main():
    workdir = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    print(f"jitter {corner}: an estimate from .noise and the impulse sensitivity function; "
          "ngspice has no periodic noise analysis, and the reference is taken as noiseless")

    params = fit(workdir / "model", n_list=[N])
    band = table(params)[N]
    v_model = lock_point(params, N, band)
    f0 = N * params.fref
    period = 1 / f0
    bits = band_bits(band)

    # lock point and oscillator gain
    short = {"tstop": 12 * period, "tmax": period / 50}
    around = [Run(workdir, f"freq_{i}", "ring.sp", {**bits, **short, "vc": v_model + sign * VCTRL_STEP})
              for i, sign in enumerate((-1, 1))]
    run_all(around, CORES)
    f_fast, f_slow = (ring_frequency(run, 4, period) for run in around)
    gain = (f_fast - f_slow) / (2 * VCTRL_STEP)
    if gain <= 0:
        raise SimulationError(f"frequency does not fall with vctrl ({f_fast:.4g} to {f_slow:.4g} Hz)")
    v_lock = v_model + ((f_fast + f_slow) / 2 - f0) / gain

    # kicked transients
    kick_times, kick_nodes = kick_schedule(period)
    kicked = {"vc": v_lock, **bits, "tmax": period / STEPS,
              "tstop": kick_times[-1] + (SPACING + 0.5) * period}
    plus, minus = (Run(workdir, f"isf_{name}", "ring.sp", kicked,
                       kick_lines(kick_times, kick_nodes, sign * CHARGE))
                   for name, sign in (("plus", 1), ("minus", -1)))
    run_all([plus, minus], CORES)
    wave_plus = plus.table("wave.txt", 1 + len(WAVE))
    wave_minus = minus.table("wave.txt", 1 + len(WAVE))
    sensitivity, phase, cycle = isf.kick_response(wave_plus[:, :2].T, wave_minus[:, :2].T, kick_times, CHARGE)
    f_lock = 1 / cycle
    if abs(f_lock / f0 - 1) > 0.01:
        raise SimulationError(f"the kicked ring runs at {f_lock / 1e6:.2f} MHz, "
                              f"not within 1 % of {f0 / 1e6:.0f}")
    by_node = {node: (phase[np.array(kick_nodes) == node], sensitivity[np.array(kick_nodes) == node])
               for node in KICKED}

    # differential symmetry: n2n is n2p half a period later, t2 repeats every half period
    (p_phase, p_value), (n_phase, n_value), (t_phase, t_value) = (by_node[node] for node in KICKED)
    mapped = isf.periodic(p_phase, p_value, n_phase - np.pi)
    symmetry = 100 * np.sqrt(np.mean((mapped - n_value) ** 2) / np.mean(p_value ** 2))
    p_phase, p_value = np.concatenate([p_phase, n_phase - np.pi]), np.concatenate([p_value, n_value])
    t_phase, t_value = np.concatenate([t_phase, t_phase + np.pi]), np.concatenate([t_value, t_value])

    # bias points: one unkicked period before the first kick
    steady = wave_minus[wave_minus[:, 0] < kick_times[0] - 0.1 * period]
    times, directions = isf.crossings(steady[:, 0], steady[:, 1])
    start = times[directions > 0][-2]
    theta = 2 * np.pi * (np.arange(POINTS) + 0.5) / POINTS
    instants = start + theta / (2 * np.pi) * cycle
    held = [[float(np.interp(t, steady[:, 0], steady[:, column(name)])) for name in WAVE[1:10]]
            for t in instants]
    vbn = float(np.mean(steady[steady[:, 0] > start, column("vbn")]))
    vbp = float(np.mean(steady[steady[:, 0] > start, column("vbp")]))
    settled = steady[steady[:, 0] > 4 * period]
    vco_power = isf.cycle_mean(settled[:, 0], settled[:, 1], settled[:, column("power")])

    # .noise, ring gains, pump, filter, reset pulse
    ring_noise = Run(workdir, "ring_noise", "ring_noise.sp", {**bits, "vbn": vbn, "vbp": vbp},
                     control=noise_control(held))
    gains = [Run(workdir, f"gain_{name}", "ring_gain.sp",
                 {**bits, **short, "vbn": vbn + dn, "vbp": vbp + dp})
             for name, dn, dp in (("base", 0, 0), ("vbn_up", BIAS_STEP, 0), ("vbn_down", -BIAS_STEP, 0),
                                  ("vbp_up", 0, BIAS_STEP), ("vbp_down", 0, -BIAS_STEP))]
    pumps = [Run(workdir, f"pump_{name}", "pump_noise.sp", {"vc": v_lock, "on": on})
             for name, on in (("on", 1), ("off", 0))]
    filt = Run(workdir, "filter", "lf_ac.sp", {"vc": v_lock})
    run_all([ring_noise, *gains, *pumps, filt], CORES)

    f_forced, f_vbn_up, f_vbn_down, f_vbp_up, f_vbp_down = (ring_frequency(run, 4, period) for run in gains)
    k_vbn = (f_vbn_up - f_vbn_down) / (2 * BIAS_STEP)
    k_vbp = (f_vbp_up - f_vbp_down) / (2 * BIAS_STEP)
    bias = Run(workdir, "bias_noise", "bias_noise.sp", {"vc": v_lock, **bits, "kn": k_vbn, "kp": k_vbp})
    run_all([bias], CORES)

    # V9: the bias share holds only if the ring's two gains through the generator add up to Kvco
    dvbn, dvbp = need(bias, "dvbn_dvctrl", "dvbp_dvctrl")
    gain_split = -(k_vbn * dvbn + k_vbp * dvbp)
    split_error = 100 * abs(gain_split / gain - 1)

    # ring: classes of stage 2's noise through the cycle
    density = {}
    for output in ("p", "t", "pt"):
        for end in ("low", "high"):
            density[output, end] = np.array(
                [need(ring_noise, f"{output}_{end}_{i}") for i in range(POINTS)]) ** 2
    if not np.allclose([need(ring_noise, f"f_high_{i}") for i in range(POINTS)], NOISE_HIGH, rtol=1e-6):
        raise SimulationError("ring_noise: unexpected frequency points")
    white, flicker = {}, {}
    for end in ("low", "high"):
        density[end] = pn.noise_classes(density["p", end], density["t", end], density["pt", end])
    for name in ("load", "pair", "tail"):
        white[name], flicker[name] = pn.split_flicker(density["low"][name], density["high"][name],
                                                      NOISE_LOW, NOISE_HIGH)
    gamma_p = isf.periodic(p_phase, p_value, theta)
    gamma_t = isf.periodic(t_phase, t_value, theta)
    effective = {"load": gamma_p, "pair": gamma_t - gamma_p, "tail": -gamma_t}
    copies = {"load": 6, "pair": 6, "tail": 3}
    white_rate, flicker_rate = pn.ring_rates(effective, white, flicker, copies)
    by_class = {name: pn.ring_rates({name: effective[name]}, white, flicker, copies) for name in effective}

    # bias generator referred to vctrl
    f_bias, s_bias = noise_spectrum(bias, "bias_noise.txt")
    vbias = s_bias / gain

    # pump: both branches conduct only for the reset pulse
    # the pulse is the model fit's own pfd run with the pump as load: a transient of coincident
    # edges here stopped on a collapsed time step at ss_hot
    icp_up, icp_dn = need(pumps[0], "iup", "idn")
    duty = params.t_rst * params.fref
    f_pump, s_on = noise_spectrum(pumps[0], "pump_noise.txt")
    _, s_off = noise_spectrum(pumps[1], "pump_noise.txt")
    ipump2 = duty * s_on ** 2 + (1 - duty) * s_off ** 2

    # filter, own fit against the model's
    points = [[float(x) for x in line.split()[1:4]]
              for line in (filt.folder / "run.log").read_text().splitlines() if line.startswith("lf_point")]
    if len(points) < 8:
        raise SimulationError("filter: admittance points missing")
    r_own, c1_own, c2_own = fit_filter(points)

    # loop shaping by the model's closed loop
    f = np.logspace(np.log10(F_LOW), np.log10(F_HIGH), 400)
    f_model = np.logspace(np.log10(F_LOW), np.log10(F_HIGH), 31)
    transfer = np.asarray(phase_transfer(params, N, band, f_model))
    if not np.iscomplexobj(transfer) or transfer.shape != f_model.shape or not np.all(np.isfinite(transfer)):
        raise SimulationError("model: phase_transfer did not return a finite complex array")
    error_model = 1 - transfer
    error = np.interp(np.log(f), np.log(f_model), error_model.real) + \
        1j * np.interp(np.log(f), np.log(f_model), error_model.imag)
    icp = (icp_up + icp_dn) / 2
    h_own = pn.continuous_transfer(f, icp, gain, N, r_own, c1_own, c2_own)

    ring_free = pn.free_running_psd(f, white_rate, flicker_rate)
    to_output = pn.vctrl_to_output(f, gain, error)
    impedance = np.abs(pn.filter_impedance(f, params.r, params.c1, params.c2)) ** 2
    divider = np.abs(pn.resistor_to_vctrl(f, params.r, params.c1, params.c2)) ** 2
    spectra = {
        "ring": ring_free * np.abs(error) ** 2,
        "bias": pn.loglog(f, f_bias, vbias ** 2) * to_output,
        "pump": pn.loglog(f, f_pump, ipump2) * impedance * to_output,
        "r": 4 * pn.BOLTZMANN * kelvin * params.r * divider * to_output,
    }
    total = sum(spectra.values())
    shares = {name: pn.rms_jitter(f, psd, f0) * 1e12 for name, psd in spectra.items()}
    rj = pn.rms_jitter(f, total, f0) * 1e12

    table_out = np.column_stack([f, pn.ssb_dbc(ring_free)] + [pn.ssb_dbc(spectra[k]) for k in spectra]
                                + [pn.ssb_dbc(total)])
    np.savetxt(workdir / "phase_noise.txt", table_out, fmt="%.6e",
               header="f_hz ring_free ring bias pump r total (L, dBc/Hz, estimate)")

    usage = sum(resource.getrusage(who).ru_utime + resource.getrusage(who).ru_stime
                for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN))
    figures = {
        "rj_ps_rms": rj,
        "rj_ring_ps": shares["ring"], "rj_bias_ps": shares["bias"],
        "rj_pump_ps": shares["pump"], "rj_r_ps": shares["r"],
        "ring_l1m_dbc": float(pn.ssb_dbc(pn.free_running_psd(1e6, white_rate, flicker_rate))),
        "ring_l100k_dbc": float(pn.ssb_dbc(pn.free_running_psd(1e5, white_rate, flicker_rate))),
        "ring_l1m_white_dbc": float(pn.ssb_dbc(pn.free_running_psd(1e6, white_rate, 0.0))),
        **{f"ring_l1m_{name}_dbc": float(pn.ssb_dbc(pn.free_running_psd(1e6, *rates)))
           for name, rates in by_class.items()},
        "bias_white_nv": float(pn.loglog(32e6, f_bias, vbias)) * 1e9,
        "bias_1m_nv": float(pn.loglog(1e6, f_bias, vbias)) * 1e9,
        "band": band, "vlock_v": v_lock, "vlock_model_v": v_model, "f_kicked_mhz": f_lock / 1e6,
        "f_forced_mhz": f_forced / 1e6,
        "kvco_ghz_v": gain / 1e9, "kvco_model_ghz_v": kvco(params, band, v_lock) / 1e9,
        "vco_mw": vco_power * 1e3,
        "k_vbn_ghz_v": k_vbn / 1e9, "k_vbp_ghz_v": k_vbp / 1e9,
        "dvbn_dvctrl": dvbn, "dvbp_dvctrl": dvbp,
        "kvco_bias_path_ghz_v": gain_split / 1e9, "gain_split_error_pct": split_error,
        "icp_ua": icp * 1e6, "icp_model_ua": pump_current(params, v_lock) * 1e6,
        "t_rst_model_ps": params.t_rst * 1e12,
        "pump_duty_pct": 100 * duty,
        "r_kohm": params.r / 1e3, "r_own_kohm": r_own / 1e3,
        "c1_pf": params.c1 * 1e12, "c1_own_pf": c1_own * 1e12,
        "c2_pf": params.c2 * 1e12, "c2_own_pf": c2_own * 1e12,
        "bw_model_mhz": pn.bandwidth(f_model, transfer) / 1e6, "bw_own_mhz": pn.bandwidth(f, h_own) / 1e6,
        "isf_symmetry_pct": symmetry, "isf_max_rad_per_fc": float(np.max(np.abs(sensitivity))) * 1e-15,
        "cpu_min": usage / 60,
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise SimulationError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")
    return 0
