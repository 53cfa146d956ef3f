#!/usr/bin/env python3
"""Integrator 1's noise by device group, from a model-bench run folder on the extracted layout."""
import argparse
import math
import re
import sys
from pathlib import Path

GROUPS = ["input pair", "first-stage loads", "cascodes", "nulling resistors", "second stage", "CMFB and bias",
          "top-plate and reference switches", "capacitors", "other"]

SWITCH_NETS = re.compile(r"^(top[pn]|plate[pn]\d|vin[pn]|gate[pn]|xboot[pn]_\w+|g(up|dn)[pn]\d|xg\w+_net1|sel\d)$")


class SplitError(RuntimeError):
    pass


def devices(netlist_text: str) -> dict:
    """Nets and kind of every device of the extracted integrator 1, keyed by lower-case instance name."""
    table, inside = {}, False
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = len(fields) > 1 and fields[1] == "integrator1"
            continue
        if fields[0].lower() == ".ends":
            inside = False
            continue
        if not inside or not fields[0].lower().startswith("x"):
            continue
        nets = [field for field in fields[1:] if "=" not in field]
        table[fields[0].lower()] = (nets[-1], nets[:-1])
    if not table:
        raise SplitError("no devices of integrator1 in the netlist")
    return table


def group(kind: str, nets: list) -> str:
    """Device group of one extracted device, from its model and nets (drain, gate, source, bulk)."""
    if kind == "cap_cmim":
        return "capacitors"
    if kind == "rppd":
        return "nulling resistors" if {"xota_zerop", "xota_zeron"} & set(nets) else "CMFB and bias"
    if not kind.startswith("sg13_lv_"):
        raise SplitError(f"device model {kind} has no group")
    drain, gate, source = nets[:3]
    channel = {drain, source}
    if gate in ("sump", "sumn"):
        return "input pair"
    if channel & {"xota_loadp", "xota_loadn"} and gate == "xota_mirrortop":
        return "first-stage loads"
    if gate == "xota_vcasl" and channel & {"xota_firstp", "xota_firstn"}:
        return "cascodes"
    if channel & {"xota_casp", "xota_casn"} or gate in ("xota_firstp", "xota_firstn") \
            or (channel & {"x1p", "x1n"} and gate in ("ibias", "xota_vcasn")):
        return "second stage"
    if any(SWITCH_NETS.match(net) for net in (drain, gate, source)):
        return "top-plate and reference switches"
    if any(net.startswith("xota_") or net == "ibias" for net in (drain, gate, source)):
        return "CMFB and bias"
    raise SplitError(f"no group for a {kind} on {drain} {gate} {source}")


def read_table(path: Path) -> dict:
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise SplitError(f"cannot read {path}: {error.strerror}") from None
    if not lines or lines[0].split() != ["device", "white_above_edge_v2", "flicker_in_band_v2"]:
        raise SplitError(f"{path} is not a device table")
    table = {}
    for line in lines[1:]:
        fields = line.split()
        try:
            table[fields[0]] = (float(fields[1]), float(fields[2]))
        except (IndexError, ValueError):
            raise SplitError(f"{path}: unreadable line {line!r}") from None
    return table


def split(table: dict, netlist: dict, instance: str) -> dict:
    """White and flicker power by group. Devices outside the integrator (its bias block) count as
    bias, and sources named after the instance alone (the node shunts of rshunt) as other."""
    sums = {name: [0.0, 0.0] for name in GROUPS}
    for device, (white, flicker) in table.items():
        prefix, _, name = device.partition(".")
        if device == instance:
            name_group = "other"
        elif prefix != instance:
            name_group = "CMFB and bias"
        elif name.split(".")[0] in netlist:
            kind, nets = netlist[name.split(".")[0]]
            name_group = group(kind, nets)
        else:
            raise SplitError(f"{device} is not in the extracted integrator 1")
        sums[name_group][0] += white
        sums[name_group][1] += flicker
    return sums


def report(sums: dict, white_total: float) -> str:
    """RMS by group, the white part scaled to the network's white figure (which adds the level below the edge)."""
    above = sum(white for white, _ in sums.values())
    flicker_total = sum(flicker for _, flicker in sums.values())
    scale = white_total / above
    lines = ["| group | white per sample (uV) | share | in-band flicker (uV) | share |", "|---|---|---|---|---|"]
    for name in GROUPS:
        white, flicker = sums[name]
        lines.append(f"| {name} | {1e6 * math.sqrt(white * scale):.1f} | {100 * white / above:.1f} % | "
                     f"{1e6 * math.sqrt(flicker):.2f} | {100 * flicker / flicker_total:.1f} % |")
    lines.append(f"| total | {1e6 * math.sqrt(white_total):.1f} | | {1e6 * math.sqrt(flicker_total):.2f} | |")
    return "\n".join(lines)


def white_of(folder: Path, network: str) -> float:
    try:
        lines = (folder / "noise_parts.txt").read_text().splitlines()
    except OSError as error:
        raise SplitError(f"cannot read {folder / 'noise_parts.txt'}: {error.strerror}") from None
    for line in lines[1:]:
        fields = line.split()
        if fields and fields[0] == network:
            return (float(fields[1]) * 1e-6) ** 2
    raise SplitError(f"no {network} in {folder / 'noise_parts.txt'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of the model bench (spec/model/CORNER)")
    arguments = parser.parse_args()
    folder = arguments.folder
    try:
        netlist = devices((folder / "cells.spice").read_text())
        for network, title in (("integrate", "phi2 network, across the units"),
                               ("sample", "phi1 network, across the units")):
            sums = split(read_table(folder / f"noise1_{network}_devices.txt"), netlist,
                         "xi" if network == "integrate" else "xs")
            print(f"{title}\n\n{report(sums, white_of(folder, f'int1_{network}'))}\n")
    except (OSError, SplitError) as error:
        sys.exit(f"noise_split.py: {error}")


if __name__ == "__main__":
    main()
