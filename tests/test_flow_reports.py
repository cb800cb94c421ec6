import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from benches import flow  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return (CASES / name).read_text()


# timing

def test_worst_slacks_known_answer():
    assert flow.worst_slacks([case("flow_slow.slack"), case("flow_fast.slack")]) == (0.1234, -0.0123)


def test_worst_slacks_either_order():
    slow, fast = case("flow_slow.slack"), case("flow_fast.slack")
    assert flow.worst_slacks([fast, slow]) == flow.worst_slacks([slow, fast])
    assert flow.worst_slacks(["worst slack max -0.2\nworst slack min 0.3\n",
                              "worst slack max 0.1\nworst slack min -0.4\n"]) == (-0.2, -0.4)
    assert flow.worst_slacks(["worst slack max 0.1\nworst slack min -0.4\n",
                              "worst slack max -0.2\nworst slack min 0.3\n"]) == (-0.2, -0.4)


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 0.1\n",
    "worst slack min 0.1\n",
    "worst slack max INF\nworst slack min 0.1\n",
    "worst slack max 0.1\nworst slack min nan\n",
    "worst slack max abc\nworst slack min 0.1\n",
    "worst slack max 0.1\nworst slack max 0.2\nworst slack min 0.1\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.ReportError):
        flow.worst_slacks([case("flow_slow.slack"), text])


def test_no_corner_fails():
    with pytest.raises(flow.ReportError):
        flow.worst_slacks([])


def test_check_setup_complaints_kept():
    assert flow.unchecked("") == []
    assert flow.unchecked("Warning: There is 1 input port missing set_input_delay.\n  presetn\n") == [
        "Warning: There is 1 input port missing set_input_delay.", "  presetn"]


# DRC

def test_drc_markers_known_answer():
    assert flow.drc_markers(case("flow_drc.lyrdb")) == {"M2.b": 3, "V1.a": 1}


def test_drc_clean_is_zero():
    assert flow.drc_markers(case("flow_drc_clean.lyrdb")) == {}


@pytest.mark.parametrize("text", [
    "",
    case("flow_drc_truncated.lyrdb"),
    "<?xml version='1.0'?><report-database><categories/></report-database>",
    "<?xml version='1.0'?><other><categories/><items/></other>",
    case("flow_drc.lyrdb").replace("<multiplicity>2</multiplicity>", "<multiplicity>two</multiplicity>"),
])
def test_missing_or_garbled_drc_fails(text):
    with pytest.raises(flow.ReportError):
        flow.drc_markers(text)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.read(tmp_path / "absent.lyrdb")


# LVS

def test_lvs_match_is_zero():
    assert flow.lvs_errors(case("flow_lvs_match.lvsdb")) == 0


def test_lvs_mismatch_known_answer():
    # two unmatched nets and a device in rr_ctrl, and a cell that failed with nothing listed
    assert flow.lvs_errors(case("flow_lvs_mismatch.lvsdb")) == 4


@pytest.mark.parametrize("name", ["flow_lvs_truncated.lvsdb", "flow_lvs_no_xref.lvsdb", "flow_drc.lyrdb"])
def test_missing_or_garbled_lvs_fails(name):
    with pytest.raises(flow.ReportError):
        flow.lvs_errors(case(name))


def test_lvs_empty_or_unbalanced_fails():
    for text in ("", "#%lvsdb-klayout\nZ(\n)\n", "#%lvsdb-klayout\nZ(\n X(a A 1\n  Z(\n  )\n )\n))\n"):
        with pytest.raises(flow.ReportError):
            flow.lvs_errors(text)


# areas

def test_floorplan_known_answer():
    # the flow writes some keys twice; the last is the final design's
    text = ('{"finish__design__instance__area": 94352.4, "finish__design__die__area": 118116,'
            ' "finish__design__core__area": 94352.4, "finish__design__instance__area": 48005.4,'
            ' "finish__design__instance__area__stdcell": 48005.4,'
            ' "finish__design__instance__utilization__stdcell": 0.5}')
    assert flow.floorplan(text) == {"die_area_um2": 118116.0, "core_area_um2": 94352.4,
                                    "cell_area_um2": 48005.4, "utilisation_pct": 50.0}


@pytest.mark.parametrize("text", ["", "{", '{"finish__design__die__area": 1.0}',
                                  '{"finish__design__die__area": "ERR", "finish__design__core__area": 1,'
                                  ' "finish__design__instance__area__stdcell": 1,'
                                  ' "finish__design__instance__utilization__stdcell": 0.5}'])
def test_missing_or_garbled_floorplan_fails(text):
    with pytest.raises(flow.ReportError):
        flow.floorplan(text)


# the bench's reading of a run folder

def test_empty_run_folder_fails(tmp_path):
    with pytest.raises(flow.ReportError):
        flow.measure(tmp_path)


def test_run_folder_without_drc_fails(tmp_path, capsys):
    (tmp_path / "sta").mkdir()
    for corner in flow.CORNERS:
        (tmp_path / f"sta/{corner}.slack").write_text(case(f"flow_{corner}.slack"))
        (tmp_path / f"sta/{corner}.check").write_text("")
    with pytest.raises(flow.ReportError):
        flow.measure(tmp_path)
    assert "slack_ns" not in capsys.readouterr().out


def test_unclean_check_setup_fails(tmp_path):
    (tmp_path / "sta").mkdir()
    for corner in flow.CORNERS:
        (tmp_path / f"sta/{corner}.slack").write_text(case(f"flow_{corner}.slack"))
        (tmp_path / f"sta/{corner}.check").write_text("Warning: There are 2 unclocked register/latch pins.\n")
    with pytest.raises(flow.ReportError):
        flow.measure(tmp_path)
