#!/usr/bin/env python3
"""Transient check of how integrator 1's noise in phi2 is referred to the input (outside the sign-off)."""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model_params as mp  # noqa: E402

SUPPLIES = mp.SUPPLIES

ROOT = Path(__file__).resolve().parents[1]
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"

PERIOD_S = mp.PERIOD_S
CYCLES = 200
SETTLING_CYCLES = 20
POINT_S = 1e-9
# phi2d, as the pulse sources below make it: rise and fall of its 200 ps edges within each period
PHI2D_S = (50.578e-9, 97.406e-9)
SEED = 20261225
# size of the injected source, as the RMS across the units that .noise predicts for it
TARGET_V = 2e-3
UNITS_OVER_CINT = 8 / 32

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
LIBRARIES = [("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ")]


def header() -> str:
    lines = ["Integrator 1 noise referral"]
    lines += [f".lib {PDK}/libs.tech/ngspice/models/{name} {section}" for name, section in LIBRARIES]
    lines += [f".include {PDK}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
              ".option method=gear reltol=1e-4", ".temp 27",
              ".param vdd=1.2 vrefp=0.95 vrefn=0.25"]
    lines += [f".include {ROOT / 'cells' / name}" for name in ("ota1.spice", "bootswitch.spice", "bias.spice")]
    return "\n".join(lines) + "\n"


def integrator_copy(source_lines: str, extracted: Path = None) -> str:
    """Integrator 1 with a source in series with OTA1's input on the P summing node.

    In the schematic the OTA's input is its instance line. The extraction is flat, so there the
    gates of the input-pair fingers on sump are moved to the source.
    """
    if extracted is None:
        text = (ROOT / "cells/integrator1.spice").read_text()
        amplifier = "xota sumn sump x1p x1n"
        if text.count(amplifier) != 1:
            raise mp.MeasureError("integrator 1 has no single 'xota sumn sump x1p x1n' line to break")
        text = text.replace(amplifier, "xota sumn injected x1p x1n")
    else:
        try:
            text = Path(extracted).read_text()
        except OSError as error:
            raise mp.MeasureError(f"cannot read {extracted}: {error.strerror}") from None
        text, fingers = re.subn(r"^(X\S+ \S+) sump (\S+ \S+ sg13_lv_pmos )", r"\1 injected \2", text, flags=re.M)
        if fingers == 0:
            raise mp.MeasureError(f"no input-pair finger on sump in {extracted}")
    if text.count(".ends integrator1") != 1:
        raise mp.MeasureError("integrator 1 has no single '.ends integrator1' line")
    text = text.replace(".ends integrator1", f"{source_lines}\n.ends integrator1_injected")
    return text.replace(".subckt integrator1 ", ".subckt integrator1_injected ")


def transfer_deck(extracted=None) -> str:
    """Phi2 held, as in the model's noise deck, with the inserted source driven at 1 V AC."""
    units = mp.units_voltage("xi", "platep", "topp", "platen", "topn")
    ota = "xota_" if extracted else "xota."
    return header() + integrator_copy("vinject injected sump dc 0 ac 1", extracted) + f"""
{SUPPLIES}
xi vcm vcm iop ion high high high high high high high high 0 high 0 high high 0 high 0
+ vrefp vrefn vcm ibias vdd 0 integrator1_injected
eidcip dcip 0 vol='vrefn+0.5*(v(iop)-v(ion))'
eidcin dcin 0 vol='vrefn-0.5*(v(iop)-v(ion))'
eicm dcicm 0 vol='vrefn+(v(iop)+v(ion))/2-(vrefp+vrefn)/2'
litiep dcip xi.sump 1e12
litien dcin xi.sumn 1e12
litiecm dcicm xi.{ota}cmfb 1e12

eunits units 0 vol='{units}'
ecint cint 0 vol='v(iop)-v(xi.sump)-v(ion)+v(xi.sumn)'

.control
set num_threads=1
ac dec {mp.NOISE_POINTS_PER_DECADE} {mp.NOISE_START_HZ} {mp.NOISE_STOP_HZ}
let gain_units = mag(v(units))
let gain_cint = mag(v(cint))
wrdata transfer.txt gain_units gain_cint
.endc
.end
"""


