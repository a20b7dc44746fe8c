import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import overload  # noqa: E402
import run  # noqa: E402
import spectrum  # noqa: E402

BOLTZMANN = 1.380649e-23
PERIOD_SETTLE_S = 55e-9


def distinct_blocks():
    blocks = run.ideal_blocks()
    blocks["units_f"] = {"p": [(200 + i) * 1e-15 for i in range(7)], "n": [(210 + i) * 1e-15 for i in range(7)]}
    blocks["integrator1_f"] = {"p": 2.7e-12, "n": 2.9e-12}
    return blocks


def forced_start(word, dc_fs, rotate=False):
    # the frozen pointer selects units 0 up, from zero state at the first registered cycle
    raw = [0] * run.FIRST_DECISION + [word]
    return run.stimulus(cycles=2, dc_fs=dc_fs, rotate=rotate, start={"raw": raw, "i1_v": 0.0, "q_v": 0.0})


def ideal_step(blocks, selected, dc_fs, gain=math.inf):
    vinp, vinn = 0.9 + 0.4 * dc_fs, 0.9 - 0.4 * dc_fs
    total = 0.0
    for side, vin, high, low, sign in (("p", vinp, 1.3, 0.5, 1), ("n", vinn, 0.5, 1.3, -1)):
        units = blocks["units_f"][side]
        charge = sum(c * (vin - (high if i in selected else low)) for i, c in enumerate(units))
        feedback = blocks["integrator1_f"][side]
        total += sign * charge / (feedback * (1 + 1 / gain) + sum(units) / gain)
    return total


@pytest.fixture
def folder(tmp_path):
    return tmp_path / "model"


def test_parameters_follow_the_circuit_numbering():
    blocks = distinct_blocks()
    blocks["corner"] = "ss_hot"
    blocks["temperature_c"] = 125.0
    blocks["thresholds_v"] = [0.01 * j for j in range(7)]
    blocks["threshold_cm_gain"] = [0.5] * 7
    blocks["ota2"]["output_cm_v"] = 1.0
    blocks["ota1"].update(thermal_inband_v=20.6e-6, flicker_inband_v=13.2e-6)
    blocks["integrator2"].update(sample_gain=1.03, feedforward_gain=1.79, leak=0.01, unsettled_share=0.05)
    values = run.parameters(blocks)
    assert values["unit_p3_f"] == pytest.approx(203e-15)
    assert values["unit_n3_f"] == pytest.approx(213e-15)
    assert values["integrator1_p_f"] == pytest.approx(2.7e-12)
    assert values["temperature_k"] == pytest.approx(398.15)
    assert values["q_cm_v"] == pytest.approx(1.0)

    # the model adds back gain x (Q common mode - VCM)
    assert values["threshold4_v"] == pytest.approx(0.04 - 0.05)
    assert values["ota1_thermal_inband_v"] == pytest.approx(20.6e-6)
    assert values["ota1_flicker_inband_v"] == pytest.approx(13.2e-6)
    assert values["integrator2_sample_v_per_v"] == pytest.approx(1.03)
    assert values["integrator2_feedforward_v_per_v"] == pytest.approx(1.79)
    assert values["integrator2_leak_per_cycle"] == pytest.approx(0.01)
    assert values["integrator2_unsettled_share"] == pytest.approx(0.05)


def test_ideal_mismatch_follows_its_seed():
    plain = run.ideal_blocks()
    assert plain["units_f"]["p"] == [200e-15] * 7
    first = run.ideal_blocks(0.005, seed=4)
    assert first == run.ideal_blocks(0.005, seed=4)
    assert first["units_f"] != run.ideal_blocks(0.005, seed=5)["units_f"]
    spread = np.array(first["units_f"]["p"] + first["units_f"]["n"]) / 200e-15 - 1
    assert 0.001 < np.std(spread) < 0.015


