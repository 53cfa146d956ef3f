#!/usr/bin/env python3
"""Block simulations that parameterise the real-number model at the current corner and mismatch sample."""
import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

ERRORS = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|unable to open|"
                    r"undefined parameter|singular matrix|no such vector|is not available|unknown subckt|"
                    r"could not find|iteration limit reached", re.I | re.M)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

THRESHOLD_STEP_V = 43.75e-3
DESIGN_THRESHOLDS_V = [(2 * m - 7) * THRESHOLD_STEP_V for m in range(8)]

# OTA gain sweeps, differential output
GAIN_LEVELS_V = [round(-0.6 + 0.075 * k, 4) for k in range(17)]
GAIN_FREQUENCY_HZ = 1.0

# capacitors, charge per volt at one frequency
CAP_FREQUENCY_HZ = 1e6

# noise
NOISE_START_HZ = 100.0
NOISE_STOP_HZ = 20e9
NOISE_POINTS_PER_DECADE = 20
# The per-sample (aliased) part is integrated from 1 MHz up, because below it the flicker noise and
# any 1/f^2 term of leakage into a floating node would be counted as white. The white level at 1 MHz
# is carried down to 0 Hz.
WHITE_EDGE_HZ = 1e6
# in-band flicker, from the lowest bin that the SNDR counts (bin 4 of 65,536 at 10.24 MHz) to 80 kHz
BAND_LOW_HZ = 625.0
BAND_HIGH_HZ = 80e3
LEAKAGE_LIMIT = 0.01
FLICKER_SLOPE_RANGE = (-1.3, -0.7)

# quantizer thresholds behind a bench source
SOURCE_BISECTION_STEPS = 7
SOURCE_HALF_WIDTH_V = 48e-3

# quantizer thresholds in the loop
PERIOD_S = 97.65625e-9
X2_STEP_PER_X1 = 2.0
SEARCH_INWARD_V = 48e-3
SEARCH_OUTWARD = 2.0
SEARCH_OUTWARD_V = 24e-3
THRESHOLD_RESOLUTION_V = 1e-3
MAX_SEARCH_DECKS = 12
HELD_READ_V = 0.1

# settle deck: only the largest time step is limited harder than the deck's
SETTLE_MAX_STEP = "250p"


class MeasureError(RuntimeError):
    pass


# ---------------------------------------------------------------- ngspice

def run_deck(folder: Path, name: str, text: str) -> str:
    """Run one deck in folder, single-threaded, and return its log; any error raises."""
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, env=env)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    with open(folder / "cpu_seconds.txt", "a") as record:
        record.write(f"{name} {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.1f}\n")
    found = [match.group(0) for match in ERRORS.finditer(log)]
    if done.returncode or found:
        raise MeasureError(f"ngspice failed on {name} (exit {done.returncode}): {found[:3]}; see {folder / name}.log")
    return log


def parse_values(log: str, names) -> dict:
    """Read 'name = number' lines; every name must appear, the last value counts."""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.M)
        if not found:
            raise MeasureError(f"no value for {name} in the log")
        value = float(found[-1])
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a finite number")
        values[name] = value
    return values


def deck_head(title: str, header: str, netlist: str, *extra: str) -> str:
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines) + "\n"


SUPPLIES = """
* A 100 Tohm shunt on every node: with some mismatch samples the operating point was singular at the
* nulling-resistor node of the extracted OTA1, as in the stability bench.
.option rshunt=1e14
vsupply vdd 0 {vdd}
vpos vrefp 0 {vrefp}
vneg vrefn 0 {vrefn}
vmid vcm 0 {(vrefp+vrefn)/2}
vhigh high 0 {vdd}
vboost boost 0 {(vrefp+vrefn)/2+vdd}
xbias ibias ibias2 vdd 0 bias
xbias2load ibias2 ibias2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
"""


# ---------------------------------------------------------------- OTA gain curves

def gain_deck(header, netlist, integrator):
    """DC transfer of one OTA in its integrator, with the small-signal gain at every output level.

    The integrator's capacitors are open at DC, so an ideal source holds each summing node at
    vrefn plus half of (output + drive): unity DC feedback, which puts the differential output
    at minus the drive. Each level has its own operating point and a 1 Hz AC run whose ratio of
    output to OTA input is the incremental gain there. A second operating point for the DC output
    would double the run time, so the output level comes out of the same AC run (blevel).
    The switched-capacitor CMFB has no DC level of its own, so its sense node is driven with its
    steady state, vrefn + (output common mode - vcm): the charge that a refresh capacitor brings
    is zero once the outputs sit there. The phases are held static in the state whose boosted
    gates are pulled down (the refresh state of the CMFB), because a held join would leave those
    gates without a DC level.
    """
    if integrator == 1:
        # phi2 held: OTA1 refreshes, all units on the references
        instance = ("xdut vcm vcm outp outn high high high high high high high high 0 high 0 high high 0 high 0\n"
                    "+ vrefp vrefn vcm ibias vdd 0 integrator1")
        sump, sumn, cmfb = "xdut.sump", "xdut.sumn", "xdut.xota_cmfb"
    else:
        # phi1 held: OTA2 refreshes, x1 and DAC switches open
        instance = ("xdut vcm vcm outp outn high high high high high high high high high 0 0 high 0 high 0 high\n"
                    "+ vrefp vrefn vcm ibias vdd 0 integrator2")
        sump, sumn, cmfb = "xdut.summingp", "xdut.summingn", "xdut.xota.cmfb"
    text = deck_head(f"OTA{integrator} gain against output level", header, netlist) + SUPPLIES + f"""
{instance}

* DC feedback and CMFB steady state
vdrive drive 0 dc 0 ac 1
esump {sump} 0 vol='vrefn+0.5*(v(outp)-v(outn))+0.5*v(drive)'
esumn {sumn} 0 vol='vrefn-0.5*(v(outp)-v(outn))-0.5*v(drive)'
ecmfb {cmfb} 0 vol='vrefn+(v(outp)+v(outn))/2-(vrefp+vrefn)/2'

* The AC value of this node is the DC output level, because the probe is 0 V at DC and 1 V in AC.
vprobe probe 0 dc 0 ac 1
blevel level 0 v=v(probe)*(v(outp)-v(outn))

.control
set num_threads=1
"""
    for level in reversed(GAIN_LEVELS_V):
        text += f"""alter @vdrive[dc] = {level}
ac lin 1 {GAIN_FREQUENCY_HZ} {GAIN_FREQUENCY_HZ}
let vout = real(v(level))
let gain = real((v(outp)-v(outn))/(v({sumn})-v({sump})))
echo gain_point $&vout $&gain
destroy all
"""
    return text + ".endc\n.end\n"


