"""The ref-edge script's measurement on a made-up record with known ramps and delays."""

import numpy as np
import pytest

from benches import ref_edge
from model.spice import SimulationError

VDD = 1.2


def ramp(t, start, length):
    return VDD * np.clip((t - start) / length, 0, 1)


def pulse(t, rise, fall, length):
    return ramp(t, rise, length) - ramp(t, fall, length)


def record(delay_rise=150e-12, delay_fall=400e-12):
    t = np.arange(0, 50e-9, 5e-12)
    ref = pulse(t, 20e-9, 28e-9, 1.25e-9)
    refb = pulse(t, 20.625e-9 + delay_rise - 25e-12, 28.625e-9 + delay_fall - 25e-12, 50e-12)
    fdivo = pulse(t, 22e-9, 30e-9, 50e-12)
    fdivp = pulse(t, 22.2e-9, 30.2e-9, 50e-12)
    fdiv = pulse(t, 22.1e-9, 30.1e-9, 50e-12)
    return t, {"ref": ref, "refb": refb, "fdivo": fdivo, "fdivp": fdivp, "fdiv": fdiv}


def test_known_ramps_and_delays():
    t, v = record()
    figures = ref_edge.measure(t, v, VDD)
    assert figures["rise_ps"] == pytest.approx(1000, abs=1)
    assert figures["fall_ps"] == pytest.approx(1000, abs=1)
    assert figures["ref_to_pfd_ps"] == pytest.approx(150, abs=1)
    assert figures["ref_fall_ps"] == pytest.approx(400, abs=1)
    assert figures["fdiv_to_pfd_ps"] == pytest.approx(200, abs=1)
    assert figures["fdiv_to_pin_ps"] == pytest.approx(100, abs=1)


def test_missing_edge_fails():
    t, v = record()
    v["refb"] = np.zeros_like(t)
    with pytest.raises(SimulationError):
        ref_edge.measure(t, v, VDD)
