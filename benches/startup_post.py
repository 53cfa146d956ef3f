#!/usr/bin/env python3
"""Start-up figures from the waveforms of the startup deck: when each copy's output common modes settle."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import codes  # noqa: E402

COPIES = {"a": 1e-6, "b": 0.0, "c": 0.0}
TOLERANCE = 0.01
# A copy must then stay settled for this long before the end of the run, or it counts as never settled.
HOLD = 1.5e-6
PHASE = 0.45
NAMES = [f"{node}{copy}" for copy in COPIES for node in ("x1p", "x1n", "x2p", "x2n", "ib1")] + ["supply"]


def samples(columns, name_p, name_n, period=codes.PERIOD, phase=PHASE):
    """Common mode of a pair, once a cycle late in phi1, as (times, values)."""
    times, values = [], []
    cycle = 0
    while (cycle + phase) * period <= columns["time"][-1]:
        when = (cycle + phase) * period
        times.append(when)
        values.append((codes.value_at(columns["time"], columns[name_p], when)
                       + codes.value_at(columns["time"], columns[name_n], when)) / 2)
        cycle += 1
    return times, values


def settled_at(times, values, tolerance=TOLERANCE, hold=HOLD):
    """First sample time after which every sample stays within the tolerance of the last one, or nan where that
    leaves less than the hold time before the last sample."""
    if len(values) < 2:
        raise ValueError("too few samples to judge settling")
    final = values[-1]
    index = len(values) - 1
    while index > 0 and abs(values[index - 1] - final) <= tolerance:
        index -= 1
    if times[-1] - times[index] < hold:
        return math.nan
    return times[index]


def ready_us(columns, copy, start):
    """Time from the start of a copy to its settled outputs, or nan where its bias or outputs never came up."""
    supply = columns["supply"][-1]
    if columns[f"ib1{copy}"][-1] > supply - 0.15:
        return math.nan
    worst = -math.inf
    for stage in ("1", "2"):
        times, values = samples(columns, f"x{stage}p{copy}", f"x{stage}n{copy}")
        if abs(values[-1] - 0.6) > 0.1:
            return math.nan
        settled = settled_at(times, values)
        if math.isnan(settled):
            return math.nan
        worst = max(worst, settled)
    return (worst - start) * 1e6


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: startup_post.py RUN_FOLDER")
    columns = codes.read_columns(Path(argv[1]) / "startup.txt", NAMES)
    results = {copy: ready_us(columns, copy, start) for copy, start in COPIES.items()}
    for copy, value in results.items():
        print(f"ready_{copy}_us = {value:.4f}" if math.isfinite(value) else f"ready_{copy}_us = never")
    worst = max(results.values()) if all(map(math.isfinite, results.values())) else math.nan
    print(f"ready_us = {worst:.4f}" if math.isfinite(worst) else "ready_us = never")


if __name__ == "__main__":
    main(sys.argv)
