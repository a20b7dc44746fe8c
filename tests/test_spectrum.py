import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import spectrum  # noqa: E402

N = spectrum.RECORD
TONE_BIN = 61
AMPLITUDE = 10 ** (-3 / 20)
n = np.arange(N)


def tone(bin_position=TONE_BIN, amplitude=AMPLITUDE, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_position * n / N + phase)


def band_noise(first, last, rms, seed):
    # white noise confined to bins first to last
    rng = np.random.default_rng(seed)
    bins = np.zeros(N // 2 + 1, dtype=complex)
    bins[first : last + 1] = rng.normal(size=last - first + 1) + 1j * rng.normal(size=last - first + 1)
    noise = np.fft.irfft(bins, N)
    return noise * rms / np.sqrt(np.mean(noise**2))


def in_band_power(noise):
    taper = spectrum.window(N)
    power = np.abs(np.fft.rfft(noise * taper)) ** 2 * 4 / (N * np.sum(taper**2))
    return np.sum(power[1:513]) / 2


@pytest.mark.parametrize("seed", [1, 2, 3, 4, 5])
def test_sndr_matches_the_noise_of_the_record(seed):
    noise = np.random.default_rng(seed).normal(0, 3e-3, N)
    expected = 10 * np.log10(AMPLITUDE**2 / 2 / in_band_power(noise))
    assert spectrum.sndr_db(tone() + noise, TONE_BIN) == pytest.approx(expected, abs=0.2)


def test_full_scale_levels():
    assert spectrum.power_dbfs(tone(amplitude=1.0), 61 * 8e6 / N) == pytest.approx(0.0, abs=0.01)
    assert spectrum.power_dbfs(tone(), 61 * 8e6 / N) == pytest.approx(-3.0, abs=0.01)


def test_power_off_the_bin_grid():
    # 100 kHz is bin 409.6
    ripple = 1e-3 * np.sin(2 * np.pi * 100e3 * n / 8e6)
    assert spectrum.power_dbfs(ripple, 100e3) == pytest.approx(-60.0, abs=0.05)


@pytest.mark.parametrize("spur_bin, counted", [(508, True), (520, False)])
def test_band_ends_at_125_khz(spur_bin, counted):
    # a spur at bin 508 lies wholly in band, one at bin 520 wholly outside
    spur = 1e-3 * np.sin(2 * np.pi * spur_bin * n / N)
    noise = band_noise(1, 512, 1e-6, 9)
    sndr = spectrum.sndr_db(tone() + spur + noise, TONE_BIN)
    if counted:
        assert sndr == pytest.approx(20 * np.log10(AMPLITUDE / 1e-3), abs=0.05)
    else:
        assert sndr > 110


def test_doubled_noise_power_costs_3_db():
    noise = np.random.default_rng(11).normal(0, 3e-3, N)
    once = spectrum.sndr_db(tone() + noise, TONE_BIN)
    twice = spectrum.sndr_db(tone() + np.sqrt(2) * noise, TONE_BIN)
    assert once - twice == pytest.approx(3.01, abs=0.05)


def test_tone_and_dc_leakage_is_excluded():
    # a clean tone on a DC offset, with faint noise
    noise = band_noise(1, 512, 1e-5, 3)
    assert spectrum.sndr_db(0.4 + tone() + noise, TONE_BIN) > 90


@pytest.mark.parametrize("heights", [(1e-3, 3e-4), (3e-4, 1e-3)])
def test_sfdr_picks_the_larger_spur(heights):
    noise = band_noise(1, 512, 1e-6, 5)
    signal = tone() + heights[0] * np.sin(2 * np.pi * 122 * n / N) + heights[1] * np.sin(2 * np.pi * 183 * n / N)
    expected = 20 * np.log10(AMPLITUDE / max(heights))
    assert spectrum.sfdr_dbc(signal + noise, TONE_BIN) == pytest.approx(expected, abs=0.05)


def test_codes_map_to_levels():
    codes = np.tile([0, 7, 3, 4], N // 4)
    assert np.allclose(spectrum.levels(codes)[:4], [-1, 1, -1 / 7, 1 / 7])


@pytest.mark.parametrize(
    "record",
    [None, np.zeros(0), np.zeros(N - 1), np.zeros((2, N // 2)), np.full(N, np.nan), ["x"] * N],
)
def test_missing_short_or_garbled_record_fails(record):
    with pytest.raises(ValueError):
        spectrum.sndr_db(record, TONE_BIN)


@pytest.mark.parametrize("codes", [np.full(N, 8), np.full(N, -1), np.full(N, 2.5)])
def test_codes_out_of_range_fail(codes):
    with pytest.raises(ValueError):
        spectrum.levels(codes)


@pytest.mark.parametrize("bin_position", [0, 2, 510, 61.5])
def test_tone_outside_the_band_fails(bin_position):
    with pytest.raises(ValueError):
        spectrum.sndr_db(tone(), bin_position)


RIPPLE_HZ = 100e3


def ripple(level_dbfs):
    return 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * RIPPLE_HZ * n / 8e6 + 0.7)


def floor(seed, rms=3e-5):
    # noise over bins 380 to 440, around 100 kHz (bin 409.6)
    return band_noise(380, 440, rms, seed)


def test_floor_level_in_the_spur_bins():
    level = spectrum.power_dbfs(floor(21), RIPPLE_HZ)
    assert -100 < level < -80


@pytest.mark.parametrize("level", [-60.0, -66.0])
def test_spur_above_its_floor(level):
    spur, resolved = spectrum.spur_above_floor_dbfs(ripple(level) + floor(21), floor(22), RIPPLE_HZ)
    assert resolved
    assert spur == pytest.approx(level, abs=0.3)


@pytest.mark.parametrize("power_ratio, above_db, resolved", [(3.0, 3.01, True), (1.5, 1.76, False)])
def test_floor_is_subtracted_in_the_same_bins(power_ratio, above_db, resolved):
    # a record holding the floor's own waveform scaled has an exactly known excess
    alone = floor(22)
    spur, found = spectrum.spur_above_floor_dbfs(np.sqrt(power_ratio) * alone, alone, RIPPLE_HZ)
    assert found == resolved
    assert spur - spectrum.power_dbfs(alone, RIPPLE_HZ) == pytest.approx(above_db, abs=0.01)


def test_spur_below_its_floor_is_bounded_by_the_records():
    signal, alone = ripple(-130) + floor(21), floor(22)
    spur, resolved = spectrum.spur_above_floor_dbfs(signal, alone, RIPPLE_HZ)
    assert not resolved
    bound = max(spectrum.power_dbfs(signal, RIPPLE_HZ), spectrum.power_dbfs(alone, RIPPLE_HZ))
    assert spur == pytest.approx(bound, abs=1e-9)


def test_swapped_records_are_not_taken_for_a_spur():
    spur, resolved = spectrum.spur_above_floor_dbfs(floor(22), ripple(-60) + floor(21), RIPPLE_HZ)
    assert not resolved
    assert spur == pytest.approx(-60, abs=0.3)


@pytest.mark.parametrize(
    "signal, alone",
    [(None, np.zeros(N)), (np.zeros(N - 1), floor(22)), (np.full(N, np.nan), floor(22)), (floor(21), np.zeros(N))],
)
def test_missing_short_garbled_or_empty_floor_fails(signal, alone):
    with pytest.raises(ValueError):
        spectrum.spur_above_floor_dbfs(signal, alone, RIPPLE_HZ)
