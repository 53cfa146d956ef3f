import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_params as mp  # noqa: E402
from model_params import MeasureError  # noqa: E402

KIT_LINE = ".param cap_carea_mm='agauss(1, 0.01, (mm_ok != 1 ? 0 : 1))'\n"


def test_values_known_answer_and_last_wins():
    log = "step_v = -3.47e-01\nerror_pct = 9.3e-03\n  error_pct = 1.5e-02\nnoise = 2\n"
    values = mp.parse_values(log, ["step_v", "error_pct"])
    assert values == {"step_v": pytest.approx(-0.347), "error_pct": pytest.approx(0.015)}


@pytest.mark.parametrize("log", ["error_pct = \n", "error_pct = nan\n", "error_pct = 1.2.3\n", "other = 1\n", ""])
def test_values_missing_or_garbled_fail(log):
    with pytest.raises(MeasureError):
        mp.parse_values(log, ["error_pct"])


def test_gain_points_sorted_into_a_curve():
    log = "noise\ngain_point 0.3 4000\ngain_point -0.3 4200\ngain_point 0 6000\n"
    curve = mp.gain_curve(mp.parse_gain_points(log), expected=3)
    assert curve == {"vout_v": [-0.3, 0.0, 0.3], "gain": [4200, 6000, 4000]}


@pytest.mark.parametrize("log", ["gain_point 0.1\n", "gain_point 0.1 abc\n", "gain_point 0.1 2 3\n"])
def test_gain_points_garbled_fail(log):
    with pytest.raises(MeasureError):
        mp.parse_gain_points(log)


def test_gain_curve_rejects_short_negative_or_repeated():
    with pytest.raises(MeasureError):
        mp.gain_curve([(0.0, 100.0)], expected=3)
    with pytest.raises(MeasureError):
        mp.gain_curve([(-0.3, 100.0), (0.0, -6000.0), (0.3, 100.0)], expected=3)
    with pytest.raises(MeasureError):
        mp.gain_curve([(0.0, 100.0), (0.0, 100.0), (0.3, 100.0)], expected=3)


def test_gain_deck_sweeps_every_level_once():
    text = mp.gain_deck("h.spice", "n.spice", 1)
    assert text.count("alter @vdrive[dc]") == len(mp.GAIN_LEVELS_V)
    assert ".include h.spice" in text and ".include n.spice" in text and "integrator1" in text
    assert "integrator2" in mp.gain_deck("h.spice", "n.spice", 2)


def capacitor_values(unit=126e-15):
    values = {f"unit_{side}{index}": unit * (1 + 0.001 * index) for side in "pn" for index in range(8)}
    values.update({"cint1_p": 4.0e-12, "cint1_n": 4.1e-12, "cint2_p": 0.4e-12, "cint2_n": 0.4e-12,
                   "cx2_p": 0.8e-12, "cx2_n": 0.8e-12, "cd2_p": 0.4e-12, "cd2_n": 0.4e-12})
    return values


def test_capacitors_known_answer():
    caps = mp.capacitors(capacitor_values())
    assert caps["cint1"] == pytest.approx(4.05e-12)
    assert caps["units_p"][7] == pytest.approx(126e-15 * 1.007)
    assert len(caps["units_n"]) == 8


@pytest.mark.parametrize("bad", [-126e-15, 126e-3, 126e-27])
def test_capacitors_reject_sign_and_prefix(bad):
    values = capacitor_values()
    values["unit_p3"] = bad
    with pytest.raises(MeasureError):
        mp.capacitors(values)


def test_capacitor_deck_names_every_capacitor():
    text, names = mp.capacitor_deck("h.spice", "n.spice")
    assert sorted(names) == sorted(capacitor_values())
    assert all(f"echo {name} = " in text for name in names)


def test_unit_sigma_from_kit_formula():
    netlist = "".join(f"X{index} topp platep{index} cap_cmim l=9.08u w=9.08u\n" for index in range(8))
    assert mp.unit_sigma(netlist, KIT_LINE) == pytest.approx(0.01 / 9.08)
    assert mp.unit_sigma(netlist, KIT_LINE.replace(": 1))", ": 2))")) == pytest.approx(0.005 / 9.08)


