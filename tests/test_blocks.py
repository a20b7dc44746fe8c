import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import spice  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
VDDD = 1.8


def first_order_step(tau, start=5e-9, stop=65e-9, before=0.0, final=-0.04, kick=0.025):
    # feedthrough jumps the wrong way at the edge, then a first-order approach
    time = np.concatenate([np.linspace(0, start, 20), np.linspace(start + 1e-12, stop, 3000)])
    elapsed = np.clip(time - start, 0, None)
    wave = final + (before + kick - final) * np.exp(-elapsed / tau)
    return time, np.where(time < start, before, wave)


def slewed_step(rate, tau, start=65e-9, stop=125e-9, before=-0.04, final=0.42, kick=-0.3):
    # a spike against the step, a ramp at the slew rate, then linear settling
    time = np.linspace(0, stop, 25001)
    wave = np.full_like(time, before)
    level = before + kick
    for index in range(1, time.size):
        dt = time[index] - time[index - 1]
        if time[index] < start + 1e-9:
            continue
        wanted = (final - level) / tau
        level += np.clip(wanted, -rate, rate) * dt
        wave[index] = level
    spike = (time >= start) & (time < start + 1e-9)
    wave[spike] = before + kick * (time[spike] - start) / 1e-9
    return time, wave


# figures from ngspice output

def test_figures_come_from_an_ngspice_log():
    text = (CASES / "blocks_ota1.log").read_text()
    figures = blocks.read_figures(text, ["output_cm", "output_difference", "gain", "cs_ci1_ratio", "swing"])
    assert figures["gain"] == pytest.approx(567.081)
    assert figures["output_difference"] == pytest.approx(-2.16616e-11)
    assert figures["swing"] == pytest.approx(0.575391)


def test_missing_figure_fails():
    text = (CASES / "blocks_ota1.log").read_text()
    with pytest.raises(ValueError, match="tau"):
        blocks.read_figures(text, ["gain", "tau"])


@pytest.mark.parametrize("line", ["gain = ", "gain = 5.6.7", "gain = nan", "gain = inf"])
def test_garbled_figure_fails(line):
    with pytest.raises(ValueError):
        blocks.read_figures(f"swing = 0.5\n{line}\n", ["gain", "swing"])


def test_figure_printed_twice_differently_fails():
    with pytest.raises(ValueError, match="twice"):
        blocks.read_figures("gain = 100\ngain = 200\n", ["gain"])


# time constant

@pytest.mark.parametrize("tau", [1.5e-9, 3.5e-9, 9.3e-9])
@pytest.mark.parametrize("final", [-0.04, 0.08])
def test_time_constant_of_a_first_order_step(tau, final):
    time, wave = first_order_step(tau, final=final, kick=-0.6 * final)
    assert blocks.step_time_constant(time, wave, 5e-9, 65e-9) == pytest.approx(tau, rel=0.01)


def test_unsettled_step_still_gives_its_time_constant():
    time, wave = first_order_step(20e-9)
    assert blocks.step_time_constant(time, wave, 5e-9, 65e-9) == pytest.approx(20e-9, rel=0.01)


def test_time_constant_needs_a_step_and_a_record():
    time, wave = first_order_step(3e-9)
    with pytest.raises(ValueError, match="did not step"):
        blocks.step_time_constant(time, np.zeros_like(wave), 5e-9, 65e-9)
    with pytest.raises(ValueError, match="cover"):
        blocks.step_time_constant(time[:1500], wave[:1500], 5e-9, 65e-9)
    wave[2000] = np.nan
    with pytest.raises(ValueError, match="not numbers"):
        blocks.step_time_constant(time, wave, 5e-9, 65e-9)


def test_ringing_step_is_not_taken_for_a_first_order_one():
    time = np.linspace(0, 65e-9, 5000)
    elapsed = np.clip(time - 5e-9, 0, None)
    wave = -0.04 * (1 - np.exp(-elapsed / 4e-9) * np.cos(2 * np.pi * elapsed / 12e-9))
    with pytest.raises(ValueError, match="single exponential"):
        blocks.step_time_constant(time, wave, 5e-9, 65e-9)


