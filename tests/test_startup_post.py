import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import startup_post  # noqa: E402


def test_settled_at_known_answer():
    times = [1, 2, 3, 4, 5, 6]
    values = [0.0, 0.3, 0.55, 0.595, 0.601, 0.6]
    assert startup_post.settled_at(times, values, 0.01, hold=0) == 4
    # a late excursion moves the answer to after it
    assert startup_post.settled_at(times, [0.6, 0.6, 0.6, 0.7, 0.6, 0.6], 0.01, hold=0) == 5


def test_settled_too_late_counts_as_never():
    times = [1, 2, 3, 4, 5, 6]
    values = [0.0, 0.3, 0.55, 0.595, 0.601, 0.6]
    assert startup_post.settled_at(times, values, 0.01, hold=2) == 4
    assert math.isnan(startup_post.settled_at(times, values, 0.01, hold=2.5))


def test_settled_at_needs_samples():
    with pytest.raises(ValueError):
        startup_post.settled_at([1], [0.6])


def columns_for(cm, bias, supply=1.2, cycles=40):
    period = startup_post.codes.PERIOD
    time, data = [], {name: [] for name in startup_post.NAMES}
    for step in range(cycles * 10):
        t = step * period / 10
        time.append(t)
        for copy in startup_post.COPIES:
            for node in ("x1p", "x1n", "x2p", "x2n"):
                data[f"{node}{copy}"].append(cm(t))
            data[f"ib1{copy}"].append(bias)
        data["supply"].append(supply)
    return {"time": time, **data}


def test_ready_counts_from_the_start_and_rejects_a_dead_bias():
    period = startup_post.codes.PERIOD
    columns = columns_for(lambda t: 0.6 if t > 20 * period else 0.0, bias=0.7)
    ready = startup_post.ready_us(columns, "b", 0.0)
    assert ready == pytest.approx(20.45 * period * 1e6)
    # the ramp's end is taken off, so an answer twice too large can't pass
    assert startup_post.ready_us(columns, "a", 1e-6) == pytest.approx(ready - 1)
    assert math.isnan(startup_post.ready_us(columns_for(lambda t: 0.6, bias=1.19), "b", 0.0))
    assert math.isnan(startup_post.ready_us(columns_for(lambda t: 1.2, bias=0.7), "b", 0.0))
