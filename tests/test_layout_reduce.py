import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from layout.reduce import reduce_netlist  # noqa: E402

EXTRACTED = """* vco, extracted by Magic
.subckt vco a b vdd vss
X0 a g b vss sg13_lv_nmos ad=0.2p pd=1u as=0.4p ps=2u w=1u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=0.6p pd=3u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.2p pd=1u as=0.2p ps=1u w=2u l=0.13u pre_layout=0
X3 a g vdd vdd sg13_lv_pmos ad=0.2p pd=1u as=0.2p ps=1u w=1u l=0.13u pre_layout=0
X4 a b vss rppd l=8u w=0.5u
X5 c vdd cap_cmim l=20u w=20u
X6 c vdd cap_cmim l=20u w=20u
X7 vdd c cap_cmim l=20u w=20u
Cw0 a b 1e-15
.ends
"""


def test_parallel_fingers_merge_in_either_orientation():
    out, fingers, devices, _, _ = reduce_netlist(EXTRACTED.splitlines(True))
    assert (fingers, devices) == (4, 3)
    merged = [line for line in out if line.startswith("X0 ")]
    assert len(merged) == 1
    words = dict(w.split("=") for w in merged[0].split()[6:])
    assert words["m"] == "2"
    # X1's drain is X0's source: its junctions are swapped before the mean
    assert float(words["ad"]) == pytest.approx(0.2e-12)
    assert float(words["as"]) == pytest.approx(0.5e-12)
    assert float(words["ps"]) == pytest.approx(2.5e-6)


def test_other_sizes_and_elements_are_kept():
    out, _, _, _, _ = reduce_netlist(EXTRACTED.splitlines(True))
    assert any(line.startswith("X2 ") and " w=2u " in line and line.endswith("m=1 pre_layout=0") for line in out)
    assert "X4 a b vss rppd l=8u w=0.5u" in out
    assert "Cw0 a b 1e-15" in out
    assert out[-1] == ".ends"


def test_a_finger_with_m_fails():
    with pytest.raises(ValueError):
        reduce_netlist(["X0 a g b vss sg13_lv_nmos w=1u l=0.13u m=2\n"])


def test_mim_units_between_the_same_plates_merge():
    out, _, _, units, caps = reduce_netlist(EXTRACTED.splitlines(True))
    assert (units, caps) == (3, 2)
    assert "X5 c vdd cap_cmim w=20u l=20u m=2" in out
    # the top plate stays first: a unit drawn the other way round is another group
    assert "X7 vdd c cap_cmim w=20u l=20u m=1" in out