def parse_gain_points(log: str):
    points = []
    for line in log.splitlines():
        if line.startswith("gain_point"):
            fields = line.split()
            if len(fields) != 3 or not all(re.fullmatch(NUMBER, field) for field in fields[1:]):
                raise MeasureError(f"unreadable gain point: {line!r}")
            points.append((float(fields[1]), float(fields[2])))
    return points


def gain_curve(points, expected=len(GAIN_LEVELS_V)) -> dict:
    """Sort by output level and check that the points form a curve of positive gain."""
    if len(points) != expected:
        raise MeasureError(f"{len(points)} gain points, expected {expected}")
    points = sorted(points)
    outputs = [point[0] for point in points]
    gains = [point[1] for point in points]
    if any(later - earlier < 1e-3 for earlier, later in zip(outputs, outputs[1:])):
        raise MeasureError("gain points do not spread over the output range")
    if any(not gain > 1 for gain in gains):
        raise MeasureError(f"gain at or below 1 (or of the wrong sign): {min(gains):.4g}")
    return {"vout_v": outputs, "gain": gains}


# ---------------------------------------------------------------- capacitors

def capacitor_deck(header, netlist):
    """Charge per volt of every unit and integrating capacitor, with every plate held by a source.

    Integrator 1 is the extraction. A unit is the charge that reaches the summing side (top plate
    and summing node, which are joined in phi2) per volt on its plate, so the extracted coupling
    of the plate to either is counted. By reciprocity that is also the charge into the plate per
    volt on the summing side, so one AC run a side gives every capacitor of that side at once.
    """
    text = deck_head("Unit and integrating capacitors as charge per volt", header, netlist) + SUPPLIES + """
* phases: phi2 only, so every plate switch is open and the boosted gates are pulled down
x1 vcm vcm x1p x1n 0 0 0 0 0 0 0 0 0 high 0 high high 0 0 high
+ vrefp vrefn vcm ibias vdd 0 integrator1
x2 vcm vcm x2p x2n 0 0 0 0 0 0 0 0 0 high 0 high high 0 0 high
+ vrefp vrefn vcm ibias vdd 0 integrator2
vcmfb1 x1.xota_cmfb 0 {vrefn}
vcmfb2 x2.xota.cmfb 0 {vrefn}
"""
    for side in "pn":
        text += f"""
* {side} side: summing side driven, plates held
vtop1{side} x1.top{side} 0 dc {{vrefn}} ac 0
vsum1{side} x1.sum{side} 0 dc {{vrefn}} ac 0
vtop2{side} x2.top{side} 0 dc {{vrefn}} ac 0
vsum2{side} x2.summing{side} 0 dc {{vrefn}} ac 0
vint1{side} x1{side} 0 dc 0.6 ac 0
vint2{side} x2{side} 0 dc 0.6 ac 0
vx2{side} x2.bottomx{side} 0 0.6
"""
        for unit in range(8):
            text += f"vunit{side}{unit} x1.plate{side}{unit} 0 0.6\n"
            text += f"vdac{side}{unit} x2.bottom{side}{unit} 0 0.6\n"

    text += "\n.control\nset num_threads=1\n"
    names = []
    for side in "pn":
        summing = [f"vtop1{side}", f"vsum1{side}", f"vtop2{side}", f"vsum2{side}"]
        receivers = [(f"unit_{side}{unit}", f"i(vunit{side}{unit})") for unit in range(8)]
        receivers += [(f"cx2_{side}", f"i(vx2{side})"),
                      (f"cd2_{side}", "+".join(f"i(vdac{side}{unit})" for unit in range(8)))]
        text += ac_run(summing, receivers)
        names += [name for name, _ in receivers]

        # The integrating capacitors are driven from the output, because an OTA output held at AC
        # ground would take the OTA's own output current as well.
        receivers = [(f"cint1_{side}", f"i(vtop1{side})+i(vsum1{side})"),
                     (f"cint2_{side}", f"i(vtop2{side})+i(vsum2{side})")]
        text += ac_run([f"vint1{side}", f"vint2{side}"], receivers)
        names += [name for name, _ in receivers]
    return text + ".endc\n.end\n", names


def ac_run(drivers, receivers):
    """Control lines for one AC run: the drivers at 1 V, then the charge per volt at each receiver."""
    text = "".join(f"alter @{source}[acmag] = 1\n" for source in drivers)
    text += f"ac lin 1 {CAP_FREQUENCY_HZ} {CAP_FREQUENCY_HZ}\n"
    for name, current in receivers:
        text += f"let charge = imag({current})/(2*pi*{CAP_FREQUENCY_HZ})\necho {name} = $&charge\n"
    text += "destroy all\n"
    return text + "".join(f"alter @{source}[acmag] = 0\n" for source in drivers)


def capacitors(values: dict) -> dict:
    """Means of the two sides, and the sixteen units; every capacitor must be positive."""
    bad = [name for name, value in values.items() if not 1e-15 < value < 1e-11]
    if bad:
        raise MeasureError(f"capacitance out of range (sign or prefix): {bad}")

    def mean(name):
        return (values[f"{name}_p"] + values[f"{name}_n"]) / 2

    return {"units_p": [values[f"unit_p{unit}"] for unit in range(8)],
            "units_n": [values[f"unit_n{unit}"] for unit in range(8)],
            "cint1": mean("cint1"), "cint2": mean("cint2"), "cx2": mean("cx2"), "cd2": mean("cd2")}


def unit_sigma(netlist_text: str, kit_text: str) -> float:
    """Relative sigma of one input unit from the kit's mismatch formula and the unit's drawn size."""
    # agauss(1, deviation, (mm_ok != 1 ? 0 : sigmas)): the deviation is at that many sigmas when mismatch is on
    found = re.search(r"cap_carea_mm\s*=\s*'agauss\(\s*1\s*,\s*(" + NUMBER + r")\s*,\s*\(\s*mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*("
                      + NUMBER + r")\s*\)\s*\)'", kit_text)
    if not found:
        raise MeasureError("no cap_cmim mismatch parameter (agauss) in the kit's capacitor library")
    sigma_area = float(found.group(1)) / float(found.group(2))
    sizes = set()
    for line in netlist_text.splitlines():
        unit = re.match(r"^x\S*\s+topp\s+platep\d\s+cap_cmim\s+(.*)$", line, re.I)
        if unit:
            size = dict(re.findall(r"(\w+)=(" + NUMBER + r")u", unit.group(1)))
            sizes.add((float(size["w"]), float(size["l"])))
    if len(sizes) != 1:
        raise MeasureError(f"input units of integrator 1 not found once in the netlist: {sizes}")
    width, length = sizes.pop()
    return sigma_area / math.sqrt(width * length)


