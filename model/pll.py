import heapq
import math
from dataclasses import dataclass, field

import numpy as np

from model.timing import read_timing


@dataclass
class Params:
    vdd: float
    vwlo: float
    vpre: float
    vwhi: float
    fref: float
    r: float                # filter series resistor, ohm
    c1: float               # F
    c2: float               # F
    g_leak: float           # vctrl to vpre with hold = 0, S
    r_hold: float           # vctrl to vpre with hold = 1, ohm
    t_rst: float            # PFD reset pulse, s
    t_div: float            # ckd rise to fdiv rise, s (the converter's delay is left out)
    div_high: int           # fdiv high time, ckd cycles
    tau_bias: float         # bias generator's lag from vctrl to the ring, s
    pump_v: tuple           # vctrl points of the pump's fit, V
    iup: tuple              # A, an up pulse sinks it from vctrl
    idn: tuple              # A, a dn pulse sources it into vctrl
    idle: tuple             # A into vctrl with both pulses off
    ring: dict = field(default_factory=dict)
    # band -> (v_lo, v_hi, coefficients of ln f in v, highest power first)


# tuning curve

class Curve:
    """ln f of one band in plain floats: the fitted polynomial inside its span, straight beyond."""

    def __init__(self, params, band):
        v_lo, v_hi, coeffs = params.ring[band]
        self.v_lo, self.v_hi = float(v_lo), float(v_hi)
        self.coeffs = [float(value) for value in coeffs]
        degree = len(self.coeffs) - 1
        self.slope = [(degree - k) * value for k, value in enumerate(self.coeffs[:-1])]
        self.at_lo, self.at_hi = horner(self.coeffs, self.v_lo), horner(self.coeffs, self.v_hi)
        self.slope_lo, self.slope_hi = horner(self.slope, self.v_lo), horner(self.slope, self.v_hi)

    def ln_f(self, v):
        # linear in ln f beyond the fitted span
        if v < self.v_lo:
            return self.at_lo + self.slope_lo * (v - self.v_lo)
        if v > self.v_hi:
            return self.at_hi + self.slope_hi * (v - self.v_hi)
        return horner(self.coeffs, v)

    def frequency(self, v):
        return math.exp(self.ln_f(v))


def horner(coeffs, v):
    """In np.polyval's order, so the results match it to the bit."""
    value = 0.0
    for c in coeffs:
        value = value * v + c
    return value


def ln_f(params, band, v):
    return Curve(params, band).ln_f(v)


def ring_frequency(params, band, v):
    return math.exp(ln_f(params, band, v))


def dlnf_dv(params, band, v):
    v_lo, v_hi, coeffs = params.ring[band]
    return float(np.polyval(np.polyder(coeffs), min(max(v, v_lo), v_hi)))


def kvco(params, band, v):
    return abs(dlnf_dv(params, band, v)) * ring_frequency(params, band, v)


def lock_point(params, n, band):
    target = math.log(n * params.fref)
    lo, hi = 0.0, params.vdd
    if not (ln_f(params, band, hi) <= target <= ln_f(params, band, lo)):
        raise ValueError(f"band {band} cannot reach N = {n}")
    for _ in range(80):
        mid = 0.5 * (lo + hi)
        if ln_f(params, band, mid) > target:
            lo = mid
        else:
            hi = mid
    return 0.5 * (lo + hi)


# pump

def pump_up(params, v):
    return float(np.interp(v, params.pump_v, params.iup))


def pump_dn(params, v):
    return float(np.interp(v, params.pump_v, params.idn))


def pump_idle(params, v):
    return float(np.interp(v, params.pump_v, params.idle))


def pump_current(params, v):
    return 0.5 * (pump_up(params, v) + pump_dn(params, v))


# filter and bias lag: x = (vctrl, v(C1), v(bias)), C2 dv/dt = i - (v - v1)/R - g (v - vpre),
# g = 1/Rh with hold = 1, else the leakage

