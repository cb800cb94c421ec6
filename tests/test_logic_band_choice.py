import math
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import pll  # noqa: E402
from model.timing import read_timing  # noqa: E402

TESTBENCH = Path(__file__).resolve().parent / "logic" / "rr_band_tb.sv"
CASE = re.compile(r"counts = '\{([\d., ]+)\};\s*known_case\(\"([^\"]+)\", (\d), \"(\d+)\"\);")


def known_cases():
    cases = CASE.findall(TESTBENCH.read_text())
    if len(cases) < 7:
        raise ValueError(f"{TESTBENCH}: {len(cases)} known cases read, 7 expected")
    return [(name, [float(c) for c in counts.split(",")], int(band), order) for counts, name, band, order in cases]


@pytest.mark.parametrize("name, counts, band, order", known_cases())
def test_testbench_expects_the_model(monkeypatch, name, counts, band, order):
    """The RTL testbench's expected band and measurement order are the model's band search."""
    measured = []

    def band_count(loop, candidate, timing, window=None):
        # the testbench's fdiv runs counts[band] periods in W cycles, evenly spaced, from a fall
        measured.append(candidate)
        return math.floor(counts[candidate] * (window or timing.window) / timing.window)

    monkeypatch.setattr(pll, "band_count", band_count)
    assert pll.band_search(None, 15, read_timing(), loop=object()) == band
    assert "".join(str(b) for b in measured) == order


def test_garbled_testbench_fails(tmp_path, monkeypatch):
    garbled = tmp_path / "rr_band_tb.sv"
    garbled.write_text("counts = '{1, 2};\nknown_case(\"short\");\n")
    monkeypatch.setattr(sys.modules[__name__], "TESTBENCH", garbled)
    with pytest.raises(ValueError):
        known_cases()
