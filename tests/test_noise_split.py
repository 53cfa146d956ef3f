import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import noise_split as ns  # noqa: E402

NETLIST = """* extracted
.subckt integrator1 vinp vinn x1p x1n
X1 xota_firstp sump xota_tail xota_tail sg13_lv_pmos w=28u l=1u
X2 xota_loadp xota_mirrortop vss vss sg13_lv_nmos w=2.5u l=1u
X3 xota_firstp xota_vcasl xota_loadp vss sg13_lv_nmos w=4u l=0.5u
X4 xota_firstp xota_zerop vss rppd l=16u w=1u b=0
X5 x1p ibias vdd vdd sg13_lv_pmos w=8u l=2u
X6 platep0 gupp0 vrefp vdd sg13_lv_pmos w=1.5u l=0.13u
X7 xota_cmtail xota_cmfbgate xota_mirrortop xota_cmtail sg13_lv_pmos w=4u l=1u
X8 sump x1p cap_cmim l=9.08u w=9.08u
X9 a b c d sg13_hv_nmos w=1u l=1u
.ends
"""


def test_groups_of_known_devices():
    netlist = ns.devices(NETLIST)
    found = {name: ns.group(*netlist[name]) for name in ("x1", "x2", "x3", "x4", "x5", "x6", "x7", "x8")}
    assert found == {"x1": "input pair", "x2": "first-stage loads", "x3": "cascodes", "x4": "nulling resistors",
                     "x5": "second stage", "x6": "top-plate and reference switches", "x7": "CMFB and bias",
                     "x8": "capacitors"}


def test_unknown_model_or_device_fails():
    netlist = ns.devices(NETLIST)
    with pytest.raises(ns.SplitError):
        ns.group(*netlist["x9"])
    with pytest.raises(ns.SplitError):
        ns.split({"xi.x99": (1.0, 0.0)}, netlist, "xi")
    with pytest.raises(ns.SplitError):
        ns.devices(".subckt other a b\nX1 a b cap_cmim\n.ends\n")


def test_split_sums_by_group(tmp_path):
    netlist = ns.devices(NETLIST)
    table = {"xi.x1": (4e-9, 1e-10), "xi.x2": (1e-9, 3e-10), "xbiasi.xm1": (2e-12, 0.0), "xi": (1e-20, 0.0)}
    sums = ns.split(table, netlist, "xi")
    assert sums["input pair"] == [4e-9, 1e-10]
    assert sums["first-stage loads"] == [1e-9, 3e-10]
    assert sums["CMFB and bias"] == [2e-12, 0.0]
    assert sums["other"] == [1e-20, 0.0]
    (tmp_path / "bad.txt").write_text("device white\nxi.x1 1\n")
    with pytest.raises(ns.SplitError):
        ns.read_table(tmp_path / "bad.txt")
