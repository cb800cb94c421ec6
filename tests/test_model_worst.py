import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.bench import worst  # noqa: E402


@pytest.mark.parametrize("order", [1, -1])
def test_worst_in_both_orders(order):
    values = dict(list({8: 2.1, 9: 3.4, 10: 1.7, 11: 2.9}.items())[::order])
    assert worst(values, max) == (9, 3.4)
    assert worst(values, min) == (10, 1.7)


def test_missing_or_bad_values_fail():
    with pytest.raises(ValueError):
        worst({}, max)
    with pytest.raises(ValueError):
        worst({8: 1.0, 9: float("nan")}, max)
