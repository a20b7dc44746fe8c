import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import modulator  # noqa: E402
import record  # noqa: E402
import run  # noqa: E402
import tone  # noqa: E402

VDDD = 1.8
VIN = 0.3
LAST = modulator.CYCLES - 1
SECOND = {"sample_gain": 0.95, "feedforward_gain": 1.87, "leak": 0.012, "offset_v": 0.0, "unsettled_share": 0.05}


def loop_values():
    return run.parameters(dict(run.ideal_blocks(0.01, seed=2), integrator2=dict(SECOND)))


@pytest.fixture(scope="module")
def free_run(tmp_path_factory):
    # the model from reset, as the transistor run starts, with its settled Q worked back
    stimulus = run.stimulus(warmup_cycles=0, cycles=LAST + 2, dc_fs=VIN)
    code, i1, q = run.run(loop_values(), stimulus, tmp_path_factory.mktemp("free"))
    share = SECOND["unsettled_share"]
    settled, before = [], 0.0
    for read in q:
        before = (read - share * before) / (1 - share)
        settled.append(before)
    return code, i1, q, np.array(settled)


def transistor_table(code, i1, q, settled, shift=0, code_shift=0):
    """A record with the rig's timing: codes over each cycle, I1 and Q from phi2 on."""
    period = record.PERIOD
    times, columns = [], {name: [] for name in ("code", "i1", "q")}
    for n in range(len(code)):
        base = n * period
        states = n - shift
        count = code[max(n - code_shift, 0)]
        i1_now = i1[states] if states >= 0 else 0.0
        q_read = q[states] if states >= 0 else 0.0
        q_end = settled[states] if states >= 0 else 0.0
        for offset, i1_value, q_value in ((1e-9, None, None), (66e-9, None, None), (70e-9, i1_now, q_read),
                                          (117e-9, i1_now, q_read), (119e-9, i1_now, q_end), (124e-9, i1_now, q_end)):
            times.append(base + offset)
            columns["code"].append(count)
            columns["i1"].append(i1_value)
            columns["q"].append(q_value)

    # before phi2 each output still holds the cycle before's value
    for name in ("i1", "q"):
        held = 0.0
        for index, value in enumerate(columns[name]):
            if value is None:
                columns[name][index] = held
            else:
                held = value
    table = {"time": np.array(times)}
    counts = np.array(columns["code"])
    for bit in range(3):
        table[f"v(code{bit})"] = np.where((counts >> bit) & 1, VDDD, 0.0)
    for name in ("i1", "q"):
        differential = np.array(columns[name])
        table[f"v(xdut.{name}p)"] = 0.9 + differential / 2
        table[f"v(xdut.{name}n)"] = 0.9 - differential / 2
    return table


def test_synthetic_record_reads_back(free_run):
    code, i1, q, settled = free_run
    table = transistor_table(code, i1, q, settled)
    cycles = modulator.transistor_cycles(table, VDDD, LAST)
    assert np.array_equal(cycles["code"], code[: LAST + 2])
    assert np.allclose(cycles["i1_v"], i1[: LAST + 1], atol=1e-12)
    assert np.allclose(cycles["q_v"], q[: LAST + 1], atol=1e-12)
    assert np.allclose(cycles["q_settled_v"], settled[: LAST + 1], atol=1e-12)


def test_replay_reproduces_the_model_run(free_run, tmp_path):
    table = transistor_table(*free_run)
    found = modulator.replay(modulator.transistor_cycles(table, VDDD, LAST), VIN, loop_values(), tmp_path)
    assert found["code_matches"] == LAST + 1 - modulator.SETTLE
    assert found["i1_rms_v"] < 1e-7
    assert found["q_rms_v"] < 1e-7


@pytest.mark.parametrize("shift, code_shift", [(1, 0), (0, 1)])
def test_replay_of_a_record_read_a_cycle_late_fails(free_run, tmp_path, shift, code_shift):
    table = transistor_table(*free_run, shift=shift, code_shift=code_shift)
    found = modulator.replay(modulator.transistor_cycles(table, VDDD, LAST), VIN, loop_values(), tmp_path)
    assert found["code_matches"] < 40 or found["i1_rms_v"] > 0.02


def test_replay_from_read_in_place_of_settled_q_is_off(free_run, tmp_path):
    cycles = modulator.transistor_cycles(transistor_table(*free_run), VDDD, LAST)
    cycles["q_settled_v"] = cycles["q_v"]
    assert modulator.replay(cycles, VIN, loop_values(), tmp_path)["q_rms_v"] > 1e-3


def test_cycles_file_round_trip(free_run, tmp_path):
    cycles = modulator.transistor_cycles(transistor_table(*free_run), VDDD, LAST)
    modulator.write_cycles(tmp_path / "cycles.txt", cycles)
    again = modulator.read_cycles(tmp_path / "cycles.txt")
    assert np.array_equal(again["code"], cycles["code"])
    for name in ("i1_v", "q_v", "q_settled_v"):
        assert np.allclose(again[name], cycles[name], rtol=1e-8)


