"""The loop bench's post script on made-up records whose figures are known in closed form.

A locked record: ideal 64 MHz reference, fdiv a fixed 30 ps after it, clk_out0 at exactly 15 x fref
with its edges moved by a 64 MHz sinusoid of amplitude A (phase modulation index b = 2 pi f0 A):
TIE is 2A peak to peak, and the first sidebands of the fundamental are b/2 of the carrier.
An unlocked record: fdiv at 62 MHz. Its power must not be printed.
"""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

POST = Path(__file__).resolve().parents[1] / "benches" / "loop_post.py"
VDD, FREF, N = 1.2, 64e6, 15
A = 5e-12          # edge displacement amplitude of clk_out0
OFFSET = 30e-12    # fdiv after ref
CURRENT = 5e-3     # supply current


def square(phase_cycles, sharpness=40.0):
    return VDD / 2 * (1 + np.tanh(sharpness * np.sin(2 * np.pi * phase_cycles)))


def write_record(folder, fdiv_freq):
    t = np.arange(0, 60 / FREF, 2e-12)
    f0 = N * FREF
    hold = np.where(t < 20e-9, VDD, 0.0)
    ref = square(FREF * t)
    fdiv = square(fdiv_freq * (t - OFFSET))
    clk = square(f0 * (t + A * np.sin(2 * np.pi * FREF * t)))
    vctrl = 0.4 + 1e-4 * np.sin(2 * np.pi * FREF * t)
    isup = np.full_like(t, CURRENT)
    table = np.column_stack([t, clk, ref, fdiv, vctrl, hold, isup])
    with open(folder / "loop.dat", "w") as handle:
        handle.write("time clk_out0 ref fdiv vctrl hold isup\n")
        np.savetxt(handle, table, fmt="%.9e")
    (folder / "run.log").write_text("Total elapsed time (seconds) = 12.5\nAccepted timepoints = 2500\n")


def figures(folder):
    out = subprocess.run([sys.executable, str(POST), str(folder)], capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    return {k.strip(): float(v) for k, v in (line.split("=") for line in out.stdout.splitlines())}


def test_locked_record(tmp_path):
    write_record(tmp_path, FREF)
    f = figures(tmp_path)
    assert f["locked"] == 1
    assert f["static_phase_ps"] == pytest.approx(OFFSET * 1e12, abs=0.5)
    assert f["tie_pp_ps"] == pytest.approx(2 * A * 1e12, rel=0.05)
    beta = 2 * np.pi * N * FREF * A
    assert f["spur_dbc"] == pytest.approx(20 * np.log10(beta / 2), abs=0.5)
    assert f["power_mw"] == pytest.approx(CURRENT * VDD * 1e3, rel=1e-3)
    assert f["vctrl_ripple_mv"] == pytest.approx(0.2, rel=0.05)


def test_unlocked_record_prints_no_power(tmp_path):
    write_record(tmp_path, 62e6)
    out = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True)
    printed = out.stdout
    assert "locked = 0" in printed
    assert "power_mw" not in printed


def test_missing_record_fails(tmp_path):
    out = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True)
    assert out.returncode != 0
    assert out.stdout == ""
