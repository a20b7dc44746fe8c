import sys

import numpy as np

UNITS = 7
MIN_CYCLES = 14
MIN_FROZEN = 3

# reset value: count 3 on units 0 to 2, pointer at unit 0
RESET_COUNT = 3
# the synchronised reset is released this soon after a rise of phi1
RELEASE_WITHIN = 2.5e-9


def load(path):
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[1] != len(names) or data.shape[0] < 100:
        raise ValueError(f"{path}: expected a table of {len(names)} columns")
    return {name: data[:, index] for index, name in enumerate(names)}


def crossings(time, wave, level):
    above = wave > level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index + 1]


def word(bits):
    return "".join("1" if bit else "0" for bit in reversed(bits))


def sample(table, name, at):
    return np.interp(at, table["time"], table[name])


def main(path):
    table = load(path)
    time = table["time"]
    level = 0.5 * np.max(table["v(p1)"])
    if level < 0.5:
        raise ValueError("phi1 never rises")
    release = crossings(time, table["v(rst_n)"], level)
    if len(release) != 1:
        raise ValueError("reset is not released exactly once")
    rises = crossings(time, table["v(p1)"], level)
    before = rises[rises < release[0]]
    if len(before) == 0 or release[0] - before[-1] > RELEASE_WITHIN:
        raise ValueError("reset is not released just after a rise of phi1")
    edges = [t for t in rises if t > release[0] and t + 115e-9 < time[-1]]

    if len(edges) < MIN_CYCLES:
        raise ValueError(f"only {len(edges)} phi1 cycles after reset")
    failures = 0

    # reset value while reset is held, at the edge that releases it, and up to the next phi1
    reset_value = [k < RESET_COUNT for k in range(UNITS)]
    for at in (before[-1] - 20e-9, release[0] - 0.2e-9, release[0] + 5e-9, edges[0] - 2e-9):
        dac = [sample(table, f"v(b{k})", at) for k in range(UNITS)]
        code = [sample(table, f"v(code{k})", at) for k in range(3)]
        got = [bool(v > level) for v in dac]
        value = sum(int(v > level) << k for k, v in enumerate(code))
        if any(abs(v - level) < 0.4 * level for v in dac + code) or got != reset_value or value != RESET_COUNT:
            failures += 1
            print(f"at {at * 1e9:.1f} ns in or after reset: b6..b0 {word(got)} code {value}, "
                  f"expected {word(reset_value)} code {RESET_COUNT}")

    # the first registering edge advances the pointer from unit 0 by the reset count
    pointer = 0
    last = RESET_COUNT
    seen_wrap = False
    frozen = 0
    for edge in edges:
        bits = [sample(table, f"v(raw{k})", edge - 1e-9) > level for k in range(UNITS)]
        if sample(table, "v(rotate)", edge - 1e-9) > level:
            pointer += last
            if pointer >= UNITS:
                pointer -= UNITS
                seen_wrap = True
        else:
            pointer = 0
            frozen += 1 if last else 0
        count = sum(bits)
        expected = [((k - pointer) % UNITS) < count for k in range(UNITS)]
        for delay in (20e-9, 110e-9):
            dac = [sample(table, f"v(b{k})", edge + delay) for k in range(UNITS)]
            code = [sample(table, f"v(code{k})", edge + delay) for k in range(3)]
            if any(abs(v - level) < 0.4 * level for v in dac + code):
                failures += 1
                continue
            got = [bool(v > level) for v in dac]
            value = sum(int(v > level) << k for k, v in enumerate(code))
            if got != expected or value != count:
                failures += 1
                print(f"phi1 at {edge * 1e9:.1f} ns: b6..b0 {word(got)} code {value}, "
                      f"expected {word(expected)} code {count}")
        last = count

    if not seen_wrap:
        raise ValueError("the pattern never wraps the pointer")
    if frozen < MIN_FROZEN:
        raise ValueError(f"only {frozen} cycles hold the pointer against a nonzero count")
    print(f"cosim_cycles = {len(edges)}")
    print(f"cosim_frozen_cycles = {frozen}")
    print(f"cosim_failures = {failures}")
    return 1 if failures else 0


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: dwa_cosim_check.py DATA")
    try:
        sys.exit(main(sys.argv[1]))
    except (OSError, ValueError) as error:
        sys.exit(f"dwa cosim check: {error}")
