import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.fit import read_window  # noqa: E402
from model.timing import read_timing  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_project_file():
    timing = read_timing()
    assert timing.window > timing.floor > 0
    assert timing.fine > timing.window and timing.tie >= 0
    assert timing.lock_windows >= 1 and timing.tolerance >= 0


def test_values_read_as_written(tmp_path):
    path = tmp_path / "timing.svh"
    path.write_text("// labels\nlocalparam int BIAS_CYCLES = 9;\nlocalparam int PRESET_CYCLES = 40;\n"
                    "localparam int SETTLE_CYCLES = 7;\nlocalparam int WINDOW_CYCLES = 16;\n"
                    "localparam int TIE_COUNTS = 2;\nlocalparam int FINE_CYCLES = 64;\n"
                    "localparam int COUNT_FLOOR = 3; // floor\nlocalparam int LOCK_WINDOWS = 5;\n"
                    "localparam int LOCK_TOLERANCE = 2;\n")
    timing = read_timing(path)
    assert (timing.bias, timing.preset, timing.settle, timing.window) == (9, 40, 7, 16)
    assert (timing.floor, timing.lock_windows, timing.tolerance) == (3, 5, 2)
    assert (timing.tie, timing.fine) == (2, 64)


@pytest.mark.parametrize("case", ["model_timing_garbled.svh", "model_timing_missing.svh", "no_such_file.svh"])
def test_bad_timing_fails(case):
    with pytest.raises((ValueError, OSError)):
        read_timing(CASES / case)


def test_duplicate_fails(tmp_path):
    text = (CASES.parent.parent / "rtl" / "rr_timing.svh").read_text()
    path = tmp_path / "timing.svh"
    path.write_text(text + "localparam int WINDOW_CYCLES = 8;\n")
    with pytest.raises(ValueError):
        read_timing(path)


def test_window_declaration():
    kwlo, kwhi = read_window()
    assert 0 < kwlo < kwhi < 1


@pytest.mark.parametrize("case", ["model_window_garbled.spice", "no_such_file.spice"])
def test_bad_window_fails(case):
    with pytest.raises((ValueError, OSError)):
        read_window(CASES / case)
