import math
import os
import re
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import replace
from pathlib import Path

import numpy as np

from model.pll import Params
from model.spice import Session, SimulationError, crossings

ROOT = Path(__file__).resolve().parent.parent
FREF = 64e6
STEPS_PER_CYCLE = 55
STEP, T_STEP = -0.02, 3e-9


def read_window(path=ROOT / "analog" / "window.spice"):
    found = {}
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if line.startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*([0-9.eE+-]+)", line):
                found[name] = float(value)
    if set(found) != {"kwlo", "kwhi"} or not 0 < found["kwlo"] < found["kwhi"] < 1:
        raise ValueError(f"{path}: expected kwlo and kwhi, found {found}")
    return found["kwlo"], found["kwhi"]


def pwl(edges, vdd, width, slew=100e-12):
    """A clock as PWL points: a rising edge at each time, high for `width`, 100 ps ramps."""
    points = [(0.0, 0.0)]
    for t in edges:
        points += [(t, 0.0), (t + slew, vdd), (t + width, vdd), (t + width + slew, 0.0)]
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


# the vco (ring and bias) with its converter: f_b(v) and the bias generator's lag

RING = """
Vddr vddr 0 {vdd}
Vddd vddd 0 {vdd}
Ven en 0 {vdd}
Vcb vcb 0 {vpre}
Vsel sel 0 0
Vstp stp 0 PULSE(0 {step} 3n 100p 100p 1 2)
Bvc vctrl 0 V = v(vcb) + v(sel)*v(stp)
Vb0 band0 0 0
Vb1 band1 0 0
Vb2 band2 0 0
XV vctrl en band0 band1 band2 ckp ckn vbn vbp vddr 0 vco
* converter as in the macro, its gate closed
XD ckp ckn 0 en ck ckd vddd 0 d2s
.ic v(ckp)={vdd} v(ckn)={vlo}
"""


class Ring:
    def __init__(self, folder, vdd, vpre):
        self.vdd = vdd
        self.session = Session(folder, "ring", "model fit: vco and d2s",
                               RING.format(vdd=vdd, vpre=vpre, vlo=0.25 * vdd, step=STEP))

    def set(self, band, v, step=False):
        bits = [self.vdd * ((band >> i) & 1) for i in range(3)]
        self.session.command(f"alter vb0 dc = {bits[0]}", f"alter vb1 dc = {bits[1]}",
                             f"alter vb2 dc = {bits[2]}", f"alter vcb dc = {v:.6f}",
                             f"alter vsel dc = {1 if step else 0}")

    def trace(self, t_stop, t_max):
        data = self.session.table("ring.txt", f"tran {t_max:.4e} {t_stop:.4e} 0 {t_max:.4e}",
                                  "let d = v(ckp) - v(ckn)", "wrdata ring.txt d")
        return data[:, 0], data[:, 1]

    def frequency(self, band, v, guess):
        """1.5 guessed cycles to settle, 3 to count; a guess more than 30 % low is run again."""
        self.set(band, v)
        for _ in range(4):
            t_settle, t_stop = 1.5 / guess, 4.5 / guess
            t, d = self.trace(t_stop, 1 / (STEPS_PER_CYCLE * guess))
            every = crossings(t, d)
            edges = every[every > t_settle]
            if len(edges) >= 3:
                f = (len(edges) - 1) / (edges[-1] - edges[0])
                if guess / f > 0.7:
                    return f
                guess = f
            elif len(every) >= 2:
                guess = 1 / (every[-1] - every[-2])
            else:
                guess = guess / 3
        raise SimulationError(f"ring band {band} at {v:.3f} V: no steady oscillation")

    def lag(self, band, v, guess):
        """vctrl steps toward the fast end at 3 ns; a first-order lag is fitted to the cycle frequencies."""
        f = self.frequency(band, v, guess)
        self.set(band, v, step=True)
        t, d = self.trace(T_STEP + 15e-9, 1 / (STEPS_PER_CYCLE * f * 1.1))
        edges = crossings(t, d)
        edges = edges[edges > 1.5 / f]
        start, end = edges[:-1], edges[1:]
        freq = 1 / (end - start)
        before = end < T_STEP
        if np.count_nonzero(before) < 1:
            raise SimulationError("ring step: no whole cycle before the step")
        return fit_lag(start, end, freq, np.mean(freq[before]), T_STEP + 50e-12)

    def close(self):
        self.session.close()


