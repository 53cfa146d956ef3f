import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import codes  # noqa: E402


def write_waveform(path, names, rows):
    path.write_text("\n".join(" ".join(f"{time:.6e} {value:.6e}" for value in row) for time, row in rows) + "\n")


def test_mean_code_error_known_answer():
    counts = [6] * 256  # level (12 - 8) / 8 = 0.5
    assert codes.mean_code_error_pct(counts, 0.5) == pytest.approx(0)
    assert codes.mean_code_error_pct(counts, 0.25) == pytest.approx(25)
    # a swapped sign of the input is a full-scale miss, not a pass
    assert codes.mean_code_error_pct(counts, -0.5) == pytest.approx(100)


def test_mean_uses_the_last_cycles_only():
    counts = [0] * 56 + [5, 3] * 100
    assert codes.mean_code_error_pct(counts, 0.0) == pytest.approx(0)
    with pytest.raises(ValueError):
        codes.mean_code_error_pct(counts[:150], 0.0)


def test_levels_reject_out_of_range():
    assert codes.levels([0, 4, 8]) == [-1, 0, 1]
    with pytest.raises(ValueError):
        codes.levels([9])


def test_codes_sampled_at_mid_phi2(tmp_path):
    period = codes.PERIOD
    names = codes.THERMOMETER + ["vsp", "vsn", "supply"]
    rows = []
    for cycle in range(4):
        count = [2, 7, 0, 8][cycle]
        for share in (0.02, 0.5, 0.98):
            therm = [1.2 if index < count else 0.0 for index in range(8)]
            rows.append(((cycle + share) * period, therm + [0.775, 0.425, 1.2]))
    path = tmp_path / "codes.txt"
    write_waveform(path, names, rows)
    columns = codes.read_columns(path, names)
    assert codes.codes(columns, codes.THERMOMETER, 1.2, 4) == [2, 7, 0, 8]


def test_garbled_and_missing_waveforms_fail(tmp_path):
    with pytest.raises(ValueError, match="no such"):
        codes.read_columns(tmp_path / "absent.txt", ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0\n")
    with pytest.raises(ValueError, match="columns"):
        codes.read_columns(bad, ["a"])
    bad.write_text("0 1\n1e-9 x\n")
    with pytest.raises(ValueError, match="not a number"):
        codes.read_columns(bad, ["a"])


def test_sine_fit_known_amplitude_and_skip():
    record, cycles, amplitude = 256, 2, 0.7079
    samples = [amplitude * math.sin(2 * math.pi * cycles * n / record + 0.3) + 0.01 for n in range(record)]
    found, phase, offset = codes.sine_fit(samples, cycles, record, skip=8)
    assert found == pytest.approx(amplitude, rel=1e-9)
    assert phase == pytest.approx(0.3, abs=1e-9)
    assert offset == pytest.approx(0.01, abs=1e-9)
    # half the amplitude reads as half, so a factor of 2 can't pass
    half = [value / 2 for value in samples]
    assert codes.sine_fit(half, cycles, record, skip=8)[0] == pytest.approx(amplitude / 2, rel=1e-9)
    with pytest.raises(ValueError):
        codes.sine_fit(samples[:10], cycles, record, skip=8)


def test_record_length_and_warmup():
    period = codes.PERIOD
    assert codes.record_cycles([0, 128 * period, 256 * period]) == 256
    assert codes.record_cycles([0, 64 * period]) == 64
    assert codes.warmup(256) == 56
    assert codes.warmup(64) == 16
    with pytest.raises(ValueError, match="whole number"):
        codes.record_cycles([0, 64.5 * period])
    with pytest.raises(ValueError, match="whole number"):
        codes.record_cycles([0, 3 * period])
