"""The loop bench's post script on made-up records whose figures are known in closed form.

A locked record: ideal 64 MHz reference, fdiv a fixed 30 ps after it, clk_out0 at exactly 15 x fref
with its edges moved by a 64 MHz sinusoid of amplitude A (phase modulation index b = 2 pi f0 A):
TIE is 2A peak to peak, and the first sidebands of the fundamental are b/2 of the carrier.
An unlocked record: fdiv at 62 MHz. Its power must not be printed.
up and dn are pulses of known width after each reference and fdiv edge, so the width skew and the
PFD's share of the static phase are known; fdiv's phase can be shifted after release (first periods)
or made to decay (settling).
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
WIDTH_UP, WIDTH_DN = 250e-12, 200e-12
T_REL = 20e-9
LOG = """Total analysis time (seconds) = 3.0
Accepted timepoints = 1000
steps_total = 2.5E+03
Total analysis time (seconds) = 9.0
Accepted timepoints = 1500
Total elapsed time (seconds) = 12.5
"""


def square(phase_cycles, sharpness=40.0):
    return VDD / 2 * (1 + np.tanh(sharpness * np.sin(2 * np.pi * phase_cycles)))


def pulses(t, starts, width):
    """VDD from each start for width, else 0."""
    x = np.zeros_like(t)
    for s in starts:
        x[(t >= s) & (t < s + width)] = VDD
    return x


def write_record(folder, fdiv_freq, widths=(WIDTH_UP, WIDTH_DN), shift=None, cycles=60, step=2e-12,
                 log=LOG, drop=None):
    """shift(t): fdiv's extra delay; drop: a column left out."""
    t = np.arange(0, cycles / FREF, step)
    f0 = N * FREF
    hold = np.where(t < T_REL, VDD, 0.0)
    ref = square(FREF * t)
    delay = OFFSET + (shift(t) if shift else 0.0)
    fdiv = square(fdiv_freq * (t - delay))
    clk = square(f0 * (t + A * np.sin(2 * np.pi * FREF * t)))
    vctrl = 0.4 + 1e-4 * np.sin(2 * np.pi * FREF * t)
    starts = np.arange(cycles) / FREF
    up = pulses(t, starts, widths[0])
    dn = pulses(t, starts + OFFSET, widths[1])
    isup = np.full_like(t, CURRENT)
    columns = {"time": t, "clk_out0": clk, "ref": ref, "fdiv": fdiv, "vctrl": vctrl, "hold": hold,
               "up": up, "dn": dn, "isup": isup}
    columns.pop(drop, None)
    with open(folder / "loop.dat", "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())), fmt="%.9e")
    (folder / "run.log").write_text(log)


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
    assert f["phase_mean_ps"] == pytest.approx(OFFSET * 1e12, abs=0.5)
    assert f["updn_skew_ps"] == pytest.approx(50, abs=1)
    assert f["pfd_skew_ps"] == pytest.approx(-20, abs=1)
    assert [f[f"fdiv_period_{k}"] for k in (1, 2, 3)] == [N, N, N]
    assert f["step_ms"] == pytest.approx(5.0)
    assert f["step_ms_first"] == pytest.approx(3.0)
    assert f["seconds"] == pytest.approx(12.5)


def test_swapped_widths(tmp_path):
    write_record(tmp_path, FREF, widths=(WIDTH_DN, WIDTH_UP))
    f = figures(tmp_path)
    assert f["updn_skew_ps"] == pytest.approx(-50, abs=1)
    assert f["pfd_skew_ps"] == pytest.approx(80, abs=1)


@pytest.mark.parametrize("sign, first", [(1, N + 1), (-1, N - 1)])
def test_first_periods_after_release(tmp_path, sign, first):
    # fdiv slips by one output cycle in the middle of its first period after release
    slip = lambda t: sign * np.clip((t - 35e-9) / 5e-9, 0, 1) / (N * FREF)
    write_record(tmp_path, FREF, shift=slip)
    f = figures(tmp_path)
    assert [f[f"fdiv_period_{k}"] for k in (1, 2, 3)] == [first, N, N]


def test_lock_and_settling_of_a_decaying_phase(tmp_path):
    # phase error 500 ps at release, decaying with 100 ns: within 50 ps after 230 ns, within 10 ps after 391 ns
    tau = 100e-9
    decay = lambda t: 500e-12 * np.exp(-np.clip(t - T_REL, 0, None) / tau)
    write_record(tmp_path, FREF, shift=decay, cycles=61.6, step=5e-12)
    f = figures(tmp_path)
    assert f["locked"] == 1
    assert f["lock_us"] == pytest.approx(tau * np.log(10) * 1e6, abs=0.02)
    assert f["settle_us"] == pytest.approx(tau * np.log(50) * 1e6, abs=0.02)


@pytest.mark.parametrize("column", ["up", "dn"])
def test_missing_pump_input_fails(tmp_path, column):
    write_record(tmp_path, FREF, drop=column)
    out = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True)
    assert out.returncode != 0


@pytest.mark.parametrize("log", [LOG.replace("steps_total = 2.5E+03\n", ""), "Total elapsed time (seconds) = x\n", ""])
def test_missing_or_garbled_run_time_fails(tmp_path, log):
    write_record(tmp_path, FREF, log=log)
    out = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True)
    assert out.returncode != 0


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


def test_reference_overshoot_reads_the_supply(tmp_path):
    # the kit inverter driving ref overshoots its supply by 7 % just after each rising edge
    write_record(tmp_path, FREF)
    path = tmp_path / "loop.dat"
    names = path.read_text().splitlines()[0].split()
    table = np.loadtxt(path, skiprows=1)
    t = table[:, 0]
    phase = np.mod(t, 1 / FREF)
    table[(phase > 100e-12) & (phase < 150e-12), names.index("ref")] += 0.07 * VDD
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.9e")
    for told, ok in ((VDD, True), (1.26, False)):
        out = subprocess.run([sys.executable, str(POST), str(tmp_path)], capture_output=True, text=True,
                             env={"SIGNOFF_VDD": str(told), "PATH": ""})
        assert (out.returncode == 0) == ok, out.stderr