def fit_lag(start, end, freq, f_before, t0):
    """Best first-order time constant over a log grid; each candidate's final value by least squares."""
    after = end > t0
    a, b, y = start[after], end[after], freq[after] - f_before
    best = None
    for tau in np.logspace(-12, -7, 301):
        lo, hi = np.maximum(a, t0), b
        rise = (hi - lo) - tau * (np.exp(-(lo - t0) / tau) - np.exp(-(hi - t0) / tau))
        g = rise / (b - a)
        amplitude = np.dot(g, y) / np.dot(g, g)
        error = np.sum((y - amplitude * g) ** 2)
        if best is None or error < best[0]:
            best = (error, tau, amplitude)
    return best[1], best[2]


# pump with the vco's bias generator: Iup, Idn and the idle current over the window

PUMP = """
Vdd vdd 0 {vdd}
Vc vctrl 0 {vpre}
* the vco for its bias generator, the ring held still (ckp and ckn tied high, band 0)
XV vctrl vdd 0 0 0 vdd vdd vbn vbp vdd 0 vco
Xcp up upb dn dnb vctrl vbn vbp vdd 0 cp
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
"""


def fit_pump(folder, vdd, vpre, points):
    session = Session(folder, "pump", "model fit: pump with bias, static currents", PUMP.format(vdd=vdd, vpre=vpre))
    rows = []
    try:
        for v in points:
            row = [v]
            for up, dn in ((0, 0), (1, 0), (0, 1)):
                found = session.values(
                    f"alter vc dc = {v:.6f}", f"alter vup dc = {up * vdd}", f"alter vupb dc = {(1 - up) * vdd}",
                    f"alter vdn dc = {dn * vdd}", f"alter vdnb dc = {(1 - dn) * vdd}", "op",
                    "let iout = i(vc)", 'echo "iout = $&iout"')
                if "iout" not in found:
                    raise SimulationError(f"pump at {v:.3f} V: no current printed")
                row.append(found["iout"])
            rows.append(row)
    finally:
        session.close()
    v, idle, with_up, with_dn = np.array(rows).T
    # current into vctrl from the pump is i(vc); an up pulse sinks, a dn pulse sources
    iup, idn = idle - with_up, with_dn - idle
    if np.any(iup <= 0) or np.any(idn <= 0):
        raise SimulationError(f"pump polarity: Iup {iup}, Idn {idn}")
    return tuple(v), tuple(iup), tuple(idn), tuple(idle)


# filter: R, C1, C2 from the admittance at vctrl; hold resistance and ladder taps

FILTER = """
Vdd vdd 0 {vdd}
Vc vctrl 0 DC {vpre} AC 1
Vh hold 0 0
Xlf vctrl hold vdd vwlo vwhi vdd 0 lf
* a second filter, its vctrl free, held: the ladder's taps and the hold voltage
Vh2 hold2 0 {vdd}
Xfree vfree hold2 vdd vwlo2 vwhi2 vdd 0 lf
"""


def fit_filter(folder, vdd, vpre):
    session = Session(folder, "filter", "model fit: loop filter admittance", FILTER.format(vdd=vdd, vpre=vpre))
    try:
        data = session.table("filter_ac.txt", "ac dec 20 10k 200meg", "wrdata filter_ac.txt i(vc)")
        taps = session.values("op", "let a = v(vfree)", "let b = v(vwlo2)", "let c = v(vwhi2)",
                              'echo "vpre = $&a"', 'echo "vwlo = $&b"', 'echo "vwhi = $&c"')
        held = session.table("filter_hold.txt", f"alter vh dc = {vdd}", "ac lin 1 100 100",
                             "wrdata filter_hold.txt i(vc)", rows=1)
    finally:
        session.close()
    if set(taps) != {"vpre", "vwlo", "vwhi"}:
        raise SimulationError(f"filter: ladder taps not printed: {taps}")
    r, c1, c2, g_leak = filter_values(data[:, 0], -(data[:, 1] + 1j * data[:, 2]))
    r_hold = 1 / -held[0, 1]
    if not r_hold > 0:
        raise SimulationError(f"filter: hold resistance {r_hold}")
    return r, c1, c2, g_leak, r_hold, taps