# ---------------------------------------------------------------- noise

def noise_deck(header, netlist, integrator):
    """Noise of one integrator's two networks, each held in its phase.

    ngspice has no periodic noise analysis, so this is an estimate from .noise: each network is
    held in its phase and its output spectrum is split afterwards into a white part that every
    sample catches (aliased) and an in-band flicker part. The output is the voltage across the
    units whose charge the next phase keeps, plate minus top plate, in both networks.
    The charge on the isolated summing node at the end of phi2 is the units' charge, so the
    voltage across them refers to the input as it is. The voltage across the integrating
    capacitor would also count the summing node's own capacitance.
    DC levels that the clocked circuit sets reach the held networks through 1 TH, which is open
    above a few Hz: the summing nodes (unity DC feedback), the CMFB sense nodes and the joined
    x1 plates. Held-on boosted gates are driven at vcm + vdd. Each copy has its own bias block,
    because two OTAs on one 10 uA output would each run at half current.
    """
    dc_ties = """
edcp dcp 0 vol='vrefn+0.5*(v({op})-v({on}))'
edcn dcn 0 vol='vrefn-0.5*(v({op})-v({on}))'
ecm dccm 0 vol='vrefn+(v({op})+v({on}))/2-(vrefp+vrefn)/2'
ltiep dcp {sp} 1e12
ltien dcn {sn} 1e12
ltiecm dccm {cmfb} 1e12
"""
    second_bias = """
* own bias for the integrating copy
xbiasi ibiasi ibiasi2 vdd 0 bias
xbiasi2load ibiasi2 ibiasi2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2
"""
    if integrator == 1:
        text = deck_head("Integrator 1 noise in its two networks", header, netlist) + SUPPLIES + """
* sampling network: phi1 and phi1d
xs vcm vcm sop son 0 0 0 0 0 0 0 0 high 0 high 0 0 high 0 high
+ vrefp vrefn vcm ibias vdd 0 integrator1
vgatesp xs.gatep 0 {(vrefp+vrefn)/2+vdd}
vgatesn xs.gaten 0 {(vrefp+vrefn)/2+vdd}
vjoinsp xs.xota_gatep 0 {(vrefp+vrefn)/2+vdd}
vjoinsn xs.xota_gaten 0 {(vrefp+vrefn)/2+vdd}
"""
        text += dc_ties.format(op="sop", on="son", sp="xs.sump", sn="xs.sumn", cmfb="xs.xota_cmfb")
        text += second_bias + """
* integrating network: phi2 and phi2d, every unit selected
xi vcm vcm iop ion high high high high high high high high 0 high 0 high high 0 high 0
+ vrefp vrefn vcm ibiasi vdd 0 integrator1
"""
        text += dc_ties.replace("dcp", "dcip").replace("dcn", "dcin").replace("dccm", "dcicm") \
            .replace("edc", "eidc").replace("ecm ", "eicm ").replace("ltie", "litie") \
            .format(op="iop", on="ion", sp="xi.sump", sn="xi.sumn", cmfb="xi.xota_cmfb")
        text += f"""
* observed voltages, across the units
esample sample 0 vol='{units_voltage("xs", "platep", "topp", "platen", "topn")}'
eintegrate integrate 0 vol='{units_voltage("xi", "platep", "topp", "platen", "topn")}'
"""
    else:
        text = deck_head("Integrator 2 noise in its two networks", header, netlist) + SUPPLIES + """
* sampling network: phi1 and phi1d, DAC plates on their hold levels
xs vcm vcm sop son 0 0 0 0 0 0 0 0 high 0 high 0 0 high 0 high
+ vrefp vrefn vcm ibias vdd 0 integrator2
vgatesp xs.xsamplep.gate 0 {(vrefp+vrefn)/2+vdd}
vgatesn xs.xsamplen.gate 0 {(vrefp+vrefn)/2+vdd}
"""
        text += dc_ties.format(op="sop", on="son", sp="xs.summingp", sn="xs.summingn", cmfb="xs.xota.cmfb")
        text += second_bias + """
* integrating network: phi2 and phi2d, every unit selected
xi vcm vcm iop ion high high high high high high high high 0 high 0 high high 0 high 0
+ vrefp vrefn vcm ibiasi vdd 0 integrator2
vjoinip xi.xota.gatep 0 {(vrefp+vrefn)/2+vdd}
vjoinin xi.xota.gaten 0 {(vrefp+vrefn)/2+vdd}
vgateip xi.xjoinp.gate 0 {(vrefp+vrefn)/2+vdd}
vgatein xi.xjoinn.gate 0 {(vrefp+vrefn)/2+vdd}
ljoint vcm xi.joint 1e12
"""
        text += dc_ties.replace("dcp", "dcip").replace("dcn", "dcin").replace("dccm", "dcicm") \
            .replace("edc", "eidc").replace("ecm ", "eicm ").replace("ltie", "litie") \
            .format(op="iop", on="ion", sp="xi.summingp", sn="xi.summingn", cmfb="xi.xota.cmfb")
        text += f"""
* observed voltages, charge of Cx2 and Cd2 over Cx2 in both networks
esample sample 0 vol='{integrator2_charge("xs")}'
eintegrate integrate 0 vol='{integrator2_charge("xi")}'
"""
    text += f"""
vquiet quiet 0 dc 0 ac 0

.control
set num_threads=1
set filetype=binary
noise v(sample) vquiet dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ} {NOISE_STOP_HZ} 1
setplot noise1
write noise{integrator}_sample.raw all
setplot noise2
let total = onoise_total
echo sample_noise_v = $&total
noise v(integrate) vquiet dec {NOISE_POINTS_PER_DECADE} {NOISE_START_HZ} {NOISE_STOP_HZ} 1
setplot noise3
write noise{integrator}_integrate.raw all
setplot noise4
let total = onoise_total
echo integrate_noise_v = $&total
.endc
.end
"""
    return text


