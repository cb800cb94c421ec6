import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.fit import divider_timing, fit_lag, reset_width  # noqa: E402
from model.spice import SimulationError, crossings, read_table, vco_net  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "missing.txt")
    with pytest.raises(SimulationError):
        read_table(CASES / "model_wrdata_garbled.txt")
    (tmp_path / "ragged.txt").write_text("1 2\n3\n")
    with pytest.raises(SimulationError):
        read_table(tmp_path / "ragged.txt")


def test_crossings_rising_and_falling():
    t = np.linspace(0, 10e-9, 10001)
    y = np.sin(2 * np.pi * 1e9 * t)
    assert crossings(t, y)[:3] == pytest.approx([1e-9, 2e-9, 3e-9], abs=1e-13)
    assert crossings(t, y, rising=False)[:2] == pytest.approx([0.5e-9, 1.5e-9], abs=1e-13)


def pulses(t, spans):
    y = np.zeros_like(t)
    for a, b in spans:
        y[(t >= a) & (t < b)] = VDD
    return y


def test_reset_width_takes_the_later_pulse():
    t = np.linspace(0, 20e-9, 200001)
    # edge 1: fdiv 1 ns late, reset 0.25 ns after it; edge 2: ref 1 ns late
    up = pulses(t, [(2e-9, 3.25e-9), (11e-9, 11.25e-9)])
    dn = pulses(t, [(3e-9, 3.25e-9), (9e-9, 11.25e-9)])
    width = reset_width(t, up, dn, VDD, [2e-9, 10e-9], [1e-9, -1e-9])
    assert width == pytest.approx(0.25e-9, abs=2e-13)
    # swapped outputs: the later input's pulse is missing
    with pytest.raises(SimulationError):
        reset_width(t, dn * 0, up, VDD, [2e-9, 10e-9], [1e-9, -1e-9])


def divider_record(periods, fck=896e6, delay=300e-12, high=1):
    t = np.linspace(0, (sum(periods) + 40) / fck, 200001)
    ckd = VDD * (np.mod(t * fck, 1.0) < 0.5)
    rises = 20 / fck + np.concatenate([[0], np.cumsum(periods)]) / fck + delay
    fdiv = pulses(t, [(r, r + high / fck) for r in rises])
    return t, ckd, fdiv


@pytest.mark.parametrize("periods", [
    [13, 13, 12, 14, 14, 14, 13, 13],      # p1 read at the launch's own rise: a wrong-way 12 first
    [13, 13, 14, 14, 14, 13, 13],          # p1 read after the launch flip-flop's output (drawn, ss_hot)
])
def test_divider_timing_known(periods):
    t, ckd, fdiv = divider_record(periods)
    delay, high = divider_timing(t, ckd, fdiv, VDD, 896e6, t_start=1e-9)
    assert delay == pytest.approx(300e-12, abs=2e-12)
    assert high == 1


@pytest.mark.parametrize("periods", [
    [13, 13, 15, 14, 14, 13, 13],          # a period that no read order gives
    [13, 13, 12, 14, 14, 15, 13, 13],      # a wrong-way period after the launch at fall
    [13, 13, 12, 14, 14, 14.5, 13, 13],    # not a whole number of cycles
])
def test_divider_wrong_sequence_fails(periods):
    t, ckd, fdiv = divider_record(periods)
    with pytest.raises(SimulationError):
        divider_timing(t, ckd, fdiv, VDD, 896e6, t_start=1e-9)


@pytest.mark.parametrize("tau", [0.5e-9, 2e-9, 6e-9])
def test_fit_lag_known(tau):
    f1, f2, t0 = 1.0e9, 1.08e9, 3e-9
    edges = [0.0]
    t, phase = 0.0, 0.0
    dt = 1e-13
    while t < 25e-9:
        f = f1 if t < t0 else f2 + (f1 - f2) * np.exp(-(t - t0) / tau)
        phase += f * dt
        t += dt
        if phase >= len(edges):
            edges.append(t)
    edges = np.array(edges)
    start, end = edges[:-1], edges[1:]
    fitted, amplitude = fit_lag(start, end, 1 / (end - start), f1, t0)
    assert fitted == pytest.approx(tau, rel=0.1)
    assert amplitude == pytest.approx(f2 - f1, rel=0.02)


def test_vco_net_follows_the_netlist(tmp_path):
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt vco vctrl en band0 band1 band2 ckp ckn vbn vbp vdd vss\n"
                    "X0 xring_n2p vbp vdd vdd sg13_lv_pmos w=0.7u l=0.26u\n.ends\n")
    nested = tmp_path / "nested.spice"
    nested.write_text(".subckt vco vctrl en band0 band1 band2 ckp ckn vbn vbp vdd vss\n"
                      "xbias vctrl en vbn vbp vdd vss bias\n"
                      "xring vbn vbp band0 band1 band2 ckp ckn vdd vss ring\n.ends\n")
    assert vco_net("xring.n2p", flat) == "xring_n2p"
    assert vco_net("xbias.rep", nested) == "xbias.rep"
    (tmp_path / "none.spice").write_text(".subckt cp up dn vdd vss\n.ends\n")
    with pytest.raises(SimulationError):
        vco_net("xring.n2p", tmp_path / "none.spice")
