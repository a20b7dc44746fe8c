import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import modulator  # noqa: E402
import record  # noqa: E402

SETTLE = 16
COUNT = 64
TOLERANCE = 0.05e-3
NAMES = ["time", "v(code0)", "v(code1)", "v(code2)", "v(vinp)", "v(vinn)", "v(xdut.i1p)", "v(xdut.i1n)"]


def first_order_loop(offset, c1, cycles=80, start=0.03, seed=1):
    # an 8-level first-order loop in volts, with a little noise on each step of I1
    rng = np.random.default_rng(seed)
    i1 = start
    codes, after = [], []
    for _ in range(cycles):
        m = int(np.clip(np.floor(3.5 * i1 / (c1 * record.FULL_SCALE) + 4), 0, 7))
        i1 += c1 * (offset - (2 * m - 7) / 7 * record.FULL_SCALE) + rng.normal(0, 50e-6)
        codes.append(m)
        after.append(i1)
    return np.array(codes), np.array([start, *after])


def waveforms(codes, i1, vddd=1.8):
    # codes change at phi1's rise and I1 steps in the middle of phi2
    time = np.arange(0, len(codes) * record.PERIOD + 60e-9, 1e-9)
    cycle = np.minimum((time // record.PERIOD).astype(int), len(codes) - 1)
    late = time - cycle * record.PERIOD >= 90e-9
    code = codes[cycle]
    integrator = np.where(late, i1[cycle + 1], i1[cycle])
    columns = [time, *[vddd * ((code >> bit) & 1) for bit in range(3)]]
    columns += [np.full_like(time, 0.9), np.full_like(time, 0.9), 0.9 + integrator / 2, 0.9 - integrator / 2]
    return dict(zip(NAMES, columns))


def write(path, table):
    rows = np.column_stack(list(table.values()))
    path.write_text(" ".join(table) + "\n" + "\n".join(" ".join(f"{value:.9g}" for value in row) for row in rows) + "\n")
    return path


@pytest.mark.parametrize("offset", [-3.1e-3, 0.4e-3, 2.7e-3])
@pytest.mark.parametrize("c1", [0.48, 0.52])
def test_known_offset_comes_back(tmp_path, offset, c1):
    codes, i1 = first_order_loop(offset, c1)
    table = record.read_table(write(tmp_path / "codes.txt", waveforms(codes, i1)))
    mean, found, fitted = modulator.offset_from(table, 1.8, SETTLE, COUNT)
    assert mean == pytest.approx(np.mean((2 * codes[SETTLE:] - 7) / 7))
    assert fitted == pytest.approx(c1, rel=0.01)
    assert found == pytest.approx(offset, abs=TOLERANCE)


def test_wrong_gain_or_sign_misses_the_tolerance():
    offset, c1 = 2.7e-3, 0.52
    codes, i1 = first_order_loop(offset, c1)
    plain = record.FULL_SCALE * np.mean((2 * codes[SETTLE:] - 7) / 7)
    change = (i1[-1] - i1[SETTLE]) / COUNT
    assert plain + change / c1 == pytest.approx(offset, abs=TOLERANCE)
    for wrong in [2 * c1, c1 / 2, -c1]:
        assert abs(plain + change / wrong - offset) > TOLERANCE


@pytest.mark.parametrize("c1", [0.26, 1.04])
def test_gain_off_by_two_fails(c1):
    codes, i1 = first_order_loop(1e-3, c1)
    with pytest.raises(ValueError, match="c1"):
        modulator.offset_from(waveforms(codes, i1), 1.8, SETTLE, COUNT)


def test_swapped_integrator_sides_fail():
    table = waveforms(*first_order_loop(1e-3, 0.52))
    table["v(xdut.i1p)"], table["v(xdut.i1n)"] = table["v(xdut.i1n)"], table["v(xdut.i1p)"]
    with pytest.raises(ValueError, match="c1"):
        modulator.offset_from(table, 1.8, SETTLE, COUNT)


def test_codes_a_cycle_late_fail():
    codes, i1 = first_order_loop(1e-3, 0.52)
    with pytest.raises(ValueError):
        modulator.offset_from(waveforms(np.roll(codes, 1), i1), 1.8, SETTLE, COUNT)


def test_short_record_fails():
    codes, i1 = first_order_loop(1e-3, 0.52, cycles=70)
    with pytest.raises(ValueError, match="ends before"):
        modulator.offset_from(waveforms(codes, i1), 1.8, SETTLE, COUNT)


def test_missing_integrator_fails():
    table = waveforms(*first_order_loop(1e-3, 0.52))
    del table["v(xdut.i1n)"]
    with pytest.raises(ValueError, match="i1n"):
        modulator.offset_from(table, 1.8, SETTLE, COUNT)


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path / "codes.txt", waveforms(*first_order_loop(1e-3, 0.52)))
    lines = path.read_text().split("\n")
    lines[500] = " ".join(lines[500].split()[:-1])
    path.write_text("\n".join(lines))
    with pytest.raises(ValueError, match="garbled"):
        record.read_table(path)


def test_values_that_are_not_numbers_fail():
    table = waveforms(*first_order_loop(1e-3, 0.52))
    table["v(xdut.i1p)"][5000:] = np.nan
    with pytest.raises(ValueError, match="not numbers"):
        modulator.offset_from(table, 1.8, SETTLE, COUNT)


def test_codes_on_one_level_fail():
    codes, i1 = first_order_loop(1e-3, 0.52)
    with pytest.raises(ValueError, match="one level"):
        modulator.offset_from(waveforms(np.full_like(codes, 4), i1), 1.8, SETTLE, COUNT)
