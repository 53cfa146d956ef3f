import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import dwa  # noqa: E402
import measure  # noqa: E402

LENGTH = 4096  # band edge at bin 32
SIGNAL = 17


def tone(amplitude, bin_, length=LENGTH, phase=0.0):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(length) / length + phase)


# spectrum

def test_window_is_the_four_term_blackman_harris():
    weights = measure.window(8)
    assert weights[0] == pytest.approx(0.35875 - 0.48829 + 0.14128 - 0.01168)
    assert weights[4] == pytest.approx(0.35875 + 0.48829 + 0.14128 + 0.01168)


def test_sine_power_sits_on_seven_bins():
    power = measure.spectrum(tone(0.5, SIGNAL))
    assert power[SIGNAL - 3:SIGNAL + 4].sum() == pytest.approx(0.125, rel=1e-9)
    assert power.sum() == pytest.approx(0.125, rel=1e-9)
    assert power[SIGNAL - 4] < 1e-20 and power[SIGNAL + 4] < 1e-20


def test_sndr_known_answer():
    samples = tone(0.5, SIGNAL) + tone(0.5e-4, 26) + 0.3
    assert measure.sndr_db(samples, SIGNAL) == pytest.approx(80.0, abs=1e-6)


def test_sndr_band_edge():
    # bin 32 is the last bin of the band, and a tone spreads three bins either side
    inside = tone(0.5, SIGNAL) + tone(0.5e-3, 29)
    outside = tone(0.5, SIGNAL) + tone(0.5e-3, 36) + tone(0.5e-4, 26)
    assert measure.sndr_db(inside, SIGNAL) == pytest.approx(60.0, abs=1e-6)
    assert measure.sndr_db(outside, SIGNAL) == pytest.approx(80.0, abs=1e-6)


def test_sndr_leaves_out_signal_and_dc_bins_only():
    near_signal = tone(0.5, SIGNAL) + tone(0.5e-4, SIGNAL + 7)
    near_dc = tone(0.5, SIGNAL) + tone(0.5e-4, 7)
    assert measure.sndr_db(near_signal, SIGNAL) == pytest.approx(80.0, abs=1e-6)
    assert measure.sndr_db(near_dc, SIGNAL) == pytest.approx(80.0, abs=1e-6)


def test_sndr_uses_the_given_signal_bin():
    samples = tone(0.5, SIGNAL) + tone(0.5e-2, 26)
    assert measure.sndr_db(samples, SIGNAL) == pytest.approx(40.0, abs=1e-6)
    assert measure.sndr_db(samples, 26) == pytest.approx(-40.0, abs=1e-6)


def test_inband_dbfs_known_answer():
    assert measure.inband_dbfs(tone(1e-5, 26), SIGNAL) == pytest.approx(-100.0, abs=1e-6)
    assert measure.inband_dbfs(tone(2e-5, 26), SIGNAL) == pytest.approx(-100.0 + 20 * math.log10(2), abs=1e-6)


@pytest.mark.parametrize("signal_bin", [3, 6, 30, 40])
def test_signal_bin_outside_band_fails(signal_bin):
    with pytest.raises(measure.MeasureError, match="signal bin"):
        measure.sndr_db(tone(0.5, SIGNAL), signal_bin)


def test_bad_records_fail():
    with pytest.raises(measure.MeasureError, match="at least 64"):
        measure.spectrum(np.zeros(10))
    with pytest.raises(measure.MeasureError, match="not finite"):
        measure.spectrum(np.r_[np.zeros(100), np.nan])
    with pytest.raises(measure.MeasureError, match="one-dimensional"):
        measure.spectrum(np.zeros((128, 2)))
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.sndr_db(np.zeros(LENGTH), SIGNAL)


# sine fit and peaks

def test_sine_fit_known_answer():
    samples = tone(0.3, SIGNAL, phase=0.4) + 0.05
    amplitude, phase, offset = measure.sine_fit(samples, SIGNAL)
    assert (amplitude, phase, offset) == pytest.approx((0.3, 0.4, 0.05), abs=1e-9)
    _, late, _ = measure.sine_fit(np.roll(samples, 2), SIGNAL)
    assert late == pytest.approx(0.4 - 2 * 2 * np.pi * SIGNAL / LENGTH, abs=1e-9)


@pytest.mark.parametrize("values, expected", [([0.1, -0.3] * 40, 0.3), ([-0.1, 0.3] * 40, 0.3)])
def test_peak_takes_either_sign(values, expected):
    assert measure.peak(values) == pytest.approx(expected)


def test_levels():
    assert list(measure.levels([0, 4, 6, 8])) == [-1.0, 0.0, 0.5, 1.0]
    with pytest.raises(measure.MeasureError):
        measure.levels([0, 9])
    with pytest.raises(measure.MeasureError):
        measure.levels([0.5, 4.0])
    with pytest.raises(measure.MeasureError):
        measure.levels([])


def test_textbook_sqnr():
    # 20 log10(8) + 1.76 - 12.90 + 90.31 - 3
    assert measure.textbook_sqnr_db() == pytest.approx(94.24, abs=0.01)
    assert measure.textbook_sqnr_db(amplitude_dbfs=0) == pytest.approx(97.24, abs=0.01)