def broken(change):
    blocks = run.ideal_blocks()
    change(blocks)
    return blocks


@pytest.mark.parametrize(
    "blocks",
    [
        broken(lambda b: b.pop("ota1")),
        broken(lambda b: b["units_f"]["p"].pop()),
        broken(lambda b: b.update(vdda_coupling=-1e-3)),
        broken(lambda b: b["ota2"].update(limit_v=float("nan"))),
        broken(lambda b: b["integrator1_f"].pop("n")),
        broken(lambda b: b["integrator2"].pop("leak")),
        broken(lambda b: b["integrator2"].update(noise=1.0)),
        broken(lambda b: b["ota1"].update(thermal_inband_v=-1e-6)),
        broken(lambda b: b["ota1"].pop("flicker_inband_v")),
        broken(lambda b: b.update(thresholds_v="0.1")),
        None,
    ],
)
def test_bad_blocks_fail(blocks):
    with pytest.raises(ValueError):
        run.parameters(blocks)


def write_record(folder, rows):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "record.txt"
    path.write_text("cycle code i1_v q_v\n" + "".join(f"{row}\n" for row in rows))
    return path


@pytest.mark.parametrize(
    "rows",
    [
        ["0 3 0.1 0.2", "1 4 0.1"],
        ["0 3 0.1 0.2"],
        ["0 x 0.1 0.2", "1 4 0.1 0.2"],
        ["0 3 nan 0.2", "1 4 0.1 0.2"],
        ["0 3 0.1 0.2", "2 4 0.1 0.2"],
        ["0 9 0.1 0.2", "1 4 0.1 0.2"],
    ],
)
def test_garbled_records_fail(folder, rows):
    with pytest.raises(run.ModelError):
        run.read_record(write_record(folder, rows), 0, 2)


def test_missing_record_fails(folder):
    with pytest.raises(run.ModelError):
        run.read_record(folder / "record.txt", 0, 2)


def test_good_record_reads(folder):
    code, i1, q = run.read_record(write_record(folder, ["5 3 0.1 -0.2", "6 4 0.125 0.5"]), 5, 2)
    assert list(code) == [3, 4]
    assert list(i1) == [0.1, 0.125]
    assert list(q) == [-0.2, 0.5]


@pytest.mark.parametrize("word, selected", [(0x0F, {0, 1, 2, 3}), (0x07, {0, 1, 2}), (0x55, {0, 1, 2, 3})])
def test_dac_units_and_sides(folder, word, selected):
    blocks = distinct_blocks()
    _, i1, _ = run.run(run.parameters(blocks), forced_start(word, 0.3), folder)
    assert i1[0] == pytest.approx(ideal_step(blocks, selected, 0.3), rel=1e-5)


def test_reset_feeds_back_three_units_once(folder):
    blocks = distinct_blocks()
    stimulus = run.stimulus(warmup_cycles=0, cycles=3, dc_fs=0.3)
    code, i1, q = run.run(run.parameters(blocks), stimulus, folder)
    assert list(code[:2]) == [3, 3]
    assert i1[0] == 0.0 and q[0] == 0.0
    assert i1[1] == pytest.approx(ideal_step(blocks, {0, 1, 2}, 0.3), rel=1e-5)


def test_pointer_leaves_reset_from_unit_three(folder):
    blocks = distinct_blocks()
    _, i1, _ = run.run(run.parameters(blocks), forced_start(0x0F, 0.3, rotate=True), folder)
    assert i1[0] == pytest.approx(ideal_step(blocks, {3, 4, 5, 6}, 0.3), rel=1e-5)


@pytest.mark.parametrize("raw", [[0x0F], [0x0F, 0x0F]])
def test_start_inside_reset_fails(folder, raw):
    stimulus = run.stimulus(cycles=2, start={"raw": raw, "i1_v": 0.0, "q_v": 0.0})
    with pytest.raises(ValueError):
        run.run(run.parameters(run.ideal_blocks()), stimulus, folder)