def units_voltage(instance, plate_p, top_p, plate_n, top_n):
    """Differential plate-to-top voltage of the eight units of each side, averaged over the units."""
    plates_p = "+".join(f"v({instance}.{plate_p}{unit})" for unit in range(8))
    plates_n = "+".join(f"v({instance}.{plate_n}{unit})" for unit in range(8))
    return (f"({plates_p})/8-v({instance}.{top_p})-({plates_n})/8+v({instance}.{top_n})")


def integrator2_charge(instance):
    """Charge of Cx2 and of the DAC units (Cd2 = Cx2/2) over Cx2, as a differential voltage."""
    sides = []
    for side, sign in (("p", ""), ("n", "-")):
        dac = "+".join(f"v({instance}.bottom{side}{unit})" for unit in range(8))
        top = f"v({instance}.top{side})"
        sides.append(f"{sign}(v({instance}.bottomx{side})-{top}+(({dac})/8-{top})/2)")
    return "".join(sides)


class Spectrum(NamedTuple):
    """Output noise densities of one .noise run, in V^2/Hz: the total and each elementary source."""
    frequency: np.ndarray
    total: np.ndarray
    names: list
    sources: np.ndarray


def read_raw(path) -> tuple:
    """Variable names and data (points x variables) of a real binary or ASCII ngspice raw file."""
    try:
        blob = Path(path).read_bytes()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None
    names, count, points, position = [], None, None, 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise MeasureError(f"{path}: no data section")
        line = blob[position:end].decode("latin-1")
        position = end + 1
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Flags:") and "complex" in line:
            raise MeasureError(f"{path}: complex data, expected a noise spectrum")
        elif line.startswith("Variables:"):
            if count is None or points is None:
                raise MeasureError(f"{path}: variable or point count missing")
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode("latin-1").strip("\n").split("\t")
                position = end + 1
                if len(fields) < 4:
                    raise MeasureError(f"{path}: unreadable variable line {fields!r}")
                names.append(fields[2])
        elif line.startswith("Binary:"):
            data = np.frombuffer(blob, dtype="<f8", count=count * points, offset=position) \
                if len(blob) - position >= 8 * count * points else None
            if data is None:
                raise MeasureError(f"{path}: data section is short")
            return names, data.reshape(points, count)
        elif line.startswith("Values:"):
            fields = blob[position:].decode("latin-1").split()
            if len(fields) != points * (count + 1):
                raise MeasureError(f"{path}: {len(fields)} fields, expected {points * (count + 1)}")
            try:
                table = np.array(fields, dtype=float).reshape(points, count + 1)
            except ValueError:
                raise MeasureError(f"{path}: unreadable value") from None
            return names, table[:, 1:]


def spectrum(path) -> Spectrum:
    """Elementary sources of a .noise run with per-source output, checked against the total.

    The per-device entries of OSDI devices (PSP, r3_cmc) are far too high, so a device's entry
    is dropped whenever its elementary sources are listed, and the sum of the rest must give
    onoise_spectrum.
    """
    names, data = read_raw(path)
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise MeasureError(f"{path}: no frequency or onoise_spectrum")
    parents = set()
    for name in names:
        for index, character in enumerate(name):
            if character == "_":
                parents.add(name[:index])
    chosen = [index for index, name in enumerate(names)
              if name.startswith("onoise_") and name != "onoise_spectrum" and name not in parents]
    frequency = data[:, names.index("frequency")]
    total = data[:, names.index("onoise_spectrum")] ** 2
    sources = data[:, chosen] ** 2
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: frequencies not rising or values not finite")
    mismatch = np.max(np.abs(sources.sum(axis=1) / total - 1))
    if not mismatch < 1e-3:
        raise MeasureError(f"{path}: the sources add up to the total only within {100 * mismatch:.2g} %")
    return Spectrum(frequency, total, [names[index] for index in chosen], sources)


def band_power(frequency, density, low, high) -> float:
    """Integral of a density over [low, high], taken as a power law between the points."""
    frequency, density = np.asarray(frequency, float), np.asarray(density, float)
    if not frequency[0] * (1 - 1e-9) <= low < high <= frequency[-1] * (1 + 1e-9):
        raise MeasureError(f"band {low:g} to {high:g} Hz lies outside the spectrum")
    low, high = max(low, frequency[0]), min(high, frequency[-1])
    if np.any(density < 0):
        raise MeasureError("negative density")
    grid = np.unique(np.r_[low, frequency[(frequency > low) & (frequency < high)], high])
    values = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-300))))
    total = 0.0
    for f1, f2, s1, s2 in zip(grid, grid[1:], values, values[1:]):
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def is_flicker(name: str) -> bool:
    return name.endswith(("_flicker", "_1overf", "1/f noise"))


def noise_parts(noise: Spectrum) -> dict:
    """White power per sample, in-band flicker power and the leakage check of one network, in V^2.

    The white part is everything above WHITE_EDGE_HZ, flicker included because it aliases there
    like white noise, plus the white level at the edge carried down to 0 Hz. The flicker part is
    the sum of the flicker sources over the signal band, applied in the model as a 1/f sequence.
    Whatever the rest of the spectrum holds at the lowest frequency above its level at the edge is
    taken as a 1/f^2 term (leakage into a floating node), and its share above the edge must be
    negligible.
    """
    flicker = noise.sources[:, [is_flicker(name) for name in noise.names]].sum(axis=1)
    frequency = noise.frequency
    rest = np.maximum(noise.total - flicker, 1e-300)
    level = float(np.exp(np.interp(math.log(WHITE_EDGE_HZ), np.log(frequency), np.log(rest))))
    white = band_power(frequency, noise.total, WHITE_EDGE_HZ, frequency[-1]) + level * WHITE_EDGE_HZ

    rising = max(rest[0] - level, 0.0) * frequency[0] ** 2
    if rising / WHITE_EDGE_HZ > LEAKAGE_LIMIT * white:
        raise MeasureError(f"a 1/f^2 term holds {100 * rising / WHITE_EDGE_HZ / white:.2g} % of the white noise "
                           f"above {WHITE_EDGE_HZ:g} Hz, so the edge is too low")

    in_band = band_power(frequency, flicker, BAND_LOW_HZ, BAND_HIGH_HZ)
    band = (frequency >= BAND_LOW_HZ) & (frequency <= BAND_HIGH_HZ)
    slope = float(np.polyfit(np.log(frequency[band]), np.log(np.maximum(flicker[band], 1e-300)), 1)[0])
    # The slope only matters where the flicker is more than a trace of the in-band white noise.
    if in_band > 1e-3 * white and not FLICKER_SLOPE_RANGE[0] <= slope <= FLICKER_SLOPE_RANGE[1]:
        raise MeasureError(f"in-band flicker density falls as f^{slope:.2f}, which a 1/f sequence does not model")
    return {"white": white, "flicker": in_band, "flicker_slope": slope,
            "rising_from_1khz": rising / 1e3, "rising_above_edge": rising / WHITE_EDGE_HZ,
            "total": band_power(frequency, noise.total, frequency[0], frequency[-1])}