def source_density(frequency, sigma):
    """One-sided density of a PWL through independent Gaussian points POINT_S apart."""
    return 2 * sigma ** 2 * POINT_S * np.sinc(frequency * POINT_S) ** 4


def read_columns(path, count):
    """wrdata writes a frequency or time column before every vector."""
    try:
        rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
        table = np.array(rows, dtype=float)
    except (OSError, ValueError) as error:
        raise mp.MeasureError(f"cannot read {path}: {error}") from None
    if table.ndim != 2 or table.shape[1] != 2 * count or len(table) < 2:
        raise mp.MeasureError(f"{path} does not hold {count} vectors")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def phases() -> str:
    lines = []
    for name, delay in (("phi1", 1.0e-9), ("phi1d", 1.75e-9), ("phi2", 49.828e-9), ("phi2d", 50.578e-9)):
        for suffix, low, high in (("", "0", "{vdd}"), ("_b", "{vdd}", "0")):
            lines.append(f"v{name}{suffix} {name}{suffix}_src 0 pulse({low} {high} {delay:.6e} 0.2n 0.2n "
                         f"{46.628e-9:.6e} {PERIOD_S:.6e})")
            lines.append(f"r{name}{suffix} {name}{suffix}_src {name}{suffix} 20")
    return "\n".join(lines) + "\n"