def test_finite_gain(folder):
    blocks = distinct_blocks()
    blocks["ota1"].update(gain=10.0, swing_v=100.0)
    _, i1, _ = run.run(run.parameters(blocks), forced_start(0x03, -0.2), folder)
    assert i1[0] == pytest.approx(ideal_step(blocks, {0, 1}, -0.2, gain=10.0), rel=1e-4)


def test_settling_and_slewing(folder):
    blocks = distinct_blocks()
    step = ideal_step(blocks, set(), 0.5)
    blocks["ota1"].update(tau_s=20e-9, slew_v_per_s=1e12)
    _, linear, _ = run.run(run.parameters(blocks), forced_start(0, 0.5), folder)
    assert linear[0] == pytest.approx(step * (1 - math.exp(-PERIOD_SETTLE_S / 20e-9)), rel=1e-4)

    # 20 V/us slews until 200 mV remain, then settles
    blocks["ota1"].update(tau_s=10e-9, slew_v_per_s=2e7)
    _, slewed, _ = run.run(run.parameters(blocks), forced_start(0, 0.5), folder)
    slewing_s = (abs(step) - 0.2) / 2e7
    left = 0.2 * math.exp(-(PERIOD_SETTLE_S - slewing_s) / 10e-9)
    assert slewed[0] == pytest.approx(step - math.copysign(left, step), rel=1e-4)

    # 10 V/us slews through the whole phase
    blocks["ota1"].update(tau_s=1e-9, slew_v_per_s=1e7)
    _, stopped, _ = run.run(run.parameters(blocks), forced_start(0, 0.5), folder)
    assert stopped[0] == pytest.approx(math.copysign(1e7 * PERIOD_SETTLE_S, step), rel=1e-6)


def test_limit_clips_i1(folder):
    blocks = distinct_blocks()
    blocks["ota1"]["limit_v"] = 0.3
    _, i1, _ = run.run(run.parameters(blocks), forced_start(0, 0.5), folder)
    assert i1[0] == pytest.approx(0.3, rel=1e-6)


SECOND = {"sample_gain": 1.03, "feedforward_gain": 1.79, "leak": 0.02, "offset_v": 1e-3, "unsettled_share": 0.1}


def test_second_integrator_carries_its_settled_state(folder):
    blocks = dict(distinct_blocks(), integrator2=dict(SECOND))
    raw = [0] * run.FIRST_DECISION + [0x0F]
    stimulus = run.stimulus(cycles=3, dc_fs=0.3, rotate=False, start={"raw": raw, "i1_v": 0.1, "q_v": 0.2})
    _, i1, q = run.run(run.parameters(blocks), stimulus, folder)

    # settled Q runs the charge balance, the comparators see it short by the unsettled share
    settled, before = 0.2, 0.1
    for n in range(3):
        step = SECOND["sample_gain"] * before + SECOND["feedforward_gain"] * (i1[n] - before) + SECOND["offset_v"]
        following = (1 - SECOND["leak"]) * settled + step
        assert q[n] == pytest.approx(following - SECOND["unsettled_share"] * (following - settled), abs=1e-9)
        settled, before = following, i1[n]


def test_second_integrator_stops_at_its_limit(folder):
    blocks = dict(distinct_blocks(), integrator2=dict(SECOND, sample_gain=3.0))
    blocks["ota2"]["limit_v"] = 0.25
    raw = [0] * run.FIRST_DECISION + [0x0F]
    stimulus = run.stimulus(cycles=1, dc_fs=0.0, rotate=False, start={"raw": raw, "i1_v": 0.2, "q_v": 0.0})
    _, _, q = run.run(run.parameters(blocks), stimulus, folder)
    assert q[0] == pytest.approx(0.25 * (1 - SECOND["unsettled_share"]), abs=1e-9)


