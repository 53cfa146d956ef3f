"""Parameter files, build and runs of the real-number SystemVerilog model."""

import json
import math
import os
import shutil
import subprocess
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model/snirot_params.sv", ROOT / "rtl/dwa.sv", ROOT / "model/snirot_model.sv"]
TESTBENCHES = {"loop": ROOT / "model/tb_snirot.sv", "replay": ROOT / "model/tb_int1_replay.sv"}
TOPS = {"loop": "tb_snirot", "replay": "tb_int1_replay"}

FULL_SCALE_V = 0.7
VCM_V = 0.6
CURVE_POINTS = 64
TIMEOUT_S = 300


class ModelError(Exception):
    pass


class Record(NamedTuple):
    codes: np.ndarray
    sel: np.ndarray
    x1: np.ndarray
    x2: np.ndarray


# parameter file

def _number(value, where, low=None, high=None, low_open=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ModelError(f"{where} must be a finite number, got {value!r}")
    if low is not None and (value <= low if low_open else value < low):
        raise ModelError(f"{where} = {value} must be {'above' if low_open else 'at least'} {low}")
    if high is not None and value >= high:
        raise ModelError(f"{where} = {value} must be below {high}")
    return float(value)


def _numbers(value, where, count=None, low=None, low_open=False):
    if not isinstance(value, list):
        raise ModelError(f"{where} must be a list of numbers, got {type(value).__name__}")
    if count is not None and len(value) != count:
        raise ModelError(f"{where} must hold {count} numbers, not {len(value)}")
    return [_number(item, f"{where}[{index}]", low, low_open=low_open) for index, item in enumerate(value)]


def _keys(table, where, names):
    if not isinstance(table, dict):
        raise ModelError(f"{where} must be a table, got {type(table).__name__}")
    missing = [name for name in names if name not in table]
    unknown = [name for name in table if name not in names and not name.startswith("comment")]
    if missing:
        raise ModelError(f"{where} lacks {', '.join(missing)}")
    if unknown:
        raise ModelError(f"{where} has unknown keys {', '.join(unknown)}")


def _curve(table, where):
    _keys(table, where, ["vout_v", "gain"])
    vout = _numbers(table["vout_v"], f"{where}.vout_v")
    gain = _numbers(table["gain"], f"{where}.gain", low=0, low_open=True)
    if len(vout) != len(gain):
        raise ModelError(f"{where}: {len(vout)} voltages against {len(gain)} gains")
    if not 2 <= len(vout) <= CURVE_POINTS:
        raise ModelError(f"{where} must have 2 to {CURVE_POINTS} points, not {len(vout)}")
    if any(later <= earlier for earlier, later in zip(vout, vout[1:])):
        raise ModelError(f"{where}.vout_v must rise strictly")
    return {"vout_v": vout, "gain": gain}


def _int1_transfer(int1):
    """Integrator 1's capacitance, gain curve and settling error, checked."""
    return {
        "cint_f": _number(int1["cint_f"], "int1.cint_f", 0, low_open=True),
        "gain_curve": _curve(int1["gain_curve"], "int1.gain_curve"),
        "settle_error": _number(int1["settle_error"], "int1.settle_error", 0, 1),
    }


def check_params(params):
    """The parameter table with every number checked; raises ModelError on the first fault."""
    _keys(params, "parameters", ["corner", "vref_v", "int1", "int2", "units_f", "unit_sigma", "thresholds_v"])
    if not isinstance(params["corner"], str) or not params["corner"]:
        raise ModelError(f"corner must be a name, got {params['corner']!r}")
    int1, int2, units = params["int1"], params["int2"], params["units_f"]
    _keys(int1, "int1", ["cint_f", "gain_curve", "settle_error", "noise_v", "flicker_v"])
    _keys(int2, "int2", ["cint_f", "cx_f", "cd_f", "gain_curve", "noise_v"])
    _keys(units, "units_f", ["p", "n"])
    thresholds = _numbers(params["thresholds_v"], "thresholds_v", 8)
    if any(later <= earlier for earlier, later in zip(thresholds, thresholds[1:])):
        raise ModelError("thresholds_v must rise strictly")
    return {
        "corner": params["corner"],
        "vref_v": _number(params["vref_v"], "vref_v", 0, low_open=True),
        "int1": {**_int1_transfer(int1),
                 "noise_v": _number(int1["noise_v"], "int1.noise_v", 0),
                 "flicker_v": _number(int1["flicker_v"], "int1.flicker_v", 0)},
        "int2": {
            "cint_f": _number(int2["cint_f"], "int2.cint_f", 0, low_open=True),
            "cx_f": _number(int2["cx_f"], "int2.cx_f", 0, low_open=True),
            "cd_f": _number(int2["cd_f"], "int2.cd_f", 0, low_open=True),
            "gain_curve": _curve(int2["gain_curve"], "int2.gain_curve"),
            "noise_v": _number(int2["noise_v"], "int2.noise_v", 0),
        },
        "units_f": {side: _numbers(units[side], f"units_f.{side}", 8, 0, low_open=True) for side in ("p", "n")},
        "unit_sigma": _number(params["unit_sigma"], "unit_sigma", 0),
        "thresholds_v": thresholds,
    }


def load_params(path):
    path = Path(path)
    try:
        params = json.loads(path.read_text())
    except OSError as error:
        raise ModelError(f"cannot read the parameter file {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ModelError(f"{path} is not JSON: {error}") from None
    try:
        return check_params(params)
    except ModelError as error:
        raise ModelError(f"{path}: {error}") from None


def sv_text(params, noise=True):
    """The parameter file that model/snirot_params.sv reads."""
    vref = params["vref_v"]
    lines = [f"vrefp {VCM_V + vref / 2:.12g}", f"vrefn {VCM_V - vref / 2:.12g}", f"vcm {VCM_V:.12g}"]
    lines += [f"unit_p {value:.12g}" for value in params["units_f"]["p"]]
    lines += [f"unit_n {value:.12g}" for value in params["units_f"]["n"]]
    lines += [f"threshold {value:.12g}" for value in params["thresholds_v"]]
    for name, block in (("int1", params["int1"]), ("int2", params["int2"])):
        lines.append(f"{name}_cint {block['cint_f']:.12g}")
        if name == "int1":
            lines.append(f"int1_settle_error {block['settle_error']:.12g}")
        else:
            lines += [f"int2_cx {block['cx_f']:.12g}", f"int2_cd {block['cd_f']:.12g}"]
        lines.append(f"{name}_noise {block['noise_v'] if noise else 0:.12g}")
        if name == "int1":
            lines.append(f"int1_flicker {block['flicker_v'] if noise else 0:.12g}")
        curve = block["gain_curve"]
        lines.append(f"{name}_points {len(curve['vout_v'])}")
        lines += [f"{name}_curve {vout:.12g} {gain:.12g}" for vout, gain in zip(curve["vout_v"], curve["gain"])]
    lines.append("end")
    return "\n".join(lines) + "\n"


def check_replay_params(params):
    """The part of a parameter table that the replay of integrator 1 uses, checked; other keys are left out.

    A table from the replay's own block simulations holds only this part, and a full table holds more.
    """
    if not isinstance(params, dict):
        raise ModelError(f"parameters must be a table, got {type(params).__name__}")
    missing = [name for name in ("corner", "vref_v", "int1", "units_f") if name not in params]
    if missing:
        raise ModelError(f"replay parameters lack {', '.join(missing)}")
    int1, units = params["int1"], params["units_f"]
    if not isinstance(int1, dict) or not isinstance(units, dict):
        raise ModelError("int1 and units_f must be tables")
    missing = [f"int1.{name}" for name in ("cint_f", "gain_curve", "settle_error") if name not in int1]
    missing += [f"units_f.{side}" for side in ("p", "n") if side not in units]
    if missing:
        raise ModelError(f"replay parameters lack {', '.join(missing)}")
    if not isinstance(params["corner"], str) or not params["corner"]:
        raise ModelError(f"corner must be a name, got {params['corner']!r}")
    return {
        "corner": params["corner"],
        "vref_v": _number(params["vref_v"], "vref_v", 0, low_open=True),
        "int1": _int1_transfer(int1),
        "units_f": {side: _numbers(units[side], f"units_f.{side}", 8, 0, low_open=True) for side in ("p", "n")},
    }


def replay_text(params, noise_v=0.0, flicker_v=0.0):
    """The parameter file that model/tb_int1_replay.sv reads: references, units and integrator 1 alone."""
    vref = params["vref_v"]
    int1 = params["int1"]
    lines = [f"vrefp {VCM_V + vref / 2:.12g}", f"vrefn {VCM_V - vref / 2:.12g}", f"vcm {VCM_V:.12g}"]
    lines += [f"unit_p {value:.12g}" for value in params["units_f"]["p"]]
    lines += [f"unit_n {value:.12g}" for value in params["units_f"]["n"]]
    lines += [f"int1_cint {int1['cint_f']:.12g}", f"int1_settle_error {int1['settle_error']:.12g}",
              f"int1_noise {noise_v:.12g}", f"int1_flicker {flicker_v:.12g}"]
    curve = int1["gain_curve"]
    lines.append(f"int1_points {len(curve['vout_v'])}")
    lines += [f"int1_curve {vout:.12g} {gain:.12g}" for vout, gain in zip(curve["vout_v"], curve["gain"])]
    lines.append("end")
    return "\n".join(lines) + "\n"


# build and run

def _run(command, log, cwd=None):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=TIMEOUT_S,
                              env=_clean_environment())
    except FileNotFoundError:
        raise ModelError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise ModelError(f"{command[0]} did not finish in {TIMEOUT_S} s") from None
    output = done.stdout + done.stderr
    Path(log).write_text(output)
    if done.returncode != 0:
        tail = "\n".join(output.splitlines()[-15:])
        raise ModelError(f"{command[0]} exited with {done.returncode} (log {log}):\n{tail}")
    return output


def _clean_environment():
    """The caller's compiler flags are dropped so that nothing like -march=native reaches the build."""
    return {name: value for name, value in os.environ.items()
            if name not in ("CFLAGS", "CXXFLAGS", "CPPFLAGS", "LDFLAGS", "MAKEFLAGS")}


# The model's sources go into one translation unit at low optimisation. A run of 65,536 cycles takes
# under a second, so the C++ compile is most of the time.
VERILATOR_MAKE = "VM_PARALLEL_BUILDS=0 OPT_FAST=-O1 OPT_SLOW=-O0 OPT_GLOBAL=-O0"


def build(folder, bench="loop", sources=None):
    """Compiles one testbench with Verilator into folder and returns the command that runs it.

    Icarus cannot connect the package's arrays to ports, so Verilator is the only simulator.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    files = [str(path) for path in (sources or SOURCES)] + [str(TESTBENCHES[bench])]
    top = TOPS[bench]
    objects = folder / f"{top}_obj"
    shutil.rmtree(objects, ignore_errors=True)
    _run(["verilator", "--binary", "--build-jobs", "1", "-MAKEFLAGS", VERILATOR_MAKE, "--top-module", top,
          "--Mdir", str(objects), "-o", top, *files], folder / f"{top}.build.log")
    executable = objects / top
    if not executable.is_file():
        raise ModelError(f"Verilator made no {executable}")
    return [str(executable)]


def _check_finished(output, cycles, log):
    lines = [line for line in output.splitlines() if line.startswith("cycles = ")]
    if lines != [f"cycles = {cycles}"]:
        raise ModelError(f"the model did not report {cycles} cycles (log {log})")


def run_loop(params, folder, executable, cycles, sine_bin, amplitude_v, seed, warmup=64, offset_v=0.0,
             noise=True, extra=()):
    """Runs the modulator model and returns its record of codes, sel, x1 and x2."""
    folder = Path(folder)
    params_file = folder / "model_params.txt"
    params_file.write_text(sv_text(params, noise))
    record_file = folder / "model_record.txt"
    record_file.unlink(missing_ok=True)
    log = folder / "model_run.log"
    output = _run([*executable, f"+params={params_file}", f"+out={record_file}", f"+cycles={cycles}",
                   f"+warmup={warmup}", f"+bin={sine_bin}", f"+amplitude={amplitude_v:.12g}",
                   f"+offset={offset_v:.12g}", f"+seed={seed}", *extra], log)
    _check_finished(output, cycles, log)
    return read_record(record_file, cycles)


def read_record(path, cycles):
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines()]
    except OSError as error:
        raise ModelError(f"cannot read the model record {path}: {error.strerror}") from None
    if len(rows) != cycles:
        raise ModelError(f"{path} holds {len(rows)} cycles, not {cycles}")
    try:
        if any(len(row) != 4 for row in rows):
            raise ValueError("a line does not hold four fields")
        codes = np.array([int(row[0]) for row in rows])
        sel = np.array([int(row[1], 16) for row in rows])
        x1 = np.array([float(row[2]) for row in rows])
        x2 = np.array([float(row[3]) for row in rows])
    except ValueError as error:
        raise ModelError(f"{path}: unreadable record ({error})") from None
    if codes.min() < 0 or codes.max() > 8 or not np.all(np.isfinite(x1)) or not np.all(np.isfinite(x2)):
        raise ModelError(f"{path}: codes outside 0..8 or integrator outputs that are not finite")
    return Record(codes, sel, x1, x2)


def run_int1_replay(params, folder, executable, inputs_v, sel, seed=1, noise=False):
    """x1 of the model's integrator 1 at the end of each cycle, driven by the given input and sel.

    The replay is noiseless unless noise is asked for, which needs int1.noise_v and int1.flicker_v in the table.
    """
    folder = Path(folder)
    if len(inputs_v) != len(sel) or len(sel) == 0:
        raise ModelError(f"{len(inputs_v)} inputs against {len(sel)} sel values")
    if any(not 0 <= int(mask) <= 0xFF for mask in sel):
        raise ModelError("a sel value does not fit in eight bits")
    noise_v = flicker_v = 0.0
    if noise:
        missing = [name for name in ("noise_v", "flicker_v") if name not in params.get("int1", {})]
        if missing:
            raise ModelError(f"a replay with noise needs int1.{' and int1.'.join(missing)}")
        noise_v = _number(params["int1"]["noise_v"], "int1.noise_v", 0)
        flicker_v = _number(params["int1"]["flicker_v"], "int1.flicker_v", 0)
    params_file = folder / "int1_params.txt"
    params_file.write_text(replay_text(check_replay_params(params), noise_v, flicker_v))
    stimulus = folder / "int1_stimulus.txt"
    stimulus.write_text("".join(f"{value:.12g} {int(mask):02x}\n" for value, mask in zip(inputs_v, sel)))
    out = folder / "int1_x1.txt"
    out.unlink(missing_ok=True)
    log = folder / "int1_replay.log"
    output = _run([*executable, f"+params={params_file}", f"+stimulus={stimulus}", f"+out={out}",
                   f"+seed={seed}"], log)
    _check_finished(output, len(sel), log)
    try:
        x1 = np.array([float(line) for line in out.read_text().split()])
    except ValueError as error:
        raise ModelError(f"{out}: unreadable x1 ({error})") from None
    if len(x1) != len(sel):
        raise ModelError(f"{out} holds {len(x1)} cycles, not {len(sel)}")
    return x1
