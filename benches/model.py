#!/usr/bin/env python3
"""Model bench: block simulations give the parameters, the real-number model gives SNDR and the DAC error.

Under signoff it runs once per corner and sample, in $SIGNOFF_DIR. With --params it reads a parameter file
instead and simulates no block.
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


def block_parameters(folder):
    """Parameters from the block simulations at this corner and sample."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise loop.ModelError(f"{missing} is not set; run the bench through signoff or give --params") from None
    try:
        import model_params
    except ImportError as error:
        raise loop.ModelError(f"the block simulations cannot be loaded ({error})") from None
    params = model_params.measure(folder, header, netlist)
    try:
        return loop.check_params(params)
    except loop.ModelError as error:
        raise loop.ModelError(f"the block simulations gave unusable parameters: {error}") from None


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

        params = loop.load_params(args.params) if args.params else block_parameters(folder)
        (folder / "params.json").write_text(json.dumps(params, indent=2) + "\n")
        seed = seed_from_environment()
        record = simulate(params, folder, seed)

        # The DAC error is last because a draw of equal units has none to scale.
        output = measure.levels(record.codes)
        print(f"sndr_db = {measure.sndr_db(output):.2f}")
        print(f"sine_gain = {measure.sine_fit(output)[0] / 10 ** (measure.AMPLITUDE_DBFS / 20):.5f}")
        print(f"x1_peak_v = {measure.peak(record.x1):.4f}")
        print(f"x2_peak_v = {measure.peak(record.x2):.4f}")
        units = params["units_f"]
        error = measure.dac_error_dbfs(record.sel, units["p"], units["n"], params["unit_sigma"])
        if not math.isfinite(error):
            raise measure.MeasureError(f"the DAC error came out as {error}")
        print(f"dac_error_dbfs = {error:.2f}")
    except (loop.ModelError, measure.MeasureError) as error:
        sys.exit(f"model.py: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