def test_thresholds_decide_the_next_code(folder):
    blocks = run.ideal_blocks()
    blocks["thresholds_v"] = [t + 0.02 for t in run.ideal_thresholds()]
    blocks["threshold_cm_gain"] = [0.5] * 7
    blocks["ota2"]["output_cm_v"] = 1.0
    stimulus = run.stimulus(warmup_cycles=0, cycles=400, tone_fs=0.5, tone_bin=3, record_length=400)
    code, _, q = run.run(run.parameters(blocks), stimulus, folder)
    thresholds = np.array(blocks["thresholds_v"])
    first = run.FIRST_DECISION
    assert np.array_equal(code[first:], np.sum(q[first - 1 : -1, None] > thresholds, axis=1))


@pytest.mark.parametrize("dc_fs", [0.5, -0.5])
def test_dc_mean_follows_the_input(folder, dc_fs):
    stimulus = run.stimulus(warmup_cycles=64, cycles=1024, dc_fs=dc_fs)
    code, _, _ = run.run(run.parameters(run.ideal_blocks()), stimulus, folder)
    assert np.mean((2 * code - 7) / 7) == pytest.approx(dc_fs, abs=0.002)


def test_replay_runs_each_cycle_from_the_one_before(folder):
    values = run.parameters(dict(run.ideal_blocks(0.01, seed=2), integrator2=dict(SECOND, unsettled_share=0.0)))
    free = run.stimulus(warmup_cycles=0, cycles=40, dc_fs=0.3)
    code, i1, q = run.run(values, free, folder / "free")
    raw = [(1 << int(m)) - 1 for m in code]
    registered, replay_i1, replay_q, decided = run.replay(values, 0.3, raw, i1, q, folder / "replay")
    assert np.array_equal(registered, code[1:])
    assert np.array_equal(decided[:-1], code[2:])
    assert np.allclose(replay_i1, i1[1:], atol=1e-8)
    assert np.allclose(replay_q, q[1:], atol=1e-8)

    # a state of another cycle leaves every cycle off by its own error
    _, late_i1, _, _ = run.replay(values, 0.3, raw, np.roll(i1, 1), q, folder / "late")
    assert np.max(np.abs(late_i1 - i1[1:])) > 0.01


@pytest.mark.parametrize(
    "replay",
    [
        {"raw": [1], "i1_v": [0.0], "q_v": [0.0]},
        {"raw": [1, 3], "i1_v": [0.0], "q_v": [0.0, 0.1]},
        {"raw": [1, 300], "i1_v": [0.0, 0.1], "q_v": [0.0, 0.1]},
        {"raw": [1, 3], "i1_v": [0.0, math.nan], "q_v": [0.0, 0.1]},
        {"raw": [1, 3], "i1_v": [0.0, 0.1]},
    ],
)
def test_short_or_garbled_replay_fails(folder, replay):
    with pytest.raises(ValueError):
        run.run(run.parameters(run.ideal_blocks()), run.stimulus(replay=replay), folder)


def test_start_replays_a_run(folder):
    values = run.parameters(run.ideal_blocks(0.01, seed=2))
    free = run.stimulus(warmup_cycles=0, cycles=300, dc_fs=0.2, tone_fs=0.4, tone_bin=5, record_length=300)
    code, i1, q = run.run(values, free, folder / "free")

    # thermometer words carry the counts, which alone move the pointer
    start = 120
    raw = [(1 << int(m)) - 1 for m in code[: start + 1]]
    replay = dict(free, start={"raw": raw, "i1_v": float(i1[start - 1]), "q_v": float(q[start - 1])}, cycles=180)
    replay_code, replay_i1, replay_q = run.run(values, replay, folder / "replay")
    assert np.array_equal(replay_code, code[start:])
    assert np.allclose(replay_i1, i1[start:], atol=1e-9)
    assert np.allclose(replay_q, q[start:], atol=1e-9)


