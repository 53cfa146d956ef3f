#!/usr/bin/env python3
"""Curves of the datasheet, from one model run's parameters and the settle and stability benches (make datasheet)."""
import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import loop  # noqa: E402
import measure  # noqa: E402

SIZE = (6, 3.6)
DPI = 80
DRAWS = 20
OVERLOAD_FROM = 8192
OVERLOAD_TO = 12288


def save(figure, path, source):
    figure.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="0.35")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


def sine_run(params, folder, executable, amplitude_dbfs, extra=(), cycles=measure.CYCLES):
    amplitude = loop.FULL_SCALE_V * 10 ** (amplitude_dbfs / 20)
    return loop.run_loop(params, folder, executable, cycles, measure.SIGNAL_BIN, amplitude, 1, extra=extra)


def spectrum_plot(params, folder, executable, out, source):
    record = sine_run(params, folder, executable, measure.AMPLITUDE_DBFS)
    output = measure.levels(record.codes)
    power = measure.spectrum(output)
    frequency = np.arange(power.size) * measure.SAMPLE_RATE_HZ / output.size
    decibels = 10 * np.log10(np.maximum(power / power.max(), 1e-20)) + measure.AMPLITUDE_DBFS
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(frequency[1:], decibels[1:], linewidth=0.6)
    axes.axvline(measure.BAND_HZ, color="0.5", linestyle="--", linewidth=0.8)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("dBFS (window-normalised)")
    axes.set_title(f"Output spectrum at -3 dBFS, SNDR {measure.sndr_db(output):.1f} dB in 80 kHz")
    axes.set_ylim(-180, 5)
    axes.grid(True, linewidth=0.3)
    save(figure, out / "datasheet_spectrum.png", source)
    return record


def sndr_plot(params, folder, executable, out, source):
    levels_dbfs = list(range(-80, 1, 5))
    sndr = []
    for level in levels_dbfs:
        record = sine_run(params, folder, executable, level)
        sndr.append(measure.sndr_db(measure.levels(record.codes)))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(levels_dbfs, sndr, marker="o", markersize=3)
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 80 kHz (dB)")
    axes.set_title("SNDR against input level")
    axes.grid(True, linewidth=0.3)
    save(figure, out / "datasheet_sndr.png", source)
    return list(zip(levels_dbfs, sndr))


def dac_error_plot(params, record, out, source):
    """Twenty fixed-seed unit draws at the parameters' sigma, with the loop's DWA selection and with a plain thermometer."""
    sigma = params["unit_sigma"]
    nominal = np.mean(params["units_f"]["p"] + params["units_f"]["n"])
    equal = [nominal] * measure.ELEMENTS
    plain = measure.thermometer(record.codes)
    with_dwa, without_dwa = [], []
    for seed in range(1, DRAWS + 1):
        draw = np.random.default_rng(seed)
        units_p = nominal * (1 + sigma * draw.standard_normal(measure.ELEMENTS))
        units_n = nominal * (1 + sigma * draw.standard_normal(measure.ELEMENTS))
        with_dwa.append(measure.dac_error_dbfs(record.sel, units_p, units_n, equal, equal))
        without_dwa.append(measure.dac_error_dbfs(plain, units_p, units_n, equal, equal))
    figure, axes = plt.subplots(figsize=SIZE)
    draws = np.arange(1, DRAWS + 1)
    axes.bar(draws - 0.2, without_dwa, width=0.4, label="thermometer, no DWA")
    axes.bar(draws + 0.2, with_dwa, width=0.4, label="DWA")
    axes.axhline(-90, color="0.3", linestyle="--", linewidth=0.8, label="limit")
    axes.set_xlabel("draw (fixed seed)")
    axes.set_ylabel("in-band DAC error (dBFS)")
    axes.set_title("DAC mismatch error at three times the unit sigma")
    axes.set_ylim(-140, -40)
    axes.legend(fontsize=7, loc="upper right")
    save(figure, out / "datasheet_dac_error.png", source)
    return max(with_dwa), max(without_dwa)


def dc_transfer_plot(params, folder, executable, out, source):
    inputs = np.linspace(-0.9, 0.9, 10)
    errors = []
    for value in inputs:
        record = loop.run_loop(params, folder, executable, 4096, 0, 0.0, 1, offset_v=value * loop.FULL_SCALE_V)
        errors.append(100 * (np.mean(measure.levels(record.codes)) - value))
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot(inputs, errors, marker="o", markersize=3)
    axes.set_xlabel("DC input (fraction of full scale)")
    axes.set_ylabel("mean output - input (% of full scale)")
    axes.set_title("DC transfer error at ten inputs, 4096 cycles each")
    axes.grid(True, linewidth=0.3)
    save(figure, out / "datasheet_dc_transfer.png", source)
    return list(zip(inputs, errors))


