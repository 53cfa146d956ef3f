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
    rms, offset = agreement.rms_difference_pct(list(model), model)
    assert rms == pytest.approx(0, abs=1e-12)
    assert offset == pytest.approx(0, abs=1e-15)


def test_start_up_offset_removed():
    # a start-up difference is held by the open-loop integrator and is not an error of the model
    model = model_sequence()
    rms, offset = agreement.rms_difference_pct([value + 0.05 for value in model], model)
    assert offset == pytest.approx(0.05)
    assert rms == pytest.approx(0, abs=1e-9)


def rms_from_state(model, skip=agreement.SKIP):
    judged = [model[n] - model[skip - 1] for n in range(skip, len(model))]
    return 100 * math.sqrt(sum(value * value for value in judged) / len(judged)) / codes.FULL_SCALE


@pytest.mark.parametrize("factor", [2.0, 0.5, 1.1, 0.9])
def test_gain_error_is_not_fitted(factor):
    model = model_sequence()
    rms, _ = agreement.rms_difference_pct([factor * value for value in model], model)
    assert rms == pytest.approx(abs(factor - 1) * rms_from_state(model), rel=1e-9)
    assert rms > 0.09 * rms_from_state(model)


def test_known_residual():
    model = model_sequence()
    # an alternating error of 7 mV on the judged cycles, none on the cycle that sets the offset
    transistor = [value + (0.007 if n % 2 else -0.007) * (n >= agreement.SKIP) for n, value in enumerate(model)]
    rms, _ = agreement.rms_difference_pct(transistor, model)
    assert rms == pytest.approx(100 * 0.007 / 0.7, rel=1e-9)


def test_residual_is_symmetric_in_sign():
    model = model_sequence()
    up = [value + 0.01 * (n >= agreement.SKIP) * (-1) ** n for n, value in enumerate(model)]
    down = [value - 0.01 * (n >= agreement.SKIP) * (-1) ** n for n, value in enumerate(model)]
    assert agreement.rms_difference_pct(up, model)[0] == pytest.approx(agreement.rms_difference_pct(down, model)[0])
    assert agreement.rms_difference_pct(model, up)[0] == pytest.approx(agreement.rms_difference_pct(up, model)[0])


def test_bad_inputs_fail():
    with pytest.raises(ValueError, match="20 transistor cycles against 19"):
        agreement.rms_difference_pct([0.1] * 20, [0.1] * 19)
    with pytest.raises(ValueError, match="19 transistor cycles against 20"):
        agreement.rms_difference_pct([0.1] * 19, [0.1] * 20)
    with pytest.raises(ValueError, match="skip"):
        agreement.rms_difference_pct([0.1] * 5, [0.1] * 5, skip=8)
    with pytest.raises(ValueError, match="model x1 holds a value that is not finite"):
        agreement.rms_difference_pct([0.1] * 20, [0.1] * 19 + [math.nan])
    with pytest.raises(ValueError, match="transistor x1 holds a value that is not a number"):
        agreement.rms_difference_pct([0.1] * 19 + ["x"], [0.1] * 20)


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


# replay parameters

def fake_decks(monkeypatch, run):
    import model_params

    def run_deck(folder, name, text):
        run.append(name)
        if name.startswith("gain"):
            return "".join(f"gain_point {level} {6000 - 2000 * abs(level)}\n" for level in model_params.GAIN_LEVELS_V)
        if name == "capacitors":
            names = capacitor_deck_names()
            return "".join(f"{name} = {4.05e-12 if name.startswith('cint1') else 126e-15}\n" for name in names)
        if name == "settle":
            return "error_pct = 0.0091\nstep_v = -0.347\n"
        raise AssertionError(f"the replay ran the {name} deck")

    monkeypatch.setattr(model_params, "run_deck", run_deck)
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VREFP", "0.95")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.25")
    return model_params


def capacitor_deck_names():
    import model_params

    return model_params.capacitor_deck("h.spice", "n.spice")[1]