def in_band_noise_v2(code, length, first_bin):
    power = spectrum.power_spectrum(spectrum.levels(code, length), length)
    return np.sum(power[first_bin : spectrum.band_bins(length) + 1]) / 2 * run.FULL_SCALE_V**2


# Flicker is counted from bin 32 up, where a record of 2^14 holds enough bins per octave.
NOISE_LENGTH = 2**14
BAND = 256
WHITE_FROM = 8
FLICKER_FROM = 32
WHITE_SHARE = (BAND - WHITE_FROM + 1) / BAND
FLICKER_SHARE = math.log(BAND / (FLICKER_FROM - 0.5)) / math.log(125e3 / 244.140625)


def quiet_sample2(values):
    # the loop takes Cs2 from its coefficients, so a large Cs2 only silences its kT/C
    for side in "pn":
        values[f"sample2_{side}_f"] *= 100
    return values


@pytest.mark.parametrize(
    "changes, first_bin, share",
    [
        ({"ota1_thermal_inband_v": 1e-3, "temperature_k": 1e-3}, WHITE_FROM, WHITE_SHARE),
        ({"ota1_flicker_inband_v": 1e-3, "temperature_k": 1e-3}, FLICKER_FROM, FLICKER_SHARE),
        # 4kT/Cs over 32 is (1 mV)^2 at this temperature
        ({"temperature_k": 1e-6 * 32 * 1.4e-12 / (4 * BOLTZMANN)}, WHITE_FROM, WHITE_SHARE),
    ],
)
def test_noise_in_band(folder, changes, first_bin, share):
    values = dict(run.parameters(run.ideal_blocks()), ota1_thermal_inband_v=0.0, ota1_flicker_inband_v=0.0)
    values = quiet_sample2(dict(values, **changes))
    stimulus = run.stimulus(warmup_cycles=64, cycles=NOISE_LENGTH, noise=True, seed=3)
    code, _, _ = run.run(values, stimulus, folder)
    assert in_band_noise_v2(code, NOISE_LENGTH, first_bin) / (share * 1e-6) == pytest.approx(1.0, abs=0.25)


def test_vdda_ripple_reaches_the_codes(folder):
    blocks = dict(run.ideal_blocks(), vdda_coupling=1e-2)
    stimulus = run.stimulus(warmup_cycles=64, ripple_v=0.05, ripple_hz=100e3)
    code, _, _ = run.run(run.parameters(blocks), stimulus, folder)
    expected = 20 * math.log10(0.05 * 1e-2 / run.FULL_SCALE_V)
    assert spectrum.power_dbfs(spectrum.levels(code), 100e3) == pytest.approx(expected, abs=0.2)


@pytest.mark.parametrize("i1_from, q_from, expected", [(5, 3, 5), (2, 1, 4), (1, 6, 6)])
def test_regulation_is_found_after_the_burst(i1_from, q_from, expected):
    # codes track from index 4 on, when at most two sevens remain in the window
    code = np.array([7] * 6 + [3, 4] * 20)
    index = np.arange(len(code))
    i1 = np.where(index < i1_from, 1.0, 0.05)
    q = np.where(index < q_from, 1.0, 0.1)
    assert overload.regulated_from(code, i1, q, 0.0, 0.1, 0.2) == expected


def test_regulation_never_reached():
    code = np.array([3, 4] * 20)
    i1 = np.full(len(code), 0.05)
    i1[-1] = 1.0
    assert overload.regulated_from(code, i1, np.zeros(len(code)), 0.0, 0.1, 0.2) is None


@pytest.mark.parametrize("recoveries, expected", [([3, 9], 9), ([9, 3], 9), ([None, 2], None), ([2, None], None)])
def test_worst_recovery_over_the_bursts(recoveries, expected):
    assert overload.worst_recovery(recoveries) == expected


def test_worst_recovery_needs_a_burst():
    with pytest.raises(ValueError):
        overload.worst_recovery([])