class Network:
    def __init__(self, params, hold):
        p = params
        g_hold = 1.0 / p.r_hold if hold else p.g_leak
        self.a = np.array([
            [-(1 / p.r + g_hold) / p.c2, 1 / (p.r * p.c2), 0.0],
            [1 / (p.r * p.c1), -1 / (p.r * p.c1), 0.0],
            [1 / p.tau_bias, 0.0, -1 / p.tau_bias],
        ])
        self.c2 = p.c2
        self.source = g_hold * p.vpre / p.c2
        lam, vec = np.linalg.eig(self.a)
        if np.max(np.abs(lam.imag)) > 0:
            raise ValueError("filter network with complex modes")
        self.lam = lam.real
        self.vec = vec.real
        self.inv = np.linalg.inv(self.vec)
        self.lam_f = self.lam.tolist()
        self.vec_f = self.vec.tolist()
        self.inv_f = self.inv.tolist()

    def step(self, x, current, h):
        # plain floats: numpy's overhead on 3 x 3 arrays would dominate the loop's run time
        inv, vec = self.inv_f, self.vec_f
        x0, x1, x2 = x
        b0 = current / self.c2 + self.source
        out = []
        for i, lam in enumerate(self.lam_f):
            z = inv[i][0] * x0 + inv[i][1] * x1 + inv[i][2] * x2
            lh = lam * h
            grow = math.exp(lh)
            gain = h * (1 + 0.5 * lh) if abs(lh) < 1e-6 else (grow - 1) / lam
            out.append(z * grow + inv[i][0] * b0 * gain)
        return [row[0] * out[0] + row[1] * out[1] + row[2] * out[2] for row in vec]


# loop

