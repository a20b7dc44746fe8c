from pathlib import Path

import numpy as np

PERIOD = 125e-9
CODE_OFFSET = 50e-9
INPUT_OFFSET = 54e-9
INTEGRATOR_OFFSET = 116e-9
SETTLED_OFFSET = 61.5e-9
FULL_SCALE = 0.8


def read_table(path):
    lines = Path(path).read_text().split("\n")
    names = [name.lower() for name in lines[0].split()]
    rows = [line.split() for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: garbled table")
    data = np.array(rows, dtype=float)
    return {name: data[:, index] for index, name in enumerate(names)}


def sample(table, name, times):
    if name not in table:
        raise ValueError(f"the record has no {name}")
    time = table[next(iter(table))]
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise ValueError("no sample times")
    if times.max() > time[-1]:
        raise ValueError("the record ends before the last sample")
    if times.min() < time[0]:
        raise ValueError("the record starts after the first sample")
    values = np.interp(times, time, table[name])
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds values that are not numbers")
    return values


def codes_at(table, cycles, vddd):
    times = np.asarray(cycles) * PERIOD + CODE_OFFSET
    bits = [sample(table, f"v(code{bit})", times) > vddd / 2 for bit in range(3)]
    return bits[0] * 1 + bits[1] * 2 + bits[2] * 4


def inputs_at(table, cycles):
    times = np.asarray(cycles) * PERIOD + INPUT_OFFSET
    return (sample(table, "v(vinp)", times) - sample(table, "v(vinn)", times)) / FULL_SCALE


def difference(table, positive, negative, times):
    return sample(table, positive, times) - sample(table, negative, times)


def end_of_phi2(table, cycles, positive, negative):
    # read 1.5 ns before phi2e falls, when the charge is final and ahead of comparator kick-back
    return difference(table, positive, negative, np.asarray(cycles) * PERIOD + INTEGRATOR_OFFSET)


def integrator_at(table, cycles):
    return end_of_phi2(table, cycles, "v(xdut.i1p)", "v(xdut.i1n)")


def quantizer_at(table, cycles):
    return end_of_phi2(table, cycles, "v(xdut.qp)", "v(xdut.qn)")


def settled_quantizer_at(table, cycles):
    # Q goes on settling through phi1, so its state is read just before the next phi2
    times = (np.asarray(cycles) + 1) * PERIOD + SETTLED_OFFSET
    return difference(table, "v(xdut.qp)", "v(xdut.qn)", times)
