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

# noise, integrated from well inside the signal band to far beyond every network's bandwidth
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 20e9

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
    held in its phase and its output noise is integrated over 1 kHz to 20 GHz, as if every sample
    caught the whole band that aliases into it. The output is the voltage whose charge the
    next phase keeps: the sampling capacitors' plate-to-top voltage at the end of the sampling
    phase, and the integrating capacitors' voltage at the end of the integrating phase.
    DC levels that the clocked circuit sets reach the held networks through 1 TH, which is open
    above a few Hz: the summing nodes (unity DC feedback), the CMFB sense nodes and the joined
    x1 plates. Held-on boosted gates are driven at vcm + vdd.
    """
    dc_ties = """
edcp dcp 0 vol='vrefn+0.5*(v({op})-v({on}))'
edcn dcn 0 vol='vrefn-0.5*(v({op})-v({on}))'
ecm dccm 0 vol='vrefn+(v({op})+v({on}))/2-(vrefp+vrefn)/2'
ltiep dcp {sp} 1e12
ltien dcn {sn} 1e12
ltiecm dccm {cmfb} 1e12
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
        text += """
* integrating network: phi2 and phi2d, every unit selected
xi vcm vcm iop ion high high high high high high high high 0 high 0 high high 0 high 0
+ vrefp vrefn vcm ibias vdd 0 integrator1
"""
        text += dc_ties.replace("dcp", "dcip").replace("dcn", "dcin").replace("dccm", "dcicm") \
            .replace("edc", "eidc").replace("ecm ", "eicm ").replace("ltie", "litie") \
            .format(op="iop", on="ion", sp="xi.sump", sn="xi.sumn", cmfb="xi.xota_cmfb")
        sample_p = "+".join(f"v(xs.platep{unit})" for unit in range(8))
        sample_n = "+".join(f"v(xs.platen{unit})" for unit in range(8))
        text += f"""
* observed voltages
esample sample 0 vol='({sample_p})/8-v(xs.topp)-({sample_n})/8+v(xs.topn)'
eintegrate integrate 0 vol='v(iop)-v(xi.sump)-v(ion)+v(xi.sumn)'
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
        text += """
* integrating network: phi2 and phi2d, every unit selected
xi vcm vcm iop ion high high high high high high high high 0 high 0 high high 0 high 0
+ vrefp vrefn vcm ibias vdd 0 integrator2
vjoinip xi.xota.gatep 0 {(vrefp+vrefn)/2+vdd}
vjoinin xi.xota.gaten 0 {(vrefp+vrefn)/2+vdd}
vgateip xi.xjoinp.gate 0 {(vrefp+vrefn)/2+vdd}
vgatein xi.xjoinn.gate 0 {(vrefp+vrefn)/2+vdd}
ljoint vcm xi.joint 1e12
"""
        text += dc_ties.replace("dcp", "dcip").replace("dcn", "dcin").replace("dccm", "dcicm") \
            .replace("edc", "eidc").replace("ecm ", "eicm ").replace("ltie", "litie") \
            .format(op="iop", on="ion", sp="xi.summingp", sn="xi.summingn", cmfb="xi.xota.cmfb")
        # sampled charge of the x1 capacitors (16 units) and the DAC units (8 of 1 unit), over Cx
        dac_p = "+".join(f"v(xs.bottomp{unit})" for unit in range(8))
        dac_n = "+".join(f"v(xs.bottomn{unit})" for unit in range(8))
        text += f"""
* observed voltages, charge over Cx in the sampling network
esample sample 0 vol='v(xs.bottomxp)-v(xs.topp)+(({dac_p})/8-v(xs.topp))/2-v(xs.bottomxn)+v(xs.topn)-(({dac_n})/8-v(xs.topn))/2'
eintegrate integrate 0 vol='v(iop)-v(xi.summingp)-v(ion)+v(xi.summingn)'
"""
    text += f"""
vquiet quiet 0 dc 0 ac 0

