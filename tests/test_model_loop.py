import copy
import importlib.util
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import measure  # noqa: E402

CASES = ROOT / "tests/cases"
AMPLITUDE = loop.FULL_SCALE_V * 10 ** (measure.AMPLITUDE_DBFS / 20)


def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def ideal():
    return loop.load_params(CASES / "model_params_ideal.json")


@pytest.fixture(scope="session")
def typical():
    return loop.load_params(CASES / "model_params_typical.json")


@pytest.fixture(scope="session")
def loop_build(tmp_path_factory):
    return loop.build(tmp_path_factory.mktemp("loop_build"), "loop")


@pytest.fixture(scope="session")
def replay_build(tmp_path_factory):
    return loop.build(tmp_path_factory.mktemp("replay_build"), "replay")


@pytest.fixture(scope="session")
def ideal_record(ideal, loop_build, tmp_path_factory):
    return loop.run_loop(ideal, tmp_path_factory.mktemp("ideal"), loop_build, measure.CYCLES,
                         measure.SIGNAL_BIN, AMPLITUDE, seed=1)


# whole loop

def test_ideal_loop_reaches_textbook_sqnr(ideal_record):
    sqnr = measure.sndr_db(measure.levels(ideal_record.codes))
    assert sqnr == pytest.approx(measure.textbook_sqnr_db(), abs=1.0)


def test_ideal_loop_gain_and_delay(ideal_record):
    amplitude, phase, offset = measure.sine_fit(measure.levels(ideal_record.codes))
    assert amplitude == pytest.approx(10 ** (-3 / 20), rel=1e-3)
    # signal transfer z^-2
    assert phase == pytest.approx(-2 * 2 * math.pi * measure.SIGNAL_BIN / measure.CYCLES, abs=1e-3)
    assert abs(offset) < 1e-4


def test_ideal_loop_swings(ideal_record):
    # the design's peaks are 0.15 V and 0.19 V per side
    assert 0.25 < measure.peak(ideal_record.x1) < 0.33
    assert 0.32 < measure.peak(ideal_record.x2) < 0.42


def test_halved_c2_misses_textbook_sqnr(ideal, loop_build, tmp_path):
    slipped = copy.deepcopy(ideal)
    slipped["int2"]["cx_f"] /= 2
    record = loop.run_loop(slipped, tmp_path, loop_build, measure.CYCLES, measure.SIGNAL_BIN, AMPLITUDE, seed=1)
    assert measure.sndr_db(measure.levels(record.codes)) < measure.textbook_sqnr_db() - 3


@pytest.mark.parametrize("offset", [0.35, -0.35, 0.14])
def test_dc_input_gives_its_mean_level(ideal, loop_build, tmp_path, offset):
    record = loop.run_loop(ideal, tmp_path, loop_build, 4096, 0, 0.0, seed=1, offset_v=offset)
    assert measure.levels(record.codes).mean() == pytest.approx(offset / loop.FULL_SCALE_V, abs=2e-3)


def test_dwa_improves_mismatched_dac_by_30_db(ideal_record, typical):
    units, nominal = typical["units_f"], [125e-15] * 8
    with_dwa = measure.dac_error_dbfs(ideal_record.sel, units["p"], units["n"], nominal, nominal)
    fixed = measure.dac_error_dbfs(measure.thermometer(ideal_record.codes), units["p"], units["n"], nominal, nominal)
    assert fixed - with_dwa > 30
    assert with_dwa < -90


def test_sel_follows_the_dwa_rule(ideal_record):
    import dwa

    # the record starts after the warm-up, so the pointer is found from the first selection
    first = int(ideal_record.sel[0])
    code = int(ideal_record.codes[0])
    pointer = next(start for start in range(8) if dwa.selection(start, code) == first) if 0 < code < 8 else None
    assert pointer is not None
    steps = dwa.run([int(code) for code in ideal_record.codes[:2000]], pointer=pointer)
    assert [step.selection for step in steps] == [int(mask) for mask in ideal_record.sel[:2000]]


def test_noise_follows_the_seed(typical, loop_build, tmp_path):
    runs = [loop.run_loop(typical, tmp_path, loop_build, 512, 5, AMPLITUDE, seed=seed).x1 for seed in (1, 1, 2)]
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])


