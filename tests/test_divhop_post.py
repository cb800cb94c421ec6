"""The ratio-change post on made-up records: fdiv with chosen periods, p launched at a chosen edge."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from benches import divhop_post as post  # noqa: E402

FCK, VDD, HIGH = 960e6, 1.2, 3
T = 1 / FCK
CLK_Q = 150e-12
SEQUENCE = [8, 9, 10, 11, 12, 13, 14, 15, 14, 13, 12, 11, 10, 9, 8]


def rule(old, new, kind):
    """Periods after a launch under the cells' read edges, written out bit by bit."""
    p_old, p_new = old - 8, new - 8
    if kind == "fall":
        first = old
    else:
        first = 8 + (p_new & 1) + 2 * ((p_old >> 1) & 1) + 4 * ((p_old >> 2) & 1)
    return [first, new, new]


def ramp(t, at, rise=20e-12):
    return np.clip((t - at) / rise + 0.5, 0, 1)


def record(kind="fall", hops=None, ck_scale=1.0, d_offset=0.5, tail=None, lead=4):
    """Table as the deck writes it: `hops` gives each change's periods from the one in progress at its launch."""
    if hops is None:
        hops = [(o, n, rule(o, n, kind)) for o, n in zip(SEQUENCE, SEQUENCE[1:])]
    periods = [8] * lead
    launch_period = []
    for _, _, after in hops:
        launch_period.append(len(periods))
        periods += list(after)
    if tail is not None:
        periods = periods[:len(periods) - len(hops[-1][2]) + tail]
    rises = 12e-9 + np.concatenate([[0.0], np.cumsum(periods)]) * T
    t_end = rises[-1] + (HIGH + 1) * T
    t = np.arange(0.0, t_end, T / 40)
    fdiv = sum(VDD * (ramp(t, r) - ramp(t, r + HIGH * T)) for r in rises)
    ckd = VDD * (0.5 + 0.5 * np.sin(2 * np.pi * FCK * ck_scale * t))
    edge = {"rise": rises, "fall": rises + HIGH * T}[kind]
    bits = [np.zeros_like(t) for _ in range(3)]
    d0 = np.zeros_like(t)
    for i, ((old, new, _), j) in enumerate(zip(hops, launch_period)):
        at = edge[j] + CLK_Q
        for k in range(3):
            bits[k] += VDD * (((new - 8) >> k & 1) - ((old - 8) >> k & 1)) * ramp(t, at)
        d0 += VDD * (1 if i % 2 == 0 else -1) * ramp(t, edge[j - 1] + d_offset * T, 100e-12)
    columns = [fdiv, ckd, d0, *bits, np.full_like(t, VDD)]
    return np.column_stack([t, *columns])


def write(folder, data, kind="fall", header=None):
    names = header or " ".join(["time", *post.VECTORS])
    np.savetxt(folder / f"divhop_{kind}.txt", data, header=names, comments="")


def run(folder, *extra):
    done = subprocess.run([sys.executable, "-m", "benches.divhop_post", str(folder), *extra],
                          capture_output=True, text=True, cwd=ROOT)
    return done.returncode, done.stdout, done.stderr


def figure(out, name):
    lines = [line for line in out.splitlines() if line.startswith(name + " = ")]
    assert len(lines) == 1
    return int(lines[0].split("=")[1])


def test_launch_at_fall_is_clean(tmp_path):
    write(tmp_path, record("fall"))
    code, out, _ = run(tmp_path)
    assert code == 0
    assert figure(out, "hop_wrong_periods") == 0
    assert figure(out, "hop_rule_mismatches") == 0
    assert "divhop 13 -> 14: 13 14 14 (" in out
    assert "divhop 9 -> 8: 9 8 8 (" in out
    assert "input clock 960.0 MHz" in out
    kind, period, results = post.measure(tmp_path)
    assert kind == "fall" and period == pytest.approx(T, rel=1e-3)
    assert [delay for *_, delay in results] == pytest.approx([CLK_Q] * 14, abs=5e-12)


def test_launch_at_rise_gives_the_six_wrong_way_periods(tmp_path):
    write(tmp_path, record("rise"), "rise")
    code, out, _ = run(tmp_path)
    assert code == 0
    assert figure(out, "hop_wrong_periods") == 6
    assert figure(out, "hop_rule_mismatches") == 0
    for line in ("9 -> 10: 8 10 10", "11 -> 12: 10 12 12", "13 -> 14: 12 14 14",
                 "14 -> 13: 15 13 13", "12 -> 11: 13 11 11", "10 -> 9: 11 9 9"):
        assert f"divhop {line} (" in out
        assert out.split(f"divhop {line} (")[1].split("\n")[0].endswith("ps after fdiv's rise, 1 wrong-way)")
    assert "divhop 8 -> 9: 9 9 9 (" in out
    assert run(tmp_path, "--expect-wrong", "6")[0] == 0
    assert run(tmp_path, "--expect-wrong", "0")[0] == 1