def test_slow_pole_sets_the_time_constant():
    time, fast = first_order_step(2e-9)
    _, slow = first_order_step(20e-9)
    assert blocks.step_time_constant(time, (fast + slow) / 2, 5e-9, 65e-9) == pytest.approx(20e-9, rel=0.03)


# slew

@pytest.mark.parametrize("rate", [40e6, 80e6])
def test_slew_rate_of_a_rising_step(rate):
    time, wave = slewed_step(rate, 3.5e-9)
    assert blocks.slew_rate(time, wave, 65e-9, 125e-9) == pytest.approx(rate, rel=0.02)


def test_slew_rate_of_a_falling_step():
    time, wave = slewed_step(60e6, 3.5e-9)
    assert blocks.slew_rate(time, -wave, 65e-9, 125e-9) == pytest.approx(60e6, rel=0.02)


def test_spike_against_the_step_is_not_the_slew_rate():
    # the spike runs at 300 V/us the wrong way
    time, wave = slewed_step(50e6, 3.5e-9)
    assert blocks.slew_rate(time, wave, 65e-9, 125e-9) < 60e6


def test_slew_rate_needs_a_step():
    time, wave = slewed_step(50e6, 3.5e-9)
    with pytest.raises(ValueError):
        blocks.slew_rate(time, np.full_like(wave, 0.1), 65e-9, 125e-9)


# settled common mode

def test_settled_level_of_a_geometric_approach():
    levels = 0.8566 + 0.032 * 0.73 ** np.arange(8)
    assert blocks.settled_level(levels) == pytest.approx(0.8566, abs=1e-5)
    assert blocks.settled_level(0.9 - 0.02 * 0.5 ** np.arange(8)) == pytest.approx(0.9, abs=1e-5)


def test_settled_level_of_a_flat_record():
    assert blocks.settled_level(np.full(8, 0.875)) == pytest.approx(0.875)


def test_settled_level_of_a_wandering_record_is_its_mean():
    levels = 0.8995 + np.array([0.0, -0.2, -0.3, -0.1, 0.1, -0.2, 0.05, -0.15]) * 1e-3
    assert blocks.settled_level(levels) == pytest.approx(np.mean(levels), abs=1e-9)
    with pytest.raises(ValueError):
        blocks.settled_level(0.8995 + np.array([0.0, -3.0, 0.0, -3.0, 0.0, -3.0, 0.0, -3.0]) * 1e-3)


@pytest.mark.parametrize("levels", [[0.9, 0.88, 0.87], [0.9, np.nan, 0.87, 0.86], [0.9, 0.85, 0.9, 0.85, 0.9, 0.85, 0.9, 0.85]])
def test_settled_level_fails_on_short_garbled_or_ringing_records(levels):
    with pytest.raises(ValueError):
        blocks.settled_level(levels)


# threshold search

def search_record(first_thresholds, second_thresholds, commons, first=10, second=9, step=0.5e-9):
    # the deck's schedule, with ideal comparators deciding at the read instant
    time = np.arange(0, (first + second) * spice.PERIOD, step)
    table = {"time": time, "v(mid)": np.full_like(time, VDDD / 2)}
    cycle = np.floor(time / spice.PERIOD).astype(int)
    phase = time - cycle * spice.PERIOD
    table["v(common)"] = np.where(cycle < first, commons[0], commons[1])
    for j in range(blocks.COMPARATORS):
        offset, applied, bits = 0.0, [], []
        for k in range(first + second):
            threshold = first_thresholds[j] if k < first else second_thresholds[j]
            bit = blocks.NOMINAL_THRESHOLDS[j] + offset > threshold
            applied.append(offset)
            bits.append(bit)
            step_size = blocks.SPAN_FIRST / 2 ** (k + 1) if k < first else blocks.SPAN_SECOND / 2 ** (k - first + 1)
            offset += -step_size if bit else step_size
        after = np.array(applied[1:] + [offset])
        table[f"v(offset{j})"] = np.where(phase < 100.5e-9, np.array(applied)[cycle], after[cycle])
        valid = (phase > 56e-9) & (phase < 124e-9)
        table[f"v(raw{j})"] = np.where(valid & np.array(bits)[cycle], VDDD, 0.0)
    return table