class Loop:
    """One PLL: PFD, pump, filter, bias, ring of one band and the divider, advanced event by event."""

    def __init__(self, params, band, n, v0=None, hold=False, ref_offset=None, t_ref0=None):
        self.p = params
        self.band = band
        self.ratio = n - 8
        self.next_ratio = None
        self.hold = hold
        self.networks = {False: Network(params, False), True: Network(params, True)}
        self.curves = {band: Curve(params, band) for band in params.ring}
        tref = 1 / params.fref
        self.tref = tref
        self.ref_offset = ref_offset
        self.t_ref0 = tref if t_ref0 is None else t_ref0
        if v0 is None:
            v0 = lock_point(params, n, band)
        self.x = [v0, v0, v0]
        self.t = 0.0
        self.h_max = tref / 10

        # divider: the first fdiv edge lines up with the first reference edge
        f0 = ring_frequency(params, band, v0)
        self.phase = n - (self.t_ref0 - params.t_div) * f0
        self.samples = [self.ratio & 1, (self.ratio >> 1) & 1, (self.ratio >> 2) & 1]
        self.targets = [(n, "rise")]

        self.up = self.dn = False
        self.events = []
        self.serial = 0
        self.schedule(self.ref_time(0), "ref_rise", 0)

        self.ref_rises = []
        self.ref_falls = []
        self.fdiv_rises = []
        self.fdiv_indices = []
        self.fdiv_falls = []
        self.phase_at_ref = []
        self.v_at_ref = []
        self.launches = []

    def ref_time(self, k):
        t = self.t_ref0 + k * self.tref
        if self.ref_offset is not None:
            t += self.ref_offset(k)
        return t

    def schedule(self, t, kind, data=None):
        self.serial += 1
        heapq.heappush(self.events, (t, self.serial, kind, data))

    # ring and filter between events

    def frequency(self, x):
        return self.curves[self.band].frequency(x[2])

    def current(self):
        v = self.x[0]
        i = pump_idle(self.p, v)
        if self.up:
            i -= pump_up(self.p, v)
        if self.dn:
            i += pump_dn(self.p, v)
        return i

    def advance(self, t_goal):
        """Advance to t_goal, or to the next divider target if the ring's phase reaches it first."""
        net = self.networks[self.hold]
        current = self.current()
        target = self.targets[0][0] if self.targets else math.inf
        while self.t < t_goal:
            h = min(self.h_max, t_goal - self.t)
            x_mid = net.step(self.x, current, 0.5 * h)
            x_end = net.step(self.x, current, h)
            f0, fm, f1 = self.frequency(self.x), self.frequency(x_mid), self.frequency(x_end)
            gain = h / 6 * (f0 + 4 * fm + f1)
            if self.phase + gain >= target:
                dt = self.solve_phase(net, current, target - self.phase, h, f0)
                self.x = net.step(self.x, current, dt)
                self.t += dt
                self.phase = target
                return True
            self.x, self.t, self.phase = x_end, self.t + h, self.phase + gain
        self.t = t_goal
        return False

    def solve_phase(self, net, current, need, h, f0):
        def gained(dt):
            x_mid = net.step(self.x, current, 0.5 * dt)
            x_end = net.step(self.x, current, dt)
            return dt / 6 * (f0 + 4 * self.frequency(x_mid) + self.frequency(x_end)), self.frequency(x_end)

        dt = min(need / f0, h)
        for _ in range(8):
            value, f_end = gained(dt)
            step = (value - need) / f_end
            dt = min(max(dt - step, 0.0), h)
            if abs(step) < 1e-16:
                break
        return dt

    # events

    def run(self, t_end):
        while True:
            t_next = self.events[0][0] if self.events else math.inf
            goal = min(t_next, t_end)
            if self.advance(goal):
                self.divider_target()
                continue
            if t_next > t_end:
                return
            t, _, kind, data = heapq.heappop(self.events)
            getattr(self, "on_" + kind)(data)

    def divider_target(self):
        index, kind = self.targets.pop(0)
        if kind == "p2":
            self.samples[2] = (self.ratio >> 2) & 1
        elif kind == "rise":
            self.schedule(self.t + self.p.t_div, "fdiv_rise", index)
            self.add_target(index + self.p.div_high, "fall")
        elif kind == "fall":
            self.schedule(self.t + self.p.t_div, "fdiv_fall", index)

    def add_target(self, index, kind):
        self.targets.append((index, kind))
        self.targets.sort()

    def on_fdiv_rise(self, index):
        self.samples[1] = (self.ratio >> 1) & 1
        self.fdiv_rises.append(self.t)
        self.fdiv_indices.append(index)
        if not self.hold:
            self.dn = True
            if self.up:
                self.schedule(self.t + self.p.t_rst, "pfd_reset")

    def on_fdiv_fall(self, index):
        self.samples[0] = self.ratio & 1
        self.fdiv_falls.append(self.t)
        count = 8 + self.samples[0] + 2 * self.samples[1] + 4 * self.samples[2]
        rise = index - self.p.div_high + count
        self.add_target(rise - 2, "p2")
        self.add_target(rise, "rise")
        if self.next_ratio is not None:
            self.ratio = self.next_ratio
            self.next_ratio = None
            self.launches.append(self.t)

    def on_ref_rise(self, k):
        self.ref_rises.append(self.t)
        self.phase_at_ref.append(self.phase)
        self.v_at_ref.append(self.x[0])
        self.schedule(self.ref_time(k) + 0.5 * self.tref, "ref_fall", k)
        self.schedule(self.ref_time(k + 1), "ref_rise", k + 1)
        if not self.hold:
            self.up = True
            if self.dn:
                self.schedule(self.t + self.p.t_rst, "pfd_reset")

    def on_ref_fall(self, k):
        self.ref_falls.append(self.t)

    def on_pfd_reset(self, data):
        self.up = self.dn = False

    # controls, applied at the current time

    def set_hold(self, hold):
        self.hold = hold
        if hold:
            self.up = self.dn = False
            self.events = [e for e in self.events if e[2] != "pfd_reset"]
            heapq.heapify(self.events)

    def request_ratio(self, n):
        """The hop controller launches a new ratio at fdiv's next falling edge, so every bit is read new."""
        self.next_ratio = n - 8

    def fdiv_count(self, t_start, t_end):
        rises = np.asarray(self.fdiv_rises)
        return int(np.count_nonzero((rises > t_start) & (rises <= t_end)))