def test_rule_by_bits_matches_the_post():
    for old, new in post.PAIRS:
        for kind in post.KINDS:
            assert post.predicted(old, new, kind) == rule(old, new, kind)


@pytest.mark.parametrize("after, wrong", [([13, 12, 14], 1), ([13, 14, 13], 1), ([12, 14, 14], 1),
                                          ([14, 13, 14], 1), ([13, 13, 14], 0), ([13, 14.5, 14], 1)])
def test_one_wrong_way_period_in_the_middle(tmp_path, after, wrong):
    hops = [(o, n, rule(o, n, "fall")) for o, n in zip(SEQUENCE, SEQUENCE[1:])]
    hops[5] = (13, 14, after)
    write(tmp_path, record("fall", hops))
    code, out, _ = run(tmp_path)
    assert code == 0
    assert figure(out, "hop_wrong_periods") == wrong
    assert figure(out, "hop_rule_mismatches") == sum(a != b for a, b in zip(after, [13, 14, 14]))


def test_wrong_periods_at_both_ends_add_up(tmp_path):
    hops = [(o, n, rule(o, n, "fall")) for o, n in zip(SEQUENCE, SEQUENCE[1:])]
    hops[0] = (8, 9, [8, 10, 9])
    hops[-1] = (9, 8, [9, 8, 7])
    write(tmp_path, record("fall", hops))
    code, out, _ = run(tmp_path)
    assert code == 0
    assert figure(out, "hop_wrong_periods") == 2


def test_a_clock_twice_as_fast_makes_every_period_wrong(tmp_path):
    write(tmp_path, record("fall", ck_scale=2.0))
    code, out, _ = run(tmp_path)
    assert code == 0
    assert "input clock 1920.0 MHz" in out
    assert figure(out, "hop_wrong_periods") == 42


def test_missing_periods_at_the_end_count(tmp_path):
    write(tmp_path, record("fall", tail=1))
    code, out, _ = run(tmp_path)
    assert code == 0
    last = [line for line in out.splitlines() if line.startswith("divhop 9 -> 8: ")]
    assert len(last) == 1 and last[0].startswith("divhop 9 -> 8: 9 (")
    assert last[0].endswith("ps after fdiv's fall, 2 wrong-way, 2 unlike the read edges)")
    assert figure(out, "hop_wrong_periods") == 2


def test_launch_at_the_other_edge_is_refused(tmp_path):
    write(tmp_path, record("rise"), "fall")
    code, _, err = run(tmp_path)
    assert code == 2
    assert "follows fdiv's rise" in err


def test_d_near_a_clock_edge_is_refused(tmp_path):
    write(tmp_path, record("fall", d_offset=0.1))
    code, _, err = run(tmp_path)
    assert code == 2
    assert "from a clock edge" in err


def test_a_missing_change_is_refused(tmp_path):
    hops = [(o, n, rule(o, n, "fall")) for o, n in zip(SEQUENCE, SEQUENCE[1:])][:-1]
    write(tmp_path, record("fall", hops))
    code, _, err = run(tmp_path)
    assert code == 2
    assert "not the 14 adjacent ones" in err


def test_missing_table_is_an_error(tmp_path):
    code, _, err = run(tmp_path)
    assert code == 2
    assert "found []" in err


def test_both_tables_are_an_error(tmp_path):
    write(tmp_path, record("fall"))
    write(tmp_path, record("rise"), "rise")
    assert run(tmp_path)[0] == 2


def test_garbled_tables_are_errors(tmp_path):
    data = record("fall")
    write(tmp_path, data[:, :-1], header=" ".join(["time", *post.VECTORS[:-1]]))
    assert run(tmp_path)[0] == 2
    write(tmp_path, data, header=" ".join(["time", *reversed(post.VECTORS)]))
    assert run(tmp_path)[0] == 2
    data[500, 1] = np.nan
    write(tmp_path, data)
    assert run(tmp_path)[0] == 2
    (tmp_path / "divhop_fall.txt").write_text("time " + " ".join(post.VECTORS) + "\n1 2 three\n")
    assert run(tmp_path)[0] == 2