FIRST = [-0.405, -0.2668, -0.1325, -0.0002, 0.1311, 0.2689, 0.4052]
SECOND = [-0.3547, -0.2371, -0.1189, 0.0001, 0.1183, 0.2372, 0.3561]


def test_thresholds_come_back_at_both_common_modes():
    table = search_record(FIRST, SECOND, (0.8585, 0.9))
    first, second, common_first, common_second = blocks.search_thresholds(table, 10, 9)
    assert first == pytest.approx(FIRST, abs=0.26e-3)
    assert second == pytest.approx(SECOND, abs=0.26e-3)
    assert (common_first, common_second) == (0.8585, 0.9)


def test_threshold_outside_the_window_fails():
    outside = list(FIRST)
    outside[0] = blocks.NOMINAL_THRESHOLDS[0] - 0.3
    with pytest.raises(ValueError, match="comparator 0 lies outside"):
        blocks.search_thresholds(search_record(outside, SECOND, (0.8585, 0.9)), 10, 9)


def test_inverted_decisions_fail():
    table = search_record(FIRST, SECOND, (0.8585, 0.9))
    for j in range(blocks.COMPARATORS):
        table[f"v(raw{j})"] = VDDD - table[f"v(raw{j})"]
    with pytest.raises(ValueError):
        blocks.search_thresholds(table, 10, 9)


def test_decision_read_against_the_search_fails():
    table = search_record(FIRST, SECOND, (0.8585, 0.9))
    cycle = (table["time"] >= 4 * spice.PERIOD) & (table["time"] < 5 * spice.PERIOD)
    table["v(raw5)"] = np.where(cycle, VDDD - table["v(raw5)"], table["v(raw5)"])
    with pytest.raises(ValueError, match="comparator 5 had not decided when read in cycle 4"):
        blocks.search_thresholds(table, 10, 9)


def test_search_record_without_a_comparator_fails():
    table = search_record(FIRST, SECOND, (0.8585, 0.9))
    del table["v(raw4)"]
    with pytest.raises(ValueError, match="raw4"):
        blocks.search_thresholds(table, 10, 9)


def test_common_mode_moving_within_a_search_fails():
    table = search_record(FIRST, SECOND, (0.8585, 0.9))
    table["v(common)"] = table["v(common)"] + 1e-3 * (table["time"] > 5 * spice.PERIOD) * (table["time"] < 10 * spice.PERIOD)
    with pytest.raises(ValueError, match="common mode"):
        blocks.search_thresholds(table, 10, 9)


@pytest.mark.parametrize("output_cm, second", [(0.8585, 0.9), (0.93, 0.9), (0.89, 0.915), (0.91, 0.885), (0.9, 0.875)])
def test_second_common_mode_lies_apart(output_cm, second):
    assert blocks.second_common_mode(output_cm) == pytest.approx(second)


# operating point and the written file

def test_operating_point_off_its_levels_fails():
    good = {"gain": 103.5, "output_cm": 0.9003, "output_difference": -0.003, "summing_cm": 0.5024}
    blocks.check_operating_point("ota2", good)
    for name, value in [("gain", -103.5), ("output_cm", 0.84), ("output_difference", 0.05), ("summing_cm", 0.43)]:
        with pytest.raises(ValueError):
            blocks.check_operating_point("ota2", {**good, name: value})


