import json
import os

import cocotb

from benches.firmware import library, measure
from benches.logic import macro
from benches.logic.cases import FOLDER, PCLK_NS, level, load, record, record_worst, setup
from model import pll
from model.timing import read_timing

TIMING = read_timing()
# S4: at every confirmation the output, averaged over the last lock window, lies within the lock
# detector's tolerance of N fref (1 count in 32, 3.1 %). A confirmation taken from the old ratio's
# status is off by at least 1/15 (6.7 %).
TOLERANCE = TIMING.tolerance / TIMING.window

# the bench's bus takes three pclk cycles a read
READS_PER_US = int(1e3 / (3 * PCLK_NS))
# the host's tick when the firmware has no access to make
IDLE_US = 0.25

CASE_LIMIT_US = 600
LOCK_LIMIT_US = 150.0
TABLE_LIMIT_US = 300.0

RATIO_WALK = (9, 10, 11, 12, 13, 14, 15, 8)
# every band 1.5 times faster at once: band 1 cannot reach 10 fref within the window, so a lock window
# fails (doc/notes/firmware-lol-ring-step.md)
RING_STEP = 1.5
# all ones, and locked with hop_busy, which the register never shows
GARBLED_READS = (0xFFFFFFFF, 0x41)

CTRL, STATUS = 0x00, 0x08
CALIBRATE, RELOCK = 0x2, 0x4
LOCKED, CAL_BUSY, HOP_BUSY = 0x1, 0x4, 0x40


def library_path():
    path = os.environ.get("RR_FW_LIB")
    if not path:
        raise AssertionError("RR_FW_LIB does not name the firmware library")
    return path


class Run:
    """The firmware stepped against the RTL: every access it returns is made on the bus, and every
    lock it confirms is checked against the model's output."""

    def __init__(self, bench):
        self.bench = bench
        self.fw = library.Firmware(library_path(), READS_PER_US)
        self.last = 0
        self.confirmed = 0
        self.checked = []
        self.problems = []
        self.corrupt = []
        # STATUS reads after a calibrate or relock write that still show the old lock
        self.command = False
        self.stale = 0

    async def step(self):
        op, address, data = self.fw.step(self.last)
        self.last = 0
        if op == library.OP_READ:
            self.last = await self.bench.read(address)
            if address == STATUS:
                self.watch_command(self.last)
                if self.corrupt:
                    self.last = self.corrupt.pop(0)
        elif op == library.OP_WRITE:
            await self.bench.write(address, data)
            if address == CTRL and data & (CALIBRATE | RELOCK):
                self.command = True
        else:
            await self.bench.wait_us(IDLE_US)
        report = self.fw.report()
        if report.confirmations != self.confirmed:
            self.confirmed = report.confirmations
            self.check(report)
        return report

    def watch_command(self, status):
        if not self.command:
            return
        if status & LOCKED and not status & CAL_BUSY:
            self.stale += 1
            record_worst("command_stale_reads", self.stale)
        else:
            self.command = False
            self.stale = 0

    def check(self, report):
        loop = self.bench.macro
        n = report.ratio
        t_start, t_end, freq = pll.cycle_frequency(loop)
        error = measure.window_error(t_start, t_end, freq, n * loop.p.fref, loop.t, TIMING.window)
        self.checked.append((n, error))
        self.bench.dut._log.info("lock confirmed at N = %d, band %d: output %.4f %% from N fref", n, report.band,
                                 error * 100)
        if error > TOLERANCE:
            self.problems.append(f"lock confirmed at N = {n} with the output {error * 100:.2f} % from N fref")

    async def until(self, done, limit_us, what):
        start = self.bench.now()
        while (self.bench.now() - start) * 1e-15 < limit_us * 1e-6:
            report = await self.step()
            if done(report):
                return report
        report = self.fw.report()
        raise AssertionError(f"{what}: not within {limit_us:g} us, firmware {report.state_name}, "
                             f"STATUS {report.status:#x}")

    async def dwell(self, us):
        start = self.bench.now()
        while (self.bench.now() - start) * 1e-15 < us * 1e-6:
            await self.step()

    def finish(self):
        worst = max((error for _, error in self.checked), default=0.0)
        report = self.fw.report()
        self.bench.dut._log.info(
            "firmware %s at N = %d: %d confirmations checked, worst %.4f %%; flags seen %s, branches %s, "
            "recoveries %d, faults %d, garbled reads %d", report.state_name, report.ratio, len(self.checked),
            worst * 100, dict(zip(library.CAUSES, report.flags_seen)), dict(zip(library.CAUSES, report.branches)),
            report.recoveries, report.faults, report.garbled)
        record_worst("confirm_error_max_pct", round(worst * 100, 4))
        record_sum("confirmations_checked", len(self.checked))
        assert not self.problems, "; ".join(self.problems)


