"""Spectrum, SNDR, sine fit and DAC mismatch error of the modulator model's output.

Samples are in units of full scale (a code n is the level (2n - 8)/8, full scale is ±1). The spectrum
uses the 4-term Blackman-Harris window. A coherent sine lands on seven bins with it (its own bin and
three either side), and DC on bins 0 to 3, so those bins are the signal and DC and are left out of
the noise.
"""

import math

import numpy as np

SAMPLE_RATE_HZ = 10.24e6
BAND_HZ = 80e3
OSR = 64
CYCLES = 65536
SIGNAL_BIN = 101  # prime, near a fifth of the band edge (bin 512 of 65536)
AMPLITUDE_DBFS = -3.0
LEAK_BINS = 3
ELEMENTS = 8

BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


class MeasureError(ValueError):
    pass


def levels(codes):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise MeasureError("the codes must be a non-empty sequence")
    if not np.issubdtype(codes.dtype, np.integer) or codes.min() < 0 or codes.max() > ELEMENTS:
        raise MeasureError(f"codes must be whole numbers from 0 to {ELEMENTS}")
    return (2.0 * codes - ELEMENTS) / ELEMENTS


def window(length):
    """Periodic 4-term Blackman-Harris window."""
    phase = 2 * np.pi * np.arange(length) / length
    return sum(((-1) ** term) * weight * np.cos(term * phase) for term, weight in enumerate(BLACKMAN_HARRIS))