def test_unit_sigma_fails_without_formula_or_units():
    netlist = "X1 topp platep0 cap_cmim l=9.08u w=9.08u\n"
    with pytest.raises(MeasureError):
        mp.unit_sigma(netlist, ".param other=1\n")
    with pytest.raises(MeasureError):
        mp.unit_sigma("X1 a b cap_cmim l=9u w=9u\n", KIT_LINE)
    with pytest.raises(MeasureError):
        mp.unit_sigma(netlist + "X2 topp platep1 cap_cmim l=9u w=9u\n", KIT_LINE)


def test_input_noise_known_answer():
    # sampled 90 uV as it is; 70 uV on Cint = 4 Cs is 280 uV at the input
    assert mp.input_noise(90e-6, 70e-6, 1e-12, 4e-12) == pytest.approx(math.hypot(90e-6, 280e-6))
    with pytest.raises(MeasureError):
        mp.input_noise(90e-6, 0.0, 1e-12, 4e-12)


def test_decisions_and_undecided_latch():
    values = {f"decision{latch}": (1.2 if latch < 3 else 1e-7) for latch in range(8)}
    values["supply"] = 1.2
    assert mp.decisions(values) == [True] * 3 + [False] * 5
    values["decision5"] = 0.6
    with pytest.raises(MeasureError):
        mp.decisions(values)


def test_bisection_converges_on_known_thresholds():
    truth = [design + 0.003 * (latch - 3.5) for latch, design in enumerate(mp.DESIGN_THRESHOLDS_V)]
    initial = [(design - 0.048, design + 0.048) for design in mp.DESIGN_THRESHOLDS_V]
    intervals = list(initial)
    for _ in range(7):
        levels = [(low + high) / 2 for low, high in intervals]
        intervals = mp.bisect(intervals, [level > threshold for level, threshold in zip(levels, truth)])
    found = mp.thresholds_from(intervals, initial)
    assert found == pytest.approx(truth, abs=0.096 / 128)


def test_bisection_direction():
    # high at the midpoint puts the threshold in the lower half
    assert mp.bisect([(0.0, 1.0), (0.0, 1.0)], [True, False]) == [(0.0, 0.5), (0.5, 1.0)]


def test_threshold_outside_range_fails():
    initial = [(design - 0.048, design + 0.048) for design in mp.DESIGN_THRESHOLDS_V]
    intervals = list(initial)
    for _ in range(7):
        intervals = mp.bisect(intervals, [True] * 8)
    with pytest.raises(MeasureError):
        mp.thresholds_from(intervals, initial)


def test_worst_offset_in_both_orders():
    design = mp.DESIGN_THRESHOLDS_V
    low_first = [design[0] - 0.020] + [value + 0.005 for value in design[1:]]
    assert mp.worst_offset(low_first) == (0, pytest.approx(-0.020))
    high_last = [value - 0.005 for value in design[:-1]] + [design[-1] + 0.020]
    assert mp.worst_offset(high_last) == (7, pytest.approx(0.020))


def test_threshold_report_has_no_figure_lines():
    report = mp.threshold_report(mp.DESIGN_THRESHOLDS_V)
    assert "=" not in report and "306.25" in report


def test_settle_deck_keeps_the_testbench(tmp_path):
    text = mp.settle_deck("h.spice", "n.spice")
    assert text.startswith("Integrator 1 settling")
    assert f"tran 20p 560n 0 {mp.SETTLE_MAX_STEP}" in text and "let error_pct" in text


def test_measure_needs_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.setenv("SIGNOFF_VREFP", "0.95")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.25")
    with pytest.raises(MeasureError):
        mp.measure(tmp_path, "h.spice", "n.spice")


def test_failed_ngspice_run_raises(tmp_path, monkeypatch):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\necho 'Error: unknown subckt: integrator1'\nexit 0\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    with pytest.raises(MeasureError):
        mp.run_deck(tmp_path, "deck", "title\n.end\n")
