import math
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import agreement  # noqa: E402
import codes  # noqa: E402


def model_sequence(count=64):
    return [0.1 * math.sin(2 * math.pi * n / 32) + 0.02 * (n % 5) for n in range(count)]


def test_equal_outputs_agree():
    model = model_sequence()
    rms, gain = agreement.rms_difference_pct(list(model), model)
    assert rms == pytest.approx(0, abs=1e-12)
    assert gain == pytest.approx(1)


def test_gain_is_fitted_and_offset_removed():
    model = model_sequence()
    model[agreement.SKIP - 1] = 0.0
    rms, gain = agreement.rms_difference_pct([2 * value for value in model], model)
    assert gain == pytest.approx(2)
    assert rms == pytest.approx(0, abs=1e-9)

    # a start-up difference is held by the open-loop integrator and is not an error of the model
    rms, gain = agreement.rms_difference_pct([value + 0.05 for value in model], model)
    assert gain == pytest.approx(1)
    assert rms == pytest.approx(0, abs=1e-9)


def test_known_residual():
    model = model_sequence()
    # an alternating error of 7 mV on the judged cycles, none on the cycle that sets the offset
    transistor = [value + (0.007 if n % 2 else -0.007) * (n >= agreement.SKIP) for n, value in enumerate(model)]
    rms, gain = agreement.rms_difference_pct(transistor, model)
    assert rms == pytest.approx(100 * 0.007 / 0.7, rel=0.05)
    assert rms != pytest.approx(2 * 100 * 0.007 / 0.7, rel=0.05)


def test_residual_is_symmetric_in_sign():
    model = model_sequence()
    up = [value + 0.01 * (n >= agreement.SKIP) * (-1) ** n for n, value in enumerate(model)]
    down = [value - 0.01 * (n >= agreement.SKIP) * (-1) ** n for n, value in enumerate(model)]
    assert agreement.rms_difference_pct(up, model)[0] == pytest.approx(agreement.rms_difference_pct(down, model)[0], rel=0.05)


def test_bad_inputs_fail():
    with pytest.raises(ValueError, match="against"):
        agreement.rms_difference_pct([0.1] * 20, [0.1] * 19)
    with pytest.raises(ValueError, match="zero"):
        agreement.rms_difference_pct([0.0] * 20, [0.0] * 20)
    with pytest.raises(ValueError, match="skip"):
        agreement.rms_difference_pct([0.1] * 5, [0.1] * 5, skip=8)


def write_record(path, x1_of, sel_of, input_of, supply=1.2):
    lines = []
    for cycle in range(agreement.CYCLES):
        for fraction in [step / 10 for step in range(10)] + [0.92, 0.99]:
            time = (cycle + fraction) * codes.PERIOD
            x1 = x1_of(cycle if fraction > 0.91 else cycle - 1)
            sel = sel_of(cycle) if 0.5 <= fraction < 0.9 else 0
            values = [0.6 + x1 / 2, 0.6 - x1 / 2]
            values += [supply * ((sel >> index) & 1) for index in range(8)]
            values += [0.6 + input_of(cycle) / 2, 0.6 - input_of(cycle) / 2, supply]
            lines.append(" ".join(f"{time:.9e} {value:.6f}" for value in values))
    path.write_text("\n".join(lines) + "\n")


def test_transistor_cycles_reads_each_cycle(tmp_path):
    write_record(tmp_path / "int1.txt", lambda n: 0.001 * n, lambda n: (n * 37) % 256, lambda n: 0.002 * n - 0.1)
    inputs, masks, x1 = agreement.transistor_cycles(tmp_path)
    assert len(x1) == agreement.CYCLES
    assert masks[:4] == [0, 37, 74, 111]
    assert x1[10] == pytest.approx(0.010, abs=1e-5)
    assert x1[10] > 0
    assert inputs[3] == pytest.approx(-0.094, abs=1e-5)


def test_transistor_cycles_fails_on_garbled_file(tmp_path):
    (tmp_path / "int1.txt").write_text("0 0.6 x\n")
    with pytest.raises(ValueError):
        agreement.transistor_cycles(tmp_path)
    with pytest.raises(ValueError, match="no such"):
        agreement.transistor_cycles(tmp_path / "missing")


def test_missing_logic_library_is_an_error():
    log = ("Instance: a.xmod.adwa   Message: d_cosim failed to load simulation binary /x/build/dwa/dwa_cosim.so.\n"
           "Cannot open shared library /x/build/dwa/dwa_cosim.so: cannot open shared object file\n")
    assert agreement.ERRORS.search(log)
    assert not agreement.ERRORS.search("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 1\n")