def _samples(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 64:
        raise MeasureError(f"a spectrum needs a one-dimensional record of at least 64 samples, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise MeasureError("the record holds values that are not finite")
    return samples


def spectrum(samples):
    """One-sided power per bin, scaled so that a sine of amplitude A sums to A^2/2 over its bins."""
    samples = _samples(samples)
    weights = window(samples.size)
    power = np.abs(np.fft.rfft(samples * weights)) ** 2 / (samples.size * np.sum(weights ** 2))
    power[1:] *= 2
    if samples.size % 2 == 0:
        power[-1] /= 2
    return power


def band_edge_bin(length, sample_rate=SAMPLE_RATE_HZ, band=BAND_HZ):
    return int(math.floor(band * length / sample_rate + 1e-9))


def _band_bins(length, signal_bin, band):
    edge = band_edge_bin(length, band=band)
    if not LEAK_BINS < signal_bin - LEAK_BINS or signal_bin + LEAK_BINS > edge:
        raise MeasureError(f"signal bin {signal_bin} must lie inside bins {2 * LEAK_BINS + 1} to {edge - LEAK_BINS}")
    bins = np.arange(LEAK_BINS + 1, edge + 1)
    return bins[np.abs(bins - signal_bin) > LEAK_BINS], edge


def sndr_db(samples, signal_bin=SIGNAL_BIN, band=BAND_HZ):
    """Signal over the in-band noise and distortion, DC and the signal's own bins left out."""
    power = spectrum(samples)
    noise_bins, _ = _band_bins(len(samples), signal_bin, band)
    signal = power[signal_bin - LEAK_BINS:signal_bin + LEAK_BINS + 1].sum()
    noise = power[noise_bins].sum()
    if noise <= 0:
        raise MeasureError("the in-band noise is zero, so the SNDR is not defined")
    return 10 * math.log10(signal / noise)


def inband_dbfs(samples, signal_bin=SIGNAL_BIN, band=BAND_HZ):
    """In-band power outside DC and the signal's bins, against a full-scale sine (power 1/2)."""
    power = spectrum(samples)
    noise_bins, _ = _band_bins(len(samples), signal_bin, band)
    noise = power[noise_bins].sum()
    if noise <= 0:
        raise MeasureError("the in-band power is zero, so it has no level in dBFS")
    return 10 * math.log10(noise / 0.5)


def peak(values):
    """Largest magnitude, whichever its sign."""
    values = _samples(values)
    return float(np.max(np.abs(values)))


def sine_fit(samples, signal_bin=SIGNAL_BIN):
    """Amplitude, phase (of a sine, radians) and offset by least squares at the known frequency."""
    samples = _samples(samples)
    angle = 2 * np.pi * signal_bin * np.arange(samples.size) / samples.size
    basis = np.column_stack([np.sin(angle), np.cos(angle), np.ones(samples.size)])
    (sine, cosine, offset), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return math.hypot(sine, cosine), math.atan2(cosine, sine), offset


# DAC mismatch error

def unit_errors(units_p, units_n):
    """Relative error of every unit against the mean of its own side, P and N."""
    sides = []
    for name, units in (("P", units_p), ("N", units_n)):
        units = np.asarray(units, dtype=float)
        if units.shape != (ELEMENTS,) or not np.all(np.isfinite(units)) or np.any(units <= 0):
            raise MeasureError(f"the {name} side needs {ELEMENTS} positive capacitances")
        sides.append(units / units.mean() - 1)
    return sides[0], sides[1]


def element_errors(units_p, units_n, nominal_p, nominal_n, scale=3.0):
    """Errors of the eight elements with the sample's random unit errors taken scale times.

    The random error of a unit is its capacitance at the sample over the same unit without mismatch, less one.
    Each unit becomes its nominal value times (1 + scale x that error), so the extraction's own pattern stays
    as it is and the draw is never renormalised. A selected element puts its P unit on vrefp and its N unit on
    vrefn, so its error is the sum of the two.
    """
    scaled = []
    for name, units, nominal in (("P", units_p, nominal_p), ("N", units_n, nominal_n)):
        units, nominal = np.asarray(units, dtype=float), np.asarray(nominal, dtype=float)
        for values, kind in ((units, "sample"), (nominal, "nominal")):
            if values.shape != (ELEMENTS,) or not np.all(np.isfinite(values)) or np.any(values <= 0):
                raise MeasureError(f"the {name} side needs {ELEMENTS} positive {kind} capacitances")
        scaled.append(nominal * (1 + scale * (units / nominal - 1)))
    error_p, error_n = unit_errors(*scaled)
    return error_p + error_n


def selection_bits(sel):
    sel = np.asarray(sel)
    if sel.ndim != 1 or sel.size == 0 or not np.issubdtype(sel.dtype, np.integer):
        raise MeasureError("sel must be a non-empty sequence of whole numbers")
    if sel.min() < 0 or sel.max() > 0xFF:
        raise MeasureError("a sel value does not fit in eight bits")
    return (sel[:, None] >> np.arange(ELEMENTS)) & 1


def dac_error_sequence(sel, element_errors):
    """DAC output error per cycle in units of full scale: the selected elements' errors over eight."""
    element_errors = np.asarray(element_errors, dtype=float)
    if element_errors.shape != (ELEMENTS,):
        raise MeasureError(f"need {ELEMENTS} element errors, got shape {element_errors.shape}")
    return selection_bits(sel) @ element_errors / ELEMENTS


def thermometer(codes):
    codes = np.asarray(codes)
    levels(codes)
    return (1 << codes) - 1


def dac_error_dbfs(sel, units_p, units_n, nominal_p, nominal_n, signal_bin=SIGNAL_BIN):
    errors = element_errors(units_p, units_n, nominal_p, nominal_n)
    return inband_dbfs(dac_error_sequence(sel, errors), signal_bin)


def textbook_sqnr_db(levels_count=9, order=2, osr=OSR, amplitude_dbfs=AMPLITUDE_DBFS):
    """SQNR of an ideal loop with white quantization noise and NTF (1 - z^-1)^order.

    A sine of full-scale amplitude against the noise of a step of 2/(levels - 1) gives
    20 log10(levels - 1) + 1.76 dB, and the noise shaping adds 10 log10((2L + 1)/pi^(2L))
    + (2L + 1) 10 log10(OSR).
    """
    return (20 * math.log10(levels_count - 1) + 10 * math.log10(1.5)
            + 10 * math.log10((2 * order + 1) / math.pi ** (2 * order))
            + (2 * order + 1) * 10 * math.log10(osr) + amplitude_dbfs)