def filter_values(freq, admittance):
    """R, C1, C2 and a leakage G of Y = G + jw C2 + jw C1/(1 + jw R C1), by linear least squares.

    With a = R C1, b = C1 + C2, c = R C1 C2 and e = G a + b: Y = G + jw e - w^2 c - jw a Y.
    """
    w = 2 * np.pi * np.asarray(freq)
    y = np.asarray(admittance)
    columns = np.stack([np.ones_like(y), 1j * w, -w ** 2 + 0j, -1j * w * y], axis=1) / np.abs(y)[:, None]
    rhs = y / np.abs(y)
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([rhs.real, rhs.imag])
    scale = np.linalg.norm(matrix, axis=0)
    solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
    g, e, c, a = solution / scale
    b = e - g * a
    c2 = c / a
    c1 = b - c2
    r = a / c1
    if not (r > 0 and c1 > 0 and c2 > 0):
        raise SimulationError(f"filter fit gave R {r}, C1 {c1}, C2 {c2}")
    return float(r), float(c1), float(c2), float(g)


# PFD: the reset pulse, with the pump as its load

PFD = """
Vdd vdd 0 {vdd}
Vrs rs 0 PWL({ref})
Vfs fs 0 PWL({fdiv})
* sources with an impedance, through kit inverters
Rrs rs rsi 500
Rfs fs fsi 500
Xr1 rb rsi vdd 0 sg13g2_inv_2
Xr2 ref rb vdd 0 sg13g2_inv_2
Xf1 fb fsi vdd 0 sg13g2_inv_2
Xf2 fdiv fb vdd 0 sg13g2_inv_2
Vh hold 0 0
Xpfd ref fdiv hold up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vctrl vbn vbp vdd 0 cp
* the vco for its bias generator, the ring held still (ckp and ckn tied high, band 0)
XV vctrl vdd 0 0 0 vdd vdd vbn vbp vdd 0 vco
Vc vctrl 0 {vpre}
"""


def fit_pfd(folder, vdd, vpre):
    # the PFD sees only edges: pairs 8 ns apart, fdiv 1 ns late, then 1 ns early
    shifts = (1e-9, -1e-9)
    ref_edges = [2e-9 + 8e-9 * k for k in range(len(shifts))]
    fdiv_edges = [t + s for t, s in zip(ref_edges, shifts)]
    body = PFD.format(vdd=vdd, vpre=vpre, ref=pwl(ref_edges, vdd, 3e-9), fdiv=pwl(fdiv_edges, vdd, 3e-9))
    body += kit_cells(("sg13g2_inv_2",))
    session = Session(folder, "pfd", "model fit: PFD reset pulse with the pump as load", body)
    try:
        data = session.table("pfd.txt", f"tran 10p {ref_edges[-1] + 4e-9:.4e} 0 10p", "wrdata pfd.txt v(up) v(dn)")
    finally:
        session.close()
    return reset_width(data[:, 0], data[:, 1], data[:, 2], vdd, ref_edges, shifts)


def reset_width(t, up, dn, vdd, ref_edges, shifts):
    """Width of the later input's pulse: it starts at its own edge and ends at the common reset."""
    widths = []
    for edge, shift in zip(ref_edges, shifts):
        late = dn if shift > 0 else up
        window = (t > edge - 0.5e-9) & (t < edge + abs(shift) + 3e-9)
        rise = crossings(t[window], late[window], vdd / 2, True)
        fall = crossings(t[window], late[window], vdd / 2, False)
        if len(rise) != 1 or len(fall) != 1 or fall[0] <= rise[0]:
            raise SimulationError(f"pfd: no single reset pulse at {edge * 1e9:.2f} ns")
        widths.append(fall[0] - rise[0])
    return float(np.mean(widths))


# divider: delay from ckd, high time of fdiv, and where each ratio bit is read

DIVIDER = """
Vdd vdd 0 {vdd}
* ckd at 14 fref from a source with an impedance, through kit inverters
Vck cks 0 PULSE(0 {vdd} 0.2n 60p 60p {half} {period})
Rck cks cksi 500
Xc1 ckb cksi vdd 0 sg13g2_inv_2
Xc2 ckd ckb vdd 0 sg13g2_inv_2
XCd ckd 0 cparasitic C=20f
XV ckd p0 p1 p2 fdiv vdd 0 div
XCw fdiv 0 cparasitic C=30f
* ratio launch as the logic does it: 13 -> 14 at fdiv's rise, then 14 -> 13 at fdiv's fall
Vrst rsts 0 PWL(0 0 2n 0 2.1n {vdd})
Rrst rsts rstb 500
Vr1 r1s 0 PWL(0 0 {t1} 0 {t1r} {vdd})
Rr1 r1s req1 500
Vr2 r2s 0 PWL(0 0 {t2} 0 {t2r} {vdd})
Rr2 r2s req2 500
Xfb fdivb fdiv vdd 0 sg13g2_inv_1
Xq1 q1 q1b fdiv req1 rstb vdd 0 sg13g2_dfrbp_1
Xq2 q2 q2b fdivb req2 rstb vdd 0 sg13g2_dfrbp_1
Xp0 p0 q2 q1 vdd 0 sg13g2_nand2b_1
Xp1 p1 p0 vdd 0 sg13g2_inv_1
Vp2 p2 0 {vdd}
"""
DIVIDER_CELLS = ("sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_dfrbp_1", "sg13g2_nand2b_1")


