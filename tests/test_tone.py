import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import tone  # noqa: E402


def test_codes_map_to_symmetric_levels():
    assert np.allclose(tone.codes_to_fs([0, 7, 3, 4]), [-1, 1, -1 / 7, 1 / 7])


def test_fit_recovers_amplitude_phase_and_offset():
    n = np.arange(128)
    signal = 0.3 + 0.7 * np.cos(2 * np.pi * n / 128 + 0.4)
    amplitude, phase, offset = tone.fit_tone(signal, 1 / 128)
    assert amplitude == pytest.approx(0.7, abs=1e-9)
    assert phase == pytest.approx(0.4, abs=1e-9)
    assert offset == pytest.approx(0.3, abs=1e-9)


def test_fit_tells_a_sign_swap_by_phase():
    n = np.arange(100)
    _, phase, _ = tone.fit_tone(-np.sin(2 * np.pi * 0.013 * n), 0.013)
    assert phase == pytest.approx(np.pi / 2, abs=1e-9)


def test_quantised_tone_error_is_small():
    # an ideal second-order loop with the 8-level quantizer
    n = np.arange(144)
    x = 10 ** (-3 / 20) * np.sin(2 * np.pi * n / 128)
    i1 = q = 0.0
    codes = []
    for sample in x:
        m = int(np.clip(np.floor(q * 3.5 + 4), 0, 7))
        y = (2 * m - 7) / 7
        codes.append(m)
        previous = i1
        i1 = i1 + 0.5 * (sample - y)
        q = q + previous + 2 * (i1 - previous)
    error = tone.tone_error_pct_fs(codes[16:], x[16:], 1 / 128)
    assert error < 2


def test_half_amplitude_output_is_caught():
    n = np.arange(128)
    x = 0.7 * np.sin(2 * np.pi * n / 128)
    codes = np.round((0.5 * x * 7 + 7) / 2)
    assert tone.tone_error_pct_fs(codes, x, 1 / 128) > 30


@pytest.mark.parametrize("bad", [[], [1.0, np.nan] * 8, [0.1] * 4])
def test_garbled_samples_fail(bad):
    with pytest.raises(ValueError):
        tone.fit_tone(bad, 1 / 128)


@pytest.mark.parametrize("bad", [[8, 1, 2], [-1, 0], [2.5, 3]])
def test_codes_out_of_range_fail(bad):
    with pytest.raises(ValueError):
        tone.codes_to_fs(bad)


def test_frequency_outside_band_fails():
    with pytest.raises(ValueError):
        tone.fit_tone(np.zeros(64), 0.6)


def test_triangular_weights_rise_to_the_middle():
    weights = tone.triangular_weights(64)
    assert weights.sum() == pytest.approx(1)
    assert weights[0] == pytest.approx(1 / 1056)
    assert weights[31] == weights[32] == pytest.approx(32 / 1056)
    assert np.all(weights == weights[::-1])


def test_weighted_mean_favours_the_middle():
    codes = np.full(64, 4)
    codes[0] = 7
    codes[32] = 7
    # an end code counts 1/1056 and a middle code 32/1056, each 6/7 FS above 1/7 FS
    mean = tone.weighted_mean_fs(codes)
    assert mean == pytest.approx(1 / 7 + 6 / 7 * 33 / 1056, abs=1e-12)
    codes[0], codes[32] = 4, 4
    codes[1] = 7
    assert tone.weighted_mean_fs(codes) == pytest.approx(1 / 7 + 6 / 7 * 2 / 1056, abs=1e-12)


@pytest.mark.parametrize("bad", [[], [3], [1, 2, 3], [1, 9]])
def test_weighted_mean_refuses_short_odd_or_bad_records(bad):
    with pytest.raises(ValueError):
        tone.weighted_mean_fs(bad)
