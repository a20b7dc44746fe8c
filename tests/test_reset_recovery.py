import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import record  # noqa: E402
import reset_recovery  # noqa: E402

STEP = 0.5e-9
VDDD = 1.8
PERIOD = record.PERIOD


def square(time, rise, fall):
    phase = np.mod(time, PERIOD)
    return np.where((phase >= rise) & (phase < fall), VDDD, 0.0)


def synthetic_run(cycles=40, pin_release=155e-9, release=250.5e-9, pulse=None, q_levels=None, window=0b0000111):
    """A run whose every figure is known: Q at the end of each phi2 follows q_levels."""
    time = np.arange(0, cycles * PERIOD + STEP / 2, STEP)
    table = {"time": time, "v(vddd)": np.full(time.size, VDDD)}
    table["v(phi1)"] = square(time, 0, 57e-9)
    table["v(rst_n)"] = np.where(time >= pin_release, VDDD, 0.0)
    held = time < release
    if pulse is not None:
        start, end = pulse
        table["v(rst_n)"] = np.where((time >= start) & (time < start + 20e-9), 0.0, table["v(rst_n)"])
        held |= (time >= start + 1e-9) & (time < end)
    table["v(xdut.hold_b)"] = np.where(held, 0.0, VDDD)
    table["v(xdut.p2)"] = np.where(held, 0.0, square(time, 62.5e-9, 119.5e-9))

    # DAC bits hold the window in the first phi2 after each release and the thermometer of 6 after it
    cycle = np.floor(time / PERIOD).astype(int)
    first = np.zeros(time.size, dtype=bool)
    for moment in [release] + ([pulse[1]] if pulse else []):
        first |= cycle == int(np.floor(moment / PERIOD))
    for i in range(7):
        chosen = np.where(first, (window >> i) & 1, i < 6)
        table[f"v(xdut.b{i})"] = np.where(chosen, VDDD, 0.0)

    levels = np.zeros(cycles) if q_levels is None else np.asarray(q_levels, dtype=float)
    q = levels[cycle.clip(0, cycles - 1)]
    table["v(xdut.qp)"] = 0.9 + q / 2
    table["v(xdut.qn)"] = 0.9 - q / 2
    i1 = 0.5 * q
    table["v(xdut.i1p)"] = 0.9 + i1 / 2
    table["v(xdut.i1n)"] = 0.9 - i1 / 2
    for name in ("v(code0)", "v(code1)", "v(code2)"):
        table[name] = np.zeros(time.size)
    return table


def steady_with_excursion(cycles, start, length):
    # alternation between 0.10 and 0.20 V, with a decaying excursion after the release
    levels = np.where(np.arange(cycles) % 2, 0.2, 0.1)
    levels[:start] = 0.0
    levels[start:start + length] = 0.6 - 0.01 * np.arange(length)
    return levels


def test_release_figures_are_read():
    table = synthetic_run(q_levels=steady_with_excursion(40, 2, 9))
    figures = reset_recovery.recovery(table)
    assert figures["release_cycle"] == 2
    assert figures["release_delay_ns"] == pytest.approx(0.5, abs=0.05)
    assert figures["first_count"] == 3
    assert figures["first_window_start"] == 0
    assert figures["regulating_cycles"] == 9
    assert figures["q_peak_v"] == pytest.approx(0.6)
    assert figures["i1_peak_v"] == pytest.approx(0.3)
    assert "pulse_first_count" not in figures


def test_window_start_wraps():
    assert reset_recovery.window_start([1, 1, 0, 0, 0, 0, 1]) == 6
    assert reset_recovery.window_start([0, 0, 1, 1, 0, 0, 0]) == 2
    assert reset_recovery.window_start([1] * 7) == -1
    assert reset_recovery.window_start([0] * 7) == -1


def test_negative_excursion_counts_by_size():
    levels = steady_with_excursion(40, 2, 9)
    levels[3] = -0.8
    figures = reset_recovery.recovery(synthetic_run(q_levels=levels))
    assert figures["q_peak_v"] == pytest.approx(0.8)


def test_pulse_gives_second_release():
    levels = np.concatenate([steady_with_excursion(40, 2, 9), steady_with_excursion(32, 1, 5)])
    table = synthetic_run(cycles=72, pulse=(5080e-9, 5125.5e-9), q_levels=levels, window=0b0011100)
    figures = reset_recovery.recovery(table)
    assert figures["pulse_release_cycle"] == 41
    assert figures["pulse_assert_ns"] == pytest.approx(1.0, abs=0.05)
    assert figures["pulse_first_window_start"] == 2
    assert figures["pulse_regulating_cycles"] == 5
    assert figures["regulating_cycles"] == 9


def test_no_release_fails():
    table = synthetic_run(release=10.0)
    with pytest.raises(ValueError, match="never released"):
        reset_recovery.recovery(table)


def test_missing_phase2_fails():
    table = synthetic_run(q_levels=steady_with_excursion(40, 2, 9))
    table["v(xdut.p2)"] = np.zeros(table["time"].size)
    with pytest.raises(ValueError, match="no phi2"):
        reset_recovery.recovery(table)


def test_short_run_fails():
    table = synthetic_run(cycles=20)
    with pytest.raises(ValueError, match="too few"):
        reset_recovery.recovery(table)


def test_missing_column_fails():
    table = synthetic_run(q_levels=steady_with_excursion(40, 2, 9))
    del table["v(xdut.qp)"]
    with pytest.raises((ValueError, KeyError)):
        reset_recovery.recovery(table)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "recovery.txt"
    path.write_text("time v(vddd)\n0 1.8\n1e-9\n")
    with pytest.raises(ValueError, match="garbled"):
        record.read_table(path)


def test_margin_is_one_threshold_step():
    # the steady range is 0.1 to 0.2 V, so 0.32 V lies outside it by more than a step and 0.30 V within
    levels = steady_with_excursion(40, 2, 9)
    levels[11] = 0.33
    assert reset_recovery.recovery(synthetic_run(q_levels=levels))["regulating_cycles"] == 10
    levels[11] = 0.30
    assert reset_recovery.recovery(synthetic_run(q_levels=levels))["regulating_cycles"] == 9