def record_sum(name, value):
    path = FOLDER / "figures.json"
    found = json.loads(path.read_text()) if path.exists() else {}
    record(name, found.get(name, 0) + value)


def locked_at(n, recoveries=0):
    return lambda report: report.state_name == "locked" and report.ratio == n and report.recoveries >= recoveries


async def started(dut, n, params=None, table=False):
    bench = await setup(dut, params or load("tt"))
    run = Run(bench)
    assert run.fw.start(n) == 0
    if table:
        run.fw.build_table()
    return bench, run


# power-up: en and the first band search

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def power_up(dut):
    params = load("tt")
    bench, run = await started(dut, 12, params)
    report = await run.until(locked_at(12), LOCK_LIMIT_US, "power-up at N = 12")
    right = pll.band_search(params, 12, TIMING)
    assert report.band == right, f"locked in band {report.band}, {right} by the model's search"
    assert report.confirmations == 1 and sum(report.branches) == 0, "a recovery branch at power-up"
    run.finish()


# the band table, then every ratio

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def table_build(dut):
    params = load("tt")
    bench, run = await started(dut, 8, params, table=True)
    report = await run.until(lambda r: r.state_name == "locked" and r.table_built, TABLE_LIMIT_US, "table build")
    for k, entry in enumerate(report.table):
        v = pll.lock_point(params, 8 + k, entry & 0x7)
        assert params.vwlo <= v <= params.vwhi, f"N = {8 + k}: band {entry & 0x7} locks at {v:.3f} V, outside the window"
    dut._log.info("table %s", [entry & 0x7 for entry in report.table])
    assert report.confirmations == 2 and sum(report.branches) == 0, "a recovery branch in the table build"
    run.finish()


@cocotb.test(timeout_time=2 * CASE_LIMIT_US, timeout_unit="us")
async def ratios(dut):
    record("ratios_locked", 0)
    bench, run = await started(dut, 8, table=True)
    await run.until(lambda r: r.state_name == "locked" and r.table_built, TABLE_LIMIT_US, "table build")
    locked = set()
    for n in RATIO_WALK:
        checks = len(run.checked)
        assert run.fw.set_ratio(n) == 0
        report = await run.until(locked_at(n), LOCK_LIMIT_US, f"ratio {n}")
        fresh = run.checked[checks:]
        if fresh and fresh[-1][0] == n and fresh[-1][1] <= TOLERANCE and level(dut.p) == n - 8:
            locked.add(n)
            record("ratios_locked", len(locked))
        else:
            run.problems.append(f"N = {n}: no checked confirmation (p = {level(dut.p)})")
    assert sum(run.fw.report().branches) == 0, "a recovery branch while setting the ratios"
    run.finish()


# recovery from each error flag

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def recover_lol(dut):
    params = load("tt")
    bench, run = await started(dut, 10, params)
    await run.until(locked_at(10), LOCK_LIMIT_US, "power-up at N = 10")
    await run.dwell(2.0)
    # every band of the ring steps faster at once
    bench.macro.set_params(macro.faster(params, RING_STEP))
    report = await run.until(locked_at(10, recoveries=1), LOCK_LIMIT_US, "relock after the ring's step")
    assert report.branch("lol") == 1 and report.faults == 0, \
        f"branches {list(report.branches)}, faults {report.faults}"
    run.finish()


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def recover_ref_lost(dut):
    bench, run = await started(dut, 12)
    await run.until(locked_at(12), LOCK_LIMIT_US, "power-up at N = 12")
    await run.dwell(2.0)
    bench.stop_ref()
    await run.until(lambda r: r.branch("ref_lost") == 1, 10.0, "the ref_lost branch with the reference stopped")
    await run.dwell(2.0)
    bench.start_ref()
    report = await run.until(locked_at(12, recoveries=1), LOCK_LIMIT_US, "relock after the reference returned")
    assert report.faults == 0 and report.branch("cal_err") == 0, \
        f"branches {list(report.branches)}, faults {report.faults}"
    run.finish()


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def recover_cal_err(dut):
    bench, run = await started(dut, 15)
    await run.until(lambda r: r.status & CAL_BUSY, 20.0, "band search at power-up")
    await run.dwell(1.0)
    bench.stop_ref()
    # ref_lost comes from pclk within 64 cycles and opens the recovery; the search error follows from
    # the watchdog and climbs to the relock rung
    report = await run.until(lambda r: r.seen("cal_err"), 30.0, "cal_err with the reference stopped")
    assert report.branch("ref_lost") == 1 and report.faults == 0, \
        f"branches {list(report.branches)}, faults {report.faults}"
    await run.dwell(2.0)
    bench.start_ref()
    report = await run.until(locked_at(15, recoveries=1), LOCK_LIMIT_US, "lock after the reference returned")
    assert report.faults == 0, f"fault {library.CAUSES[report.fault_cause]}"
    run.finish()


