import json
import os
import pickle
import random
from pathlib import Path

import numpy as np

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge, Timer

from benches.logic import macro, measure
from model import pll
from model.timing import read_timing

FOLDER = Path(os.environ.get("RR_LOGIC_DIR", "build/logic/closed"))
FS = 1e-15

CTRL, RATIO, STATUS, BAND, TABLE = 0x00, 0x04, 0x08, 0x0C, 0x20
LOCKED, LOL, CAL_BUSY, CAL_ERR, REF_LOST, NEAR_EDGE, HOP_BUSY = range(7)
EN, CALIBRATE, RELOCK = 1, 2, 4

# bus clock, asynchronous to the reference
PCLK_NS = 20.0
PCLK_FAST_NS = 5.0
PCLK_DELAY_NS = 3.7

# checks
SETTLED = 1e-3            # output frequency within 0.1 % of N fref
SETTLE_SPAN = 64          # reference cycles judged after the confirmation
PULSE_MIN_PCT = 45.0
D2S_CYCLES = 2
LOCK_LIMIT_US = 60.0
CALIBRATE_LIMIT_US = 150.0
PLACED_CYCLES = 10_000
PLACED_SPREAD = 300e-12
SLOW_CYCLES = 1000

# a case's limit in simulated time, so that a hang fails by count
CASE_LIMIT_US = 600

shared = {}


def load(name):
    with open(FOLDER / f"params_{name}.pkl", "rb") as handle:
        return pickle.load(handle)


def record(name, value):
    path = FOLDER / "figures.json"
    figures = json.loads(path.read_text()) if path.exists() else {}
    figures[name] = value
    path.write_text(json.dumps(figures, indent=1))


def bit(value, flag):
    return (value >> flag) & 1


def level(handle):
    try:
        return int(handle.value)
    except ValueError:
        return None


