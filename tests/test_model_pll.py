import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from model import pll  # noqa: E402
from model.timing import Timing  # noqa: E402
from model_synthetic import F_PRE, curve, params  # noqa: E402

TIMING = Timing(bias=64, preset=384, settle=48, window=32, tie=1, fine=384, floor=4, lock_windows=2,
                tolerance=1)


def test_lock_point_and_gain():
    p = params()
    for n, band in ((8, 0), (12, 2), (15, 3)):
        v = pll.lock_point(p, n, band)
        assert pll.ring_frequency(p, band, v) == pytest.approx(n * 64e6, rel=1e-9)
        dv = 1e-6
        slope = (pll.ring_frequency(p, band, v - dv) - pll.ring_frequency(p, band, v + dv)) / (2 * dv)
        assert pll.kvco(p, band, v) == pytest.approx(slope, rel=1e-4)
    flat = params(ring={0: (0.24, 0.54, curve(F_PRE[0], slope=-0.2))})
    with pytest.raises(ValueError):
        pll.lock_point(flat, 15, 0)


def test_up_pulse_lowers_vctrl():
    p = params()
    v = pll.lock_point(p, 15, 3)
    # ref 300 ps early from the second edge on: up pulses, so vctrl falls and the ring speeds up
    loop = pll.Loop(p, 3, 15, ref_offset=lambda k: -300e-12 if k >= 1 else 0.0)
    loop.run(loop.ref_time(3))
    assert loop.v_at_ref[2] < v - 1e-4


@pytest.mark.parametrize("offset", [+0.01, -0.01])
def test_loop_pulls_in_from_either_side(offset):
    p = params()
    v = pll.lock_point(p, 15, 3)
    loop = pll.Loop(p, 3, 15, v0=v + offset)
    loop.run(loop.ref_time(400))
    assert loop.v_at_ref[-1] == pytest.approx(v, abs=1e-4)
    assert np.diff(loop.fdiv_rises[-10:]) == pytest.approx(1 / 64e6, rel=1e-5)


def test_hold_pumps_nothing_and_settles_at_vpre():
    p = params()
    loop = pll.Loop(p, 3, 15, v0=0.30, hold=True)
    loop.run(20e-6)
    assert loop.v_at_ref[-1] == pytest.approx(p.vpre, abs=1e-5)
    assert not loop.up and not loop.dn


def periods(loop):
    return list(np.diff(loop.fdiv_indices))


def test_ratio_launched_at_fall_changes_cleanly():
    p = params()
    loop = pll.Loop(p, 2, 13)
    loop.run(loop.ref_time(20))
    loop.request_ratio(14)
    loop.run(loop.ref_time(30))
    sequence = periods(loop)
    first = sequence.index(14)
    assert set(sequence[:first]) == {13}
    assert set(sequence[first:]) == {14}


def test_ratio_launched_at_rise_counts_wrong_way_first():
    # p0 is read at fdiv's fall, p1 at its rise, p2 two cycles before the next rise (R11): 13 -> 14 counts 12
    p = params()
    loop = pll.Loop(p, 2, 13)
    loop.run(loop.ref_time(20) + 0.5e-9)
    assert len(loop.fdiv_rises) == 21 and len(loop.fdiv_falls) == 20
    loop.ratio = 14 - 8
    loop.run(loop.ref_time(26))
    assert periods(loop)[19:22] == [13, 12, 14]


def test_band_search_picks_the_nearest_band():
    p = params()
    assert pll.band_search(p, 10, TIMING) == 1
    assert pll.band_search(p, 13, TIMING) == 2
    assert pll.band_search(p, 15, TIMING) == 3


@pytest.mark.parametrize("total, band", [(63.8, 3), (64.2, 2)])
def test_near_tie_follows_the_true_counts(monkeypatch, total, band):
    """Bands 2 and 3 at N = 13 whose counts over W sum to 0.2 from 2 W: the choice is the true one."""
    f_pre = list(F_PRE)
    f_pre[2] = 28.3 * 13 * 64e6 / TIMING.window
    f_pre[3] = (total - 28.3) * 13 * 64e6 / TIMING.window
    p = params(ring={b: (0.24, 0.54, curve(f)) for b, f in enumerate(f_pre)})
    windows = []
    count = pll.band_count

    def recorded(loop, candidate, timing, window=None):
        windows.append((candidate, window))
        return count(loop, candidate, timing, window)

    monkeypatch.setattr(pll, "band_count", recorded)
    assert pll.band_search(p, 13, TIMING) == band
    assert [w for w in windows if w[1] is not None] in ([], [(2, TIMING.fine), (3, TIMING.fine)])


def test_dead_ring_is_an_error():
    p = params()
    p.ring = {band: (low, high, coeffs - np.array([0, 0, math.log(100)])) for band, (low, high, coeffs) in p.ring.items()}
    with pytest.raises(RuntimeError):
        pll.band_search(p, 15, TIMING)


def test_lock_detector_and_band_hop():
    p = params()
    loop = pll.Loop(p, 3, 15)
    t_lock = pll.lock_time(loop, TIMING, 0, 10)
    assert t_lock == pytest.approx(loop.ref_falls[0] + 2 * 32 / 64e6, rel=1e-6)
    assert 0 < pll.band_hop(p, 14, 2, 15, 3, TIMING) < 8e-6
    assert F_PRE[2] < 14 * 64e6 < F_PRE[3]


# first three periods after each adjacent change on transistors (divhop bench, the same at tt, ss_hot
# and ff_cold): the launch at fdiv's fall gives old, new, new; the launch at its rise starts with these
DIVHOP_RISE_FIRST = {(8, 9): 9, (9, 10): 8, (10, 11): 11, (11, 12): 10, (12, 13): 13, (13, 14): 12,
                     (14, 15): 15, (15, 14): 14, (14, 13): 15, (13, 12): 12, (12, 11): 13, (11, 10): 10,
                     (10, 9): 11, (9, 8): 8}


def periods_after(loop, t_launch, count=3):
    rises = np.asarray(loop.fdiv_rises)
    k = int(np.count_nonzero(rises < t_launch)) - 1
    return periods(loop)[k:k + count]


def launched_at_rise(p, old, new):
    loop = pll.Loop(p, 0, old, v0=p.vpre, hold=True)
    loop.run(loop.ref_time(2))
    seen = len(loop.fdiv_rises)
    while len(loop.fdiv_rises) == seen:
        loop.run(loop.t + 20e-12)
    loop.ratio = new - 8
    t_launch = loop.t
    loop.run(t_launch + 4 * 16 / 400e6)
    return periods_after(loop, t_launch)


def launched_at_fall(p, old, new):
    loop = pll.Loop(p, 0, old, v0=p.vpre, hold=True)
    loop.run(loop.ref_time(2))
    loop.request_ratio(new)
    loop.run(loop.t + 5 * 16 / 400e6)
    return periods_after(loop, loop.launches[0])


@pytest.mark.parametrize("high", [1, 3])
def test_every_adjacent_change_counts_as_on_transistors(high):
    p = params(div_high=high)
    for old, new in DIVHOP_RISE_FIRST:
        assert launched_at_fall(p, old, new) == [old, new, new]
        assert launched_at_rise(p, old, new) == [DIVHOP_RISE_FIRST[old, new], new, new]