def complete():
    pair = {"p": 2.77e-12, "n": 2.771e-12}
    return {
        "units_f": {"p": [2.065e-13] * 7, "n": [2.064e-13] * 7},
        "integrator1_f": pair,
        "sample2_f": {"p": 1.24e-13, "n": 1.239e-13},
        "feedforward_f": {"p": 2.48e-13, "n": 2.477e-13},
        "integrator2_f": {"p": 1.24e-13, "n": 1.238e-13},
        "integrator2": {"sample_gain": 0.951, "feedforward_gain": 1.901, "leak": 0.0102, "offset_v": 1.6e-6,
                        "unsettled_share": 0.0196, "misfit_v": 2.5e-5},
        "ota1": {"gain": 567.1, "tau_s": 3.52e-9, "slew_v_per_s": 8.16e7, "swing_v": 0.575, "limit_v": 0.71,
                 "thermal_inband_v": 17.7e-6, "flicker_inband_v": 13.4e-6},
        "ota2": {"gain": 103.5, "tau_s": 9.33e-9, "slew_v_per_s": 7.98e7, "swing_v": 0.667, "limit_v": 0.78, "output_cm_v": 0.8585},
        "thresholds_v": list(FIRST),
        "threshold_cm_gain": [1.21, 0.70, 0.32, 0.01, -0.32, -0.70, -1.21],
        "vdda_coupling": 8.3e-5,
    }


def test_blocks_file_carries_every_key(tmp_path):
    context = {"corner": "tt", "temperature_c": 27.0, "seed": 3}
    path = blocks.write_blocks(tmp_path / "blocks.json", complete(), context)
    written = json.loads(path.read_text())
    assert written["seed"] == 3
    assert written["units_f"]["n"][6] == pytest.approx(2.064e-13)
    assert written["ota2"]["output_cm_v"] == pytest.approx(0.8585)
    assert set(written) == {"corner", "temperature_c", "seed", *complete()}


@pytest.mark.parametrize("damage", ["missing", "short", "nan", "negative", "no_leak", "no_noise"])
def test_incomplete_blocks_are_not_written(tmp_path, damage):
    values = complete()
    if damage == "missing":
        del values["ota2"]["output_cm_v"]
    elif damage == "no_leak":
        del values["integrator2"]["leak"]
    elif damage == "no_noise":
        values["ota1"]["flicker_inband_v"] = math.nan
    elif damage == "short":
        values["thresholds_v"] = values["thresholds_v"][:6]
    elif damage == "nan":
        values["ota1"]["tau_s"] = math.nan
    else:
        values["vdda_coupling"] = -1e-4
    with pytest.raises((KeyError, ValueError)):
        blocks.write_blocks(tmp_path / "blocks.json", values, {"corner": "tt", "temperature_c": 27.0, "seed": None})
    assert not (tmp_path / "blocks.json").exists()


# second integrator

def integrator_record(sample=1.035, feedforward=1.79, leak=0.012, offset=0.4e-3, unsettled=0.05, levels=None):
    # the clocked run's sequence through a known charge balance
    levels = np.concatenate([[0.0], blocks.EXCITATION_V]) if levels is None else np.asarray(levels)
    settled = [0.0]
    for n in range(1, levels.size):
        settled.append((1 - leak) * settled[-1] + sample * levels[n - 1] + feedforward * (levels[n] - levels[n - 1]) + offset)
    settled = np.array(settled)
    read = settled - unsettled * np.diff(settled, prepend=0.0)
    return levels, read, settled


def test_second_integrator_of_known_coefficients():
    found = blocks.integrator2_fit(*integrator_record())
    assert found["sample_gain"] == pytest.approx(1.035, abs=1e-9)
    assert found["feedforward_gain"] == pytest.approx(1.79, abs=1e-9)
    assert found["leak"] == pytest.approx(0.012, abs=1e-9)
    assert found["offset_v"] == pytest.approx(0.4e-3, abs=1e-12)
    assert found["unsettled_share"] == pytest.approx(0.05, abs=1e-9)
    assert found["misfit_v"] < 1e-12


@pytest.mark.parametrize("name, changes", [("sample_gain", {"sample": 2.07}), ("feedforward_gain", {"feedforward": 3.58}),
                                           ("unsettled_share", {"unsettled": 0.1})])
def test_second_integrator_follows_a_doubled_coefficient(name, changes):
    found = blocks.integrator2_fit(*integrator_record(**changes))
    assert found[name] == pytest.approx(2 * blocks.integrator2_fit(*integrator_record())[name], rel=1e-9)


def test_second_integrator_of_swapped_outputs_fails():
    levels, read, settled = integrator_record()
    with pytest.raises(ValueError, match="a2"):
        blocks.integrator2_fit(levels, -read, -settled)