class Bench:
    def __init__(self, dut, params, pclk_ns=PCLK_NS):
        self.dut = dut
        self.params = params
        self.pclk_ns = pclk_ns
        self.macro = macro.Macro(params)
        self.thresholds = macro.near_thresholds(params)
        self.offset = 0
        self.driver = None
        self.resume = None
        self.trace = []
        self.hold_rises = []
        self.gate_falls = []
        self.gate_rises = []
        self.band_changes = []
        self.last = {}
        self.hop_from = None

    # time

    def now(self):
        return get_sim_time("fs")

    def model_time(self):
        return (self.now() - self.offset) * FS

    async def wait_us(self, us):
        await Timer(round(us * 1e9), "fs")

    # start, reset and the macro

    async def start(self):
        dut = self.dut
        for name in ("psel", "penable", "pwrite", "paddr", "pwdata", "fdiv", "ref_clk", "near_lo", "near_hi"):
            getattr(dut, name).value = 0
        dut.presetn.value = 0
        await Timer(1, "ns")
        cocotb.start_soon(self.bus_clock())
        self.offset = self.now()
        self.driver = cocotb.start_soon(self.drive())
        await Timer(200, "ns")
        dut.presetn.value = 1
        await Timer(200, "ns")

    async def bus_clock(self):
        await Timer(PCLK_DELAY_NS, "ns")
        await Clock(self.dut.pclk, self.pclk_ns, "ns").start()

    async def drive(self):
        loop = self.macro
        while True:
            edge = loop.next_edge(loop.t + loop.tref)
            target = self.offset + round(loop.t / FS)
            await Timer(max(target - self.now(), 1), "fs")
            if edge is not None:
                name, value = edge
                getattr(self.dut, name).value = value
                if name == "ref_clk" and value == 0:
                    near_lo, near_hi = loop.near(self.thresholds)
                    self.dut.near_lo.value = near_lo
                    self.dut.near_hi.value = near_hi
            await ReadOnly()
            self.sample()

    def sample(self):
        dut = self.dut
        now = {name: level(getattr(dut, name)) for name in ("en", "hold", "band", "p", "clk_en", "locked")}
        if None in now.values():
            return
        loop = self.macro
        loop.apply(now["en"], now["hold"], now["band"], now["p"])
        if now["hold"] and not self.last.get("hold", 0):
            self.hold_rises.append(loop.t)
        if "band" in self.last and self.last["band"] != now["band"]:
            self.band_changes.append((loop.t, now["band"]))
        if self.last.get("clk_en", 0) != now["clk_en"]:
            (self.gate_rises if now["clk_en"] else self.gate_falls).append(loop.t)
        # during a hop the clock may run at either ratio until lock is confirmed at the new one
        if "p" in self.last and self.last["p"] != now["p"]:
            self.hop_from = max(self.hop_from or 0, 8 + self.last["p"])
        if now["locked"] and not self.last.get("locked", 0):
            self.hop_from = None
        self.last = now
        allowed = max(8 + now["p"], self.hop_from or 0)
        self.trace.append((loop.t, loop.output_frequency(), allowed, now["clk_en"]))

    # bus

    async def write(self, address, data):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 1, 0, 1
        dut.paddr.value, dut.pwdata.value = address, data
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await FallingEdge(dut.pclk)
        dut.psel.value, dut.penable.value, dut.pwrite.value = 0, 0, 0

    async def read(self, address):
        dut = self.dut
        await FallingEdge(dut.pclk)
        dut.psel.value, dut.penable.value, dut.pwrite.value, dut.paddr.value = 1, 0, 0, address
        await FallingEdge(dut.pclk)
        dut.penable.value = 1
        await Timer(1, "ns")
        await ReadOnly()
        data = level(dut.prdata)
        await FallingEdge(dut.pclk)
        dut.psel.value, dut.penable.value = 0, 0
        if data is None:
            raise AssertionError(f"STATUS read an unknown value at {self.now() * 1e-9:.3f} us")
        return data

    async def wait_status(self, done, limit_us, step_us=0.25):
        """Poll STATUS until done(status); the status and the model's time, or None at the limit."""
        start = self.now()
        while (self.now() - start) * FS < limit_us * 1e-6:
            status = await self.read(STATUS)
            if done(status):
                return status, self.macro.t
            await self.wait_us(step_us)
        return None

    async def wait_locked(self, limit_us=LOCK_LIMIT_US):
        return await self.wait_status(lambda s: bit(s, LOCKED) and not bit(s, HOP_BUSY) and not bit(s, CAL_BUSY),
                                      limit_us)

    async def power_up(self, n, calibrate=False):
        await self.write(RATIO, n - 8)
        await self.write(CTRL, EN | (CALIBRATE if calibrate else 0))
        return await self.wait_locked(CALIBRATE_LIMIT_US if calibrate else LOCK_LIMIT_US)

    # checks on the model

    def frequency_error(self, n, cycles=SETTLE_SPAN):
        loop = self.macro
        t_start, t_end, freq = pll.cycle_frequency(loop)
        return measure.frequency_error(t_start, t_end, freq, n * loop.p.fref,
                                       t_end[-1] - cycles * loop.tref * 1.001, t_end[-1])

    async def settled(self, n, after_us=2.0):
        """The output frequency over the last SETTLE_SPAN cycles, after_us past a confirmation."""
        await self.wait_us(after_us)
        error = self.frequency_error(n)
        return error <= SETTLED, error

    def stop_ref(self):
        self.macro.ref_running = False

    def start_ref(self):
        self.macro.ref_running = True

    async def placed(self, cycles, period_cycles=1, spread=0.0, seed=1):
        """The reference on its own grid with fdiv placed by the bench: a rise within +-spread of every
        period_cycles-th reference rise. The macro's model stops here."""
        dut = self.dut
        loop = self.macro
        tref = round(loop.tref / FS)
        if not self.driver.done():
            self.driver.cancel()
            pending = [event[0] for event in loop.events if event[2] == "ref_rise"]
            self.resume = self.offset + round(min(pending) / FS)
        first = self.resume
        self.resume = first + cycles * tref
        rng = random.Random(seed)
        edges = []
        for k in range(cycles):
            rise = first + k * tref
            edges += [(rise, "ref_clk", 1), (rise + tref // 2, "ref_clk", 0)]
            if k % period_cycles == 0:
                place = rise + round(rng.uniform(-spread, spread) / FS)
                edges += [(place, "fdiv", 1), (place + tref * period_cycles // 2, "fdiv", 0)]
        edges.sort()
        dropped = 0
        for when, name, value in edges:
            await Timer(max(when - self.now(), 1), "fs")
            getattr(dut, name).value = value
            await ReadOnly()
            if name == "ref_clk" and value == 1 and level(dut.locked) != 1:
                dropped += 1
        return dropped


async def setup(dut, params, pclk_ns=PCLK_NS):
    bench = Bench(dut, params, pclk_ns)
    await bench.start()
    return bench


def table_bands(entries):
    bands = {}
    for k, entry in enumerate(entries):
        if not entry & 0x8:
            raise AssertionError(f"TABLE[{k}] = {entry:#x} is not valid")
        bands[8 + k] = entry & 0x7
    return bands


# power-up and table build

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def calibrate(dut):
    params = load("tt")
    bench = await setup(dut, params)
    started = bench.macro.t
    locked = await bench.power_up(8, calibrate=True)
    assert locked, "no lock after calibrate"
    record("calibrate_lock_us", round((locked[1] - started) * 1e6, 3))
    bands = table_bands([await bench.read(TABLE + 4 * k) for k in range(8)])
    for n, band in bands.items():
        v = pll.lock_point(params, n, band)
        assert params.vwlo <= v <= params.vwhi, f"N = {n}: band {band} locks at {v:.3f} V, outside the window"
    settled, error = await bench.settled(8)
    dut._log.info("table %s", bands)
    assert settled, f"N = 8 after calibrate: output {error * 100:.3f} % from 8 fref"


# every adjacent ratio pair in both directions

@cocotb.test(timeout_time=2 * CASE_LIMIT_US, timeout_unit="us")
async def hops(dut):
    params = load("tt")
    bench = await setup(dut, params)
    assert await bench.power_up(8, calibrate=True), "no lock after calibrate"
    shared["pulse_bench"] = bench
    checked = 0
    record("hops_checked", 0)
    path = list(range(8, 16)) + list(range(14, 7, -1))
    worst = {}
    for old, new in zip(path, path[1:]):
        written = bench.macro.t
        await bench.write(RATIO, new - 8)
        found = await bench.wait_locked()
        if found is None:
            dut._log.error("hop %d -> %d: no lock confirmed within %g us", old, new, LOCK_LIMIT_US)
            continue
        settled, error = await bench.settled(new)
        worst[f"{old}->{new}"] = (round((found[1] - written) * 1e6, 3), round(error * 100, 6))
        if settled:
            checked += 1
            record("hops_checked", checked)
        else:
            dut._log.error("hop %d -> %d: output %.3f %% from N fref", old, new, error * 100)
    dut._log.info("hops (lock confirmed after us, frequency error %%): %s", worst)
    if worst:
        record("hop_lock_max_us", max(value[0] for value in worst.values()))
        record("hop_error_max_ppm", round(1e4 * max(value[1] for value in worst.values()), 2))
    assert checked == len(path) - 1, f"{checked} of {len(path) - 1} hops settled and confirmed"


# D6: the gated clock across band search, calibration and hops

@cocotb.test()
async def gate_pulses(dut):
    bench = shared.get("pulse_bench")
    assert bench is not None and bench.trace, "the hops case left no trace"
    times, freqs, ratios, enables = map(np.asarray, zip(*bench.trace))
    spans = measure.gate_spans(times, enables, freqs, D2S_CYCLES)
    shortest = measure.shortest_pulse(times, freqs, ratios, bench.params.fref, spans)
    assert shortest is not None, "the gate never opened"
    record("clk_out_min_pulse_pct", round(shortest, 3))
    held = [t for t in bench.hold_rises if any(a < t < b for a, b in spans)]
    assert not held, f"hold rose with the gate open at {held[:3]}"
    assert shortest >= PULSE_MIN_PCT, f"shortest gated pulse {shortest:.2f} % of the period"


# the reference stopped during band search

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def refstop_search(dut):
    record("refstop_failed", 0)
    bench = await setup(dut, load("tt"))
    await bench.write(RATIO, 15 - 8)
    await bench.write(CTRL, EN)
    assert await bench.wait_status(lambda s: bit(s, CAL_BUSY), 5.0), "band search never started"
    await bench.wait_us(1.0)
    bench.stop_ref()
    found = await bench.wait_status(lambda s: bit(s, CAL_ERR), 20.0)
    assert found, "no cal_err with the reference stopped in band search"
    status = found[0]
    record("refstop_failed", 1)
    assert bit(status, REF_LOST) and not bit(status, CAL_BUSY), f"STATUS {status:#x}: ref_lost clear or cal_busy set"


# S2: the reference stopped while locked (holdover), then back

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def holdover(dut):
    bench = await setup(dut, load("tt"))
    assert await bench.power_up(12), "no lock"
    await bench.wait_us(2.0)
    stopped = bench.macro.t
    bench.stop_ref()
    await bench.wait_us(2.0)
    falls = [t for t in bench.gate_falls if t > stopped]
    rises = [t for t in bench.hold_rises if t > stopped]
    assert falls and rises, f"after the stop: gate falls {len(falls)}, hold rises {len(rises)}"
    # d2s closes the gate two output cycles after clk_en falls
    closed = falls[0] + D2S_CYCLES / (12 * bench.params.fref)
    assert closed < rises[0], f"hold rose {(closed - rises[0]) * 1e9:.2f} ns before the gate closed"
    dut._log.info("holdover: gate closed %.1f ns, hold %.1f ns after the stop",
                  (falls[0] - stopped) * 1e9, (rises[0] - stopped) * 1e9)
    bench.start_ref()
    assert await bench.wait_locked(), "no lock after the reference returned"
    settled, error = await bench.settled(12)
    assert settled, f"after the reference returned: output {error * 100:.3f} % from 12 fref"


# D7: STATUS read while the reference is stopped

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def status_ref_stopped(dut):
    bench = await setup(dut, load("tt"))
    assert await bench.power_up(10), "no lock"
    status = await bench.read(STATUS)
    assert bit(status, LOCKED) and not bit(status, REF_LOST), f"STATUS {status:#x} before the stop"
    bench.stop_ref()
    found = await bench.wait_status(lambda s: bit(s, REF_LOST) and not bit(s, LOCKED), 5.0)
    assert found, "STATUS did not show ref_lost and locked cleared with the reference stopped"
    assert level(dut.irq) == 1, "no interrupt"
    await bench.write(STATUS, 1 << LOL)
    status = await bench.read(STATUS)
    assert not bit(status, LOL), f"lol not cleared by the bus with the reference stopped: {status:#x}"


# a dead ring: the count is below the floor

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def dead_ring(dut):
    bench = await setup(dut, load("tt"))
    bench.macro.dead = True
    await bench.write(RATIO, 11 - 8)
    await bench.write(CTRL, EN)
    found = await bench.wait_status(lambda s: bit(s, CAL_ERR), 20.0)
    assert found, "no cal_err with a dead ring"
    # the count floor ends the search: with no fdiv edge the watchdog cannot trip
    assert not bit(found[0], LOCKED) and not bit(found[0], CAL_BUSY) and not bit(found[0], REF_LOST), \
        f"STATUS {found[0]:#x}"
    assert not bench.gate_rises, "the gate opened on a dead ring"


# S4: a RATIO write clears locked at once, and lock is confirmed only at the new ratio

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def ratio_write(dut):
    bench = await setup(dut, load("tt"))
    assert await bench.power_up(10), "no lock"
    await bench.wait_us(2.0)
    await bench.write(RATIO, 11 - 8)
    status = await bench.read(STATUS)
    assert not bit(status, LOCKED) and bit(status, HOP_BUSY), f"STATUS {status:#x} right after the write"
    found = await bench.wait_locked()
    assert found, "no lock at the new ratio"
    error_new = bench.frequency_error(11, 32)
    error_old = bench.frequency_error(10, 32)
    assert error_new < error_old, (f"confirmed at {error_new * 100:.2f} % from 11 fref, "
                                   f"{error_old * 100:.2f} % from 10 fref")


# D8: fdiv within +-300 ps of ref, and the watchdog at fref/2 and fref/4

@cocotb.test(timeout_time=4 * CASE_LIMIT_US, timeout_unit="us")
async def lock_detector(dut):
    bench = await setup(dut, load("tt"))
    assert await bench.power_up(12), "no lock"
    await bench.wait_us(2.0)
    dropped = await bench.placed(PLACED_CYCLES, 1, PLACED_SPREAD, seed=8)
    status = await bench.read(STATUS)
    assert dropped == 0, f"locked low at {dropped} of {PLACED_CYCLES} reference rises"
    assert bit(status, LOCKED) and not bit(status, LOL), f"STATUS {status:#x} after {PLACED_CYCLES} cycles"
    for divide in (2, 4):
        await bench.placed(SLOW_CYCLES, divide)
        status = await bench.read(STATUS)
        assert not bit(status, REF_LOST), f"watchdog tripped at fref/{divide}: STATUS {status:#x}"


# D4: the table built cold, then the tile warms while locked

RAMP_US = 20.0
RAMP_STEPS = 40
AFTER_RAMP_US = 30.0


def share(params, v):
    return (v - params.vwlo) / (params.vwhi - params.vwlo)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def drift(dut):
    cold, hot = load("cold"), load("hot")
    n = json.loads((FOLDER / "cases.json").read_text())["drift_n"]
    bench = await setup(dut, cold)
    assert await bench.power_up(n, calibrate=True), "no lock after calibrate at -40 C"
    await bench.wait_us(2.0)
    band_cold = (await bench.read(TABLE + 4 * (n - 8))) & 0x7
    v_cold = bench.macro.x[0]
    started = bench.macro.t
    for step in range(1, RAMP_STEPS + 1):
        bench.macro.set_params(macro.blend(cold, hot, step / RAMP_STEPS))
        await bench.wait_us(RAMP_US / RAMP_STEPS)
    await bench.wait_us(AFTER_RAMP_US)
    found = await bench.wait_locked()
    assert found, f"N = {n}: no lock after warming"
    status = found[0]
    band_hot = (await bench.read(BAND)) & 0x7
    entry = await bench.read(TABLE + 4 * (n - 8))
    v_hot = bench.macro.x[0]
    searched = [t for t in bench.hold_rises if t > started]
    record("drift_n", n)
    record("drift_vctrl_share_cold", round(share(hot, v_cold), 4))
    record("drift_vctrl_share_hot", round(share(hot, v_hot), 4))
    record("drift_searches", len(searched))
    dut._log.info("N = %d: band %d at -40 C, %d at 125 C, vctrl %.3f -> %.3f V, %d searches, STATUS %#x",
                  n, band_cold, band_hot, v_cold, v_hot, len(searched), status)
    assert hot.vwlo <= v_hot <= hot.vwhi, f"vctrl {v_hot:.3f} V outside the window after warming"
    settled, error = await bench.settled(n)
    assert settled, f"after warming: output {error * 100:.3f} % from N fref"
    if searched:
        # a relock must be reported: a flag, or the new band in the table
        assert bit(status, LOL) or bit(status, NEAR_EDGE) or (entry & 0x7) != band_cold, \
            f"relocked without a report: STATUS {status:#x}, TABLE {entry:#x}"
    else:
        assert not bit(status, LOL), f"loss of lock without a search: STATUS {status:#x}"

    # a fresh start when hot, from the table's entry
    await bench.write(CTRL, 0)
    await bench.wait_us(1.0)
    await bench.write(CTRL, EN)
    assert await bench.wait_locked(), "no lock on a start at 125 C"
    record("drift_restart_vctrl_share", round(share(hot, bench.macro.x[0]), 4))
    settled, error = await bench.settled(n)
    assert settled, f"start at 125 C: output {error * 100:.3f} % from N fref"
    assert hot.vwlo <= bench.macro.x[0] <= hot.vwhi, f"start at 125 C: vctrl {bench.macro.x[0]:.3f} V outside the window"


# S1: near a window end with no better band

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def near_edge(dut):
    typical = load("tt")
    # No ratio's chosen band locks near a window end with the tt ring, so this tile's ring runs every
    # band faster by one factor: N = 8 then locks in band 0, the slowest, in the middle of the near zone.
    n = 8
    factor = macro.near_edge_factor(typical, n)
    record("near_edge_ring_factor", round(factor, 4))
    params = macro.faster(typical, factor)
    bench = await setup(dut, params)
    locked = await bench.power_up(n)
    assert locked, "no lock"
    found = await bench.wait_status(lambda s: bit(s, NEAR_EDGE) and bit(s, LOCKED), 30.0)
    assert found, "near_edge never set"
    band = (await bench.read(BAND)) & 0x7
    assert band == 0, f"relocked in band {band}"
    since = bench.macro.t
    await bench.wait_us(20.0)
    again = [t for t in bench.hold_rises if t > since]
    status = await bench.read(STATUS)
    record("near_edge_searches", len([t for t in bench.hold_rises if t > locked[1]]))
    assert not again, f"{len(again)} more searches after near_edge was set"
    assert bit(status, LOCKED) and bit(status, NEAR_EDGE), f"STATUS {status:#x} 20 us later"
    settled, error = await bench.settled(n)
    assert settled, f"output {error * 100:.3f} % from N fref"


# V1: RATIO writes back to back and during a hop

# (first, last) written back to back at each phase of the bus clock against ref, from lock at 12
RATIO_PAIRS = ((9, 11), (12, 10), (14, 13), (11, 15), (10, 8), (13, 12), (15, 9), (8, 14))


def bit_names(status):
    return f"{status:#04x} (locked {bit(status, LOCKED)}, hop_busy {bit(status, HOP_BUSY)})"


async def until_locked_at(bench, last, problems, label):
    """Poll STATUS after the last RATIO write: hop_busy must read 1 until STATUS shows lock, and lock
    must come at the last ratio written, then hold N fref."""
    dut = bench.dut
    start = bench.now()
    while (bench.now() - start) * FS < LOCK_LIMIT_US * 1e-6:
        status = await bench.read(STATUS)
        if bit(status, LOCKED) and not bit(status, CAL_BUSY):
            break
        if not bit(status, HOP_BUSY):
            problems.append(f"{label}: STATUS {bit_names(status)} before lock at N = {last}")
            return
        await bench.wait_us(0.25)
    else:
        problems.append(f"{label}: no lock within {LOCK_LIMIT_US:g} us of the last write")
        return
    ratio = await bench.read(RATIO)
    if level(dut.p) != last - 8 or ratio != last - 8:
        problems.append(f"{label}: STATUS {bit_names(status)} with p = {level(dut.p)}, RATIO = {ratio}, "
                        f"last written {last - 8}")
        return
    settled, error = await bench.settled(last)
    if not settled:
        problems.append(f"{label}: output {error * 100:.3f} % from {last} fref")


async def at_phase(bench, phase):
    """Wait until a write started now is taken by the bus at phase/8 of a reference period after a
    reference rise."""
    dut = bench.dut
    loop = bench.macro
    period_fs = round(bench.pclk_ns * 1e6)
    while True:
        await FallingEdge(dut.pclk)
        # the write that starts at the next fall is taken at the rise 1.5 bus cycles after it
        taken = (bench.now() + round(2.5 * period_fs) - bench.offset) * FS
        if int(8 * (((taken - loop.t_ref0) / loop.tref) % 1.0)) == phase:
            break


async def write_pair_at_phase(bench, first, last, phase):
    """Two RATIO writes back to back, the first taken by the bus at phase/8 of a reference period
    after a reference rise."""
    await at_phase(bench, phase)
    await bench.write(RATIO, first - 8)
    await bench.write(RATIO, last - 8)


async def ratio_pairs_at(dut, pclk_ns):
    bench = await setup(dut, load("tt"), pclk_ns)
    assert await bench.power_up(12, calibrate=True), "no lock after calibrate"
    problems = []
    for phase, (first, last) in enumerate(RATIO_PAIRS):
        await write_pair_at_phase(bench, first, last, phase)
        await until_locked_at(bench, last, problems, f"phase {phase}/8, {first} then {last}")
    assert not problems, "; ".join(problems)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def ratio_pairs(dut):
    await ratio_pairs_at(dut, PCLK_NS)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def ratio_pairs_fast(dut):
    await ratio_pairs_at(dut, PCLK_FAST_NS)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def ratio_during_hop(dut):
    bench = await setup(dut, load("tt"))
    assert await bench.power_up(14, calibrate=True), "no lock after calibrate"
    problems = []
    # a band hop (14 -> 8), the second write while the loop settles at vpre
    await bench.write(RATIO, 8 - 8)
    await bench.wait_us(0.5)
    await bench.write(RATIO, 10 - 8)
    status = await bench.read(STATUS)
    if not bit(status, HOP_BUSY) or bit(status, LOCKED):
        problems.append(f"STATUS {bit_names(status)} right after the write during the hop")
    await until_locked_at(bench, 10, problems, "8 then 10 during its hop")
    assert not problems, "; ".join(problems)


# V2: a valid stale entry, then calibrate: the band just found is used

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def stale_entry(dut):
    params = load("tt")
    n = 15
    right = pll.band_search(params, n)
    stale = next(band for band in (right + 1, right - 1)
                 if 0 <= band <= 7 and params.vwlo <= pll.lock_point(params, n, band) <= params.vwhi)
    bench = await setup(dut, params)
    await bench.write(TABLE + 4 * (n - 8), 0x8 | stale)
    assert await bench.power_up(n, calibrate=True), "no lock after calibrate"
    entry = await bench.read(TABLE + 4 * (n - 8))
    band = (await bench.read(BAND)) & 0x7
    status = await bench.read(STATUS)
    dut._log.info("N = %d: stale band %d, search %d, BAND %d, STATUS %#x", n, stale, entry & 0x7, band, status)
    assert entry & 0x7 != stale, f"calibrate stored the stale band {stale} again"
    assert band == entry & 0x7 and not bit(status, LOL), \
        f"locked in band {band}, the new entry is {entry & 0x7} (stale {stale}), STATUS {status:#x}"


# V3: en = 0 with ref stopped, then calibrate written with en

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def en_ref_stopped(dut):
    bench = await setup(dut, load("tt"))
    assert await bench.power_up(10), "no lock"
    problems = []
    bench.stop_ref()
    await bench.wait_us(0.5)
    await bench.write(CTRL, 0)
    await bench.wait_us(0.5)
    pins = {name: level(getattr(dut, name)) for name in ("en", "hold", "clk_en", "locked")}
    if pins != {"en": 0, "hold": 1, "clk_en": 0, "locked": 0}:
        problems.append(f"CTRL.en = 0 with ref stopped: pins {pins}")
    await bench.write(CTRL, EN | CALIBRATE)
    await bench.wait_us(0.5)
    bench.start_ref()
    found = await bench.wait_locked(CALIBRATE_LIMIT_US)
    if not found:
        problems.append("no lock after calibrate written with en")
    else:
        entries = [await bench.read(TABLE + 4 * k) for k in range(8)]
        missing = [8 + k for k, entry in enumerate(entries) if not entry & 0x8]
        if missing:
            problems.append(f"calibrate written with en was lost: no entry for N = {missing}")
    assert not problems, "; ".join(problems)


# V4: a reference gap of 100 fdiv edges in the window of band search's second trial

GAP_EDGES = 100


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def ref_gap_search(dut):
    timing = read_timing()
    n = 15
    bench = await setup(dut, load("tt"))
    loop = bench.macro
    await bench.write(RATIO, n - 8)
    await bench.write(CTRL, EN)
    start = bench.now()
    while len(bench.band_changes) < 2:
        assert (bench.now() - start) * FS < 10e-6, "band search did not reach its second trial"
        await bench.wait_us(0.01)
    trial = bench.band_changes[1][1]
    await Timer(round((timing.settle + 10) * loop.tref / FS), "fs")
    bench.stop_ref()
    rises = len(loop.fdiv_rises)
    while len(loop.fdiv_rises) < rises + GAP_EDGES:
        await bench.wait_us(0.01)
    bench.start_ref()
    found = await bench.wait_locked()
    assert found, "no lock after the gap"
    status = found[0]
    stored = (await bench.read(TABLE + 4 * (n - 8))) & 0x7
    right = pll.band_search(bench.params, n, timing)
    dut._log.info("gap in the trial of band %d: band %d stored, %d by the model's search, STATUS %#x",
                  trial, stored, right, status)
    problems = []
    if not bit(status, REF_LOST) or bit(status, CAL_ERR):
        problems.append(f"STATUS {status:#x} after the gap: ref_lost clear or cal_err set")
    if stored != right:
        problems.append(f"band {stored} stored after the gap, {right} by the model's search")
    assert not problems, "; ".join(problems)


# V5: a hop issued while fdiv is stalled at the previous launch

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def fdiv_stall_hop(dut):
    params = load("tt")
    start, first, last = 10, 13, 14
    bench = await setup(dut, params)
    assert await bench.power_up(start), "no lock"
    here = (await bench.read(BAND)) & 0x7
    # first and last share a band other than the start's, so first is a band hop and last a same-band hop
    shared_band = next(band for band in range(8) if band != here
                       and all(params.vwlo <= pll.lock_point(params, n, band) <= params.vwhi for n in (first, last)))
    for n in (first, last):
        await bench.write(TABLE + 4 * (n - 8), 0x8 | shared_band)
    holds = len(bench.hold_rises)
    await bench.write(RATIO, first - 8)
    while len(bench.hold_rises) == holds:
        await bench.wait_us(0.005)
    # fdiv stops before the divider takes the first ratio, and runs again once the second is issued
    bench.macro.fdiv_stalled = True
    await bench.write(RATIO, last - 8)
    await bench.wait_us(1.0)
    bench.macro.fdiv_stalled = False
    problems = []
    await until_locked_at(bench, last, problems, f"{first} then {last} with fdiv stalled")
    assert not problems, "; ".join(problems)


# a search started with vctrl away from vpre: relock from each window end, start of a discharged filter

# At N = 8 the tt bands 0 and 1 count 25 and 39, equally far from W, so that choice turns on the window's
# phase and says nothing about settling.
SEARCH_RATIOS = range(9, 16)
# vctrl at the first window may move a count by at most this share of one count
COUNT_SHARE = 0.25


def offset_limit(params):
    """The vctrl error that moves the first trial's count (band 4, at vpre) by COUNT_SHARE of a count."""
    return COUNT_SHARE / (read_timing().window * abs(pll.dlnf_dv(params, 4, params.vpre)))


def first_window_offset(bench, since):
    """vctrl - vpre at the opening of the first window of the search whose band changes after since."""
    loop = bench.macro
    changes = [t for t, _ in bench.band_changes if t > since]
    if not changes:
        return None
    opened = changes[0] + (read_timing().settle + 0.5) * loop.tref
    rises = np.asarray(loop.ref_rises)
    k = int(np.searchsorted(rises, opened))
    if k >= len(rises):
        return None
    return loop.v_at_ref[k] - loop.p.vpre


def record_worst(name, value):
    path = FOLDER / "figures.json"
    figures = json.loads(path.read_text()) if path.exists() else {}
    record(name, max(figures.get(name, value), value))


async def search_outcome(bench, n, label, right, since, problems, figure):
    """After a search at N: the stored band must be the model's settled one and the loop must lock in it."""
    found = await bench.wait_locked()
    if found is not None:
        record_worst(figure, round((found[1] - since) * 1e6, 3))
    offset = first_window_offset(bench, since)
    if offset is not None:
        record_worst("search_offset_max_mv", round(abs(offset) * 1e3, 2))
    shown = "unknown" if offset is None else f"{offset * 1e3:+.1f} mV"
    limit = offset_limit(bench.params)
    if offset is None or abs(offset) > limit:
        problems.append(f"N = {n}, {label}: vctrl {shown} from vpre at the first window, over {limit * 1e3:.1f} mV")
    if found is None:
        problems.append(f"N = {n}, {label}: no lock within {LOCK_LIMIT_US:g} us")
        return
    stored = (await bench.read(TABLE + 4 * (n - 8))) & 0x7
    band = (await bench.read(BAND)) & 0x7
    bench.dut._log.info("N = %d, %s: vctrl %s from vpre at the first window, band %d stored, %d by the model",
                        n, label, shown, stored, right)
    if stored != right or band != right:
        problems.append(f"N = {n}, {label}: band {stored} stored and {band} in use, {right} by the model's "
                        f"settled search (vctrl {shown} from vpre at the first window)")
        return
    settled, error = await bench.settled(n)
    if not settled:
        problems.append(f"N = {n}, {label}: output {error * 100:.3f} % from N fref")


async def after_hold(bench, holds, limit_us=5.0):
    start = bench.now()
    while len(bench.hold_rises) == holds:
        if (bench.now() - start) * FS > limit_us * 1e-6:
            return False
        await bench.wait_us(0.01)
    return True


@cocotb.test(timeout_time=2 * CASE_LIMIT_US, timeout_unit="us")
async def relock_window_ends(dut):
    params = load("tt")
    bench = await setup(dut, params)
    assert await bench.power_up(SEARCH_RATIOS[0]), "no lock"
    problems = []
    for n in SEARCH_RATIOS:
        right = pll.band_search(params, n)
        if n != SEARCH_RATIOS[0]:
            # a band hop to a ratio with no entry searches from the last lock point
            since = bench.macro.t
            await bench.write(RATIO, n - 8)
            await search_outcome(bench, n, "hop with search", right, since, problems, "search_hop_lock_max_us")
        for end, v in (("vwlo", params.vwlo), ("vwhi", params.vwhi)):
            bench.macro.held_from = v
            since, holds = bench.macro.t, len(bench.hold_rises)
            await bench.write(CTRL, EN | RELOCK)
            if not await after_hold(bench, holds):
                problems.append(f"N = {n}: relock never held the loop")
                continue
            await search_outcome(bench, n, f"relock from {end}", right, since, problems, "relock_lock_max_us")
    assert not problems, "; ".join(problems)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def discharged_start(dut):
    params = load("tt")
    bench = await setup(dut, params)
    # the filter discharged to 0 V while en was low
    bench.macro.start_v = 0.0
    problems = []
    for n in SEARCH_RATIOS:
        await bench.write(CTRL, 0)
        await bench.wait_us(1.0)
        since = bench.macro.t
        await bench.write(RATIO, n - 8)
        await bench.write(CTRL, EN)
        await search_outcome(bench, n, "start from 0 V", pll.band_search(params, n), since, problems,
                             "start_lock_max_us")
    assert not problems, "; ".join(problems)


# a calibrate or relock write: STATUS busy from the write's own edge until the command's lock

COMMAND_RATIO = 12
# calibrate at the first phase, relock at the others, written twice back to back at odd phases
COMMANDS = (CALIBRATE,) + (RELOCK,) * 7
# reads made back to back after the write, then one every 0.25 us
BURST_US = 2.0


async def command_at(bench, phase, command, problems):
    label = f"phase {phase}/8, {'calibrate' if command == CALIBRATE else 'relock'}"
    holds, found = len(bench.hold_rises), len(problems)
    await at_phase(bench, phase)
    written = bench.now()
    await bench.write(CTRL, EN | command)
    if phase % 2:
        await bench.write(CTRL, EN | command)
    limit = CALIBRATE_LIMIT_US if command == CALIBRATE else LOCK_LIMIT_US
    reads = 0
    while True:
        status = await bench.read(STATUS)
        reads += 1
        if bit(status, LOCKED) and not bit(status, CAL_BUSY) and not bit(status, HOP_BUSY):
            break
        if not bit(status, CAL_BUSY) or bit(status, LOCKED):
            problems.append(f"{label}: read {reads} after the write, {(bench.now() - written) * FS * 1e6:.2f} us, "
                            f"shows STATUS {status:#04x} (locked {bit(status, LOCKED)}, cal_busy {bit(status, CAL_BUSY)})")
            break
        if (bench.now() - written) * FS > limit * 1e-6:
            problems.append(f"{label}: no lock within {limit:g} us")
            return
        if (bench.now() - written) * FS > BURST_US * 1e-6:
            await bench.wait_us(0.25)
    if len(problems) == found and len(bench.hold_rises) == holds:
        problems.append(f"{label}: read {reads} after the write shows the old lock, STATUS {status:#04x}")
    if len(problems) > found:
        # the next phase starts from a lock all the same
        await bench.wait_us(2.0)
        await bench.wait_locked(limit)
        return
    record_worst("command_lock_max_us", round((bench.now() - written) * FS * 1e6, 3))
    band = (await bench.read(BAND)) & 0x7
    right = pll.band_search(bench.params, COMMAND_RATIO)
    if band != right:
        problems.append(f"{label}: locked in band {band}, {right} by the model's search")
    if command == CALIBRATE:
        entries = [await bench.read(TABLE + 4 * k) for k in range(8)]
        missing = [8 + k for k, entry in enumerate(entries) if not entry & 0x8]
        if missing:
            problems.append(f"{label}: no table entry for N = {missing}")
    settled, error = await bench.settled(COMMAND_RATIO)
    if not settled:
        problems.append(f"{label}: output {error * 100:.3f} % from {COMMAND_RATIO} fref")


async def command_status_at(dut, pclk_ns):
    bench = await setup(dut, load("tt"), pclk_ns)
    assert await bench.power_up(COMMAND_RATIO), "no lock"
    problems = []
    for phase, command in enumerate(COMMANDS):
        await command_at(bench, phase, command, problems)
    assert not problems, "; ".join(problems)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def command_status(dut):
    await command_status_at(dut, PCLK_NS)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def command_status_fast(dut):
    await command_status_at(dut, PCLK_FAST_NS)


# no reference from reset: ref_lost and irq a stated count of pclk cycles after CTRL.en, then none
# once the reference runs

ABSENT_RATIO = 10
# irq rises at this pclk edge after the edge that takes the CTRL.en write (rtl/README.md)
ABSENT_IRQ_CYCLES = 65
RUNNING_US = 20.0


async def ref_absent_at(dut, pclk_ns):
    bench = Bench(dut, load("tt"), pclk_ns)
    bench.stop_ref()
    await bench.start()
    await bench.write(RATIO, ABSENT_RATIO - 8)
    await bench.write(CTRL, EN)
    # the write returns half a cycle after the edge that took it
    cycles = 0
    while cycles < 4 * ABSENT_IRQ_CYCLES:
        await RisingEdge(dut.pclk)
        cycles += 1
        await ReadOnly()
        if level(dut.irq) == 1:
            break
    record_worst("ref_absent_irq_cycles", cycles)
    assert level(dut.irq) == 1, f"no irq {cycles} pclk cycles after CTRL.en with no reference"
    status = await bench.read(STATUS)
    dut._log.info("pclk %g ns: irq %d cycles after CTRL.en, STATUS %#04x", pclk_ns, cycles, status)
    problems = []
    if cycles > ABSENT_IRQ_CYCLES:
        problems.append(f"irq {cycles} pclk cycles after CTRL.en, over {ABSENT_IRQ_CYCLES}")
    if not bit(status, REF_LOST) or bit(status, LOCKED):
        problems.append(f"STATUS {status:#04x} with no reference: ref_lost clear or locked set")

    # cleared by the bus like any sticky flag
    await bench.write(STATUS, 1 << REF_LOST)
    status = await bench.read(STATUS)
    if bit(status, REF_LOST) or level(dut.irq) != 0:
        problems.append(f"STATUS {status:#04x}, irq {level(dut.irq)} after ref_lost was cleared")

    # the reference starts: lock, and no flag while it runs
    bench.start_ref()
    found = await bench.wait_locked()
    if not found:
        problems.append("no lock once the reference runs")
    else:
        await bench.wait_us(RUNNING_US)
        status = await bench.read(STATUS)
        if status & ((1 << REF_LOST) | (1 << LOL) | (1 << CAL_ERR)) or level(dut.irq) != 0:
            problems.append(f"STATUS {status:#04x}, irq {level(dut.irq)} with the reference running "
                            f"{RUNNING_US:g} us after lock")
        settled, error = await bench.settled(ABSENT_RATIO)
        if not settled:
            problems.append(f"output {error * 100:.3f} % from {ABSENT_RATIO} fref")
    assert not problems, "; ".join(problems)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def ref_absent_start(dut):
    await ref_absent_at(dut, PCLK_NS)


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def ref_absent_start_fast(dut):
    await ref_absent_at(dut, PCLK_FAST_NS)