def device_table(noise: Spectrum) -> dict:
    """White power above the edge and in-band flicker power of each device, keyed by its instance path."""
    table = {}
    for index, name in enumerate(noise.names):
        path = name.split(".", 1)[1] if "." in name else name
        device = path.rsplit(".", 1)[0]
        white, flicker = table.get(device, (0.0, 0.0))
        density = noise.sources[:, index]
        white += band_power(noise.frequency, density, WHITE_EDGE_HZ, noise.frequency[-1])
        if is_flicker(name):
            flicker += band_power(noise.frequency, density, BAND_LOW_HZ, BAND_HIGH_HZ)
        table[device] = (white, flicker)
    return table


def network_noise(folder: Path, network: str, echoed_v: float) -> dict:
    """Parts of one network's noise from its spectrum file, which is then replaced by a device table."""
    path = Path(folder) / f"{network}.raw"
    noise = spectrum(path)
    parts = noise_parts(noise)
    # ngspice's own integral of the same spectrum
    if abs(parts["total"] / echoed_v ** 2 - 1) > 0.02:
        raise MeasureError(f"{network}: the spectrum integrates to {math.sqrt(parts['total']):.4g} V, "
                           f"ngspice to {echoed_v:.4g} V")
    rows = sorted(device_table(noise).items(), key=lambda item: -item[1][0] - item[1][1])
    lines = ["device white_above_edge_v2 flicker_in_band_v2"]
    lines += [f"{device} {white:.6e} {flicker:.6e}" for device, (white, flicker) in rows]
    (Path(folder) / f"{network}_devices.txt").write_text("\n".join(lines) + "\n")
    path.unlink()
    return parts


def input_noise(sample_v2: float, integrate_v2: float) -> float:
    """RMS noise per sample of both networks, each already referred to the sampled input."""
    if not sample_v2 > 0 or not integrate_v2 > 0:
        raise MeasureError("noise power not positive")
    return math.sqrt(sample_v2 + integrate_v2)


def noise_summary(parts: dict) -> str:
    lines = ["network  white_uV  flicker_in_band_uV  flicker_slope  rising_from_1khz_uV  rising_above_edge_uV"]
    for name, part in parts.items():
        lines.append(f"{name} {1e6 * math.sqrt(part['white']):.2f} {1e6 * math.sqrt(part['flicker']):.2f} "
                     f"{part['flicker_slope']:.3f} {1e6 * math.sqrt(part['rising_from_1khz']):.3f} "
                     f"{1e6 * math.sqrt(part['rising_above_edge']):.4f}")
    return "\n".join(lines)


# ---------------------------------------------------------------- quantizer thresholds

def quantizer_deck(header, netlist, levels):
    """Integrator 2 in its loop phases drives the quantizer, and x2 climbs through one level a cycle.

    x1 comes from a bench source through 1 kohm a side. The DAC selection stays at units 0 to 3,
    which leaves every DAC plate where phi1d put it, so x2 moves by Cx2/Cint2 (about 2) times x1
    each cycle. Clock edge 1 is the reference and edge p + 2 holds levels[p]. The held x2 is read
    where phi1 passes 0.1 V, before the latch tails conduct, and each latch output late in phi1.

    The deck keeps the header's Gear integration and reltol 1e-4, because with trapezoidal integration
    and reltol 1e-3 one mismatch sample in twenty stopped with 'timestep too small'.
    """
    points = ["0 0"]
    before = 0.0
    for probe, level in enumerate(levels):
        change = (probe + 0.75) * PERIOD_S
        points.append(f"{change:.6e} {points[-1].split()[1]}")
        points.append(f"{change + 1e-9:.6e} {(level - before) / X2_STEP_PER_X1:.6e}")
        before = level
    edges = len(levels) + 1
    stop = (edges + 0.45) * PERIOD_S
    text = deck_head("Quantizer thresholds in the loop, one bisection step", header, netlist,
                     ROOT / "cells/quantizer.spice")
    text += f"""
* A 100 Tohm shunt on every node, because the ladder's resistor nodes made the operating point singular
.option rshunt=1e14
vsupply vdd 0 {{vdd}}
vpos vrefp 0 {{vrefp}}
vneg vrefn 0 {{vrefn}}
vmid cm 0 {{(vrefp+vrefn)/2}}
xbias ibias1 ibias2 vdd 0 bias
xbias1load ibias1 ibias1 vdd vdd sg13_lv_pmos w=8u l=2u ng=1

* clock, starting in phi1
vclock clock0 0 pulse({{vdd}} 0 {PERIOD_S / 2:.6e} 0.3n 0.3n {PERIOD_S / 2 - 0.3e-9:.6e} {PERIOD_S:.6e})
rclock clock0 clk 100
xclock clk phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b dwa_clk vdd 0 clock

* x1, differential step in volts
vstep step 0 pwl({" ".join(points)})
ep sourcep cm step 0 0.5
en sourcen cm step 0 -0.5
rp sourcep x1p 1k
rn sourcen x1n 1k

xint2 x1p x1n x2p x2n vdd vdd vdd vdd 0 0 0 0 phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ vrefp vrefn vcm ibias2 vdd 0 integrator2
xq x2p x2n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 phi1 vrefp vrefn vcm vdd 0 quantizer
"""
    text += "".join(f"cload{latch} therm{latch} 0 10f\n" for latch in range(8))
    text += f"""
* operating point
* A clocked integrator has no DC level of its own. Switches hold the summing nodes at unity DC feedback,
* the CMFB sense node at its steady state and the x1 plates on x1 for the operating point, and open 1 ps
* into the transient. Inductor ties instead upset the first time steps.
etiep tiep 0 vol='vrefn+0.5*(v(x2p)-v(x2n))'
etien tien 0 vol='vrefn-0.5*(v(x2p)-v(x2n))'
etiecm tiecm 0 vol='vrefn+(v(x2p)+v(x2n))/2-(vrefp+vrefn)/2'
vrelease release 0 pwl(0 1 1p 0)
stiep tiep xint2.summingp release 0 tie
stien tien xint2.summingn release 0 tie
stiecm tiecm xint2.xota.cmfb release 0 tie
stiejoint vcm xint2.joint release 0 tie
stiexp x1p xint2.bottomxp release 0 tie
stiexn x1n xint2.bottomxn release 0 tie
.model tie sw vt=0.5 vh=0 ron=1k roff=1e15
* Newton stalls on the bias core and on the phase gates without a start
.nodeset v(xbias.ng)=0.3 v(xbias.pg)=0.7 v(xclock.n1)=0

.control
set num_threads=1
save v(x2p) v(x2n) v(phi1) v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(vdd)
tran 1n {stop:.6e}
let x2 = v(x2p)-v(x2n)
"""
    for edge in range(1, edges + 1):
        clock = edge * PERIOD_S
        text += f"meas tran held{edge} find x2 when v(phi1)={HELD_READ_V} rise=1 td={clock - 0.3 * PERIOD_S:.6e}\n"
        for latch in range(8):
            text += f"meas tran decision{edge}_{latch} find v(therm{latch}) at={clock + 0.45 * PERIOD_S:.6e}\n"
    text += "meas tran supply find v(vdd) at=0\n.endc\n.end\n"
    return text