def test_second_integrator_read_a_cycle_late_fails():
    levels, read, settled = integrator_record()
    with pytest.raises(ValueError):
        blocks.integrator2_fit(levels[1:], read[:-1], settled[:-1])


def test_settled_and_read_values_swapped_fail():
    levels, read, settled = integrator_record()
    with pytest.raises(ValueError, match="unsettled"):
        blocks.integrator2_fit(levels, settled, read)


@pytest.mark.parametrize("damage", ["short", "nan", "mismatched", "still"])
def test_short_garbled_or_still_records_fail(damage):
    levels, read, settled = integrator_record()
    if damage == "short":
        levels, read, settled = levels[:12], read[:12], settled[:12]
    elif damage == "nan":
        read = read.copy()
        read[5] = np.nan
    elif damage == "mismatched":
        settled = settled[:-1]
    else:
        levels, read, settled = integrator_record(levels=np.zeros(21))
    with pytest.raises(ValueError):
        blocks.integrator2_fit(levels, read, settled)


def test_excitation_follows_the_step_shape():
    shape = (np.array([0.0, 1e-9, 2e-9]), np.array([0.0, -0.5, 1.0]))
    text = blocks.excitation_sources([0.1, -0.1], shape, zero=1, period=10e-9)
    line = text.split("\nvexciten")[0].replace("\n+ ", " ")
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(values[0::2], values[1::2]))
    start = 10e-9 + blocks.EXCITATION_DELAY
    assert points[0] == (0.0, 0.0)
    assert points[1:4] == [pytest.approx((start, 0.0)), pytest.approx((start + 1e-9, -0.025)), pytest.approx((start + 2e-9, 0.05))]
    assert points[-1] == pytest.approx((start + 12e-9, -0.05))


def test_step_shape_of_a_first_order_step():
    # the kick of half the step against it at 5 ns, then a 3 ns approach
    time, wave = first_order_step(3e-9, kick=0.02)
    offsets, shape = blocks.step_shape(time, wave, start=4e-9)
    assert shape[0] == pytest.approx(0.0, abs=1e-9)
    assert shape[-1] == pytest.approx(1.0, abs=1e-6)
    assert np.interp(2e-9, offsets, shape) == pytest.approx(1 - 1.5 * math.exp(-1 / 3), abs=0.01)
    assert np.interp(7e-9, offsets, shape) == pytest.approx(1 - 1.5 * math.exp(-2), abs=0.01)


@pytest.mark.parametrize("tau, final", [(3e-9, 0.0), (30e-9, -0.04)])
def test_step_shape_needs_a_settled_step(tau, final):
    time, wave = first_order_step(tau, final=final, kick=0.0)
    with pytest.raises(ValueError):
        blocks.step_shape(time, wave)


@pytest.mark.parametrize("level, error", [(0.9, 0.0), (0.856, -44.0), (0.9042, 4.2)])
def test_common_mode_error_is_signed(level, error):
    assert blocks.common_mode_error_mv(level) == pytest.approx(error, abs=1e-9)


@pytest.mark.parametrize("level", [None, math.nan, "0.9"])
def test_common_mode_error_needs_a_number(level):
    with pytest.raises(ValueError):
        blocks.common_mode_error_mv(level)


# simulator failures

def test_failed_simulation_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "DECKS", CASES)
    with pytest.raises(RuntimeError, match="ngspice failed"):
        blocks.Runner(tmp_path, []).deck("absent")


def test_missing_record_raises(tmp_path):
    with pytest.raises(RuntimeError, match="was not written"):
        blocks.Runner(tmp_path, []).table("ota1_steps.txt")


def test_unknown_part_is_refused(tmp_path):
    with pytest.raises(ValueError, match="parts"):
        blocks.run(tmp_path, [], ["capacitors", "ripple"])


def test_limit_below_swing_fails(tmp_path):
    document = complete()
    document["ota2"]["limit_v"] = 0.5
    with pytest.raises(ValueError):
        blocks.write_blocks(tmp_path / "blocks.json", document, {"corner": "tt", "temperature_c": 27.0, "seed": None})
