import math
import re
import sys
from pathlib import Path

import numpy as np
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
    # both networks are already referred to the input, so their powers add
    assert mp.input_noise(90e-6 ** 2, 216e-6 ** 2) == pytest.approx(math.hypot(90e-6, 216e-6))
    with pytest.raises(MeasureError):
        mp.input_noise(90e-6 ** 2, 0.0)


# referral

def observed(text, name, voltages):
    """Value of one observed voltage of a noise deck for the given node voltages."""
    expression = re.search(rf"^e{name} {name} 0 vol='(.*)'$", text, re.M).group(1)
    return eval(re.sub(r"v\(([\w.]+)\)", lambda match: repr(voltages.get(match.group(1), 0.0)), expression))


def held_phi2(instance, plates, tops, summing, output, units, integrating, parasitic, vsum=1e-3):
    """Node voltages at the end of phi2 for a noise voltage vsum on the summing node, differential
    and split over the sides, with the plates held. Charge on the isolated summing node gives
    Cint (vsum - vout) + Cp vsum = -Cs vsum."""
    vout = vsum * (integrating + parasitic + units) / integrating
    voltages = {}
    for side, sign in (("p", 0.5), ("n", -0.5)):
        voltages[f"{instance}.{tops}{side}"] = sign * vsum
        voltages[f"{instance}.{summing}{side}"] = sign * vsum
        voltages[f"{output}{side}"] = sign * vout
        for unit in range(8):
            voltages[f"{instance}.{plates}{side}{unit}"] = 0.0
    return voltages


def test_integrator1_phi2_noise_refers_through_the_units():
    # 1 mV on the summing node is the units' charge over Cs, 1 mV at the input. Across Cint1
    # times Cint1/Cs1 it would read (1 + 345 fF / 1 pF) mV.
    text = mp.noise_deck("h.spice", "n.spice", 1)
    voltages = held_phi2("xi", "plate", "top", "sum", "io", 1e-12, 4e-12, 345e-15)
    assert abs(observed(text, "integrate", voltages)) == pytest.approx(1e-3, rel=0.05)


def test_integrator1_phi1_noise_across_the_units():
    text = mp.noise_deck("h.spice", "n.spice", 1)
    voltages = {f"xs.plate{side}{unit}": (0.3e-3 if side == "p" else -0.3e-3) for side in "pn" for unit in range(8)}
    voltages.update({"xs.topp": -0.2e-3, "xs.topn": 0.2e-3})
    assert observed(text, "sample", voltages) == pytest.approx(1e-3, rel=1e-9)


def test_integrator2_phi2_noise_refers_through_cx2_and_cd2():
    # Cx2 and Cd2 (half of Cx2) both keep the summing node's voltage, so 1 mV there is 1.5 mV
    # of charge over Cx2 wherever Cint2 and the parasitic capacitance lie.
    text = mp.noise_deck("h.spice", "n.spice", 2)
    voltages = held_phi2("xi", "bottom", "top", "summing", "io", 1.2e-12, 0.4e-12, 0.3e-12)
    for side in "pn":
        voltages[f"xi.bottomx{side}"] = 0.0
    assert abs(observed(text, "integrate", voltages)) == pytest.approx(1.5e-3, rel=0.05)


def test_noise_decks_bias_each_copy_on_its_own():
    for integrator in (1, 2):
        text = mp.noise_deck("h.spice", "n.spice", integrator)
        sampling = re.search(r"^xs .*\n\+ .* (\w+) vdd 0 integrator", text, re.M).group(1)
        integrating = re.search(r"^xi .*\n\+ .* (\w+) vdd 0 integrator", text, re.M).group(1)
        assert sampling != integrating
        assert re.search(rf"^x\w+ {sampling} \w+ vdd 0 bias$", text, re.M)
        assert re.search(rf"^x\w+ {integrating} \w+ vdd 0 bias$", text, re.M)


# spectra

def test_band_power_known_answers():
    frequency = np.logspace(2, 10, 161)
    assert mp.band_power(frequency, np.full_like(frequency, 4e-18), 1e3, 1e6) == pytest.approx(4e-18 * 999e3, rel=1e-9)
    assert mp.band_power(frequency, 1e-12 / frequency, 625, 80e3) == pytest.approx(1e-12 * math.log(128), rel=1e-9)
    assert mp.band_power(frequency, 1e-9 / frequency ** 2, 1e3, 1e10) == pytest.approx(1e-12 - 1e-19, rel=1e-9)