@pytest.mark.parametrize("damage", ["header", "short", "nan", "order", "code"])
def test_garbled_cycles_file_fails(free_run, tmp_path, damage):
    cycles = modulator.transistor_cycles(transistor_table(*free_run), VDDD, LAST)
    path = tmp_path / "cycles.txt"
    modulator.write_cycles(path, cycles)
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = "cycle code i1 q"
    elif damage == "short":
        lines = lines[:3]
    elif damage == "nan":
        lines[5] = lines[5].replace(lines[5].split()[2], "nan")
    elif damage == "order":
        lines[4], lines[5] = lines[5], lines[4]
    else:
        lines[-1] = lines[-1].split()[0] + " 8"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        modulator.read_cycles(path)


def test_replay_errors_of_known_differences():
    found = modulator.replay_errors([3, 4, 4, 5], [0.1, 0.2, 0.3, 0.4], [0, 0, 0, 0], [3, 4, 5, 5],
                                    [0.1, 0.2, 0.3, 0.404], [0.002, -0.002, 0.002, -0.002])
    assert found == {"code_matches": 3, "i1_rms_v": pytest.approx(0.002), "q_rms_v": pytest.approx(0.002)}


@pytest.mark.parametrize("arrays", [([], [], [], [], [], []), ([3], [0.1], [0.2], [3, 4], [0.1], [0.2]),
                                    ([3], [np.nan], [0.2], [3], [0.1], [0.2])])
def test_replay_errors_need_whole_records(arrays):
    with pytest.raises(ValueError):
        modulator.replay_errors(*arrays)


def test_replay_needs_the_cycle_before(free_run, tmp_path):
    cycles = modulator.transistor_cycles(transistor_table(*free_run), VDDD, LAST)
    with pytest.raises(ValueError):
        modulator.replay(cycles, VIN, loop_values(), tmp_path, first=0)


# the agreement run starts from the same record

def test_model_start_reads_the_cycle_before(free_run):
    code, i1, q, settled = free_run
    start = modulator.model_start(transistor_table(*free_run), VDDD, modulator.SETTLE)
    assert start["raw"] == [(1 << int(count)) - 1 for count in code[: modulator.SETTLE + 1]]
    assert start["i1_v"] == pytest.approx(i1[modulator.SETTLE - 1], abs=1e-12)
    assert start["q_v"] == pytest.approx(settled[modulator.SETTLE - 1], abs=1e-12)


def test_model_gap_of_the_same_loop_is_zero(free_run, tmp_path):
    code = free_run[0]
    gap, replayed = modulator.model_gap(transistor_table(*free_run), VDDD, VIN, loop_values(), tmp_path)
    assert np.array_equal(replayed, code[modulator.SETTLE : modulator.CYCLES])
    assert gap == 0.0


@pytest.mark.parametrize("shift, code_shift", [(1, 0), (0, 1)])
def test_model_gap_from_a_start_a_cycle_late_differs(free_run, tmp_path, shift, code_shift):
    code = free_run[0]
    table = transistor_table(*free_run, shift=shift, code_shift=code_shift)
    _, replayed = modulator.model_gap(table, VDDD, VIN, loop_values(), tmp_path)
    assert not np.array_equal(replayed, code[modulator.SETTLE : modulator.CYCLES])


# mean code against the input

def code_table(codes):
    zeros = np.zeros(len(codes))
    return transistor_table(np.asarray(codes), zeros, zeros, zeros)


@pytest.mark.parametrize("codes, mean", [([3, 4] * 40, 0.0), ([5] * 80, 3 / 7), ([0, 2] * 40, -5 / 7)])
def test_mean_code_of_known_records(codes, mean):
    found, error = modulator.mean_code_error(code_table(codes), mean, VDDD, 16, 64)
    assert found == pytest.approx(mean, abs=1e-12)
    assert error == pytest.approx(0.0, abs=1e-9)


def test_mean_code_error_of_a_swapped_sign():
    _, error = modulator.mean_code_error(code_table([5] * 80), -3 / 7, VDDD, 16, 64)
    assert error == pytest.approx(600 / 7)


def test_mean_code_window_starts_after_settling():
    # sixteen settling cycles of code 7, then code 4
    _, error = modulator.mean_code_error(code_table([7] * 16 + [4] * 64), 1 / 7, VDDD, 16, 64)
    assert error == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("damage", ["short", "nan", "missing", "input"])
def test_short_or_garbled_record_fails_the_mean(damage):
    table = code_table([3, 4] * 40)
    vin = 0.0
    if damage == "short":
        table = code_table([3, 4] * 30)
    elif damage == "nan":
        table["v(code1)"][6 * 30 + 1] = np.nan
    elif damage == "missing":
        del table["v(code2)"]
    else:
        vin = 1.5
    with pytest.raises(ValueError):
        modulator.mean_code_error(table, vin, VDDD, 16, 64)