.control
set num_threads=1
noise v(sample) vquiet dec 20 {NOISE_START_HZ} {NOISE_STOP_HZ}
setplot noise2
let total = onoise_total
echo sample_noise_v = $&total
noise v(integrate) vquiet dec 20 {NOISE_START_HZ} {NOISE_STOP_HZ}
setplot noise4
let total = onoise_total
echo integrate_noise_v = $&total
.endc
.end
"""
    return text


def input_noise(sample_v: float, integrate_v: float, sampling_f: float, integrating_f: float) -> float:
    """RMS input-referred noise per sample: the sampled voltage as it is, the integrated one scaled by Cint/Cs."""
    if sample_v <= 0 or integrate_v <= 0 or sampling_f <= 0 or integrating_f <= 0:
        raise MeasureError("noise or capacitance not positive")
    return math.hypot(sample_v, integrate_v * integrating_f / sampling_f)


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


def decisions(values: dict, edge) -> list:
    """High or low for each latch at one clock edge; a level between the rails is no decision."""
    supply = values["supply"]
    result = []
    for latch in range(8):
        level = values[f"decision{edge}_{latch}"] / supply
        if 0.2 < level < 0.8:
            raise MeasureError(f"latch {latch} undecided at {level:.2f} of the supply on edge {edge}")
        result.append(level >= 0.8)
    return result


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

def measure(folder: Path, header: str, netlist: str) -> dict:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        vrefp, vrefn = float(os.environ["SIGNOFF_VREFP"]), float(os.environ["SIGNOFF_VREFN"])
        corner = os.environ["SIGNOFF_CORNER"]
    except KeyError as missing:
        raise MeasureError(f"{missing} is not set") from None
    kit_caps = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models/capacitors_mod_mismatch.lib"
    if not kit_caps.is_file():
        raise MeasureError(f"no kit capacitor library at {kit_caps}")

    sigma = unit_sigma(Path(netlist).read_text(), kit_caps.read_text())

    curves = {}
    for integrator in (1, 2):
        log = run_deck(folder, f"gain{integrator}", gain_deck(header, netlist, integrator))
        curves[integrator] = gain_curve(parse_gain_points(log))

    text, names = capacitor_deck(header, netlist)
    caps = capacitors(parse_values(run_deck(folder, "capacitors", text), names))

    noise = {}
    for integrator in (1, 2):
        log = run_deck(folder, f"noise{integrator}", noise_deck(header, netlist, integrator))
        noise[integrator] = parse_values(log, ["sample_noise_v", "integrate_noise_v"])
    sampling1 = (sum(caps["units_p"]) + sum(caps["units_n"])) / 2
    noise1 = input_noise(noise[1]["sample_noise_v"], noise[1]["integrate_noise_v"], sampling1, caps["cint1"])
    noise2 = input_noise(noise[2]["sample_noise_v"], noise[2]["integrate_noise_v"], caps["cx2"], caps["cint2"])

    settle = parse_values(run_deck(folder, "settle", settle_deck(header, netlist)), ["error_pct", "step_v"])
    if abs(settle["step_v"]) < 0.1:
        raise MeasureError(f"settle step of {settle['step_v']} V is no full-scale step")

    thresholds = measure_thresholds(folder, header, netlist)
    print(threshold_report(thresholds))

    return {"corner": corner, "vref_v": round(vrefp - vrefn, 9),
            "int1": {"cint_f": caps["cint1"], "gain_curve": curves[1], "settle_error": settle["error_pct"] / 100,
                     "noise_v": noise1},
            "int2": {"cint_f": caps["cint2"], "cx_f": caps["cx2"], "cd_f": caps["cd2"], "gain_curve": curves[2],
                     "noise_v": noise2},
            "units_f": {"p": caps["units_p"], "n": caps["units_n"]}, "unit_sigma": sigma,
            "thresholds_v": thresholds}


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
        params = measure(folder, header, netlist)
    except MeasureError as error:
        sys.exit(f"model_params.py: {error}")
    arguments.out.write_text(json.dumps(params, indent=1) + "\n")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice CPU time: {used.ru_utime + used.ru_stime:.1f} s")


if __name__ == "__main__":
    main()
