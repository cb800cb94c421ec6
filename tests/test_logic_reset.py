import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches.logic import reset  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_unknown_bits_counted(tmp_path):
    log = reset.simulate([CASES / "logic_reset_stub.sv"], reset.TESTBENCH, tmp_path)
    assert reset.unknown_outputs(log) == 3
    for name in ("prdata[5]", "band[1]", "clk_en"):
        assert f"unknown output: {name}" in log


def test_project_logic_known_after_reset(tmp_path):
    log = reset.simulate(reset.sources(), reset.TESTBENCH, tmp_path)
    assert reset.unknown_outputs(log) == 0


def test_compile_failure_raises(tmp_path):
    with pytest.raises(reset.SimulationError):
        reset.simulate([CASES / "logic_garbled.sv"], reset.TESTBENCH, tmp_path)


def test_figure_read():
    assert reset.unknown_outputs("unknown output: p[0]\nreset_unknown_outputs = 1\n") == 1


@pytest.mark.parametrize("log", [
    "",
    "reset_unknown_outputs = x\n",
    "reset_unknown_outputs = 1\nreset_unknown_outputs = 0\n",
    "ERROR: tests/logic/reset_tb.sv:12: no such signal\nreset_unknown_outputs = 0\n",
])
def test_missing_or_garbled_fails(log):
    with pytest.raises(reset.SimulationError):
        reset.unknown_outputs(log)
