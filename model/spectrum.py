"""Bitstream measurements of the model runs: SNDR, tone level and ones density."""
import os

import numpy as np

SAMPLE_RATE = 64e6
BAND = 1e6

# Hann window: a coherent tone spreads over three bins, and we take two more a side for margin
SIGNAL_BINS = 2
# DC and the window's spread of it are no part of the channel
DC_BINS = 3


class MeasureError(Exception):
    pass


def read_bits(path):
    """A bitstream file, one 0 or 1 a line."""
    if not os.path.isfile(path):
        raise MeasureError(f"no bitstream file {path}")
    with open(path) as handle:
        words = handle.read().split()
    if not words:
        raise MeasureError(f"{path} is empty")
    if any(word not in ("0", "1") for word in words):
        bad = next(word for word in words if word not in ("0", "1"))
        raise MeasureError(f"{path}: '{bad}' is not a bit")
    return np.array([int(word) for word in words])


def power_spectrum(bits):
    """Power spectrum of the bipolar bitstream in full-scale units, Hann window."""
    count = len(bits)
    if count < 1024:
        raise MeasureError(f"{count} bits are too few for a spectrum")
    window = np.hanning(count)
    values = np.fft.rfft((2.0 * np.asarray(bits) - 1.0) * window)
    # a full-scale sine (amplitude 1) sums to 0.75 over its three bins: 1.5 times its power
    return np.abs(values) ** 2 / np.sum(window) ** 2 * 2.0


def tone_bin(frequency, count, sample_rate=SAMPLE_RATE):
    """The bin of a coherent tone; a tone between bins is refused."""
    position = frequency * count / sample_rate
    nearest = int(round(position))
    if abs(position - nearest) > 1e-6 or nearest < 1 or nearest >= count // 2:
        raise MeasureError(f"{frequency} Hz is not coherent with {count} samples")
    return nearest


def tone_dbfs(bits, frequency, sample_rate=SAMPLE_RATE):
    """Level of a coherent tone in the bitstream, dB against a full-scale sine."""
    power = power_spectrum(bits)
    center = tone_bin(frequency, len(bits), sample_rate)
    signal = power[max(center - SIGNAL_BINS, 1):center + SIGNAL_BINS + 1].sum()
    if signal <= 0:
        raise MeasureError("the tone is absent")
    return 10 * np.log10(signal / 1.5 / 0.5)


def floor_power(power, center, span=200):
    """Median bin power within span bins of a tone's bin, the tone's own bins left out."""
    return np.median(np.r_[power[max(center - span, 1):center - SIGNAL_BINS],
                           power[center + SIGNAL_BINS + 1:center + span + 1]])


def floor_drop_db(bits, reference, frequency, sample_rate=SAMPLE_RATE):
    """How far the noise floor near a frequency lies below that of a reference record of the loop.

    A loop locked into a pattern has almost no noise between its pattern's lines, so its floor
    falls tens of dB below that of a record that converts."""
    if len(bits) != len(reference):
        raise MeasureError(f"records of {len(bits)} and {len(reference)} cycles")
    center = tone_bin(frequency, len(bits), sample_rate)
    floor = floor_power(power_spectrum(bits), center)
    expected = floor_power(power_spectrum(reference), center)
    if expected <= 0:
        raise MeasureError("the reference record has no noise floor")
    return np.inf if floor <= 0 else 10 * np.log10(expected / floor)


def tone_margin_db(bits, frequency, sample_rate=SAMPLE_RATE, span=200):
    """How far a coherent tone stands above the median bin within span bins of it."""
    power = power_spectrum(bits)
    center = tone_bin(frequency, len(bits), sample_rate)
    signal = power[center - SIGNAL_BINS:center + SIGNAL_BINS + 1].sum()
    floor = floor_power(power, center, span)
    if floor <= 0:
        return np.inf if signal > 0 else -np.inf
    return 10 * np.log10(signal / floor) if signal > 0 else -np.inf


def band_noise_dbfs(bits, skip_frequencies=(), sample_rate=SAMPLE_RATE, band=BAND):
    """In-band power outside DC and the listed tones, dB against a full-scale sine."""
    power = power_spectrum(bits)
    count = len(bits)
    last = int(band * count / sample_rate)
    keep = np.zeros(len(power), dtype=bool)
    keep[DC_BINS:last + 1] = True
    for frequency in skip_frequencies:
        center = tone_bin(frequency, count, sample_rate)
        keep[max(center - SIGNAL_BINS, 0):center + SIGNAL_BINS + 1] = False
    # the Hann window's noise bandwidth is 1.5 bins
    noise = power[keep].sum() / 1.5
    if noise <= 0:
        raise MeasureError("no in-band noise: the record is not a bitstream of the loop")
    return 10 * np.log10(noise / 0.5)


def sndr_db(bits, frequency, sample_rate=SAMPLE_RATE, band=BAND):
    """Signal over noise and distortion in the band, for a coherent tone inside it."""
    if frequency >= band:
        raise MeasureError("the tone is outside the band")
    return tone_dbfs(bits, frequency, sample_rate) - band_noise_dbfs(bits, [frequency], sample_rate, band)


def density(bits):
    if len(bits) == 0:
        raise MeasureError("no bits")
    return float(np.mean(bits))