def test_replay_measures_integrator_1_alone(tmp_path, monkeypatch):
    import loop

    run = []
    model_params = fake_decks(monkeypatch, run)
    params = loop.check_replay_params(model_params.measure_replay(tmp_path, "h.spice", "n.spice"))
    assert run == ["gain1", "capacitors", "settle"]
    assert set(params) == {"corner", "vref_v", "int1", "units_f"}
    assert set(params["int1"]) == {"cint_f", "gain_curve", "settle_error"}
    assert params["int1"]["settle_error"] == pytest.approx(9.1e-5)
    assert params["vref_v"] == pytest.approx(0.7)
    with pytest.raises(loop.ModelError, match="check_params|lacks"):
        loop.check_params(params)


@pytest.mark.parametrize("remove, message", [("int1", "lack int1"), ("settle_error", "int1.settle_error"),
                                             ("n", "units_f.n")])
def test_replay_parameters_missing_fail(remove, message):
    import loop

    params = {"corner": "tt", "vref_v": 0.7,
              "int1": {"cint_f": 4e-12, "settle_error": 1e-4, "gain_curve": {"vout_v": [-0.6, 0.6], "gain": [1e3, 1e3]}},
              "units_f": {"p": [125e-15] * 8, "n": [125e-15] * 8}}
    for table in (params, params["int1"], params["units_f"]):
        table.pop(remove, None)
    with pytest.raises(loop.ModelError, match=message):
        loop.check_replay_params(params)


def test_replay_parameters_garbled_fail():
    import loop

    params = {"corner": "tt", "vref_v": 0.7,
              "int1": {"cint_f": "4p", "settle_error": 1e-4, "gain_curve": {"vout_v": [-0.6, 0.6], "gain": [1e3, 1e3]}},
              "units_f": {"p": [125e-15] * 8, "n": [125e-15] * 8}}
    with pytest.raises(loop.ModelError, match="int1.cint_f"):
        loop.check_replay_params(params)


# a recorded transistor run replayed

RECORD = ROOT / "tests/cases/agreement_tt.txt"
RECORD_PARAMS = ROOT / "tests/cases/agreement_tt_params.json"
RECORDED_RMS_PCT = 0.8725


def read_record(path):
    inputs, masks, x1 = [], [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if line.startswith("#"):
            continue
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            inputs.append(float(fields[0]))
            masks.append(int(fields[1], 16))
            x1.append(float(fields[2]))
        except ValueError:
            raise ValueError(f"{path}: line {number} is not '<input V> <sel hex> <x1 V>'") from None
    if len(x1) != agreement.CYCLES:
        raise ValueError(f"{path} holds {len(x1)} cycles, not {agreement.CYCLES}")
    return inputs, masks, x1


@pytest.fixture(scope="module")
def replay_build(tmp_path_factory):
    import loop

    return loop.build(tmp_path_factory.mktemp("replay_build"), "replay")


def replayed_rms(replay_build, folder, a1_factor=1.0):
    import json

    import loop

    inputs, masks, x1 = read_record(RECORD)
    params = loop.check_replay_params(json.loads(RECORD_PARAMS.read_text()))
    params["int1"]["cint_f"] /= a1_factor
    model = loop.run_int1_replay(params, folder, replay_build, inputs, masks)
    return agreement.rms_difference_pct(x1, list(model))[0]


def test_recorded_run_agrees_with_nominal_model(replay_build, tmp_path):
    rms = replayed_rms(replay_build, tmp_path)
    print(f"int1_rms_pct = {rms:.4f} on the recorded tt run")
    assert rms == pytest.approx(RECORDED_RMS_PCT, abs=0.002)
    assert rms <= 2


@pytest.mark.parametrize("a1_factor", [1.1, 0.9])
def test_recorded_run_rejects_a1_off_by_10_pct(replay_build, tmp_path, a1_factor):
    rms = replayed_rms(replay_build, tmp_path, a1_factor)
    print(f"int1_rms_pct = {rms:.4f} with Cs1/Cint1 x {a1_factor}")
    assert rms > 2


def test_garbled_record_fails(tmp_path):
    lines = RECORD.read_text().splitlines()
    (tmp_path / "short.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError, match="255 cycles"):
        read_record(tmp_path / "short.txt")
    body = [index for index, line in enumerate(lines) if not line.startswith("#")]
    lines[body[10]] = lines[body[10]].replace(" ", " x", 1)
    (tmp_path / "garbled.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match="is not"):
        read_record(tmp_path / "garbled.txt")
