import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
from spice import FULL_SCALE, PERIOD, difference, read_table, sample  # noqa: E402, F401

CODE_OFFSET = 50e-9
INPUT_OFFSET = 54e-9
INTEGRATOR_OFFSET = 116e-9
SETTLED_OFFSET = 61.5e-9


def codes_at(table, cycles, vddd):
    times = np.asarray(cycles) * PERIOD + CODE_OFFSET
    bits = [sample(table, f"v(code{bit})", times) > vddd / 2 for bit in range(3)]
    return bits[0] * 1 + bits[1] * 2 + bits[2] * 4


def inputs_at(table, cycles):
    times = np.asarray(cycles) * PERIOD + INPUT_OFFSET
    return (sample(table, "v(vinp)", times) - sample(table, "v(vinn)", times)) / FULL_SCALE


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