def test_band_power_outside_or_negative_fails():
    frequency = np.logspace(3, 10, 141)
    with pytest.raises(MeasureError):
        mp.band_power(frequency, np.ones_like(frequency), 625, 80e3)
    density = np.ones_like(frequency)
    density[5] = -1
    with pytest.raises(MeasureError):
        mp.band_power(frequency, density, 1e3, 1e6)


def write_raw(path, frequency, columns, points=None):
    """An ASCII noise raw file of densities (V/sqrt(Hz)) as ngspice writes it."""
    names = ["frequency"] + list(columns)
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points or len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, value in enumerate(frequency):
        lines.append(f" {point}\t{value:.12e}")
        lines += [f"\t{columns[name][point]:.12e}" for name in columns]
    Path(path).write_text("\n".join(lines) + "\n")


def synthetic_columns(frequency, flicker_k=1e-12, white=1e-17, bandwidth=50e6):
    """A held network: white noise to its bandwidth, one flicker source, and the OSDI device entry."""
    white_density = white / (1 + (frequency / bandwidth) ** 2)
    flicker_density = flicker_k / frequency / (1 + (frequency / bandwidth) ** 2)
    return {"inoise_spectrum": np.ones_like(frequency),
            "onoise_spectrum": np.sqrt(white_density + flicker_density),
            "onoise_n.xi.x21.nsg13_lv_nmos": np.sqrt(1e10 * (white_density + flicker_density)),
            "onoise_n.xi.x21.nsg13_lv_nmos_idid": np.sqrt(white_density),
            "onoise_n.xi.x21.nsg13_lv_nmos_flicker": np.sqrt(flicker_density)}


def test_noise_parts_known_answer(tmp_path):
    frequency = np.logspace(2, math.log10(2e10), 171)
    write_raw(tmp_path / "net.raw", frequency, synthetic_columns(frequency))
    noise = mp.spectrum(tmp_path / "net.raw")
    assert noise.names == ["onoise_n.xi.x21.nsg13_lv_nmos_idid", "onoise_n.xi.x21.nsg13_lv_nmos_flicker"]
    parts = mp.noise_parts(noise)
    # white over a first-order roll-off is pi/2 times the bandwidth; flicker in band is K ln(128)
    white_expected = 1e-17 * math.pi / 2 * 50e6
    assert parts["white"] == pytest.approx(white_expected, rel=0.02)
    assert parts["flicker"] == pytest.approx(1e-12 * math.log(128), rel=0.01)
    assert parts["flicker_slope"] == pytest.approx(-1, abs=0.01)


def test_noise_parts_reject_a_rising_term_above_the_edge(tmp_path):
    frequency = np.logspace(2, math.log10(2e10), 171)
    columns = synthetic_columns(frequency)
    # a 1/f^2 term that still holds about 1.3 % of the white power above 1 MHz
    leakage = 1e-15 * (1e5 / frequency) ** 2
    columns["onoise_n.xi.x5.nsg13_lv_nmos_igs"] = np.sqrt(leakage)
    columns["onoise_spectrum"] = np.sqrt(columns["onoise_spectrum"] ** 2 + leakage)
    write_raw(tmp_path / "net.raw", frequency, columns)
    with pytest.raises(MeasureError, match="1/f\\^2"):
        mp.noise_parts(mp.spectrum(tmp_path / "net.raw"))


def test_spectrum_sources_must_add_up(tmp_path):
    frequency = np.logspace(2, 10, 81)
    columns = synthetic_columns(frequency)
    columns["onoise_spectrum"] = columns["onoise_spectrum"] * 1.1
    write_raw(tmp_path / "net.raw", frequency, columns)
    with pytest.raises(MeasureError, match="add up"):
        mp.spectrum(tmp_path / "net.raw")


def test_spectrum_garbled_or_missing_fails(tmp_path):
    frequency = np.logspace(2, 10, 81)
    write_raw(tmp_path / "short.raw", frequency, synthetic_columns(frequency), points=90)
    with pytest.raises(MeasureError):
        mp.spectrum(tmp_path / "short.raw")
    with pytest.raises(MeasureError, match="cannot read"):
        mp.spectrum(tmp_path / "absent.raw")


