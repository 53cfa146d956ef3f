#!/usr/bin/env python3
"""Model bench: block simulations give the parameters, the real-number model gives SNDR and the DAC error.

Under signoff it runs once per corner and sample, in $SIGNOFF_DIR. With --params and --units it reads a
parameter file and a units file instead and simulates no block.
"""
import argparse
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))

import loop  # noqa: E402
import measure  # noqa: E402

DEFAULT_SEED = 1

# The sign-off measures the thresholds behind a bench source. The search in the loop costs about 14 CPU
# minutes a run, so it runs only outside CI (make model-loop-thresholds).
THRESHOLD_SEARCH_VARIABLE = "MODEL_THRESHOLDS"
THRESHOLD_SEARCHES = ("source", "loop")


def threshold_search():
    search = os.environ.get(THRESHOLD_SEARCH_VARIABLE, "source").strip()
    if search not in THRESHOLD_SEARCHES:
        raise loop.ModelError(f"{THRESHOLD_SEARCH_VARIABLE} = {search!r} names no threshold search "
                              f"({', '.join(THRESHOLD_SEARCHES)})")
    return search


def block_parameters(folder, thresholds="source"):
    """Parameters from the block simulations at this corner and sample, and the units with and without mismatch."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise loop.ModelError(f"{missing} is not set; run the bench through signoff or give --params") from None
    try:
        import model_params
    except ImportError as error:
        raise loop.ModelError(f"the block simulations cannot be loaded ({error})") from None
    params, units = model_params.measure(folder, header, netlist, thresholds)
    try:
        return loop.check_params(params), units
    except loop.ModelError as error:
        raise loop.ModelError(f"the block simulations gave unusable parameters: {error}") from None


def load_units(path):
    """Units file: the sixteen units at the sample (sample_f) and without mismatch (nominal_f), each with p and n."""
    path = Path(path)
    try:
        units = json.loads(path.read_text())
    except OSError as error:
        raise loop.ModelError(f"cannot read the units file {path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise loop.ModelError(f"{path} is not JSON: {error}") from None
    for part in ("sample_f", "nominal_f"):
        if not isinstance(units, dict) or not isinstance(units.get(part), dict) or \
                any(side not in units[part] for side in ("p", "n")):
            raise loop.ModelError(f"{path} needs {part} with p and n")
    return units


def seed_from_environment():
    text = os.environ.get("SIGNOFF_SEED", "").strip()
    if not text:
        return DEFAULT_SEED
    try:
        seed = int(text)
    except ValueError:
        raise loop.ModelError(f"SIGNOFF_SEED = {text!r} is not a whole number") from None
    if seed < 0:
        raise loop.ModelError(f"SIGNOFF_SEED = {seed} is negative")
    return seed


def simulate(params, folder, seed, cycles=measure.CYCLES):
    executable = loop.build(folder, "loop")
    amplitude = loop.FULL_SCALE_V * 10 ** (measure.AMPLITUDE_DBFS / 20)
    return loop.run_loop(params, folder, executable, cycles, measure.SIGNAL_BIN, amplitude, seed)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--params", type=Path, help="parameter file (JSON); no block is simulated")
    parser.add_argument("--units", type=Path, help="units file (JSON) for the DAC error, needed with --params")
    parser.add_argument("--folder", type=Path, help="run folder (default $SIGNOFF_DIR, or build/model)")
    args = parser.parse_args(argv)

    try:
        if args.folder:
            folder = args.folder
        elif "SIGNOFF_DIR" in os.environ:
            folder = Path(os.environ["SIGNOFF_DIR"])
        elif args.params:
            folder = ROOT / "build/model"
        else:
            raise loop.ModelError("SIGNOFF_DIR is not set; run the bench through signoff or give --params")
        folder = folder.resolve()
        folder.mkdir(parents=True, exist_ok=True)

        if args.params:
            if not args.units:
                raise loop.ModelError("--params needs --units, the units with and without mismatch")
            params, units = loop.load_params(args.params), load_units(args.units)
        else:
            params, units = block_parameters(folder, threshold_search())
        (folder / "params.json").write_text(json.dumps(params, indent=2) + "\n")
        (folder / "units.json").write_text(json.dumps(units, indent=2) + "\n")
        seed = seed_from_environment()
        record = simulate(params, folder, seed)

        output = measure.levels(record.codes)
        print(f"noise_seed = {seed}")
        print(f"sndr_db = {measure.sndr_db(output):.2f}")
        print(f"sine_gain = {measure.sine_fit(output)[0] / 10 ** (measure.AMPLITUDE_DBFS / 20):.5f}")
        print(f"x1_peak_v = {measure.peak(record.x1):.4f}")
        print(f"x2_peak_v = {measure.peak(record.x2):.4f}")
        sample, nominal = units["sample_f"], units["nominal_f"]
        error = measure.dac_error_dbfs(record.sel, sample["p"], sample["n"], nominal["p"], nominal["n"])
        if not math.isfinite(error):
            raise measure.MeasureError(f"the DAC error came out as {error}")
        print(f"dac_error_dbfs = {error:.2f}")
    except (loop.ModelError, measure.MeasureError) as error:
        sys.exit(f"model.py: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