def test_garbled_parameter_text_fails(ideal, loop_build, tmp_path, monkeypatch):
    text = loop.sv_text(ideal)
    monkeypatch.setattr(loop, "sv_text", lambda params, noise=True: text.replace("unit_n", "unit_m", 1))
    with pytest.raises(loop.ModelError, match="unit_n"):
        loop.run_loop(ideal, tmp_path, loop_build, 16, 0, 0.0, seed=1)
    monkeypatch.setattr(loop, "sv_text", lambda params, noise=True: text.replace("\nend\n", "\n"))
    with pytest.raises(loop.ModelError, match="end"):
        loop.run_loop(ideal, tmp_path, loop_build, 16, 0, 0.0, seed=1)


# integrator 1 alone

def flat(params, gain=1e12, settle_error=0.0, units_n=None):
    params = copy.deepcopy(params)
    params["int1"]["gain_curve"] = {"vout_v": [-1.0, 1.0], "gain": [gain, gain]}
    params["int1"]["settle_error"] = settle_error
    if units_n is not None:
        params["units_f"]["n"] = units_n
    return params


def test_int1_steps_known_answers(ideal, replay_build, tmp_path):
    # a1 (u - v) with v = (2n - 8)/8 x 0.7 V: 0.25 (0.4 + 0.7), 0.25 (0.3 - 0.7), then 0.25 x 0.4 with n = 4
    x1 = loop.run_int1_replay(ideal, tmp_path, replay_build, [0.4, 0.3, 0.4], [0x00, 0xFF, 0x0F])
    assert x1 == pytest.approx([0.275, 0.175, 0.275], abs=1e-9)


def n_side_charge_holds(ideal, executable, folder):
    """Unit 3 of the N side is doubled. Selected, it takes vrefn, so (-125 - 250 + 7 x 125 + 7 x 125) fF
    x 0.35 V over 4 pF. Unselected it takes vrefp and adds to the other side."""
    params = flat(ideal, units_n=[125e-15] * 3 + [250e-15] + [125e-15] * 4)
    x1 = loop.run_int1_replay(params, folder, executable, [0.0, 0.0], [0x08, 0x00])
    return (x1[0] == pytest.approx(1375e-15 * 0.35 / 4e-12, abs=1e-9)
            and x1[1] - x1[0] == pytest.approx(2125e-15 * 0.35 / 4e-12, abs=1e-9))


def test_int1_unit_charge_on_n_side(ideal, replay_build, tmp_path):
    assert n_side_charge_holds(ideal, replay_build, tmp_path)


def test_n_side_check_catches_sides_swapped(ideal, tmp_path):
    # a copy of the model whose N units take the P side's capacitances
    source = (ROOT / "model/snirot_model.sv").read_text()
    slip = "- unit_n[i] * (vinn"
    assert source.count(slip) == 1
    copy_path = tmp_path / "snirot_model.sv"
    copy_path.write_text(source.replace(slip, "- unit_p[i] * (vinn"))
    sources = [path if path.name != "snirot_model.sv" else copy_path for path in loop.SOURCES]
    executable = loop.build(tmp_path / "build", "replay", sources=sources)
    assert not n_side_charge_holds(ideal, executable, tmp_path)


def test_int1_finite_gain_and_settling(ideal, replay_build, tmp_path):
    gain = loop.run_int1_replay(flat(ideal, gain=1000.0), tmp_path, replay_build, [0.4], [0x0F])
    settling = loop.run_int1_replay(flat(ideal, settle_error=0.01), tmp_path, replay_build, [0.4], [0x0F])
    # one step of 0.1 V with 1 + 1.25/A in the denominator, then 1 % left behind
    assert gain[0] == pytest.approx(0.1 / 1.00125, abs=1e-9)
    assert settling[0] == pytest.approx(0.099, abs=1e-9)