@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def recover_dead_ring(dut):
    bench, run = await started(dut, 11)
    bench.macro.dead = True
    report = await run.until(lambda r: r.state_name == "fault", LOCK_LIMIT_US, "fault with a dead ring")
    assert report.branch("cal_err") == 1 and library.CAUSES[report.fault_cause] == "cal_err", \
        f"branches {list(report.branches)}, faults {report.faults}"
    assert level(dut.en) == 0 and level(dut.hold) == 1, "the macro is not off after the fault"
    assert not bench.gate_rises, "the gate opened on a dead ring"
    # the ring runs again and the governor starts afresh
    bench.macro.dead = False
    assert run.fw.start(11) == 0
    report = await run.until(locked_at(11), LOCK_LIMIT_US, "start after the fault")
    run.finish()


# near_edge: the logic's own search, no error; the lock after it is confirmed afresh

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def near_edge(dut):
    typical = load("tt")
    # the logic bench's near-edge tile: band 0 locks N = 8 in the near zone
    params = macro.faster(typical, macro.near_edge_factor(typical, 8))
    bench, run = await started(dut, 8, params)
    report = await run.until(lambda r: r.state_name == "locked" and r.near_edge, LOCK_LIMIT_US,
                             "lock with near_edge at N = 8")
    assert report.confirmations == 2 and report.band == 0, \
        f"{report.confirmations} confirmations, band {report.band}"
    assert sum(report.branches) == 0 and sum(report.flags_seen) == 0, f"branches {list(report.branches)}"
    run.finish()


# garbled STATUS reads during a hop

@cocotb.test(timeout_time=CASE_LIMIT_US, timeout_unit="us")
async def garbled_status(dut):
    bench, run = await started(dut, 9)
    await run.until(locked_at(9), LOCK_LIMIT_US, "power-up at N = 9")
    run.fw.set_ratio(10)
    run.corrupt = list(GARBLED_READS)
    report = await run.until(locked_at(10), LOCK_LIMIT_US, "hop to 10 with garbled reads")
    assert report.garbled == len(GARBLED_READS) and sum(report.branches) == 0 and report.faults == 0, \
        f"garbled {report.garbled}, branches {list(report.branches)}"
    run.finish()


# no reference at power-up: the logic's ref_lost opens the recovery, and every rung times out

# three of the firmware's lock limits (192 us each at 16 reads a microsecond) and the flag's own delay
ABSENT_FAULT_US = 700.0
ABSENT_FLAG_US = 5.0


@cocotb.test(timeout_time=2 * CASE_LIMIT_US, timeout_unit="us")
async def ref_absent_start(dut):
    params = load("tt")
    bench = await setup(dut, params)
    bench.stop_ref()
    run = Run(bench)
    assert run.fw.start(10) == 0
    await run.until(lambda r: r.seen("ref_lost"), ABSENT_FLAG_US, "ref_lost with no reference")
    report = await run.until(lambda r: r.state_name == "fault", ABSENT_FAULT_US, "fault with no reference")
    cause = library.CAUSES[report.fault_cause]
    assert report.branch("ref_lost") == 1 and cause == "ref_lost", f"branches {list(report.branches)}, fault {cause}"
    assert report.branch("timeout") == 0 and not report.seen("cal_err"), f"branches {list(report.branches)}"
    assert level(dut.en) == 0, "en high with no reference"
    bench.start_ref()
    assert run.fw.start(10) == 0
    await run.until(locked_at(10), LOCK_LIMIT_US, "start once the reference is there")
    run.finish()
