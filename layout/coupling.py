#!/usr/bin/env python3
"""Coupling from the summing nodes and top plates to every switching net of an extracted integrator 1."""
import collections
import re
import sys

NETLIST = sys.argv[1] if len(sys.argv) > 1 else "build/extracted/integrator1.spice"
QUIET = ["sump", "sumn", "topp", "topn"]
GROUPS = [
    ("phases", r"phi[12]d?(_b)?"),
    ("sel lines", r"sel\d"),
    ("reference gates", r"g(upp|dnp|upn|dnn)\d"),
    ("driver inner nodes", r"x(gupp|gdnp|gupn|gdnn)\d+_.*"),
    ("input boosted gates", r"gate[pn]"),
    ("CMFB boosted gates", r"xota_gate[pn]"),
    ("plates", r"plate[pn]\d"),
    ("boost generator nodes", r"(xboot[pn]|xota_xboost[pn])_\w+"),
]


def value(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)F?", text)
    return float(match[1]) * scale.get(match[2], 1.0)


coupling = collections.defaultdict(float)
for line in open(NETLIST):
    fields = line.split()
    if len(fields) >= 4 and re.match(r"^C", fields[0]) and not fields[0].lower().startswith("cap"):
        first, second = fields[1], fields[2]
        coupling[first, second] += value(fields[3])
        coupling[second, first] += value(fields[3])

print("| switching nets | " + " | ".join(QUIET) + " |")
print("|---|" + "---|" * len(QUIET))
for title, pattern in GROUPS:
    sums = [sum(c for (a, b), c in coupling.items() if a == node and re.fullmatch(pattern, b)) for node in QUIET]
    print(f"| {title} | " + " | ".join(f"{total * 1e15:.2f}" for total in sums) + " |")

print("\nlargest single nets, fF")
for node in QUIET:
    nets = sorted(((c, b) for (a, b), c in coupling.items()
                   if a == node and any(re.fullmatch(p, b) for _, p in GROUPS)), reverse=True)[:6]
    print(f"{node}: " + ", ".join(f"{b} {c * 1e15:.2f}" for c, b in nets))
