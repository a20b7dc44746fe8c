import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import record  # noqa: E402

# Q counts as regulating once it stays within the range that it spans over the last
# cycles before the next reset or the end of the run, widened by one threshold step,
# so that every code lies within a level of those of steady operation.
STEADY_CYCLES = 12
STEADY_MARGIN = 0.8 / 7
BITS_DELAY = 20e-9
UNITS = 7


def crossings(table, name, level, rising):
    time = table["time"]
    values = table[name] - level
    if rising:
        index = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    else:
        index = np.nonzero((values[:-1] >= 0) & (values[1:] < 0))[0]
    share = -values[index] / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def window_start(bits):
    # first unit of a contiguous window modulo 7, or -1 for none or all
    if 0 < sum(bits) < UNITS:
        for i in range(UNITS):
            if bits[i] and not bits[i - 1]:
                return i
    return -1


def release(table, released, end, half):
    """Figures of one release of reset, from its edge to the end of its segment."""
    edges = crossings(table, "v(phi1)", half, True)
    before = edges[edges <= released]
    if before.size == 0:
        raise ValueError("no rise of phi1 before the release")
    edge = before[-1]
    cycle = int(round(edge / record.PERIOD))

    phase2 = crossings(table, "v(xdut.p2)", half, True)
    phase2 = phase2[phase2 > released]
    if phase2.size == 0 or phase2[0] > edge + record.PERIOD:
        raise ValueError(f"no phi2 in the cycle of the release at {1e9 * released:.1f} ns")
    bits = [record.sample(table, f"v(xdut.b{i})", [phase2[0] + BITS_DELAY])[0] > half for i in range(UNITS)]

    last = int(np.floor((end - record.INTEGRATOR_OFFSET) / record.PERIOD))
    if last - cycle < 2 * STEADY_CYCLES:
        raise ValueError(f"cycles {cycle} to {last} are too few to find the steady range")
    cycles = np.arange(cycle, last + 1)
    q = record.quantizer_at(table, cycles)
    steady = q[-STEADY_CYCLES:]
    inside = (q >= steady.min() - STEADY_MARGIN) & (q <= steady.max() + STEADY_MARGIN)
    outside = np.nonzero(~inside)[0]
    regulating = 0 if outside.size == 0 else int(outside[-1]) + 1

    span = (table["time"] >= released) & (table["time"] <= end)
    i1 = table["v(xdut.i1p)"] - table["v(xdut.i1n)"]
    q_all = table["v(xdut.qp)"] - table["v(xdut.qn)"]
    return {
        "release_cycle": cycle,
        "release_delay_ns": 1e9 * (released - edge),
        "held_i1_mv": 1e3 * record.difference(table, "v(xdut.i1p)", "v(xdut.i1n)", [released])[0],
        "held_q_mv": 1e3 * record.difference(table, "v(xdut.qp)", "v(xdut.qn)", [released])[0],
        "first_count": int(sum(bits)),
        "first_window_start": window_start(bits),
        "regulating_cycles": regulating,
        "i1_peak_v": float(np.max(np.abs(i1[span]))),
        "q_peak_v": float(np.max(np.abs(q_all[span]))),
    }


def recovery(table):
    half = 0.5 * table["v(vddd)"][0]
    released = crossings(table, "v(xdut.hold_b)", half, True)
    held = crossings(table, "v(xdut.hold_b)", half, False)
    pin_low = crossings(table, "v(rst_n)", half, False)
    if released.size == 0:
        raise ValueError("reset was never released")
    if held.size != pin_low.size or np.any(held < pin_low) or released.size != held.size + 1:
        raise ValueError(f"{pin_low.size} falls of rst_n gave {held.size} assertions and {released.size} releases")
    if held.size > 1:
        raise ValueError("more than one reset pulse")

    end = table["time"][-1]
    figures = {}
    for index, moment in enumerate(released):
        stop = held[index] if index < held.size else end
        prefix = "" if index == 0 else "pulse_"
        for name, value in release(table, moment, stop, half).items():
            figures[prefix + name] = value
    if held.size:
        figures["pulse_assert_ns"] = 1e9 * (held[0] - pin_low[0])
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = record.read_table(folder / "recovery.txt")
        figures = recovery(table)
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"no recovery figures in {folder}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