# DAC error

UNIT = 125e-15


def test_unit_errors_against_own_side_mean():
    error_p, error_n = measure.unit_errors([UNIT] * 7 + [UNIT * 1.008], [UNIT * 2] * 8)
    assert error_p[7] == pytest.approx(1.008 / 1.001 - 1)
    assert error_p[0] == pytest.approx(1 / 1.001 - 1)
    assert np.allclose(error_n, 0)


DRAWN = np.array([1, -1, 2, -2, 0, 0, 3, -3]) * 1e-3
EQUAL = [UNIT] * 8


def test_random_part_taken_three_times_and_sides_added():
    same = measure.element_errors(UNIT * (1 + DRAWN), UNIT * (1 + DRAWN), EQUAL, EQUAL)
    opposite = measure.element_errors(UNIT * (1 + DRAWN), UNIT * (1 - DRAWN), EQUAL, EQUAL)
    assert same == pytest.approx(6 * DRAWN, abs=1e-12)
    assert opposite == pytest.approx(np.zeros(8), abs=1e-12)


def test_extraction_pattern_kept_as_it_is():
    pattern = np.array([2, 2, -1, -1, -1, -1, 0, 0]) * 1e-3
    nominal = UNIT * (1 + pattern)
    alone = measure.element_errors(nominal, EQUAL, nominal, EQUAL)
    assert alone == pytest.approx(pattern, abs=1e-12)

    # the random part is relative to the nominal unit, so it scales with it
    both = measure.element_errors(nominal * (1 + DRAWN), EQUAL, nominal, EQUAL)
    expected = nominal * (1 + 3 * DRAWN)
    assert both == pytest.approx(expected / expected.mean() - 1, abs=1e-12)


