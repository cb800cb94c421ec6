import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches.firmware import library, measure  # noqa: E402

sys.path.insert(0, str(ROOT / "fw"))
import gen_regs  # noqa: E402

CTRL, RATIO, STATUS, BAND = 0x00, 0x04, 0x08, 0x0C
TABLE = 0x20
LOCKED, LOL, CAL_BUSY, CAL_ERR, REF_LOST, NEAR_EDGE, HOP_BUSY = (1 << bit for bit in range(7))
EN, CALIBRATE, RELOCK = 1, 2, 4
READS_PER_US = 2
FREF = 64e6


@pytest.fixture(scope="module")
def lib_path(tmp_path_factory):
    folder = tmp_path_factory.mktemp("fw")
    subprocess.run(["make", "--no-print-directory", "-s", "fw", f"FW_DIR={folder}"], cwd=ROOT, check=True,
                   stdout=subprocess.DEVNULL)
    return folder / "librr_fw.so"


@pytest.fixture
def firmware(lib_path):
    return library.Firmware(lib_path, READS_PER_US)


@pytest.fixture
def fake():
    return Fake()


@pytest.fixture
def bus(firmware, fake):
    return Bus(firmware, fake)


class Fake:
    """rr_ctrl's registers as the firmware sees them, in reads of STATUS rather than in time. A RATIO
    write clears locked and sets hop_busy at once (S4). A calibrate or relock reaches the sequencer
    `crossing` reads after its write, so STATUS shows the old lock until then."""

    def __init__(self, lock_reads=3, search_reads=4, crossing=2, bands=(1, 2, 3, 3, 4, 5, 5, 6)):
        self.lock_reads, self.search_reads, self.crossing = lock_reads, search_reads, crossing
        self.bands = bands
        self.en = 0
        self.ratio = 0
        self.table = [0] * 8
        self.flags = 0
        self.locked = False
        self.busy = False
        self.hop = False
        self.band = 0
        self.events = []
        self.dead = False
        self.never = False
        self.garble = []
        self.log = []

    def schedule(self, reads, action):
        self.events.append([reads, action])

    def tick(self):
        due = [event for event in self.events if event[0] <= 1]
        self.events = [[reads - 1, action] for reads, action in self.events if reads > 1]
        for _, action in due:
            action()

    # the sequencer

    def search(self, then_lock=True, ratios=None):
        self.locked = False
        self.busy = True

        def done():
            self.busy = False
            if self.dead:
                self.flags |= CAL_ERR
                return
            for k in ratios if ratios is not None else [self.ratio]:
                self.table[k] = 0x8 | self.bands[k]
            self.band = self.bands[self.ratio]
            if then_lock:
                self.acquire()

        self.schedule(self.search_reads * (len(ratios) if ratios else 1), done)

    def acquire(self):
        def lock():
            if self.never or not self.en:
                return
            self.locked = True
            self.hop = False

        self.schedule(self.lock_reads, lock)

    def start(self):
        if self.table[self.ratio] & 0x8:
            self.band = self.table[self.ratio] & 0x7
            self.acquire()
        else:
            self.search()

    def lose_lock(self, flags):
        """lol or ref_lost: the sequencer searches again by itself"""
        self.flags |= flags
        self.locked = False
        self.search()

    # the bus

    def write(self, address, data):
        self.log.append(("w", address, data))
        if address == CTRL:
            was = self.en
            self.en = data & EN
            if not self.en:
                self.locked = self.busy = False
                self.events = []
            elif not was:
                self.start()
            elif data & CALIBRATE:
                self.schedule(self.crossing, lambda: self.search(ratios=list(range(8))))
            elif data & RELOCK:
                self.schedule(self.crossing, self.search)
        elif address == RATIO:
            self.ratio = data & 0x7
            self.hop = True
            self.locked = False
            if self.en:
                self.start()
            else:
                self.hop = False
        elif address == STATUS:
            self.flags &= ~(data & (LOL | CAL_ERR | REF_LOST))
        elif TABLE <= address < TABLE + 32:
            self.table[(address - TABLE) // 4] = data & 0xF

    def read(self, address):
        if address == STATUS:
            self.tick()
            value = self.garble.pop(0) if self.garble else self.status()
        elif address == RATIO:
            value = self.ratio
        elif address == BAND:
            value = self.band
        elif TABLE <= address < TABLE + 32:
            value = self.table[(address - TABLE) // 4]
        else:
            value = 0
        self.log.append(("r", address, value))
        return value

    def status(self):
        value = self.flags
        if self.locked and not self.hop and self.en:
            value |= LOCKED
        if self.busy:
            value |= CAL_BUSY
        if self.hop:
            value |= HOP_BUSY
        return value


class Bus:
    """Performs each access on the fake and hands the data of a read to the next step."""

    def __init__(self, firmware, fake):
        self.firmware, self.fake = firmware, fake
        self.last = 0

    def run(self, done, steps=2000):
        for _ in range(steps):
            op, address, data = self.firmware.step(self.last)
            self.last = 0
            if op == library.OP_READ:
                self.last = self.fake.read(address)
            elif op == library.OP_WRITE:
                self.fake.write(address, data)
            else:
                self.fake.log.append(("none", 0, 0))
                self.fake.tick()
            report = self.firmware.report()
            if done(report):
                return report
        raise AssertionError(f"not done after {steps} steps, state {self.firmware.report().state_name}")


def locked_at(n, recoveries=0):
    return lambda report: report.state_name == "locked" and report.ratio == n and report.recoveries == recoveries


def writes(fake):
    return [(address, data) for kind, address, data in fake.log if kind == "w"]


# register header

def test_header_is_current(tmp_path):
    fresh = tmp_path / "rr_regs.h"
    assert gen_regs.main(["gen_regs.py", str(fresh)]) == 0
    assert fresh.read_text() == (ROOT / "fw" / "rr_regs.h").read_text()
    assert fresh.read_text().startswith("/* fw/rr_regs.h: generated by fw/gen_regs.py")


def test_header_from_a_garbled_table():
    manual = (ROOT / "rtl" / "README.md").read_text()
    with pytest.raises(gen_regs.TableError):
        gen_regs.parse(manual.replace("| 0x08 | STATUS | 0 |", "| 0x08 | STATUS | zero |"))
    with pytest.raises(gen_regs.TableError):
        gen_regs.parse(manual.replace("## Registers", "## Register map"))


# normal operation, access by access

def test_idle_until_asked(firmware):
    assert firmware.step(0) == (library.OP_NONE, 0, 0)
    assert firmware.report().state_name == "off"


def test_ratio_outside_range_refused(firmware):
    assert firmware.start(16) == -1 and firmware.start(7) == -1 and firmware.set_ratio(20) == -1
    assert firmware.step(0)[0] == library.OP_NONE


def test_power_up_accesses(bus, fake):
    bus.firmware.start(12)
    report = bus.run(locked_at(12))
    assert writes(fake) == [(CTRL, 0), (STATUS, LOL | CAL_ERR | REF_LOST), (RATIO, 4), (CTRL, EN)]
    reads = [address for kind, address, _ in fake.log if kind == "r"]
    # polls until lock, RATIO and BAND to confirm it, then STATUS watched
    assert set(reads[:-3]) == {STATUS} and reads[-3:] == [RATIO, BAND, STATUS]
    assert report.confirmations == 1 and report.band == fake.bands[4]


def test_table_build_waits_for_the_command(firmware):
    fake = Fake(crossing=5)
    bus = Bus(firmware, fake)
    firmware.start(8)
    firmware.build_table()
    bus.run(lambda r: r.confirmations == 1)
    assert firmware.report().table_built == 0
    # the step that confirmed lock at 8 has issued the command already
    start = len(fake.log) - 1
    report = bus.run(lambda r: r.state_name == "locked" and r.table_built)
    log = fake.log[start:]
    assert log[0] == ("w", CTRL, EN | CALIBRATE)
    # STATUS shows the old lock until the command arrives: nothing is confirmed before cal_busy was seen
    first_busy = next(i for i, (kind, address, value) in enumerate(log) if address == STATUS and value & CAL_BUSY)
    assert all(address == STATUS for _, address, _ in log[1:first_busy])
    assert any(value & LOCKED for kind, address, value in log[1:first_busy] if address == STATUS)
    tables = [address for _, address, _ in log if address >= TABLE]
    assert tables == [TABLE + 4 * k for k in range(8)]
    assert list(report.table) == [0x8 | band for band in fake.bands]
    assert report.confirmations == 2


def test_hop(bus, fake):
    bus.firmware.start(10)
    bus.run(locked_at(10))
    start = len(fake.log)
    bus.firmware.set_ratio(13)
    report = bus.run(locked_at(13))
    log = fake.log[start:]
    assert log[0] == ("w", RATIO, 5)
    assert log[-3:] == [("r", RATIO, 5), ("r", BAND, fake.bands[5]), ("r", STATUS, LOCKED)]
    assert report.confirmations == 2 and sum(report.branches) == 0


def test_stop(bus, fake):
    bus.firmware.start(9)
    bus.run(locked_at(9))
    bus.firmware.stop()
    assert bus.firmware.step(bus.last) == (library.OP_WRITE, CTRL, 0)
    assert bus.firmware.step(0) == (library.OP_NONE, 0, 0)
    assert bus.firmware.report().state_name == "off"


# error flags and their recovery branches

@pytest.mark.parametrize("flag, cause", [(LOL, "lol"), (REF_LOST, "ref_lost"), (LOL | REF_LOST, "ref_lost")])
def test_logic_relocks_by_itself(bus, fake, flag, cause):
    bus.firmware.start(11)
    bus.run(locked_at(11))
    fake.lose_lock(flag)
    start = len(fake.log)
    report = bus.run(locked_at(11, recoveries=1))
    assert writes(fake)[4:] == [(STATUS, flag)]
    assert fake.log[start:].count(("w", STATUS, flag)) == 1
    assert report.branch(cause) == 1 and report.recoveries == 1 and report.confirmations == 2


def test_cal_err_relocks(bus, fake):
    bus.firmware.start(14)
    bus.run(locked_at(14))
    fake.flags |= CAL_ERR
    fake.locked = False
    start = len(fake.log)
    report = bus.run(locked_at(14, recoveries=1))
    assert writes(fake)[4:] == [(STATUS, CAL_ERR), (CTRL, EN | RELOCK)]
    assert report.branch("cal_err") == 1 and report.recoveries == 1
    assert any(value & CAL_BUSY for _, address, value in fake.log[start:] if address == STATUS)


def test_flag_during_recovery(bus, fake):
    bus.firmware.start(13)
    bus.run(locked_at(13))
    fake.flags |= CAL_ERR
    fake.locked = False
    # the relock's search loses lock once more before it locks
    bus.run(lambda r: r.state_name == "recover" and fake.busy)
    fake.lose_lock(LOL)
    report = bus.run(locked_at(13, recoveries=1))
    assert writes(fake)[4:] == [(STATUS, CAL_ERR), (CTRL, EN | RELOCK), (STATUS, LOL)]
    assert report.branch("cal_err") == 1 and report.branch("lol") == 0 and report.recoveries == 1


def test_dead_ring_ends_in_fault(bus, fake):
    fake.dead = True
    bus.firmware.start(11)
    report = bus.run(lambda r: r.state_name == "fault")
    assert writes(fake)[4:] == [(STATUS, CAL_ERR), (CTRL, EN | RELOCK), (STATUS, CAL_ERR), (CTRL, 0),
                                (TABLE + 4 * 3, 0), (CTRL, EN), (STATUS, CAL_ERR), (CTRL, 0)]
    assert library.CAUSES[report.fault_cause] == "cal_err" and fake.en == 0
    assert bus.firmware.step(0)[0] == library.OP_NONE
    fake.dead = False
    bus.last = 0
    bus.firmware.start(11)
    assert bus.run(locked_at(11)).confirmations == 1


def test_silent_logic_times_out(bus, fake):
    fake.never = True
    bus.firmware.start(8)
    report = bus.run(lambda r: r.state_name == "fault", steps=20_000)
    assert report.branch("timeout") == 1 and library.CAUSES[report.fault_cause] == "timeout"
    assert (CTRL, EN | RELOCK) in writes(fake) and writes(fake)[-1] == (CTRL, 0)


# garbled reads

def test_garbled_status_read_again(bus, fake):
    bus.firmware.start(10)
    bus.run(locked_at(10))
    bus.firmware.set_ratio(11)
    # all ones (a bus error) and a lock that the register cannot show under hop_busy
    fake.garble = [0xFFFFFFFF, LOCKED | HOP_BUSY, 0xFFFFFFFF]
    report = bus.run(locked_at(11))
    assert report.garbled == 3 and report.faults == 0
    assert sum(report.branches) == 0 and sum(report.flags_seen) == 0


def test_garbled_status_persisting_is_a_fault(bus, fake):
    bus.firmware.start(10)
    bus.run(locked_at(10))
    fake.garble = [0xDEAD0000] * 4
    report = bus.run(lambda r: r.state_name == "fault")
    assert library.CAUSES[report.fault_cause] == "garbled" and report.branch("garbled") == 1
    assert writes(fake)[-1] == (CTRL, 0) and sum(report.flags_seen) == 0


def test_lost_ratio_write_is_repeated(bus, fake):
    bus.firmware.start(12)
    bus.run(locked_at(12))
    bus.firmware.set_ratio(9)
    assert bus.firmware.step(bus.last) == (library.OP_WRITE, RATIO, 1)
    # the write never reaches the register: STATUS still shows lock at 12 and RATIO reads 4
    bus.last = 0
    report = bus.run(locked_at(9))
    assert writes(fake)[4:] == [(RATIO, 1)] and report.ratio == 9 and fake.ratio == 1


# the bench's frequency check at a confirmation

def test_window_error_known():
    t_start = np.arange(40) / FREF
    t_end = t_start + 1 / FREF
    freq = np.full(40, 10 * FREF)
    freq[:8] = 9 * FREF
    freq[-4:] = 10 * FREF * 1.02
    # the last 32 cycles: 28 on target, 4 at +2 %
    assert measure.window_error(t_start, t_end, freq, 10 * FREF, t_end[-1], 32) == pytest.approx(0.0025)
    # 40 cycles reach back to the 8 at 9 fref
    assert measure.window_error(t_start, t_end, freq, 10 * FREF, t_end[-1], 40) == pytest.approx(0.018)
    # a window that ends one cycle earlier
    assert measure.window_error(t_start, t_end, freq, 10 * FREF, t_end[-2], 4) == pytest.approx(0.015)


def test_window_error_missing_input():
    t_start = np.arange(10) / FREF
    t_end = t_start + 1 / FREF
    freq = np.full(10, 8 * FREF)
    with pytest.raises(ValueError):
        measure.window_error(t_start, t_end, freq, 8 * FREF, t_end[-1], 32)
    with pytest.raises(ValueError):
        measure.window_error([], [], [], 8 * FREF, 1.0, 1)
    with pytest.raises(ValueError):
        measure.window_error(t_start, t_end, freq[:-1], 8 * FREF, t_end[-1], 4)
    with pytest.raises(ValueError):
        measure.window_error(t_start, t_end, freq, 0.0, t_end[-1], 4)


def test_missing_library(tmp_path):
    with pytest.raises(FileNotFoundError):
        library.Firmware(tmp_path / "librr_fw.so", READS_PER_US)
