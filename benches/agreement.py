#!/usr/bin/env python3
"""Agreement bench: the whole transistor modulator with a -3 dBFS sine for 256 cycles, and the model's integrator 1
driven with the same input and the sel sequence recorded from the transistors."""
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import codes  # noqa: E402

CYCLES = 256
SINE_CYCLES = 1
AMPLITUDE_FS = 10 ** (-3 / 20)
SKIP = 8
SEL = [f"sel{index}" for index in range(8)]

# Instants within a cycle, as fractions of the period: the input at the end of phi1, sel in the middle of phi2,
# and x1 at the end of phi2, 2.4 ns before the clock rises.
INPUT_PHASE = 0.48
SEL_PHASE = 0.75
X1_PHASE = 0.975
ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|undefined parameter|"
                    r"cannot open shared library|failed to load", re.I | re.M)


def deck_text(header, netlist, modulator):
    period = "97.65625n"
    return f"""Snirot agreement, transistor half
.include {header}
.include {netlist}
.include {ROOT}/cells/quantizer.spice
.include {modulator}
.param period={period}

* The supply ramps up in 200 ns and the run starts from all nodes at 0 V, because the operating point of the
* whole circuit does not converge. Start-up is over well before the cycles that are measured.
vsup vdd 0 pwl(0 0 200n {{vdd}})
vbench vbench 0 pwl(0 0 200n {{vdd}})
vrp vrefp_s 0 {{vrefp}}
vrn vrefn_s 0 {{vrefn}}
rrp vrefp_s vrefp 2
rrn vrefn_s vrefn 2

* -3 dBFS sine, {SINE_CYCLES} cycle in {CYCLES} samples, through 100 ohm per side
vip vsp 0 sin(0.6 {0.35 * AMPLITUDE_FS:.6f} {10.24e6 * SINE_CYCLES / CYCLES:.6g} 0 0 0)
vim vsn 0 sin(0.6 {-0.35 * AMPLITUDE_FS:.6f} {10.24e6 * SINE_CYCLES / CYCLES:.6g} 0 0 0)
rip vsp vinp 100
rim vsn vinn 100

* clock and reset through kit buffers on a bench supply of their own, so that power is the IP's
vck ck0 0 pulse(0 {{vdd}} 0 0.3n 0.3n {{period/2 - 0.3n}} {{period}})
rck ck0 ck1 50
xck clk ck1 vbench 0 sg13g2_buf_2
vrs rs0 0 pwl(0 0 40n 0 40.3n {{vdd}})
xrs rst_n rs0 vbench 0 sg13g2_buf_1

xmod vinp vinn clk rst_n vrefp vrefn therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 dwa_clk vdd 0 modulator

* digitizing options as in the modulator bench (Design notes, "Whole-circuit run time, XSPICE truncation tolerance")
.option method=trap reltol=1e-3 klu xtrtol=3
.tran 1n {{{CYCLES}*period}} uic
.control
set num_threads=1
save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(vsp) v(vsn) v(vdd) v(xmod.x1p) v(xmod.x1n) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7)
run
wrdata codes.txt v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(vsp) v(vsn) v(vdd)
wrdata int1.txt v(xmod.x1p) v(xmod.x1n) v(sel0) v(sel1) v(sel2) v(sel3) v(sel4) v(sel5) v(sel6) v(sel7) v(vsp) v(vsn) v(vdd)
.endc
.end
"""


def simulate(folder, header, netlist):
    modulator = folder / "modulator.spice"
    modulator.write_text((ROOT / "cells/modulator.spice").read_text().replace("$ROOT", str(ROOT)))
    deck = folder / "agreement.sp"
    deck.write_text(deck_text(header, netlist, modulator))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    (folder / "agreement.log").write_text(done.stdout + done.stderr)
    found = ERRORS.findall(done.stdout + done.stderr)
    if done.returncode or found:
        raise RuntimeError(f"ngspice failed (exit {done.returncode}): {found[:2]}; see {folder / 'agreement.log'}")


def sine_gain(folder):
    """Fitted output amplitude over the fitted amplitude of the applied input, after the first cycles."""
    names = codes.THERMOMETER + ["vsp", "vsn", "supply"]
    columns = codes.read_columns(folder / "codes.txt", names)
    supply = sum(columns["supply"]) / len(columns["supply"])
    counts = codes.codes(columns, codes.THERMOMETER, supply, CYCLES)
    output = codes.levels(counts)
    applied = [(codes.value_at(columns["time"], columns["vsp"], (cycle + 0.25) * codes.PERIOD)
                - codes.value_at(columns["time"], columns["vsn"], (cycle + 0.25) * codes.PERIOD)) / codes.FULL_SCALE
               for cycle in range(CYCLES)]
    out_amplitude = codes.sine_fit(output, SINE_CYCLES, CYCLES, SKIP)[0]
    in_amplitude = codes.sine_fit(applied, SINE_CYCLES, CYCLES, SKIP)[0]
    return out_amplitude / in_amplitude, in_amplitude, counts