def fit_divider(folder, vdd, n=14):
    """The TSPC cells have no DC state with the clock still: start from uic, drop two divided periods."""
    fck = n * FREF
    t_start = 2 * 15 / fck
    t1 = t_start + 1.5 / FREF
    t2 = t1 + 3 / FREF
    t_stop = t2 + 3 / FREF
    body = DIVIDER.format(vdd=vdd, half=0.5 / fck - 60e-12, period=1 / fck, t1=t1, t1r=t1 + 100e-12,
                          t2=t2, t2r=t2 + 100e-12) + kit_cells(DIVIDER_CELLS)
    session = Session(folder, "divider", "model fit: divider", body)
    t_max = 1 / (30 * fck)
    try:
        data = session.table("divider.txt", f"tran {t_max:.4e} {t_stop:.4e} 0 {t_max:.4e} uic",
                             "wrdata divider.txt v(ckd) v(fdiv)")
    finally:
        session.close()
    return divider_timing(data[:, 0], data[:, 1], data[:, 2], vdd, fck, t_start)


# runs of periods for 13 -> 14 launched at fdiv's rise, then 14 -> 13 at its fall: p1 read at the
# launch's own rise gives a wrong-way 12 first; the drawn divider at ss_hot reads it after the launch
# flip-flop's output, so the new ratio starts one period later. Either way a fall launch is read new.
DIVIDER_RUNS = ((13, 12, 14, 13), (13, 14, 13))


def divider_timing(t, ckd, fdiv, vdd, fck, t_start, expected=DIVIDER_RUNS):
    """Periods in input cycles; their runs must follow one of the bits' read orders."""
    clock = crossings(t, ckd, vdd / 2, True)
    rises = crossings(t, fdiv, vdd / 2, True)
    falls = crossings(t, fdiv, vdd / 2, False)
    rises = rises[rises > t_start]
    if len(rises) < 3:
        raise SimulationError(f"divider: {len(rises)} fdiv edges after the start")
    periods = np.diff(rises) * fck
    counts = np.round(periods)
    if np.any(np.abs(periods - counts) > 0.25):
        raise SimulationError(f"divider: periods {periods} are not whole input cycles")
    runs = [int(c) for i, c in enumerate(counts) if i == 0 or c != counts[i - 1]]
    if tuple(runs) not in expected:
        raise SimulationError(f"divider: periods {counts.astype(int).tolist()}, expected runs "
                              f"{' or '.join(str(list(e)) for e in expected)}")
    delay = float(np.mean([r - clock[clock < r][-1] for r in rises]))
    highs = [falls[falls > r][0] - r for r in rises if np.any(falls > r)]
    high = int(round(np.mean(highs) * fck))
    if not 1 <= high <= min(min(e) for e in expected) - 4:
        raise SimulationError(f"divider: fdiv high for {high} cycles")
    return delay, high


def kit_cells(names):
    """Kit cells the bench uses and the corner's netlist does not already define."""
    have = set(re.findall(r"^\.subckt\s+(\S+)", Path(os.environ["SIGNOFF_NETLIST"]).read_text(), re.M | re.I))
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    text = (library / "sg13g2_stdcell.spice").read_text()
    out = []
    for name in names:
        if name in have:
            continue
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", text, re.M | re.S | re.I)
        if not match:
            raise SimulationError(f"kit cell {name} not found")
        out.append(match.group(0))
    return "\n".join(out)


# the whole fit

def ring_bands(f_pre, n_list):
    """Bands that bracket N*fref at vpre: the band search chooses among them."""
    bands = set()
    order = np.argsort(f_pre)
    for n in n_list:
        target = n * FREF
        below = [b for b in order if f_pre[b] <= target]
        above = [b for b in order if f_pre[b] > target]
        if below:
            bands.add(int(below[-1]))
        if above:
            bands.add(int(above[0]))
    return sorted(bands)