def test_int1_gain_curve_interpolated_and_clamped(ideal, replay_build, tmp_path):
    params = copy.deepcopy(ideal)
    params["int1"]["gain_curve"] = {"vout_v": [-0.1, 0.0, 0.2, 0.4], "gain": [1000.0, 1000.0, 100.0, 100.0]}
    middle = loop.run_int1_replay(params, tmp_path, replay_build, [0.2], [0x0F])
    beyond = loop.run_int1_replay(params, tmp_path, replay_build, [1.2], [0x0F])
    below = loop.run_int1_replay(params, tmp_path, replay_build, [-0.2], [0x0F])
    # gain 775 at 0.05 V, 100 from 0.2 V on and 1000 below 0 V
    assert middle[0] == pytest.approx(0.05 / (1 + 1.25 / 775), abs=1e-9)
    assert beyond[0] == pytest.approx(0.3 / (1 + 1.25 / 100), abs=1e-9)
    assert below[0] == pytest.approx(-0.05 / (1 + 1.25 / 1000), abs=1e-9)


def test_int1_output_held_within_the_curve(ideal, replay_build, tmp_path):
    params = copy.deepcopy(ideal)
    params["int1"]["gain_curve"] = {"vout_v": [-0.1, 0.2], "gain": [1000.0, 1000.0]}
    up = loop.run_int1_replay(params, tmp_path, replay_build, [1.2] * 3, [0x0F] * 3)
    down = loop.run_int1_replay(params, tmp_path, replay_build, [-1.2] * 3, [0x0F] * 3)
    assert list(up) == pytest.approx([0.2, 0.2, 0.2], abs=1e-12)
    assert list(down) == pytest.approx([-0.1, -0.1, -0.1], abs=1e-12)


def test_int1_noise_rms(ideal, replay_build, tmp_path):
    params = copy.deepcopy(ideal)
    params["int1"]["noise_v"] = 1e-3
    cycles = 4000
    x1 = loop.run_int1_replay(params, tmp_path, replay_build, [0.0] * cycles, [0x0F] * cycles, noise=True)
    steps = np.diff(np.r_[0.0, x1])
    assert np.std(steps) == pytest.approx(0.25e-3, rel=0.05)
    assert abs(np.mean(steps)) < 0.25e-3 / np.sqrt(cycles) * 4


def flicker_sequence(params, executable, folder, cycles, seed):
    """The flicker sequence at the input, from the steps of an ideal integrator 1 (x1 += u / 4)."""
    params = copy.deepcopy(params)
    params["int1"]["gain_curve"] = {"vout_v": [-100.0, 100.0], "gain": [1e12, 1e12]}
    x1 = loop.run_int1_replay(params, folder, executable, [0.0] * cycles, [0x0F] * cycles, seed=seed, noise=True)
    return 4 * np.diff(np.r_[0.0, x1])


def test_int1_flicker_in_band_rms_and_slope(ideal, replay_build, tmp_path):
    # 2^18 cycles at 10.24 MHz put 625 Hz and 80 kHz on bins 16 and 2048, so each octave from bin
    # 16 holds the same power for a 1/f spectrum.
    params = copy.deepcopy(ideal)
    params["int1"]["flicker_v"] = 10e-6
    cycles = 2 ** 18
    sequence = flicker_sequence(params, replay_build, tmp_path, cycles, seed=5)
    power = 2 * np.abs(np.fft.rfft(sequence)) ** 2 / cycles ** 2
    assert math.sqrt(power[16:2049].sum()) == pytest.approx(10e-6, rel=0.15)

    octaves = [power[2 ** k:2 ** (k + 1)].mean() for k in range(4, 11)]
    centres = [1.5 * 2 ** k for k in range(4, 11)]
    slope = np.polyfit(np.log(centres), np.log(octaves), 1)[0]
    assert slope == pytest.approx(-1.0, abs=0.15)


def test_int1_flicker_follows_the_seed(ideal, replay_build, tmp_path):
    params = copy.deepcopy(ideal)
    params["int1"]["flicker_v"] = 10e-6
    runs = [flicker_sequence(params, replay_build, tmp_path, 2048, seed) for seed in (3, 3, 4)]
    assert np.array_equal(runs[0], runs[1])
    assert not np.array_equal(runs[0], runs[2])
    assert np.std(runs[0]) > 1e-6


