#!/usr/bin/env python3
"""DWA bench on the RTL or a gate netlist: vectors from the Python reference, Icarus testbench and reset test."""

import argparse
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import dwa  # noqa: E402

BUILD = Path("build/dwa_rtl")
RTL = ["rtl/dwa.sv"]
CELL_MODELS = ["sg13g2_stdcell.v", "sg13g2_udp.v"]
KNOWN_CODES = [3, 4, 0, 2, 5, 3]
SEED = 1000
RANDOM_CODES = 1000
TIMEOUT_S = 120


class BenchError(Exception):
    pass


def scattered(code: int, generator: random.Random) -> int:
    pattern = 0
    for element in generator.sample(range(dwa.ELEMENTS), code):
        pattern |= 1 << element
    return pattern


def stimulus(seed: int = SEED, count: int = RANDOM_CODES) -> list[int]:
    """Known codes as thermometer patterns, then random codes, every other one scattered."""
    generator = random.Random(seed)
    patterns = [dwa.thermometer(code) for code in KNOWN_CODES]
    for index in range(count):
        code = generator.randint(0, dwa.ELEMENTS)
        patterns.append(scattered(code, generator) if index % 2 else dwa.thermometer(code))
    return patterns


def vector_lines(patterns: list[int]) -> list[str]:
    steps = dwa.run_patterns(patterns)
    return [f"{pattern:02x} {step.selection:02x} {step.pointer:x}" for pattern, step in zip(patterns, steps)]


def parse_figures(text: str, names: list[str]) -> dict[str, int]:
    """Integer figures printed as 'name = N', each exactly once."""
    figures = {}
    for name in names:
        lines = [line.strip() for line in text.splitlines() if line.strip().startswith(name + " ")]
        if not lines:
            raise BenchError(f"no '{name}' line in the simulation output")
        if len(lines) > 1:
            raise BenchError(f"'{name}' printed {len(lines)} times")
        match = re.fullmatch(rf"{re.escape(name)} = (\d+)", lines[0])
        if not match:
            raise BenchError(f"cannot read '{lines[0]}'")
        figures[name] = int(match.group(1))
    return figures


def run_tool(command: list[str], log: Path) -> str:
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {TIMEOUT_S} s") from None
    output = result.stdout + result.stderr
    log.write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise BenchError(f"{' '.join(command)} exited with {result.returncode}\n{tail}")
    return output


def simulate(top: str, sources: list[str], plusargs: list[str], build: Path) -> str:
    image = build / f"{top}.vvp"
    image.unlink(missing_ok=True)
    run_tool(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), *sources], build / f"{top}.compile.log")
    return run_tool(["vvp", "-n", str(image), *plusargs], build / f"{top}.log")


def netlist_sources(netlist: Path) -> list[str]:
    """A gate netlist with the kit's standard-cell models."""
    if not netlist.is_file():
        raise BenchError(f"no netlist {netlist}")
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set, so the standard-cell models can't be found")
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    sources = [str(netlist)]
    for name in CELL_MODELS:
        if not (models / name).is_file():
            raise BenchError(f"no standard-cell model {models / name}")
        sources.append(str(models / name))
    return sources


def failures(sources: list[str], build: Path) -> int:
    """Mismatches, unknown outputs and reset errors of both testbenches on one design."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} not found")
    build.mkdir(parents=True, exist_ok=True)

    # vectors
    lines = vector_lines(stimulus())
    vectors = build / "vectors.txt"
    vectors.write_text("\n".join(lines) + "\n")

    # self-checking bench
    output = simulate("dwa_tb", ["tb/dwa_tb.sv", *sources], [f"+vectors={vectors}"], build)
    bench = parse_figures(output, ["vectors", "mismatches"])
    if bench["vectors"] != len(lines):
        raise BenchError(f"the testbench applied {bench['vectors']} of {len(lines)} vectors")

    # reset test
    output = simulate("dwa_reset_tb", ["tb/dwa_reset_tb.sv", *sources], [], build)
    reset = parse_figures(output, ["checks", "unknowns", "reset_errors"])
    if reset["checks"] == 0:
        raise BenchError("the reset test made no check")

    return bench["mismatches"] + reset["unknowns"] + reset["reset_errors"]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, help="gate netlist to simulate in place of the RTL")
    parser.add_argument("--build", type=Path, default=BUILD, help="folder for vectors, images and logs")
    args = parser.parse_args(argv)
    netlist = args.netlist.resolve() if args.netlist else None
    build = args.build.resolve()

    os.chdir(ROOT)
    sources = netlist_sources(netlist) if netlist else RTL
    print(f"failures = {failures(sources, build)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BenchError as error:
        print(f"dwa_rtl: {error}", file=sys.stderr)
        sys.exit(1)