# logic: band search, lock detector, hops

def run_to_fall(loop, index):
    while len(loop.ref_falls) <= index:
        loop.run(loop.t + loop.tref)


def band_count(loop, band, timing, window=None):
    """Hold at vpre with the candidate band, settle, then count fdiv edges over one window (W cycles
    unless another window is given)."""
    window = window or timing.window
    loop.band = band
    loop.set_hold(True)
    start = len(loop.ref_falls) + timing.settle
    run_to_fall(loop, start + window)
    count = loop.fdiv_count(loop.ref_falls[start], loop.ref_falls[start + window])
    if count < timing.floor:
        raise RuntimeError(f"band {band}: count {count} below the floor {timing.floor}")
    return count


def choose_band(coarse, fine, timing):
    """Binary search for the fastest band not above N*fref, then the nearer of it and the next: the
    upper one when the two counts sum to less than 2 W. Within TIE_COUNTS of 2 W both are counted
    again over FINE_CYCLES and compared with 2 FINE_CYCLES in the same way; a tie keeps the lower.
    coarse(band) and fine(band) give a band's count over W and over FINE_CYCLES."""
    chosen = 0
    for bit in (4, 2, 1):
        trial = chosen | bit
        if coarse(trial) <= timing.window:
            chosen = trial
    if chosen < 7 and coarse(chosen) <= timing.window:
        pair = coarse(chosen) + coarse(chosen + 1)
        if abs(pair - 2 * timing.window) <= timing.tie:
            if fine(chosen) + fine(chosen + 1) < 2 * timing.fine:
                chosen += 1
        elif pair < 2 * timing.window:
            chosen += 1
    return chosen


def band_search(params, n, timing=None, loop=None):
    """The logic's band search on the model held at vpre (choose_band), each band counted once over W."""
    timing = timing or read_timing()
    if loop is None:
        loop = Loop(params, 0, n, v0=params.vpre, hold=True)
    counts = {}

    def coarse(band):
        if band not in counts:
            counts[band] = band_count(loop, band, timing)
        return counts[band]

    return choose_band(coarse, lambda band: band_count(loop, band, timing, timing.fine), timing)


def table(params, timing=None):
    timing = timing or read_timing()
    return {n: band_search(params, n, timing) for n in range(8, 16)}


def lock_time(loop, timing, start_fall, limit_windows):
    """First capture after which L windows in a row counted W within the tolerance."""
    good = 0
    for w in range(limit_windows):
        run_to_fall(loop, start_fall + (w + 1) * timing.window)
        falls = loop.ref_falls
        count = loop.fdiv_count(falls[start_fall + w * timing.window], falls[start_fall + (w + 1) * timing.window])
        good = good + 1 if abs(count - timing.window) <= timing.tolerance else 0
        if good >= timing.lock_windows:
            return falls[start_fall + (w + 1) * timing.window]
    return None


def cycle_frequency(loop):
    """Output frequency averaged over each reference cycle, with the cycle's start and end."""
    t = np.asarray(loop.ref_rises)
    phase = np.asarray(loop.phase_at_ref)
    return t[:-1], t[1:], np.diff(phase) / np.diff(t)


def settle_time(t_start, t_end, freq, target, tolerance, t0):
    """From t0 until the cycle-averaged frequency stays within tolerance of target."""
    t_start, t_end, freq = map(np.asarray, (t_start, t_end, freq))
    after = t_start >= t0
    if not np.any(after):
        raise ValueError("no reference cycle after the change")
    bad = after & (np.abs(freq / target - 1) > tolerance)
    if bad[-1]:
        raise ValueError("frequency not settled at the end of the run")
    if not np.any(bad):
        return 0.0
    return float(t_end[np.nonzero(bad)[0][-1]] - t0)