def square_sel(length=LENGTH, period=512):
    """Element 0 in the first half of every period and element 1 in the second."""
    return np.where(np.arange(length) % period < period // 2, 0x01, 0x02)


def square_inband_dbfs(amplitude, length=LENGTH, period=512):
    """A square wave of ±amplitude has harmonics k of amplitude 2 (2 amplitude / period) / sin(pi k / period)
    at odd multiples of length / period. Bins 8 and 24 are in the band of 32 bins and away from bin 17."""
    power = sum(2 * ((2 * amplitude / period) / math.sin(math.pi * k / period)) ** 2 for k in (1, 3))
    return 10 * math.log10(power / 0.5)


def test_known_draw_gives_its_dbfs_and_twice_the_draw_6_db_more():
    draw = np.array([1e-3, -1e-3, 0, 0, 0, 0, 0, 0])
    once = measure.dac_error_dbfs(square_sel(), UNIT * (1 + draw), EQUAL, EQUAL, EQUAL, SIGNAL)
    twice = measure.dac_error_dbfs(square_sel(), UNIT * (1 + 2 * draw), EQUAL, EQUAL, EQUAL, SIGNAL)
    # element 0 is 3e-3 high and element 1 3e-3 low, so the DAC is 3e-3 / 8 off, either way
    assert once == pytest.approx(square_inband_dbfs(3e-3 / 8), abs=0.01)
    assert once == pytest.approx(-65.96, abs=0.01)
    assert twice - once == pytest.approx(20 * math.log10(2), abs=0.01)


def test_sample_and_nominal_not_swapped():
    draw = np.array([1e-3, -1e-3, 0, 0, 0, 0, 0, 0])
    right = measure.dac_error_dbfs(square_sel(), UNIT * (1 + draw), EQUAL, EQUAL, EQUAL, SIGNAL)
    swapped = measure.dac_error_dbfs(square_sel(), EQUAL, EQUAL, UNIT * (1 + draw), EQUAL, SIGNAL)
    assert abs(right - swapped) > 3


def _dac_check(element_errors):
    """Known answers: N errors opposite to P cancel, and one element in error shows on its own bit."""
    cancel = element_errors(UNIT * (1 + DRAWN), UNIT * (1 - DRAWN), EQUAL, EQUAL)
    single = np.array([0.0, 0, 0, 4e-3, 0, 0, 0, 0])
    single -= single.mean()
    errors = element_errors(UNIT * (1 + single), EQUAL, EQUAL, EQUAL)
    sequence = measure.dac_error_sequence(np.array([1 << 3, 1 << 4]), errors)
    return np.allclose(cancel, 0, atol=1e-12) and sequence[0] > 0 > sequence[1]


def test_dac_check_catches_sides_subtracted():
    def slipped(units_p, units_n, nominal_p, nominal_n):
        error_p, error_n = measure.unit_errors(units_p, units_n)
        return 3 * (error_p - error_n)

    assert _dac_check(measure.element_errors)
    assert not _dac_check(slipped)


def test_dac_error_sequence_known_answer():
    errors = np.array([8e-3, 0, 0, 0, 0, 0, 0, -8e-3])
    sequence = measure.dac_error_sequence(np.array([0x01, 0x80, 0x81, 0x00, 0xFF]), errors)
    assert sequence == pytest.approx([1e-3, -1e-3, 0, 0, 0])


def test_dwa_shapes_the_dac_error():
    # the codes of a -3 dBFS sine, rounded to nine levels with a first-order loop
    length, sine_bin = 16384, 25
    target = 4 + 4 * tone(10 ** (-3 / 20), sine_bin, length)
    codes, carry = [], 0.0
    for value in target:
        code = int(np.clip(round(value + carry), 0, 8))
        carry += value - code
        codes.append(code)
    rotated = np.array([step.selection for step in dwa.run(codes)])
    fixed = measure.thermometer(np.array(codes))
    drawn = np.random.default_rng(5).standard_normal(16) * 1e-3
    units_p, units_n = UNIT * (1 + drawn[:8]), UNIT * (1 + drawn[8:])
    with_dwa = measure.dac_error_dbfs(rotated, units_p, units_n, EQUAL, EQUAL, sine_bin)
    without = measure.dac_error_dbfs(fixed, units_p, units_n, EQUAL, EQUAL, sine_bin)
    assert without - with_dwa > 30


@pytest.mark.parametrize("units_p, units_n, nominal_p, nominal_n, message", [
    ([UNIT] * 7, EQUAL, EQUAL, EQUAL, "P side needs 8 positive sample"),
    (EQUAL, [UNIT] * 7 + [0.0], EQUAL, EQUAL, "N side needs 8 positive sample"),
    (EQUAL, [UNIT] * 7 + [math.nan], EQUAL, EQUAL, "N side needs 8 positive sample"),
    (EQUAL, EQUAL, [UNIT] * 9, EQUAL, "P side needs 8 positive nominal"),
    (EQUAL, EQUAL, EQUAL, [UNIT] * 7 + [-UNIT], "N side needs 8 positive nominal"),
    (EQUAL, EQUAL, EQUAL, ["125f"] * 8, "could not convert|nominal"),
])
def test_bad_dac_inputs_fail(units_p, units_n, nominal_p, nominal_n, message):
    with pytest.raises((measure.MeasureError, ValueError), match=message):
        measure.element_errors(units_p, units_n, nominal_p, nominal_n)


def test_equal_units_have_no_dac_error_to_judge():
    with pytest.raises(measure.MeasureError, match="zero"):
        measure.dac_error_dbfs(square_sel(), EQUAL, EQUAL, EQUAL, EQUAL, SIGNAL)


def test_bad_sel_fails():
    with pytest.raises(measure.MeasureError, match="eight bits"):
        measure.dac_error_sequence(np.array([0x100]), np.zeros(8))
    with pytest.raises(measure.MeasureError, match="whole numbers"):
        measure.dac_error_sequence(np.array([1.5]), np.zeros(8))


# units at the sample and without mismatch

def test_units_deck_repeats_the_capacitor_runs_without_mismatch():
    import model_params

    text, names = model_params.units_deck("h.spice", "n.spice")
    plain, plain_names = model_params.capacitor_deck("h.spice", "n.spice")
    sample, nominal = text.split("alterparam cap_cmim mm_ok = 0\nreset\n")
    assert names == plain_names + [f"nominal_{name}" for name in plain_names]
    assert all(f"echo {name} = " in sample and f"echo nominal_{name} = " in nominal for name in plain_names)
    assert "nominal_" not in sample and text.count("ac lin") == 2 * plain.count("ac lin")


def units_log(names, sample, nominal):
    return "".join(f"{name} = {(nominal if name.startswith('nominal_') else sample)(name):.9e}\n" for name in names)


def test_units_at_sample_and_nominal_known_answer(tmp_path, monkeypatch):
    import model_params

    _, names = model_params.units_deck("h.spice", "n.spice")

    def size(name):
        return 4e-12 if "cint1" in name else 0.4e-12 if ("cint2" in name or "cd2" in name) else 126e-15

    def sample(name):
        return size(name) * (1.002 if name == "unit_p3" else 1.0)

    log = units_log(names, sample, size)
    monkeypatch.setattr(model_params, "run_deck", lambda folder, name, text: log)
    units = model_params.measure_units(tmp_path, "h.spice", "n.spice")
    assert units["sample_f"]["p"][3] == pytest.approx(126e-15 * 1.002)
    assert units["nominal_f"]["p"][3] == pytest.approx(126e-15)
    assert units["sample_f"]["n"] == pytest.approx([126e-15] * 8)

    errors = measure.element_errors(units["sample_f"]["p"], units["sample_f"]["n"],
                                    units["nominal_f"]["p"], units["nominal_f"]["n"])
    assert errors[3] == pytest.approx(1.006 / (1 + 0.006 / 8) - 1)

    broken = log.replace("nominal_unit_n5 =", "nominal_unit_n5 : ")
    monkeypatch.setattr(model_params, "run_deck", lambda folder, name, text: broken)
    with pytest.raises(model_params.MeasureError, match="nominal_unit_n5"):
        model_params.measure_units(tmp_path, "h.spice", "n.spice")