def fit(workdir, n_list=range(8, 16), workers=2):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    kwlo, kwhi = read_window()
    vwlo, vwhi = kwlo * vdd, kwhi * vdd
    vpre = 0.5 * (vwlo + vwhi)
    pump_points = np.linspace(vwlo, vwhi, 5)

    def measure_ring():
        ring = Ring(workdir / "ring", vdd, vpre)
        try:
            # bands in order, each guessed 1.3 times above the one before
            f_pre = []
            for band in range(8):
                f_pre.append(ring.frequency(band, vpre, 1.3 * f_pre[-1] if f_pre else 0.4e9))
            table = {}
            for band in ring_bands(f_pre, n_list):
                table[band] = {vpre: f_pre[band]}
                # ln f falls faster toward the slow end
                table[band][vwlo] = ring.frequency(band, vwlo, f_pre[band] * math.exp(3.5 * (vpre - vwlo)))
                table[band][vwhi] = ring.frequency(band, vwhi, f_pre[band] * math.exp(-5.0 * (vwhi - vpre)))
            top = ring_bands(f_pre, [max(n_list)])[-1]
            tau, _ = ring.lag(top, vpre, f_pre[top])
        finally:
            ring.close()
        return f_pre, table, tau

    def measure_rest():
        r, c1, c2, g_leak, r_hold, taps = fit_filter(workdir / "filter", vdd, vpre)
        pump = fit_pump(workdir / "pump", vdd, vpre, pump_points)
        t_rst = fit_pfd(workdir / "pfd", vdd, vpre)
        t_div, div_high = fit_divider(workdir / "divider", vdd)
        return r, c1, c2, g_leak, r_hold, taps, pump, t_rst, t_div, div_high

    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(measure_ring), pool.submit(measure_rest)]
        for job in as_completed(jobs):
            if job.exception():
                Session.stop_all()
                raise job.exception()
        f_pre, curves, tau = jobs[0].result()
        r, c1, c2, g_leak, r_hold, taps, pump, t_rst, t_div, div_high = jobs[1].result()

    ring = {}
    fitted = sorted(curves)
    for band in range(8):
        # a band the search only visits gets its vpre frequency with the shape of the nearest fitted band
        nearest = min(fitted, key=lambda b: abs(b - band))
        v, f = zip(*sorted(curves[nearest].items()))
        coeffs = np.polyfit(v, np.log(f), 2)
        coeffs[-1] += math.log(f_pre[band]) - np.polyval(coeffs, vpre)
        ring[band] = (vwlo, vwhi, coeffs)

    return Params(
        vdd=vdd, vwlo=taps["vwlo"], vpre=taps["vpre"], vwhi=taps["vwhi"], fref=FREF,
        r=r, c1=c1, c2=c2, g_leak=max(g_leak, 0.0), r_hold=r_hold, t_rst=t_rst, t_div=t_div, div_high=div_high,
        tau_bias=max(tau, 10e-12), pump_v=pump[0], iup=pump[1], idn=pump[2], idle=pump[3], ring=ring)


def refine_band(workdir, params, band, voltages):
    """The band's curve over the span of voltages alone, through the ring measured at each of them:
    a quadratic through the window's three points is off by up to about 1 % between them. Beyond the
    span ln f continues linearly. Returns the new Params and the measured frequencies."""
    coeffs = params.ring[band][2]
    measured = {}
    ring = Ring(Path(workdir) / "ring_refine", params.vdd, params.vpre)
    try:
        for v in sorted(voltages):
            measured[v] = ring.frequency(band, v, math.exp(np.polyval(coeffs, v)))
    finally:
        ring.close()
    curves = dict(params.ring)
    curves[band] = span_curve(measured)
    return replace(params, ring=curves), measured


def scale_band(params, band, ratio):
    """Params with every frequency of the band multiplied by ratio."""
    v_lo, v_hi, coeffs = params.ring[band]
    curves = dict(params.ring)
    curves[band] = (v_lo, v_hi, np.concatenate([coeffs[:-1], [coeffs[-1] + math.log(ratio)]]))
    return replace(params, ring=curves)


def span_curve(measured):
    """(v_lo, v_hi, coefficients of ln f) through every measured point {v: f}, over their span."""
    if len(measured) < 2:
        raise SimulationError(f"a curve needs two points or more, not {len(measured)}")
    v, f = zip(*sorted(measured.items()))
    if not all(value > 0 and np.isfinite(value) for value in f) or len(set(v)) < len(v):
        raise SimulationError(f"ring frequencies {f} at {v}: not a curve")
    return v[0], v[-1], np.polyfit(v, np.log(f), len(v) - 1)