def phase_error(loop):
    """Reference rises up to Tref/2 before the loop's time, and t(nearest fdiv rise) - t(ref rise) at
    each, nan where none lies within Tref/2."""
    ref = np.asarray(loop.ref_rises)
    ref = ref[ref <= loop.t - loop.tref / 2]
    fdiv = np.asarray(loop.fdiv_rises)
    error = np.full(ref.size, np.nan)
    if fdiv.size:
        j = np.searchsorted(fdiv, ref)
        for k, (r, i) in enumerate(zip(ref, j)):
            near = [fdiv[m] - r for m in (i - 1, i) if 0 <= m < fdiv.size]
            near = [e for e in near if -loop.tref / 2 < e <= loop.tref / 2]
            if near:
                error[k] = min(near, key=abs)
    return ref, error


def phase_settle_time(t_ref, error, band, t0, final_cycles=20):
    """From t0 until the phase error stays within band of its mean over the last final_cycles edges."""
    t_ref, error = np.asarray(t_ref), np.asarray(error)
    if error.size <= final_cycles or np.any(np.isnan(error[-final_cycles:])):
        raise ValueError("too few matched edges at the end of the run")
    final = np.mean(error[-final_cycles:])
    bad = (t_ref >= t0) & (np.isnan(error) | (np.abs(error - final) > band))
    if not np.any(t_ref >= t0):
        raise ValueError("no reference edge after the change")
    if np.any(bad[-final_cycles:]):
        raise ValueError("phase not settled at the end of the run")
    if not np.any(bad):
        return 0.0
    return float(t_ref[np.nonzero(bad)[0][-1] + 1] - t0)


def hop_settle(params, n_from, n_to, band, cycles=400):
    loop = Loop(params, band, n_from)
    loop.run(loop.ref_time(100))
    loop.request_ratio(n_to)
    loop.run(loop.ref_time(100 + cycles))
    if not loop.launches:
        raise RuntimeError("ratio never launched")
    t_start, t_end, freq = cycle_frequency(loop)
    return settle_time(t_start, t_end, freq, n_to * params.fref, 1e-3, loop.launches[0])


def band_hop(params, n_from, band_from, n_to, band_to, timing=None, limit_us=40):
    """Request a ratio in another band: hold, switch band and ratio, settle S, release, lock."""
    timing = timing or read_timing()
    loop = Loop(params, band_from, n_from)
    loop.run(loop.ref_time(100))
    t_request = loop.t
    loop.set_hold(True)
    loop.band = band_to
    loop.request_ratio(n_to)
    run_to_fall(loop, len(loop.ref_falls) + timing.settle)
    loop.set_hold(False)
    start = len(loop.ref_falls) - 1
    windows = int(limit_us * 1e-6 * params.fref / timing.window)
    t_lock = lock_time(loop, timing, start, windows)
    if t_lock is None:
        raise RuntimeError(f"hop {n_from} -> {n_to} never locked")
    return t_lock - t_request


@dataclass
class Acquisition:
    loop: Loop
    band: int
    t_release: float
    t_lock: float       # None when the detector never locked


def acquire(params, n, timing=None, run_time=6e-6):
    """Band search at vpre, S cycles in the chosen band, release, then run_time of acquisition."""
    timing = timing or read_timing()
    loop = Loop(params, 0, n, v0=params.vpre, hold=True)
    band = band_search(params, n, timing, loop)
    loop.band = band
    run_to_fall(loop, len(loop.ref_falls) + timing.settle)
    loop.set_hold(False)
    t_release = loop.t
    start = len(loop.ref_falls) - 1
    windows = int(run_time * params.fref / timing.window)
    t_lock = lock_time(loop, timing, start, windows)
    loop.run(t_release + run_time)
    return Acquisition(loop, band, t_release, t_lock)


# closed-loop phase transfer by small phase modulation of ref (D9)