def test_network_noise_checks_the_echoed_total(tmp_path):
    frequency = np.logspace(2, math.log10(2e10), 171)
    columns = synthetic_columns(frequency)
    write_raw(tmp_path / "net.raw", frequency, columns)
    total = math.sqrt(mp.band_power(frequency, columns["onoise_spectrum"] ** 2, 100, frequency[-1]))
    with pytest.raises(MeasureError, match="ngspice"):
        mp.network_noise(tmp_path, "net", 1.5 * total)
    parts = mp.network_noise(tmp_path, "net", total)
    assert parts["total"] == pytest.approx(total ** 2)
    assert (tmp_path / "net_devices.txt").read_text().splitlines()[1].startswith("xi.x21 ")


def decision_values(edges):
    """Log values for a deck whose edges hold the given (x2, decisions) pairs, the reference edge first."""
    values = {"supply": 1.2}
    for edge, (held, highs) in enumerate(edges, start=1):
        values[f"held{edge}"] = held
        values.update({f"decision{edge}_{latch}": 1.2 if high else 1e-7 for latch, high in enumerate(highs)})
    return values


def test_decisions_and_undecided_latch():
    values = decision_values([(0.0, [True] * 3 + [False] * 5)])
    assert mp.decisions(values, 1) == [True] * 3 + [False] * 5
    values["decision1_5"] = 0.6
    with pytest.raises(MeasureError):
        mp.decisions(values, 1)


def test_probes_read_every_edge_in_order():
    edges = [(0.001, [False] * 4 + [True] * 4), (-0.310, [False] * 8), (0.120, [False] * 5 + [True] * 3)]
    values = decision_values(edges)
    assert mp.probes(values, 2) == edges
    assert sorted(mp.probe_names(2)) == sorted(values)


@pytest.mark.parametrize("text", ["held2 = \n", "held2 = nan\n", "held2 = 0.1.2\n", ""])
def test_probes_missing_or_garbled_fail(text):
    log = "".join(f"{name} = 1.2\n" for name in mp.probe_names(1) if name != "held2") + text
    with pytest.raises(MeasureError):
        mp.parse_values(log, mp.probe_names(1))


def test_deck_steps_x2_to_each_level_and_reads_every_probe():
    levels = [-0.40, -0.29, 0.06, 0.40]
    text = mp.quantizer_deck("h.spice", "n.spice", levels)
    assert text.startswith("Quantizer thresholds in the loop")
    steps = re.search(r"^vstep step 0 pwl\((.*)\)$", text, re.M).group(1).split()
    values = [float(value) for value in steps[1::2]]
    # x1 steps by half of each change of level
    changes = values[2::2]
    assert [mp.X2_STEP_PER_X1 * change for change in changes] == pytest.approx(
        [later - earlier for earlier, later in zip([0.0] + levels, levels)])
    for name in mp.probe_names(len(levels)):
        assert f"meas tran {name} " in text
    assert "integrator2" in text and " clock\n" in text and "phi1 vrefp vrefn vcm vdd 0 quantizer" in text


def test_bisection_direction_with_held_values():
    # high at 0.2 V puts the threshold below it, low at 0.1 V above it
    intervals = [(0.0, 1.0)] * 8
    found = [(0.2, [True] * 8), (0.1, [False] * 8)]
    assert mp.bisect(intervals, found) == [(0.1, 0.2)] * 8
    assert mp.bisect(intervals, found[::-1]) == [(0.1, 0.2)] * 8
    # a held value outside the interval narrows nothing
    assert mp.bisect([(0.1, 0.2)] * 8, [(0.3, [True] * 8)]) == [(0.1, 0.2)] * 8


def test_bisection_contradiction():
    small = [(0.1004, [False] * 8), (0.1, [True] * 8)]
    assert mp.bisect([(0.0, 1.0)] * 8, small)[0] == pytest.approx((0.1, 0.1004))
    with pytest.raises(MeasureError):
        mp.bisect([(0.0, 1.0)] * 8, [(0.105, [False] * 8), (0.1, [True] * 8)])


def integrator(truth, gain=0.98, offset=0.003):
    """A stand-in deck: x2 lands at gain times the aim plus an offset, and each latch compares with truth."""
    def simulate(aims):
        helds = [offset] + [gain * aim + offset for aim in aims]
        return [(held, [held > threshold for threshold in truth]) for held in helds]
    return simulate


def test_search_finds_known_thresholds():
    # the outer ones at 1/0.72 of design, where the kickback of the loop puts them
    truth = [design / 0.72 if abs(design) > 0.3 else design * 1.1 for design in mp.DESIGN_THRESHOLDS_V]
    initial = mp.search_ranges()
    found = mp.thresholds_from(mp.run_search(list(initial), integrator(truth)), initial)
    assert found == pytest.approx(truth, abs=mp.THRESHOLD_RESOLUTION_V / 2)