def transistor_cycles(folder):
    """Input, sel and x1 of each cycle of the transistor run, all differential volts but sel (8-bit masks)."""
    names = ["x1p", "x1n"] + SEL + ["vsp", "vsn", "supply"]
    columns = codes.read_columns(folder / "int1.txt", names)
    times = columns["time"]
    supply = sum(columns["supply"]) / len(columns["supply"])
    inputs, masks, x1 = [], [], []
    for cycle in range(CYCLES):
        start = cycle * codes.PERIOD
        inputs.append(codes.value_at(times, columns["vsp"], start + INPUT_PHASE * codes.PERIOD)
                      - codes.value_at(times, columns["vsn"], start + INPUT_PHASE * codes.PERIOD))
        mask = 0
        for index, name in enumerate(SEL):
            if codes.value_at(times, columns[name], start + SEL_PHASE * codes.PERIOD) > supply / 2:
                mask |= 1 << index
        masks.append(mask)
        x1.append(codes.value_at(times, columns["x1p"], start + X1_PHASE * codes.PERIOD)
                  - codes.value_at(times, columns["x1n"], start + X1_PHASE * codes.PERIOD))
    return inputs, masks, x1


def rms_difference_pct(transistor, model, skip=SKIP, full_scale=codes.FULL_SCALE):
    """RMS of transistor - (model + offset) over the cycles from skip on, in % of full scale, and the offset.

    Model line n is x1 after cycle n's phi2, compared with the transistors' x1 read at X1_PHASE of the same cycle,
    so no time shift is applied. The model starts from zero while the transistors start up, and an open-loop
    integrator keeps that difference, so the model is moved by one constant offset to the transistors' state at
    the cycle before the first one judged. No gain is fitted, because a fitted gain would hide an error of
    Cs1/Cint1 or of OTA1's gain.
    """
    transistor, model = _cycle_values(transistor, "transistor"), _cycle_values(model, "model")
    if len(transistor) != len(model):
        raise ValueError(f"{len(transistor)} transistor cycles against {len(model)} of the model")
    if not 0 < skip < len(transistor) - 1:
        raise ValueError(f"cannot skip {skip} of {len(transistor)} cycles")
    offset = transistor[skip - 1] - model[skip - 1]
    residual = [transistor[n] - model[n] - offset for n in range(skip, len(transistor))]
    rms = math.sqrt(sum(value * value for value in residual) / len(residual))
    return 100 * rms / full_scale, offset


def _cycle_values(values, name):
    try:
        values = [float(value) for value in values]
    except (TypeError, ValueError):
        raise ValueError(f"the {name} x1 holds a value that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"the {name} x1 holds a value that is not finite")
    return values


def model_half(folder, inputs, masks, transistor_x1):
    """The model's integrator 1, with parameters from this corner's block simulations, against the transistors."""
    import loop
    import model_params

    measured = model_params.measure_replay(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    params = loop.check_replay_params(measured)
    (folder / "replay_params.json").write_text(json.dumps(params, indent=1) + "\n")
    executable = loop.build(folder, "replay")
    model_x1 = loop.run_int1_replay(params, folder, executable, inputs, masks)
    return rms_difference_pct(transistor_x1, list(model_x1))


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"agreement.py: {missing} is not set; run it through signoff")
    try:
        simulate(folder, header, netlist)
        gain, amplitude, counts = sine_gain(folder)
        inputs, masks, transistor_x1 = transistor_cycles(folder)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"agreement.py: {error}")
    print(f"input_amplitude_fs = {amplitude:.5f}")
    print(f"sine_gain = {gain:.5f}")
    print(f"gain_error_pct = {100 * abs(gain - 1):.4f}")
    print("codes: " + "".join(str(count) for count in counts))
    try:
        rms_pct, offset = model_half(folder, inputs, masks, transistor_x1)
    except Exception as error:  # the model half's own errors are reported, never passed
        sys.exit(f"agreement.py: model half: {type(error).__name__}: {error}")
    print(f"int1 comparison: cycles {SKIP} to {CYCLES - 1}, no time shift, no fitted gain, "
          f"model offset to the transistors' x1 of cycle {SKIP - 1}")
    print(f"int1_offset_mv = {1e3 * offset:.4f}")
    print(f"int1_rms_pct = {rms_pct:.4f}")


if __name__ == "__main__":
    main()