def probe_names(count):
    names = ["supply"]
    for edge in range(1, count + 2):
        names.append(f"held{edge}")
        names += [f"decision{edge}_{latch}" for latch in range(8)]
    return names


def latch_decisions(values: dict, names, where="") -> list:
    """High or low for each latch output named; a level between the rails is no decision."""
    supply = values["supply"]
    result = []
    for latch, name in enumerate(names):
        level = values[name] / supply
        if 0.2 < level < 0.8:
            raise MeasureError(f"latch {latch} undecided at {level:.2f} of the supply{where}")
        result.append(level >= 0.8)
    return result


def decisions(values: dict, edge) -> list:
    """High or low for each latch at one clock edge."""
    return latch_decisions(values, [f"decision{edge}_{latch}" for latch in range(8)], f" on edge {edge}")


def probes(values: dict, count) -> list:
    """Held x2 and the eight decisions at each clock edge of one deck, the reference edge first."""
    return [(values[f"held{edge}"], decisions(values, edge)) for edge in range(1, count + 2)]


def bisect(intervals, found):
    """Narrow each latch's interval with every edge: a high decision puts the threshold below the held x2.

    Decisions that disagree by less than the resolution leave the interval between them, since hysteresis
    of that size is below what the search resolves. A larger disagreement fails.
    """
    narrowed = []
    for latch, (low, high) in enumerate(intervals):
        for held, highs in found:
            if highs[latch]:
                high = min(high, held)
            else:
                low = max(low, held)
        if low >= high:
            if low - high > THRESHOLD_RESOLUTION_V:
                raise MeasureError(f"latch {latch} has no interval left: its threshold lies below {1e3 * high:.2f} mV "
                                   f"and above {1e3 * low:.2f} mV (a decision or its search range)")
            low, high = high, low
        narrowed.append((low, high))
    return narrowed


def search_ranges():
    """Each latch's range, from inside its design threshold out to where the kickback may move it."""
    ranges = []
    for design in DESIGN_THRESHOLDS_V:
        inner = abs(design) - SEARCH_INWARD_V
        outer = abs(design) * SEARCH_OUTWARD + SEARCH_OUTWARD_V
        ranges.append((inner, outer) if design > 0 else (-outer, -inner))
    return ranges


def thresholds_from(intervals, initial):
    """Midpoints; a threshold that ran into an end of its search range is outside it."""
    result = []
    for latch, ((low, high), (start, stop)) in enumerate(zip(intervals, initial)):
        width = high - low
        if low - start < width / 2 or stop - high < width / 2:
            raise MeasureError(f"threshold of latch {latch} lies at or beyond the search range {start:.4f}..{stop:.4f} V")
        result.append((low + high) / 2)
    if any(later <= earlier for earlier, later in zip(result, result[1:])):
        raise MeasureError(f"thresholds not ascending: {result}")
    return result


def next_probes(intervals, misses):
    """The latches to probe, and the level to aim at for each: every latch while any interval is wider
    than the resolution, none after.

    The aim is the interval's middle less the miss of that latch's last probe, because integrator 2's
    finite gain and leak put x2 a few mV from where the ideal steps would take it. Latches that are
    done are still probed, so every deck takes x2 through the same order of levels and the misses carry
    over. With the done ones left out, x2 took steps of up to 0.9 V, the misses changed by up to 10 mV
    and one latch's decisions then disagreed by 1.4 mV (ss).
    """
    if all(high - low <= THRESHOLD_RESOLUTION_V for low, high in intervals):
        return [], []
    latches = list(range(len(intervals)))
    aims = [(intervals[latch][0] + intervals[latch][1]) / 2 - misses[latch] for latch in latches]
    return latches, aims


def run_search(intervals, simulate, decks=MAX_SEARCH_DECKS):
    """Bisect until every interval is within the resolution; simulate(aims) gives one deck's probes."""
    misses = [0.0] * 8
    for _ in range(decks):
        latches, aims = next_probes(intervals, misses)
        if not latches:
            return intervals
        found = simulate(aims)
        if len(found) != len(aims) + 1:
            raise MeasureError(f"{len(found)} probes read, expected {len(aims) + 1}")
        for latch, aim, (held, _) in zip(latches, aims, found[1:]):
            misses[latch] = held - aim
        intervals = bisect(intervals, found)
    if next_probes(intervals, misses)[0]:
        widths = [f"{1e3 * (high - low):.2f}" for low, high in intervals]
        raise MeasureError(f"threshold search not within {1e3 * THRESHOLD_RESOLUTION_V} mV after {decks} decks: {widths} mV")
    return intervals