def transient_deck(sigma, seed, cycles=CYCLES, extracted=None) -> tuple:
    stop = cycles * PERIOD_S
    generator = np.random.default_rng(seed)
    pairs = ["0 0"]
    values = []
    # Every point is a breakpoint, so the source has points only around phi2d and rests at zero elsewhere.
    for cycle in range(cycles):
        start = cycle * PERIOD_S + PHI2D_S[0] - POINT_S
        times = start + POINT_S * np.arange(int((PHI2D_S[1] - PHI2D_S[0]) / POINT_S) + 5)
        drawn = generator.normal(0.0, sigma, len(times) - 2)
        values.append(drawn)
        pairs += [f"{times[0]:.6e} 0"] + [f"{time:.6e} {value:.5e}" for time, value in zip(times[1:-1], drawn)]
        pairs.append(f"{times[-1]:.6e} 0")
    values = np.concatenate(values)
    points = "\n+ ".join(" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8))
    # The source is on while phi2d is high, so its phi1 share is zero and it is fully on when the
    # phi2 switch opens, shortly before phi2d falls.
    source = f"binject injected sump v='v(noise)*v(phi2d)/v(vdd)'\nvnoise noise 0 pwl({points})"
    ota = "xota_" if extracted else "xota."
    deck = header() + integrator_copy(source, extracted) + f"""
{SUPPLIES}
* phases as in the settle testbench: 2 ns gap, delayed phases 0.75 ns late, 200 ps edges, 20 ohm
{phases()}
* input at the common mode through 300 ohm, four units up and four down
rinp vcm inp 300
rinn vcm inn 300
xi inp inn x1p x1n high high high high 0 0 0 0 phi1 phi1_b phi1d phi1d_b phi2 phi2_b phi2d phi2d_b
+ vrefp vrefn vcm ibias vdd 0 integrator1_injected

* integrator 2 input load: 0.8 pF per side sampled from x1 in phi1, plates joined in phi2
xloadswp x1p loadp phi1d phi1d_b vdd 0 bootswitch
xloadswn x1n loadn phi1d phi1d_b vdd 0 bootswitch
xloadcp loadp loadvgp cap_cmim w=23u l=23u
xloadcn loadn loadvgn cap_cmim w=23u l=23u
xloadjoin loadp loadn phi2d phi2d_b vdd 0 bootswitch
xloadgp loadvgp vdd vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1
xloadgn loadvgn vdd vrefn 0 sg13_lv_nmos w=2u l=0.13u ng=1

* reset state of the integrator and of the CMFB refresh capacitors
.ic v(x1p)=0.6 v(x1n)=0.6 v(xi.sump)={{vrefn}} v(xi.sumn)={{vrefn}} v(xi.{ota}cmfb)={{vrefn}}
+ v(xi.topp)={{vrefn}} v(xi.topn)={{vrefn}} v(xi.{ota}common)={{vrefn}}
+ v(xi.{ota}hip)={{vrefp}} v(xi.{ota}hin)={{vrefp}} v(xi.{ota}lop)={{vrefn}} v(xi.{ota}lon)={{vrefn}}
+ v(loadp)=0.6 v(loadn)=0.6

.control
set num_threads=1
save v(x1p) v(x1n) v(phi2)
tran 0.1n {stop:.6e}
let x1 = v(x1p)-v(x1n)
wrdata transient.txt x1 v(phi2)
.endc
.end
"""
    return deck, values


def x1_before_phi2(time, x1, phi2, supply=1.2, lead_s=2e-9):
    """x1 just before each rising edge of phi2, at the end of the hold."""
    high = phi2 > supply / 2
    rising = np.flatnonzero(~high[:-1] & high[1:]) + 1
    if len(rising) < 3:
        raise mp.MeasureError(f"phi2 rose {len(rising)} times")
    return np.interp(time[rising] - lead_s, time, x1)


def step_variance(samples, skip=SETTLING_CYCLES, least=50):
    steps = np.diff(np.asarray(samples, float))[skip:]
    if len(steps) < least:
        raise mp.MeasureError(f"only {len(steps)} steps after the first {skip}")
    return float(np.var(steps, ddof=1)), len(steps)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, default=ROOT / "build/noise_referral")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--cycles", type=int, default=CYCLES)
    parser.add_argument("--extracted", type=Path,
                        help="extracted integrator 1 (a sign-off run's netlists/integrator1.spice) in place of the schematic")
    parser.add_argument("--scale", type=float, default=1.0,
                        help="source size against the sized one (0 gives the simulator's own floor)")
    arguments = parser.parse_args()
    folder = arguments.folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {PDK}/libs.tech/ngspice/osdi/{name}\n" for name in OSDI))
    try:
        mp.run_deck(folder, "transfer", transfer_deck(arguments.extracted))
        frequency, (units, cint) = read_columns(folder / "transfer.txt", 2)
        units_share = mp.band_power(frequency, source_density(frequency, 1.0) * units ** 2,
                                    frequency[0], frequency[-1])
        cint_share = mp.band_power(frequency, source_density(frequency, 1.0) * cint ** 2,
                                   frequency[0], frequency[-1])
        sigma = TARGET_V / math.sqrt(units_share)

        deck, _ = transient_deck(sigma * arguments.scale, arguments.seed, arguments.cycles, arguments.extracted)
        mp.run_deck(folder, "transient", deck)
        time, (x1, phi2) = read_columns(folder / "transient.txt", 2)
        variance, count = step_variance(x1_before_phi2(time, x1, phi2))
    except mp.MeasureError as error:
        sys.exit(f"noise_referral.py: {error}")

    measured = math.sqrt(variance) / UNITS_OVER_CINT
    predicted = TARGET_V * arguments.scale
    across_cint = math.sqrt(cint_share) * sigma * arguments.scale / UNITS_OVER_CINT
    cpu = sum(float(line.split()[1]) for line in (folder / "cpu_seconds.txt").read_text().splitlines()
              if re.match(r"^(transfer|transient) ", line))
    print(f"source_sigma_v = {sigma * arguments.scale:.4e}")
    print(f"steps = {count}")
    print(f"predicted_units_v = {predicted:.4e}")
    print(f"predicted_cint_v = {across_cint:.4e}")
    print(f"measured_v = {measured:.4e}")
    if predicted > 0:
        print(f"ratio_units = {measured / predicted:.4f}")
        print(f"ratio_cint = {measured / across_cint:.4f}")
    print(f"cpu_s = {cpu:.1f}")


if __name__ == "__main__":
    main()
