#!/usr/bin/env python3
"""Output codes of the transistor modulator, read from the waveforms that its decks write."""
import math
import sys
from pathlib import Path

PERIOD = 1 / 10.24e6
FULL_SCALE = 0.7
LEVELS = 8


def read_columns(path, names):
    """wrdata text (a time column before each vector) as {name: [values]}, with one shared 'time'."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such waveform file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2 * len(names):
            raise ValueError(f"{path}:{number}: {len(words)} columns where {2 * len(names)} were expected")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    if len(rows) < 2:
        raise ValueError(f"{path}: holds no waveform")
    columns = {"time": [row[0] for row in rows]}
    for index, name in enumerate(names):
        columns[name] = [row[2 * index + 1] for row in rows]
    if any(later <= earlier for earlier, later in zip(columns["time"], columns["time"][1:])):
        raise ValueError(f"{path}: time does not increase")
    return columns


def value_at(times, values, when):
    """Linear interpolation of a waveform at one instant inside it."""
    if not times[0] <= when <= times[-1]:
        raise ValueError(f"{when:.4g} s lies outside the waveform ({times[0]:.4g} to {times[-1]:.4g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= when:
            low = middle
        else:
            high = middle
    share = (when - times[low]) / (times[high] - times[low])
    return values[low] + share * (values[high] - values[low])


def codes(columns, thermometer, supply, cycles, period=PERIOD, phase=0.75):
    """The number of comparators high in each cycle, read at the given share of the period (mid phi2 by default)."""
    found = []
    for cycle in range(cycles):
        when = (cycle + phase) * period
        found.append(sum(value_at(columns["time"], columns[name], when) > supply / 2 for name in thermometer))
    return found


def levels(counts):
    """DAC level of each code as a share of full scale: (2n - 8) / 8."""
    for count in counts:
        if not 0 <= count <= LEVELS:
            raise ValueError(f"code {count} is outside 0..{LEVELS}")
    return [(2 * count - LEVELS) / LEVELS for count in counts]


def warmup(cycles):
    """Cycles left out of the averages: 56 in a whole 256-cycle run, a quarter of a short one."""
    return min(56, cycles // 4)


def record_cycles(times, period=PERIOD):
    """Whole clock cycles in a waveform that starts at 0."""
    cycles = round(times[-1] / period)
    if cycles < 8 or abs(times[-1] - cycles * period) > 0.01 * period:
        raise ValueError(f"the waveform ends at {times[-1]:.6g} s, not after a whole number of cycles")
    return cycles


def mean_code_error_pct(counts, applied, last=200):
    """Distance of the mean output level over the last cycles from the applied input, in % of full scale."""
    if len(counts) < last:
        raise ValueError(f"{len(counts)} codes, fewer than the {last} to average")
    return 100 * abs(sum(levels(counts[-last:])) / last - applied)


def sine_fit(samples, cycles_per_record, record, skip=0):
    """Amplitude, phase and offset of a sine of known frequency, by least squares over samples[skip:]."""
    if len(samples) <= skip + 3:
        raise ValueError("too few samples to fit a sine")
    rows = []
    for index in range(skip, len(samples)):
        angle = 2 * math.pi * cycles_per_record * index / record
        rows.append((math.sin(angle), math.cos(angle), 1.0, samples[index]))
    # normal equations of the 3-parameter fit
    matrix = [[sum(row[i] * row[j] for row in rows) for j in range(3)] for i in range(3)]
    vector = [sum(row[i] * row[3] for row in rows) for i in range(3)]
    solution = _solve(matrix, vector)
    amplitude = math.hypot(solution[0], solution[1])
    return amplitude, math.atan2(solution[1], solution[0]), solution[2]


def _solve(matrix, vector):
    size = len(vector)
    augmented = [list(row) + [value] for row, value in zip(matrix, vector)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(augmented[row][column]))
        if abs(augmented[pivot][column]) < 1e-12:
            raise ValueError("the sine fit is singular")
        augmented[column], augmented[pivot] = augmented[pivot], augmented[column]
        for row in range(size):
            if row != column:
                factor = augmented[row][column] / augmented[column][column]
                augmented[row] = [a - factor * b for a, b in zip(augmented[row], augmented[column])]
    return [augmented[row][size] / augmented[row][row] for row in range(size)]


THERMOMETER = [f"therm{index}" for index in range(LEVELS)]


def main(argv):
    """Post script of the modulator deck: prints code_error_pct, mean_level and the applied input."""
    if len(argv) != 2:
        sys.exit("usage: codes.py RUN_FOLDER")
    folder = Path(argv[1])
    names = THERMOMETER + ["vsp", "vsn", "supply"]
    columns = read_columns(folder / "codes.txt", names)
    supply = sum(columns["supply"]) / len(columns["supply"])
    cycles = record_cycles(columns["time"])
    counts = codes(columns, THERMOMETER, supply, cycles)
    last = cycles - warmup(cycles)
    applied = (sum(columns["vsp"]) - sum(columns["vsn"])) / len(columns["vsp"]) / FULL_SCALE
    print(f"applied_fs = {applied:.6f}")
    print(f"mean_level_fs = {sum(levels(counts[-last:])) / last:.6f}")
    print(f"code_error_pct = {mean_code_error_pct(counts, applied, last):.4f}")
    print("codes: " + "".join(str(count) for count in counts))


if __name__ == "__main__":
    main(sys.argv)