def overload(params, folder, executable, level_dbfs):
    """Cycles after the overload ends until both integrators stay within their -3 dBFS peaks."""
    amplitude = loop.FULL_SCALE_V * 10 ** (level_dbfs / 20)
    extra = (f"+overload={amplitude:.12g}", f"+overload_from={OVERLOAD_FROM}", f"+overload_to={OVERLOAD_TO}")
    record = sine_run(params, folder, executable, measure.AMPLITUDE_DBFS, extra=extra)
    settled_x1 = np.max(np.abs(record.x1[:OVERLOAD_FROM]))
    settled_x2 = np.max(np.abs(record.x2[:OVERLOAD_FROM]))
    during = (float(np.max(np.abs(record.x1[OVERLOAD_FROM:OVERLOAD_TO]))),
              float(np.max(np.abs(record.x2[OVERLOAD_FROM:OVERLOAD_TO]))))
    outside = (np.abs(record.x1) > 1.02 * settled_x1) | (np.abs(record.x2) > 1.02 * settled_x2)
    late = np.nonzero(outside[OVERLOAD_TO:])[0]
    recovery = 0 if late.size == 0 else int(late[-1]) + 1
    return during, (float(settled_x1), float(settled_x2)), recovery


def settle_plot(folder, out, source):
    data = np.loadtxt(folder / "step")
    time, step = data[:, 0], data[:, 1]
    start = 342.7e-9
    shown = time > start - 20e-9
    final = np.interp(535e-9, time, step)
    initial = np.interp(start, time, step)
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot((time[shown] - start) * 1e9, 100 * (step[shown] - final) / abs(final - initial), linewidth=0.8)
    axes.axvline(40.1, color="0.5", linestyle="--", linewidth=0.8)
    axes.axhspan(-0.05, 0.05, color="0.85")
    axes.set_ylim(-1, 1)
    axes.set_xlabel("time after phi2 rises (ns)")
    axes.set_ylabel("error (% of the step)")
    axes.set_title("Integrator 1 full-scale DAC step, error against the final value")
    axes.grid(True, linewidth=0.3)
    save(figure, out / "datasheet_settle.png", source)


def loop_gain_plot(folder, out, source):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for name, label in (("loop_int1_integrate", "integrator 1, integrate"), ("loop_int1_hold", "integrator 1, hold"),
                        ("loop_int2_integrate", "integrator 2, integrate"), ("loop_int2_hold", "integrator 2, hold")):
        data = np.loadtxt(folder / name)
        frequency, gain_db, angle = data[:, 0], data[:, 1], data[:, 3]
        magnitude.semilogx(frequency, gain_db, linewidth=0.8, label=label)
        phase.semilogx(frequency, angle, linewidth=0.8)
    magnitude.axhline(0, color="0.5", linewidth=0.6)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=7)
    magnitude.set_title("Differential loop gains with their feedback networks")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axes in (magnitude, phase):
        axes.grid(True, linewidth=0.3)
    save(figure, out / "datasheet_loop_gains.png", source)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", type=Path, required=True, help="run folder of the model bench (params.json)")
    parser.add_argument("--settle", type=Path, required=True, help="run folder of the settle bench")
    parser.add_argument("--stability", type=Path, required=True, help="run folder of the stability bench")
    parser.add_argument("--run", required=True, help="words that name the runs, printed under each curve")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    params = loop.check_params(json.loads((args.model / "params.json").read_text()))
    work = ROOT / "build/datasheet/curves"
    work.mkdir(parents=True, exist_ok=True)
    executable = loop.build(work, "loop")
    source = f"model, parameters from block simulations at tt ({args.run})"

    record = spectrum_plot(params, work, executable, args.out, source)
    curve = sndr_plot(params, work, executable, args.out, source)
    worst_dwa, worst_plain = dac_error_plot(params, record, args.out, source)
    transfer = dc_transfer_plot(params, work, executable, args.out, source)
    settle_plot(args.settle, args.out, f"extracted integrator 1, settle bench at tt ({args.run})")
    loop_gain_plot(args.stability, args.out, f"schematic, stability bench at tt ({args.run})")

    print("sndr_vs_level: " + ", ".join(f"{level} dBFS {value:.1f} dB" for level, value in curve))
    print(f"dac_error_worst_dwa_dbfs = {worst_dwa:.1f}")
    print(f"dac_error_worst_thermometer_dbfs = {worst_plain:.1f}")
    print("dc_transfer_error_pct: " + ", ".join(f"{value:+.2f} {error:+.3f}" for value, error in transfer))
    for level in (0.0, 1.0, 3.0, 6.0):
        during, settled, recovery = overload(params, work, executable, level)
        print(f"overload {level:+.0f} dBFS for {OVERLOAD_TO - OVERLOAD_FROM} cycles: peak x1 {during[0]:.3f} V, "
              f"x2 {during[1]:.3f} V (at -3 dBFS {settled[0]:.3f} and {settled[1]:.3f} V); "
              f"back within the -3 dBFS peaks {recovery} cycles after it ends")


if __name__ == "__main__":
    main()