def worst_offset(thresholds):
    """Latch index and offset (V) of the threshold farthest from its design value."""
    offsets = [threshold - design for threshold, design in zip(thresholds, DESIGN_THRESHOLDS_V)]
    latch = max(range(len(offsets)), key=lambda index: abs(offsets[index]))
    return latch, offsets[latch]


def threshold_report(thresholds) -> str:
    lines = ["latch  threshold mV  design mV  offset mV"]
    for latch, (threshold, design) in enumerate(zip(thresholds, DESIGN_THRESHOLDS_V)):
        lines.append(f"{latch:5d}  {1e3 * threshold:12.2f}  {1e3 * design:9.2f}  {1e3 * (threshold - design):9.2f}")
    latch, offset = worst_offset(thresholds)
    lines.append(f"largest offset: latch {latch}, {1e3 * offset:.2f} mV")
    return "\n".join(lines)


def measure_thresholds(folder, header, netlist):
    initial = search_ranges()
    decks = []

    def simulate(aims):
        log = run_deck(folder, f"quantizer_{len(decks)}", quantizer_deck(header, netlist, aims))
        decks.append(log)
        return probes(parse_values(log, probe_names(len(aims))), len(aims))

    return thresholds_from(run_search(list(initial), simulate), initial)


# ---------------------------------------------------------------- thresholds behind a bench source

def source_quantizer_deck(header, netlist, levels):
    """The quantizer on one x2 through 1 kohm and 0.5 pF a side, clocked like phi1. Each level is set
    early in the low phase and read after one decision.

    This deck does not carry OTA2's response to the latches' kickback, so its thresholds lie closer to the
    ladder's than the loop's do (Design notes, "Model thresholds without the loop's kickback"). It takes
    about a twelfth of the CPU time of the search in the loop, and the sign-off runs it.
    The deck keeps the sign-off options (Gear, reltol 1e-4), because with trapezoidal integration and
    reltol 1e-3 one mismatch sample in twenty stopped with 'timestep too small'. The 100 Tohm shunt
    keeps the ladder's internal resistor nodes from a singular operating point.
    """
    start = PERIOD_S
    points = ["0 0"]
    for index, level in enumerate(levels):
        change = start + index * PERIOD_S + 5e-9
        points.append(f"{change:.6e} {points[-1].split()[1]}")
        points.append(f"{change + 1e-9:.6e} {level:.6e}")
    stop = start + len(levels) * PERIOD_S
    text = deck_head("Quantizer thresholds behind a source, one bisection step", header, netlist,
                     ROOT / "cells/quantizer.spice")
    text += f"""
vsupply vdd 0 {{vdd}}
vpos vrefp 0 {{vrefp}}
vneg vrefn 0 {{vrefn}}
vmid cm 0 {{(vrefp+vrefn)/2}}

* x2, differential level in volts
vlevel level 0 pwl({" ".join(points)})
ep p cm level 0 0.5
en n cm level 0 -0.5
rp p x2p 1k
rn n x2n 1k
cp x2p 0 0.5p
cn x2n 0 0.5p

* latch clock, high in the second half of each period, 300 ps edges
vclk clk0 0 pulse(0 {{vdd}} {PERIOD_S / 2:.6e} 0.3n 0.3n {PERIOD_S / 2 - 0.3e-9:.6e} {PERIOD_S:.6e})
rclk clk0 clk 100

.option rshunt=1e14

xq x2p x2n therm0 therm1 therm2 therm3 therm4 therm5 therm6 therm7 clk vrefp vrefn vcm vdd 0 quantizer
"""
    text += "".join(f"cload{latch} therm{latch} 0 10f\n" for latch in range(8))
    text += f"""
.control
set num_threads=1
save v(therm0) v(therm1) v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(vdd)
tran 1n {stop:.6e}
"""
    for latch in range(8):
        read = start + latch * PERIOD_S + 0.9 * PERIOD_S
        text += f"meas tran decision{latch} find v(therm{latch}) at={read:.6e}\n"
    text += "meas tran supply find v(vdd) at=0\n.endc\n.end\n"
    return text


def source_decisions(values: dict) -> list:
    """High or low for each latch after its one decision."""
    return latch_decisions(values, [f"decision{latch}" for latch in range(8)])


def source_bisect(intervals, highs):
    """Narrow each latch's interval: a high decision at the midpoint puts the threshold below it."""
    narrowed = []
    for (low, high), decided_high in zip(intervals, highs):
        middle = (low + high) / 2
        narrowed.append((low, middle) if decided_high else (middle, high))
    return narrowed


def measure_source_thresholds(folder, header, netlist):
    initial = [(design - SOURCE_HALF_WIDTH_V, design + SOURCE_HALF_WIDTH_V) for design in DESIGN_THRESHOLDS_V]
    intervals = list(initial)
    names = [f"decision{latch}" for latch in range(8)] + ["supply"]
    for step in range(SOURCE_BISECTION_STEPS):
        levels = [(low + high) / 2 for low, high in intervals]
        log = run_deck(folder, f"quantizer_{step}", source_quantizer_deck(header, netlist, levels))
        intervals = source_bisect(intervals, source_decisions(parse_values(log, names)))
    return thresholds_from(intervals, initial)


# ---------------------------------------------------------------- settling

