import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.timing import read_timing  # noqa: E402

DECK = Path(__file__).resolve().parents[1] / "benches" / "release.sp"


def deck_params(text):
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)=(\S+)", line):
                found[name] = value
    return found


def test_counts_follow_the_logic():
    params = deck_params(DECK.read_text())
    timing = read_timing()
    expected = {"bias_cycles": timing.bias, "preset_cycles": timing.preset,
                "settle_cycles": timing.settle, "window_cycles": timing.window}
    assert {name: int(params[name]) for name in expected} == expected


def test_changed_count_is_seen():
    text = DECK.read_text().replace("preset_cycles=384", "preset_cycles=256")
    assert int(deck_params(text)["preset_cycles"]) != read_timing().preset
