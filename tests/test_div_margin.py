"""The divider-alone post on made-up fdiv records: pulses one input cycle wide at chosen periods."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import div_margin_post as post  # noqa: E402

FCK, VDD = 3e9, 1.2


def record(periods, first=2e-9, step=10e-12):
    """time, fdiv, time, vdd: fdiv high for one input cycle from each edge (30 ps ramps), edges `periods` input cycles apart."""
    edges = first + np.concatenate([[0.0], np.cumsum(periods)]) / FCK
    t = np.arange(0.0, edges[-1] + 3 / FCK, step)
    rise = 30e-12
    fdiv = np.zeros_like(t)
    for edge in edges:
        fdiv += VDD * (np.clip((t - edge) / rise + 0.5, 0, 1) - np.clip((t - edge - 1 / FCK) / rise + 0.5, 0, 1))
    return np.column_stack([t, fdiv, t, np.full_like(t, VDD)])


def write_all(folder, periods_of=lambda n: [n] * 12):
    for n in post.RATIOS:
        np.savetxt(folder / f"fdiv_{n}.txt", record(periods_of(n)))


def run(folder, fck=FCK):
    done = subprocess.run([sys.executable, "-m", "benches.div_margin_post", str(folder), str(fck)],
                          capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout, done.stderr


def test_every_ratio_right(tmp_path):
    write_all(tmp_path)
    code, out, _ = run(tmp_path)
    assert code == 0
    assert out.strip().splitlines()[-1] == "failures = 0"
    assert "div_margin N = 15: " in out and "worst period 15.000 cycles" in out


def test_one_long_period_is_caught(tmp_path):
    write_all(tmp_path, lambda n: [n] * 6 + [n + 1] + [n] * 5 if n == 11 else [n] * 12)
    code, out, _ = run(tmp_path)
    assert code == 1
    assert "div_margin N = 11: " in out and "worst period 12.000 cycles, wrong" in out
    assert out.strip().splitlines()[-1] == "failures = 1"


def test_worst_is_the_largest_deviation_in_either_order():
    for periods in ([9, 10.2, 9, 8.5, 9], [9, 8.5, 9, 10.2, 9]):
        data = record(periods, first=1e-9 + post.SETTLE * 9 / FCK + 0.1e-9)
        count, worst = post.judge(data[:, 0], data[:, 1], data[:, 3], 9, FCK)
        assert count == len(periods) + 1
        assert worst == pytest.approx(10.2, abs=0.02)


def test_wrong_clock_frequency_fails_every_ratio(tmp_path):
    write_all(tmp_path)
    code, out, _ = run(tmp_path, fck=2 * FCK)
    assert code == 1
    assert out.strip().splitlines()[-1] == "failures = 8"


def test_too_few_edges_fail(tmp_path):
    write_all(tmp_path, lambda n: [n] * 2 if n == 8 else [n] * 12)
    code, out, _ = run(tmp_path)
    assert code == 1
    assert "div_margin N = 8: " in out and "wrong" in out.splitlines()[0]


def test_missing_file_is_an_error(tmp_path):
    write_all(tmp_path)
    (tmp_path / "fdiv_13.txt").unlink()
    code, _, err = run(tmp_path)
    assert code == 2 and "no data file" in err


def test_garbled_file_is_an_error(tmp_path):
    write_all(tmp_path)
    (tmp_path / "fdiv_9.txt").write_text("time fdiv\n1e-9 nonsense\n")
    code, _, err = run(tmp_path)
    assert code == 2 and "fdiv_9.txt" in err


def test_bad_frequency_argument_is_an_error(tmp_path):
    write_all(tmp_path)
    code, _, err = run(tmp_path, fck="nokit")
    assert code == 2