def multisine(bins, length, amplitude):
    """Schroeder phases keep the crest factor low, so the pump stays in its linear range."""
    k = np.arange(length)
    m = np.asarray(bins)
    phases = -np.pi * m * (m - 1) / len(m)
    return amplitude * np.cos(2 * np.pi * np.outer(k, m) / length + phases).sum(axis=1)


def transfer_from_modulation(theta_in, theta_out, length):
    """Periodic excitation of period `length` cycles: the last period gives H at every excited bin."""
    a = np.fft.rfft(theta_in[-length:])
    b = np.fft.rfft(theta_out[-length:])
    h = np.zeros_like(a)
    live = np.abs(a) > 1e-6 * np.max(np.abs(a))
    h[live] = b[live] / a[live]
    h[0] = 1.0
    return h, live


def impulse_response(h_bins, live, length):
    """Sampled impulse response from H at the bins (DC is 1: a type-II loop follows a static phase)."""
    full = np.where(live, h_bins, 0)
    full[0] = 1.0
    if not np.all(live[1:]):
        raise ValueError("every bin must be excited")
    return np.fft.irfft(full, n=length)


def evaluate(impulse, freqs, fref):
    k = np.arange(len(impulse))
    return np.exp(-2j * np.pi * np.outer(np.asarray(freqs, float), k) / fref) @ impulse


def bandwidth_peaking(freqs, transfer):
    """-3 dB bandwidth (first fall below -3 dB after the peak) and the peak above 0 dB."""
    gain = 20 * np.log10(np.abs(transfer))
    top = int(np.argmax(gain))
    below = np.nonzero(gain[top:] < -3)[0]
    if below.size == 0:
        raise ValueError("no -3 dB point in the range")
    i = top + below[0]
    if i == 0:
        raise ValueError("below -3 dB at the lowest frequency")
    bw = freqs[i - 1] + (freqs[i] - freqs[i - 1]) * (-3 - gain[i - 1]) / (gain[i] - gain[i - 1])
    return float(bw), float(max(gain[top], 0.0))


def modulated_run(params, n, band, length=512, periods=2, rms=5e-12):
    bins = np.arange(1, length // 2 + 1)
    amplitude = rms / math.sqrt(len(bins) / 2)
    wave = multisine(bins, length, amplitude)
    total = length * periods
    loop = Loop(params, band, n, ref_offset=lambda k: wave[k % length])
    loop.run(loop.ref_time(total) - 0.25 * loop.tref)
    rises = np.asarray(loop.ref_rises)
    fdiv = np.asarray(loop.fdiv_rises)
    if len(rises) != total or len(fdiv) < total:
        raise RuntimeError(f"N = {n}: {len(fdiv)} fdiv edges for {total} reference edges")
    grid = loop.t_ref0 + np.arange(total) * loop.tref
    theta_in = rises - grid
    theta_out = fdiv[:total] - grid
    if np.max(np.abs(theta_out - theta_in)) > 0.25 * loop.tref:
        raise RuntimeError(f"N = {n}: the loop slipped a cycle under modulation")
    return theta_in, theta_out


def phase_transfer(params, n, band, freqs_hz, length=512):
    theta_in, theta_out = modulated_run(params, n, band, length)
    h_bins, live = transfer_from_modulation(theta_in, theta_out, length)
    return evaluate(impulse_response(h_bins, live, length), freqs_hz, params.fref)


def transfer_s_domain(params, n, band, freqs_hz):
    """Continuous-time cross-check: no sampling, constant Icp and Kvco at the lock point."""
    v = lock_point(params, n, band)
    s = 2j * np.pi * np.asarray(freqs_hz, float)
    icp = pump_current(params, v)
    c_total = params.c1 + params.c2
    c_series = params.c1 * params.c2 / c_total
    z = (1 + s * params.r * params.c1) / (s * c_total * (1 + s * params.r * c_series))
    open_loop = icp * kvco(params, band, v) * z / (s * n)
    return open_loop / (1 + open_loop)
