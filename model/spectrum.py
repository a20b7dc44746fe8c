import numpy as np

SAMPLE_HZ = 8e6
BAND_HZ = 125e3
RECORD = 2**15
LEVELS = 8

# main-lobe half-width in bins
LOBE = 4
BLACKMAN_HARRIS = (0.35875, 0.48829, 0.14128, 0.01168)


def window(length):
    # periodic form, so that a coherent tone leaks into exactly seven bins
    phase = 2 * np.pi * np.arange(length) / length
    a0, a1, a2, a3 = BLACKMAN_HARRIS
    return a0 - a1 * np.cos(phase) + a2 * np.cos(2 * phase) - a3 * np.cos(3 * phase)


def _record(signal, length):
    if signal is None:
        raise ValueError("no record")
    values = np.asarray(signal, dtype=float)
    if values.ndim != 1 or len(values) != length:
        raise ValueError(f"expected {length} samples, got shape {values.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds values that are not numbers")
    return values


def levels(codes, length=RECORD):
    values = _record(codes, length)
    if np.any(values != np.round(values)):
        raise ValueError("the codes hold values that are not whole numbers")
    if values.min() < 0 or values.max() > LEVELS - 1:
        raise ValueError(f"codes outside 0 to {LEVELS - 1}")
    return (2 * values - (LEVELS - 1)) / (LEVELS - 1)


def power_spectrum(signal, length=RECORD):
    # one-sided, scaled so that a full-scale sine sums to 1 over its lobe
    signal = _record(signal, length)
    taper = window(len(signal))
    spectrum = np.abs(np.fft.rfft(signal * taper)) ** 2
    return spectrum * 4 / (len(signal) * np.sum(taper**2))


def band_bins(length):
    return int(round(length * BAND_HZ / SAMPLE_HZ))


def _check_tone(tone_bin, length):
    top = band_bins(length)
    if int(tone_bin) != tone_bin:
        raise ValueError(f"tone bin {tone_bin} is not a whole bin")
    if not LOBE <= tone_bin <= top - LOBE:
        raise ValueError(f"tone bin {tone_bin} is not inside the band (bins {LOBE} to {top - LOBE})")


def _noise_mask(length, tone_bin):
    _check_tone(tone_bin, length)
    mask = np.zeros(length // 2 + 1, dtype=bool)
    mask[1 : band_bins(length) + 1] = True
    mask[:LOBE] = False
    mask[tone_bin - LOBE + 1 : tone_bin + LOBE] = False
    return mask


def tone_power(spectrum, tone_bin):
    return float(np.sum(spectrum[tone_bin - LOBE + 1 : tone_bin + LOBE]))


def sndr_db(signal, tone_bin, length=RECORD):
    spectrum = power_spectrum(signal, length)
    noise = float(np.sum(spectrum[_noise_mask(length, tone_bin)]))
    if noise <= 0:
        raise ValueError("the band holds no noise, so the record cannot be real")
    return 10 * np.log10(tone_power(spectrum, tone_bin) / noise)


def sfdr_dbc(signal, tone_bin, length=RECORD):
    spectrum = power_spectrum(signal, length)
    mask = _noise_mask(length, tone_bin)
    inside = np.flatnonzero(mask)
    peak = inside[np.argmax(spectrum[inside])]

    # the spur keeps the part of its lobe that lies in the noise bins
    lobe = np.arange(peak - LOBE + 1, peak + LOBE)
    lobe = lobe[(lobe >= 0) & (lobe < len(mask))]
    spur = float(np.sum(spectrum[lobe[mask[lobe]]]))
    if spur <= 0:
        raise ValueError("the band holds no spur, so the record cannot be real")
    return 10 * np.log10(tone_power(spectrum, tone_bin) / spur)


def _power_at(signal, hz, length):
    # a frequency off the bin grid still has its whole main lobe within LOBE bins
    position = hz * length / SAMPLE_HZ
    if not LOBE <= position <= length / 2 - LOBE:
        raise ValueError(f"{hz} Hz is too close to DC or to half the sample rate")
    spectrum = power_spectrum(signal, length)
    bins = np.arange(int(np.ceil(position - LOBE)), int(np.floor(position + LOBE)) + 1)
    bins = bins[np.abs(bins - position) < LOBE]
    return float(np.sum(spectrum[bins]))


def power_dbfs(signal, hz, length=RECORD):
    total = _power_at(signal, hz, length)
    if total <= 0:
        raise ValueError(f"no power at {hz} Hz")
    return 10 * np.log10(total)


def spur_above_floor_dbfs(signal, floor, hz, length=RECORD):
    """Spur at hz in signal, less the power of a record without it in the same bins.

    Returns the spur in dBFS and whether it stands clear of the floor. A spur of less
    than the floor's own power cannot be told from the scatter of the floor between
    records, so the larger of the two records is returned in its place as a bound.
    """
    total = _power_at(signal, hz, length)
    alone = _power_at(floor, hz, length)
    if alone <= 0:
        raise ValueError(f"the record without the spur holds no power at {hz} Hz")
    if total > 2 * alone:
        return 10 * np.log10(total - alone), True
    return 10 * np.log10(max(total, alone)), False