def settle_deck(header, netlist):
    """The settle testbench itself, with the models and cells, one thread and a largest step of 250 ps.

    The testbench's print step of 20 ps is also ngspice's default largest step, which made the run
    about 160 CPU s at tt. A 250 ps limit leaves the step to the truncation-error control and gives
    about 35 s, with error_pct at 0.0091 % against 0.0094 % (tt, 2026-12-23).
    """
    lines = (ROOT / "benches/settle.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        if line.strip().startswith("tran 20p 560n"):
            body += ["set num_threads=1", f"tran 20p 560n 0 {SETTLE_MAX_STEP}"]
            continue
        body.append(line)
    if f"tran 20p 560n 0 {SETTLE_MAX_STEP}" not in body:
        raise MeasureError("the settle testbench has no 'tran 20p 560n' line to run")
    return deck_head(lines[0], header, netlist) + "\n".join(body) + "\n"


# ---------------------------------------------------------------- all

THRESHOLD_SEARCHES = {"source": measure_source_thresholds, "loop": measure_thresholds}


def measure(folder: Path, header: str, netlist: str, thresholds: str = "source") -> tuple:
    """The model's parameters at this corner and sample, and integrator 1's units with and without mismatch."""
    if thresholds not in THRESHOLD_SEARCHES:
        raise MeasureError(f"no threshold search named {thresholds!r}; choose from {', '.join(THRESHOLD_SEARCHES)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner, vref = corner_references()
    kit_caps = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
    if not kit_caps.is_file():
        raise MeasureError(f"no kit capacitor library at {kit_caps}")

    sigma = unit_sigma(Path(netlist).read_text(), kit_caps.read_text())

    curves = {}
    for integrator in (1, 2):
        log = run_deck(folder, f"gain{integrator}", gain_deck(header, netlist, integrator))
        curves[integrator] = gain_curve(parse_gain_points(log))

    text, names = units_deck(header, netlist)
    caps, units = split_units(parse_values(run_deck(folder, "units", text), names))

    parts = {}
    for integrator in (1, 2):
        log = run_deck(folder, f"noise{integrator}", noise_deck(header, netlist, integrator))
        echoed = parse_values(log, ["sample_noise_v", "integrate_noise_v"])
        for network in ("sample", "integrate"):
            parts[f"int{integrator}_{network}"] = network_noise(folder, f"noise{integrator}_{network}",
                                                               echoed[f"{network}_noise_v"])
    (folder / "noise_parts.txt").write_text(noise_summary(parts) + "\n")
    noise1 = input_noise(parts["int1_sample"]["white"], parts["int1_integrate"]["white"])
    flicker1 = input_noise(parts["int1_sample"]["flicker"], parts["int1_integrate"]["flicker"])
    # Integrator 2's flicker reaches the input through integrator 1's gain, so it is counted as white.
    noise2 = input_noise(parts["int2_sample"]["white"] + parts["int2_sample"]["flicker"],
                         parts["int2_integrate"]["white"] + parts["int2_integrate"]["flicker"])

    settle = parse_values(run_deck(folder, "settle", settle_deck(header, netlist)), ["error_pct", "step_v"])
    if abs(settle["step_v"]) < 0.1:
        raise MeasureError(f"settle step of {settle['step_v']} V is no full-scale step")

    levels = THRESHOLD_SEARCHES[thresholds](folder, header, netlist)
    print(f"thresholds measured {'in the loop' if thresholds == 'loop' else 'behind a bench source'}")
    print(threshold_report(levels))

    params = {"corner": corner, "vref_v": vref,
            "int1": {"cint_f": caps["cint1"], "gain_curve": curves[1], "settle_error": settle["error_pct"] / 100,
                     "noise_v": noise1, "flicker_v": flicker1},
            "int2": {"cint_f": caps["cint2"], "cx_f": caps["cx2"], "cd_f": caps["cd2"], "gain_curve": curves[2],
                     "noise_v": noise2},
            "units_f": {"p": caps["units_p"], "n": caps["units_n"]}, "unit_sigma": sigma,
            "thresholds_v": levels}
    return params, units


def corner_references():
    try:
        vrefp, vrefn = float(os.environ["SIGNOFF_VREFP"]), float(os.environ["SIGNOFF_VREFN"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set") from None
    return corner, round(vrefp - vrefn, 9)


def measure_replay(folder: Path, header: str, netlist: str) -> dict:
    """Integrator 1's gain curve, capacitors and settling error, which is all that its replay uses."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    corner, vref = corner_references()

    curve = gain_curve(parse_gain_points(run_deck(folder, "gain1", gain_deck(header, netlist, 1))))

    text, names = capacitor_deck(header, netlist)
    caps = capacitors(parse_values(run_deck(folder, "capacitors", text), names))

    settle = parse_values(run_deck(folder, "settle", settle_deck(header, netlist)), ["error_pct", "step_v"])
    if abs(settle["step_v"]) < 0.1:
        raise MeasureError(f"settle step of {settle['step_v']} V is no full-scale step")

    return {"corner": corner, "vref_v": vref,
            "int1": {"cint_f": caps["cint1"], "gain_curve": curve, "settle_error": settle["error_pct"] / 100},
            "units_f": {"p": caps["units_p"], "n": caps["units_n"]}}


# ---------------------------------------------------------------- units with and without mismatch

def units_deck(header, netlist):
    """The capacitor deck, run at the sample and then again with the kit's cap_cmim mismatch switched off.

    ngspice keeps the sample's draw across alterparam and reset, so the second pass differs from the first
    only in the mismatch of every cap_cmim, and gives the same extraction's units without it.
    """
    text, names = capacitor_deck(header, netlist)
    head, control = text.split("\n.control\nset num_threads=1\n")
    if not control.endswith(".endc\n.end\n"):
        raise MeasureError("the capacitor deck does not end its control block as expected")
    body = control[:-len(".endc\n.end\n")]
    nominal = re.sub(r"^echo (\w+) =", r"echo nominal_\1 =", body, flags=re.M)
    text = (head + "\n.control\nset num_threads=1\n" + body + "alterparam cap_cmim mm_ok = 0\nreset\n"
            + nominal + ".endc\n.end\n")
    return text, names + [f"nominal_{name}" for name in names]


def measure_units(folder: Path, header: str, netlist: str) -> dict:
    """The sixteen units of integrator 1 at the run's mismatch sample and without mismatch."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, names = units_deck(header, netlist)
    return split_units(parse_values(run_deck(folder, "units", text), names))[1]


def split_units(values: dict) -> tuple:
    """Every capacitor at the sample, and the sixteen units at the sample and without mismatch."""
    sample = capacitors({name: value for name, value in values.items() if not name.startswith("nominal_")})
    nominal = capacitors({name[len("nominal_"):]: value for name, value in values.items()
                          if name.startswith("nominal_")})
    return sample, {"sample_f": {"p": sample["units_p"], "n": sample["units_n"]},
                    "nominal_f": {"p": nominal["units_p"], "n": nominal["units_n"]}}


def main():
    parser = argparse.ArgumentParser(description="block simulations for the real-number model")
    parser.add_argument("--out", type=Path, required=True, help="JSON file for the parameters")
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR or beside --out)")
    arguments = parser.parse_args()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        sys.exit(f"model_params.py: {missing} is not set")
    folder = arguments.folder or Path(os.environ.get("SIGNOFF_DIR") or arguments.out.resolve().parent / "model_params")
    try:
        params, _ = measure(folder, header, netlist)
    except MeasureError as error:
        sys.exit(f"model_params.py: {error}")
    arguments.out.write_text(json.dumps(params, indent=1) + "\n")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time: {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    main()
