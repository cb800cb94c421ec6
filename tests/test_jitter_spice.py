from pathlib import Path

import numpy as np
import pytest

from benches.jitter import phase_noise as pn
from benches.jitter.spice import SimulationError, check_log, figures, need, read_table

CASES = Path(__file__).resolve().parent / "cases"


class Logged:
    def __init__(self, text):
        self.folder = Path("case")
        self.figures = figures(text)


def test_error_lines_fail():
    with pytest.raises(SimulationError):
        check_log((CASES / "jitter_error.log").read_text(), "pump_on")


def test_recovered_operating_point_passes():
    check_log("Warning: singular matrix:  check node xc.cz\nNote: Starting dynamic gmin stepping\n"
              "Note: Dynamic gmin stepping completed\n", "op")


def test_failed_transient_fails():
    with pytest.raises(SimulationError):
        check_log("doAnalyses: TRAN:  Timestep too small; time = 1.2e-08\n", "isf_plus")


def test_garbled_and_missing_figures_fail():
    run = Logged((CASES / "jitter_garbled.log").read_text())
    with pytest.raises(SimulationError):
        need(run, "t_up")
    with pytest.raises(SimulationError):
        need(run, "t_dn")
    with pytest.raises(SimulationError):
        need(run, "t_rst")


def test_figures_are_read():
    run = Logged((CASES / "jitter_error.log").read_text())
    assert need(run, "iup", "idn") == pytest.approx([7.79696e-6, 7.80379e-6])


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        read_table(tmp_path / "wave.txt", 2)


@pytest.mark.parametrize("name", ["jitter_garbled_wave.txt", "jitter_nan_wave.txt"])
def test_garbled_table_fails(name):
    with pytest.raises(SimulationError):
        read_table(CASES / name, 2)


def test_table_with_wrong_columns_fails():
    with pytest.raises(SimulationError):
        read_table(CASES / "jitter_nan_wave.txt", 3)


def test_noise_classes_recovered():
    theta = 2 * np.pi * (np.arange(16) + 0.5) / 16
    load = 1e-20 * (2 + np.cos(theta))
    pair = 3e-20 * (1 + np.sin(theta)) ** 2
    tail = np.full(16, 5e-20)
    other = np.roll(pair, -8)
    p = load + pair
    t = pair + other + tail
    pt = load + other + tail
    classes = pn.noise_classes(p, t, pt)
    assert classes["load"] == pytest.approx(load, rel=1e-9)
    assert classes["pair"] == pytest.approx(pair, rel=1e-9, abs=1e-30)
    assert classes["tail"] == pytest.approx(tail, rel=1e-9)


def test_linearity_needs_a_kicked_setup(tmp_path):
    from benches.jitter import linearity
    with pytest.raises(SimulationError):
        linearity.main(tmp_path)
    (tmp_path / "isf_plus").mkdir()
    (tmp_path / "isf_plus" / "setup.spice").write_text(".param tmax=1.3e-11\n.param vc=0.4\n")
    with pytest.raises(SimulationError):
        linearity.main(tmp_path)


FLAT = """.subckt vco vctrl en band0 band1 band2 ckp ckn vbn vbp vdd vss
X0 xring_n2p xring_n2p xring_sd4 vdd sg13_lv_pmos w=0.7u l=0.26u m=32
X1 xbias_rep xbias_rep xbias_sdr vdd sg13_lv_pmos w=0.7u l=0.26u m=24
.ends
"""
NESTED = """.subckt vco vctrl en band0 band1 band2 ckp ckn vbn vbp vdd vss
xbias vctrl en vbn vbp vdd vss bias
xring vbn vbp band0 band1 band2 ckp ckn vdd vss ring
.ends
"""


@pytest.mark.parametrize("text, flat", [(FLAT, True), (NESTED, False)])
def test_inner_nets_follow_the_netlist(tmp_path, text, flat):
    from benches.jitter.spice import inner_nets
    netlist = tmp_path / "cells.spice"
    netlist.write_text(text)
    line = "wrdata wave.txt v(xvco.xring.n2p) v(xvco.xbias.rep) v(ckp) v(xpll.xring.n2p)"
    expected = ("wrdata wave.txt v(xvco.xring_n2p) v(xvco.xbias_rep) v(ckp) v(xpll.xring.n2p)" if flat else line)
    assert inner_nets(line, netlist) == expected


def test_decks_hold_the_vco_alone():
    decks = sorted((Path(__file__).resolve().parents[1] / "benches" / "jitter").glob("*.sp"))
    for deck in decks:
        for line in deck.read_text().splitlines():
            words = line.split()
            if words and words[0][0] in "xX":
                assert words[-1] not in ("ring", "bias"), f"{deck.name}: {line}"


def test_linearity_kicks_keep_the_finished_names():
    from benches.jitter.bench import kick_lines
    from benches.jitter.linearity import renamed
    setup = [".param tmax=1e-11"] + [f"Ik{node} 0 xvco.xring_{node} pwl(0 0)" for node in ("n2p", "n2n", "t2")]
    kicks = kick_lines([1e-9], ["xvco.xring.n2p"], 1e-15)
    lines = renamed(setup, kicks)
    assert lines[0].startswith("Ikn2p 0 xvco.xring_n2p pwl(0 0 ")
    assert lines[0].split()[3:] == kicks[0].split()[3:]
    assert lines[2] == "Ikt2 0 xvco.xring_t2 pwl(0 0)"
    with pytest.raises(SimulationError):
        renamed(setup[:3], kicks)
