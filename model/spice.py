import re
from pathlib import Path

import numpy as np

PERIOD = 125e-9
FULL_SCALE = 0.8
OSR = 32
OTA1 = "xota1"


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


def difference(table, positive, negative, times):
    return sample(table, positive, times) - sample(table, negative, times)


def read_totals(path):
    totals = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*onoise_total(\S*)\s*=\s*(\S+)\s*$", line)
        if match:
            totals[match[1]] = float(match[2])
    if "" not in totals:
        raise ValueError(f"{path}: no onoise_total")
    return totals


def block_power(totals, block):
    device = re.compile(rf"^\.m\.{block}\.[^.]+\.m[^.]+$")
    total = sum(value ** 2 for name, value in totals.items() if device.match(name))
    flicker = sum(totals.get(name + ".1overf", 0) ** 2 for name in totals if device.match(name))
    if total == 0:
        raise ValueError(f"no device of {block} in the noise summary")
    return total - flicker, flicker


def ota1_power(wide, band):
    # sampled white noise keeps 1/OSR of its power in band
    thermal, _ = block_power(wide, OTA1)
    _, flicker = block_power(band, OTA1)
    return thermal / OSR, flicker