def test_search_in_reversed_order_of_errors():
    truth = [design * 1.2 for design in mp.DESIGN_THRESHOLDS_V]
    initial = mp.search_ranges()
    found = mp.thresholds_from(mp.run_search(list(initial), integrator(truth, gain=1.03, offset=-0.004)), initial)
    assert found == pytest.approx(truth, abs=mp.THRESHOLD_RESOLUTION_V / 2)


def test_search_that_does_not_converge_fails():
    truth = [design * 1.2 for design in mp.DESIGN_THRESHOLDS_V]
    with pytest.raises(MeasureError):
        mp.run_search(mp.search_ranges(), integrator(truth), decks=3)


def test_search_fails_on_a_short_deck():
    truth = list(mp.DESIGN_THRESHOLDS_V)
    with pytest.raises(MeasureError):
        mp.run_search(mp.search_ranges(), lambda aims: integrator(truth)(aims)[:-1])


@pytest.mark.parametrize("latch, factor", [(7, 2.2), (0, 2.2), (4, -0.5)])
def test_threshold_outside_range_fails(latch, factor):
    truth = list(mp.DESIGN_THRESHOLDS_V)
    truth[latch] *= factor
    initial = mp.search_ranges()
    with pytest.raises(MeasureError):
        mp.thresholds_from(mp.run_search(list(initial), integrator(truth)), initial)


def test_search_ranges_reach_past_the_kickback():
    for (start, stop), design in zip(mp.search_ranges(), mp.DESIGN_THRESHOLDS_V):
        assert start < design < stop
        assert start < design / 0.7 < stop


def test_thresholds_not_ascending_fail():
    initial = [(design - 0.1, design + 0.1) for design in mp.DESIGN_THRESHOLDS_V]
    intervals = [(design - 0.0005, design + 0.0005) for design in mp.DESIGN_THRESHOLDS_V]
    assert mp.thresholds_from(intervals, initial) == pytest.approx(mp.DESIGN_THRESHOLDS_V)
    intervals[3], intervals[4] = intervals[4], intervals[3]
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


# thresholds behind a bench source, which the sign-off runs

def test_source_decisions_and_undecided_latch():
    values = {f"decision{latch}": (1.2 if latch < 3 else 1e-7) for latch in range(8)}
    values["supply"] = 1.2
    assert mp.source_decisions(values) == [True] * 3 + [False] * 5
    values["decision5"] = 0.6
    with pytest.raises(MeasureError):
        mp.source_decisions(values)


def test_source_bisection_converges_on_known_thresholds():
    truth = [design + 0.003 * (latch - 3.5) for latch, design in enumerate(mp.DESIGN_THRESHOLDS_V)]
    initial = [(design - 0.048, design + 0.048) for design in mp.DESIGN_THRESHOLDS_V]
    intervals = list(initial)
    for _ in range(mp.SOURCE_BISECTION_STEPS):
        levels = [(low + high) / 2 for low, high in intervals]
        intervals = mp.source_bisect(intervals, [level > threshold for level, threshold in zip(levels, truth)])
    found = mp.thresholds_from(intervals, initial)
    assert found == pytest.approx(truth, abs=0.096 / 128)


def test_source_bisection_direction():
    # high at the midpoint puts the threshold in the lower half
    assert mp.source_bisect([(0.0, 1.0), (0.0, 1.0)], [True, False]) == [(0.0, 0.5), (0.5, 1.0)]


def test_source_threshold_outside_range_fails():
    initial = [(design - 0.048, design + 0.048) for design in mp.DESIGN_THRESHOLDS_V]
    intervals = list(initial)
    for _ in range(mp.SOURCE_BISECTION_STEPS):
        intervals = mp.source_bisect(intervals, [True] * 8)
    with pytest.raises(MeasureError):
        mp.thresholds_from(intervals, initial)


def test_source_deck_reads_each_latch_in_its_own_cycle():
    text = mp.source_quantizer_deck("header.spice", "netlist.spice", [0.01 * latch for latch in range(8)])
    reads = [float(line.split("at=")[1]) for line in text.splitlines() if line.startswith("meas tran decision")]
    assert len(reads) == 8
    assert reads == pytest.approx([mp.PERIOD_S * (1.9 + latch) for latch in range(8)])


def test_measure_names_its_threshold_search(tmp_path):
    with pytest.raises(MeasureError, match="no threshold search"):
        mp.measure(tmp_path, "header.spice", "netlist.spice", thresholds="ladder")