def test_int1_replay_rejects_bad_stimulus(ideal, replay_build, tmp_path):
    with pytest.raises(loop.ModelError, match="eight bits"):
        loop.run_int1_replay(ideal, tmp_path, replay_build, [0.0], [0x100])
    with pytest.raises(loop.ModelError, match="inputs against"):
        loop.run_int1_replay(ideal, tmp_path, replay_build, [0.0, 0.1], [0x01])


# parameter files

def test_case_files_load(ideal, typical):
    assert ideal["int2"]["cx_f"] / ideal["int2"]["cint_f"] == pytest.approx(2)
    assert typical["int1"]["settle_error"] == pytest.approx(1e-4)


@pytest.mark.parametrize("change, message", [
    (lambda p: p.pop("units_f"), "lacks units_f"),
    (lambda p: p["int1"].pop("noise_v"), "int1 lacks noise_v"),
    (lambda p: p["int1"].pop("flicker_v"), "int1 lacks flicker_v"),
    (lambda p: p["int1"].update(flicker_v=-1e-6), "at least 0"),
    (lambda p: p["int2"].update(flicker_v=1e-6), "unknown keys flicker_v"),
    (lambda p: p["int2"].update(cx=1e-12), "unknown keys cx"),
    (lambda p: p["units_f"].update(p=[125e-15] * 7), "units_f.p must hold 8"),
    (lambda p: p.update(thresholds_v=list(reversed(p["thresholds_v"]))), "thresholds_v must rise"),
    (lambda p: p["int1"]["gain_curve"].update(gain=[1e3]), "voltages against"),
    (lambda p: p["int1"]["gain_curve"].update(vout_v=[1.0, -1.0]), "must rise"),
    (lambda p: p["int1"].update(settle_error=1.5), "below 1"),
    (lambda p: p["int2"].update(noise_v="20u"), "finite number"),
    (lambda p: p.update(vref_v=0), "above 0"),
])
def test_bad_parameters_fail(change, message):
    params = json.loads((CASES / "model_params_ideal.json").read_text())
    change(params)
    with pytest.raises(loop.ModelError, match=message):
        loop.check_params(params)


def test_unreadable_parameter_file_fails(tmp_path):
    with pytest.raises(loop.ModelError, match="cannot read"):
        loop.load_params(tmp_path / "absent.json")
    (tmp_path / "bad.json").write_text('{"corner": "tt", ')
    with pytest.raises(loop.ModelError, match="not JSON"):
        loop.load_params(tmp_path / "bad.json")


# bench driver

def test_bench_prints_figures(loop_build, tmp_path, monkeypatch, capsys):
    bench = bench_module()
    monkeypatch.setattr(bench.loop, "build", lambda folder, bench_name="loop": loop_build)
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert bench.main(["--params", str(CASES / "model_params_typical.json"), "--units",
                       str(CASES / "model_units_typical.json"), "--folder", str(tmp_path)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["noise_seed"] == "1"
    assert 78 < float(figures["sndr_db"]) < 88
    assert -125 < float(figures["dac_error_dbfs"]) < -105
    assert json.loads((tmp_path / "params.json").read_text())["corner"] == "tt"


def test_bench_needs_units_with_params(tmp_path):
    bench = bench_module()
    with pytest.raises(SystemExit, match="--units"):
        bench.main(["--params", str(CASES / "model_params_typical.json"), "--folder", str(tmp_path)])
    (tmp_path / "units.json").write_text('{"sample_f": {"p": [], "n": []}}')
    with pytest.raises(SystemExit, match="nominal_f"):
        bench.main(["--params", str(CASES / "model_params_typical.json"), "--units", str(tmp_path / "units.json"),
                    "--folder", str(tmp_path)])


def test_bench_fails_without_block_parameters(tmp_path, monkeypatch):
    bench = bench_module()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setitem(sys.modules, "model_params", None)
    with pytest.raises(SystemExit, match="cannot be loaded"):
        bench.main([])


def test_bench_fails_outside_signoff(monkeypatch):
    bench = bench_module()
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        bench.main([])


def test_bench_rejects_bad_seed(monkeypatch):
    bench = bench_module()
    monkeypatch.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(loop.ModelError, match="whole number"):
        bench.seed_from_environment()
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    assert bench.seed_from_environment() == 7
