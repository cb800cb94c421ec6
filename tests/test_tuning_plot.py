"""The tuning plot's table reader and Kvco on made-up curves with known slopes.

tests/cases/tuning_curve.txt: 8 bands of 7 points from 0.24 to 0.54 V. Bands 0..6 are straight,
f = 900 + 300 b - (1500 + 250 b)(v - 0.24) MHz, so Kvco is 1.5 + 0.25 b GHz/V. Band 7 is
f = 2400 - 3000 (v - 0.39) + 5000 (v - 0.39)^2, whose slope at vpre (0.39 V) is 3 GHz/V.
"""

import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "plot_tuning.py"

spec = importlib.util.spec_from_file_location("plot_tuning", SCRIPT)
plot_tuning = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot_tuning)


def edited(tmp_path, change):
    """The good table with change(band, point, words) applied to every row."""
    lines = []
    for line in (CASES / "tuning_curve.txt").read_text().splitlines():
        words = line.split()
        if not line.startswith("#"):
            words = change(int(words[0]), int(words[1]), words)
        if words:
            lines.append(" ".join(words))
    path = tmp_path / "tuning_curve.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_reads_every_band_in_point_order():
    curves = plot_tuning.read_curves(CASES / "tuning_curve.txt")
    assert sorted(curves) == list(range(8))
    vctrl, freq = curves[2]
    assert vctrl == pytest.approx([0.24 + 0.05 * k for k in range(7)])
    assert freq[0] == pytest.approx(1500) and freq[-1] == pytest.approx(1500 - 2000 * 0.3)


def test_rows_in_any_order(tmp_path):
    lines = (CASES / "tuning_curve.txt").read_text().splitlines()
    path = tmp_path / "shuffled.txt"
    path.write_text("\n".join(lines[:1] + lines[:0:-1]) + "\n")
    assert plot_tuning.read_curves(path) == plot_tuning.read_curves(CASES / "tuning_curve.txt")


def test_kvco_known_slopes():
    curves = plot_tuning.read_curves(CASES / "tuning_curve.txt")
    for band in range(7):
        assert plot_tuning.kvco_ghz_per_v(*curves[band]) == pytest.approx(1.5 + 0.25 * band, rel=1e-6)
    assert plot_tuning.kvco_ghz_per_v(*curves[7]) == pytest.approx(3.0, rel=1e-6)


def test_kvco_rising_curve_fails():
    with pytest.raises(plot_tuning.TableError, match="rises"):
        plot_tuning.kvco_ghz_per_v([0.3, 0.4, 0.5], [800, 900, 1000])


def test_window_ends():
    curves = plot_tuning.read_curves(CASES / "tuning_curve.txt")
    assert plot_tuning.window(curves) == pytest.approx((0.24, 0.54))


def test_window_ends_not_shared_fail(tmp_path):
    def shift(band, point, words):
        if band == 4 and point == 6:
            words[2] = "0.560000"
        return words
    curves = plot_tuning.read_curves(edited(tmp_path, shift))
    with pytest.raises(plot_tuning.TableError, match="window"):
        plot_tuning.window(curves)


@pytest.mark.parametrize("case, message", [
    ("tuning_curve_garbled.txt", "could not convert"),
    ("tuning_curve_short.txt", "band 5 has 6 points"),
    ("tuning_curve_dead.txt", "band 6 point 5 did not oscillate"),
    ("no_such_tuning_curve.txt", "No such file"),
])
def test_bad_tables_fail(case, message):
    with pytest.raises(plot_tuning.TableError, match=message):
        plot_tuning.read_curves(CASES / case)


def test_empty_table_fails(tmp_path):
    path = tmp_path / "tuning_curve.txt"
    path.write_text("# band point vctrl_V f_MHz i_mA\n")
    with pytest.raises(plot_tuning.TableError, match="band 0 has 0 points"):
        plot_tuning.read_curves(path)


def test_short_row_fails(tmp_path):
    def cut(band, point, words):
        return words[:4] if (band, point) == (1, 3) else words
    with pytest.raises(plot_tuning.TableError, match="4 fields"):
        plot_tuning.read_curves(edited(tmp_path, cut))


@pytest.mark.parametrize("field, value", [(0, "nan"), (2, "nan"), (3, "inf")])
def test_value_not_finite_fails(tmp_path, field, value):
    def spoil(band, point, words):
        if (band, point) == (3, 5):
            words[field] = value
        return words
    with pytest.raises(plot_tuning.TableError, match="not finite"):
        plot_tuning.read_curves(edited(tmp_path, spoil))


def test_repeated_point_fails(tmp_path):
    def repeat(band, point, words):
        if (band, point) == (2, 4):
            words[1] = "3"
        return words
    with pytest.raises(plot_tuning.TableError, match="band 2 point 3 twice"):
        plot_tuning.read_curves(edited(tmp_path, repeat))


def test_swapped_vctrl_fails(tmp_path):
    def swap(band, point, words):
        if band == 0 and point in (2, 3):
            words[2] = {2: "0.390000", 3: "0.340000"}[point]
        return words
    with pytest.raises(plot_tuning.TableError, match="band 0: vctrl does not rise"):
        plot_tuning.read_curves(edited(tmp_path, swap))


def test_band_out_of_range_fails(tmp_path):
    def rename(band, point, words):
        if band == 7:
            words[0] = "8"
        return words
    with pytest.raises(plot_tuning.TableError, match="band 8"):
        plot_tuning.read_curves(edited(tmp_path, rename))


def test_script_writes_png(tmp_path):
    out = tmp_path / "tuning.png"
    subprocess.run([sys.executable, SCRIPT, CASES / "tuning_curve.txt", out, "test run"], check=True)
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


@pytest.mark.parametrize("case", ["tuning_curve_garbled.txt", "no_such_tuning_curve.txt"])
def test_script_fails_on_bad_table(tmp_path, case):
    out = tmp_path / "tuning.png"
    result = subprocess.run([sys.executable, SCRIPT, CASES / case, out, "test run"],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "plot_tuning:" in result.stderr
    assert not out.exists()
