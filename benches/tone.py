import numpy as np

LEVELS = 8


def codes_to_fs(codes):
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError("no codes")
    if not np.all(np.isfinite(codes.astype(float))) or np.any(codes != np.round(codes)):
        raise ValueError("codes must be whole numbers")
    if codes.min() < 0 or codes.max() > LEVELS - 1:
        raise ValueError(f"codes must lie in 0..{LEVELS - 1}")
    return (2.0 * codes - (LEVELS - 1)) / (LEVELS - 1)


def fit_tone(samples, cycles_per_sample):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise ValueError("a tone fit needs at least 8 samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples must be finite")
    if not 0 < cycles_per_sample < 0.5:
        raise ValueError("the tone must lie between DC and half the sample rate")

    # least squares on offset, cosine and sine at the known frequency
    n = np.arange(samples.size)
    angle = 2 * np.pi * cycles_per_sample * n
    basis = np.column_stack([np.ones(samples.size), np.cos(angle), np.sin(angle)])
    (offset, a, b), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    amplitude = float(np.hypot(a, b))
    phase = float(np.arctan2(-b, a))
    return amplitude, phase, float(offset)


def tone_error_pct_fs(codes, inputs_fs, cycles_per_sample):
    output, _, _ = fit_tone(codes_to_fs(codes), cycles_per_sample)
    reference, _, _ = fit_tone(inputs_fs, cycles_per_sample)
    return 100.0 * abs(output - reference)


def triangular_weights(count):
    if count < 2 or count % 2:
        raise ValueError("a triangular window needs an even count of at least 2")
    half = np.arange(1, count // 2 + 1, dtype=float)
    weights = np.concatenate([half, half[::-1]])
    return weights / weights.sum()


def weighted_mean_fs(codes):
    levels = codes_to_fs(codes)
    return float(np.dot(triangular_weights(levels.size), levels))
