import argparse
import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

DECKS = Path(__file__).resolve().parent
ROOT = DECKS.parent
BENCHES = ROOT / "benches"
sys.path.insert(0, str(DECKS))
import spice  # noqa: E402

KIT_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = ["clocks", "bias", "dac", "int1_caps", "ota1", "int2_net", "ota2", "ladder", "comparator", "reset"]

PARTS = ("capacitors", "gains", "dynamics", "integrator2", "thresholds", "coupling", "noise")
MEAN_CODE_PARTS = ("capacitors", "gains", "integrator2", "thresholds")
UNITS = 7
COMPARATORS = 7
VCM = 0.9
SUMMING_LEVEL = 0.5
NOMINAL_THRESHOLDS = [(j - 3) * spice.FULL_SCALE / 7 for j in range(COMPARATORS)]

# operating point limits
CM_TOLERANCE = 0.05
DIFFERENCE_LIMIT = 0.03
C1_RANGE = (0.4, 0.65)

# step windows of both ota decks
SMALL_STEP = (5e-9, 65e-9)
LARGE_STEP = (65e-9, 125e-9)

# ota2 clocked run
# Q and I1 are read 1 ns before phi2e falls. I1 rests at zero for the first cycles,
# then takes a new level (differential volts) at each rise of phi2, in steps of at most
# 0.12 V as in operation, which move Q over about +-0.3 V.
CLOCKED_ZERO = 10
CLOCKED_SAMPLE = 54e-9
CLOCKED_SETTLED = 123.5e-9
EXCITATION_V = (
    -0.113, -0.046, -0.067, -0.017, -0.016, 0.003, 0.113, 0.150, 0.130, 0.041,
    -0.072, 0.045, -0.045, 0.045, -0.056, -0.057, -0.122, -0.051, 0.045, 0.150,
)
CLOCKED_CYCLES = CLOCKED_ZERO + len(EXCITATION_V)
EXCITATION_DELAY = 0.5e-9
STEP_SHAPE_FINE = 12e-9
STEP_SHAPE_TAIL = 100

# second integrator fit
FIT_CYCLES = 12
FIT_MISFIT = 0.05
FIT_CONDITION = 1e3
SAMPLE_GAIN_RANGE = (0.25, 4.0)
FEEDFORWARD_GAIN_RANGE = (0.5, 8.0)
LEAK_RANGE = (-0.1, 0.5)
UNSETTLED_RANGE = (-0.05, 0.5)
OFFSET_LIMIT = 0.05

# Q's common mode starts near VCM and reaches its level as the CMFB refresh takes out
# 0.72 to 0.8 of its error a cycle, so it is read over the last ten cycles of the clocked
# run. There it wanders by up to 1 mV with the steps of I1, so a record that stays within
# 2.5 mV, half the 5 mV allowed on Q's common mode, is taken at its mean.
SETTLED_SPREAD = 2.5e-3
CM_CYCLES = 10

# threshold search
SEARCH_FIRST = 10
SEARCH_SECOND = 9
SPAN_FIRST = 0.256
SPAN_SECOND = 0.128
DECISION_READ = 99e-9
CM_SEPARATION = 0.025
CONTRADICTION_LIMIT = 1e-3

FAILURE = re.compile(r"(?im)^.*(error|cannot|could not|aborted|singular|timestep too small|no such).*$")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S*)\s*$")


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2]
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name} reads '{value}', not a number") from None
        if not math.isfinite(number):
            raise ValueError(f"{name} is {value}")
        if name in found and found[name] != number:
            raise ValueError(f"{name} is printed twice with different values")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    return found


def exponential_fit(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 8 or time.size != value.size:
        raise ValueError("an exponential fit needs at least 8 points of time and value")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ValueError("the record holds values that are not numbers")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    elapsed = time - time[0]
    span = elapsed[-1]

    def residual(log_tau):
        basis = np.column_stack([np.ones_like(elapsed), np.exp(-elapsed / math.exp(log_tau))])
        solution, *_ = np.linalg.lstsq(basis, value, rcond=None)
        return float(np.sum((basis @ solution - value) ** 2)), solution

    # coarse grid, then golden section around its best point
    grid = np.linspace(math.log(span / 1000), math.log(10 * span), 81)
    errors = [residual(point)[0] for point in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise ValueError("the record shows no exponential decay within its span")
    low, high = grid[best - 1], grid[best + 1]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - ratio * (high - low)
        right = low + ratio * (high - low)
        if residual(left)[0] < residual(right)[0]:
            high = right
        else:
            low = left
    log_tau = (low + high) / 2
    error, (final, amplitude) = residual(log_tau)
    return float(final), float(amplitude), math.exp(log_tau), math.sqrt(error / time.size)


def segment(time, value, start, stop, spacing=0.05e-9):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time[0] > start or time[-1] < stop:
        raise ValueError(f"the record does not cover {start:.3g} s to {stop:.3g} s")
    grid = np.arange(start, stop, spacing)
    return grid, np.interp(grid, time, value)


def step_time_constant(time, value, start, stop, fraction=0.3):
    grid, wave = segment(time, value, start, stop)
    step = wave[-1] - wave[0]
    if abs(step) < 1e-6:
        raise ValueError("the output did not step")

    # fit from where the error stays below the fraction of the step
    outside = np.nonzero(np.abs(wave - wave[-1]) >= fraction * abs(step))[0]
    first = outside[-1] + 1
    if grid.size - first < 40:
        raise ValueError("too little of the step response lies within the fit window")
    final, amplitude, tau, misfit = exponential_fit(grid[first:], wave[first:])
    if misfit > 0.02 * abs(step):
        raise ValueError(f"the step response misses a single exponential by {misfit:.3g} V rms")
    if np.sign(final - wave[0]) != np.sign(step):
        raise ValueError("the fitted final value lies on the wrong side of the step")
    return tau


def slew_rate(time, value, start, stop, width=0.5e-9):
    grid, wave = segment(time, value, start, stop)
    direction = np.sign(wave[-1] - wave[0])
    if direction == 0:
        raise ValueError("the output did not step")
    shift = max(1, int(round(width / 2 / (grid[1] - grid[0]))))
    rate = (wave[2 * shift:] - wave[:-2 * shift]) / (grid[2 * shift:] - grid[:-2 * shift])
    fastest = float(np.max(direction * rate))
    if fastest <= 0:
        raise ValueError("the output never moved towards its final value")
    return fastest


def settled_level(levels, flat=SETTLED_SPREAD):
    levels = np.asarray(levels, dtype=float)
    if levels.size < 4 or not np.all(np.isfinite(levels)):
        raise ValueError("a settled level needs at least 4 finite cycles")
    if np.ptp(levels) < flat:
        return float(np.mean(levels))
    final, _, _, misfit = exponential_fit(np.arange(levels.size, dtype=float), levels)
    if misfit > 0.05 * np.ptp(levels):
        raise ValueError("the levels do not approach a settled value geometrically")
    return final


def search_thresholds(table, first, second, period=spice.PERIOD, read=DECISION_READ):
    for name in ["v(mid)", "v(common)"] + [f"v(raw{j})" for j in range(COMPARATORS)] + [
        f"v(offset{j})" for j in range(COMPARATORS)
    ]:
        if name not in table:
            raise ValueError(f"the search record has no {name}")
    decisions = np.arange(first + second) * period + read
    common = spice.sample(table, "v(common)", decisions)
    half = spice.sample(table, "v(mid)", decisions)
    results = []
    for j in range(COMPARATORS):
        bits = spice.sample(table, f"v(raw{j})", decisions) > half
        levels = NOMINAL_THRESHOLDS[j] + spice.sample(table, f"v(offset{j})", decisions)

        # the search itself moved down after each 1 and up after each 0
        moved = np.sign(np.diff(levels))
        wrong = np.nonzero(moved != np.where(bits[:-1], -1, 1))[0]
        if wrong.size:
            raise ValueError(f"comparator {j} had not decided when read in cycle {wrong[0]}")
        found = []
        for cycles in (slice(0, first), slice(first, first + second)):
            on, off = levels[cycles][bits[cycles]], levels[cycles][~bits[cycles]]
            if on.size == 0 or off.size == 0:
                raise ValueError(f"the threshold of comparator {j} lies outside its search window")
            low, high = off.max(), on.min()
            if low - high > CONTRADICTION_LIMIT:
                raise ValueError(f"comparator {j} turned on {1e3 * (low - high):.2f} mV below a level where it stayed off")
            found.append(float((low + high) / 2))
        results.append(found)
    if np.ptp(common[:first]) > 1e-4 or np.ptp(common[first:]) > 1e-4:
        raise ValueError("the common mode moved within a search")
    return [found[0] for found in results], [found[1] for found in results], float(common[0]), float(common[-1])


def common_mode_error_mv(output_cm):
    if isinstance(output_cm, bool) or not isinstance(output_cm, (int, float)) or not math.isfinite(output_cm):
        raise ValueError(f"Q's common mode reads {output_cm!r}")
    return 1e3 * (output_cm - VCM)


def second_common_mode(output_cm):
    # the slope needs two points well apart
    if abs(output_cm - VCM) >= CM_SEPARATION:
        return VCM
    return output_cm - CM_SEPARATION if output_cm >= VCM else output_cm + CM_SEPARATION


def check_operating_point(name, figures):
    if figures["gain"] <= 1:
        raise ValueError(f"{name} gain is {figures['gain']:.4g}")
    if abs(figures["output_cm"] - VCM) > CM_TOLERANCE:
        raise ValueError(f"{name} output common mode is {figures['output_cm']:.4f} V")
    if abs(figures["output_difference"]) > DIFFERENCE_LIMIT:
        raise ValueError(f"{name} outputs are {figures['output_difference']:.4f} V apart")
    if abs(figures["summing_cm"] - SUMMING_LEVEL) > CM_TOLERANCE:
        raise ValueError(f"{name} summing nodes sit at {figures['summing_cm']:.4f} V")


class Runner:
    def __init__(self, folder, models):
        self.folder = Path(folder)
        self.models = list(models)
        self.cpu = {}

    def deck(self, name, parameters=(), controls=(), label=None):
        body = (DECKS / f"block_{name}.spice").read_text().split("\n", 1)
        lines = [body[0], *self.models, *parameters, *[f".csparam {item}" for item in controls], body[1]]
        name = label or name
        path = self.folder / f"block_{name}.sp"
        path.write_text("\n".join(lines))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        text = done.stdout + done.stderr
        (self.folder / f"block_{name}.log").write_text(text)
        failed = FAILURE.search(text)
        if done.returncode != 0 or failed:
            reason = failed[0].strip() if failed else f"exit {done.returncode}"
            raise RuntimeError(f"ngspice failed on block_{name}.sp in {self.folder}: {reason}")
        return text

    def table(self, name):
        path = self.folder / name
        if not path.exists():
            raise RuntimeError(f"{path} was not written")
        return spice.read_table(path)


def capacitors(runner):
    names = [f"unit_{side}{i}" for side in "pn" for i in range(UNITS)]
    names += [f"{block}_{side}" for block in ("summing", "integrator1", "sample2", "feedforward", "integrator2") for side in "pn"]
    figures = read_figures(runner.deck("capacitors"), names)
    for name, value in figures.items():
        if not 1e-15 < value < 1e-11:
            raise ValueError(f"{name} = {value:.4g} F is not a capacitor of this design")
    return figures


def capacitor_results(figures):
    def sides(block):
        return {side: figures[f"{block}_{side}"] for side in "pn"}

    return {
        "units_f": {side: [figures[f"unit_{side}{i}"] for i in range(UNITS)] for side in "pn"},
        "integrator1_f": sides("integrator1"),
        "sample2_f": sides("sample2"),
        "feedforward_f": sides("feedforward"),
        "integrator2_f": sides("integrator2"),
    }


def ota1_loads(caps):
    loads = {}
    for side in "pn":
        sampling = sum(caps[f"unit_{side}{i}"] for i in range(UNITS))
        loads[f"cs_{side}"] = sampling
        loads[f"top_{side}"] = caps[f"summing_{side}"] - sampling
        loads[f"cff_{side}"] = caps[f"feedforward_{side}"]
    if min(loads.values()) <= 0:
        raise ValueError("the capacitor run gives a summing node smaller than its units")
    parameters = [".param " + " ".join(f"{name}={value:.6e}" for name, value in loads.items())]
    return parameters


def ota1(runner, caps, dynamics, coupling):
    parameters = ota1_loads(caps)
    controls = [f"dynamics={int(dynamics)}", f"coupling={int(coupling)}", "noise_run=0"]
    text = runner.deck("ota1", parameters, controls)
    names = ["output_cm", "output_difference", "summing_cm", "gain"]
    names += ["supply_gain", "cs_ci1_ratio"] if coupling else []
    names += ["gain_at_range", "swing", "limit"] if dynamics else []
    figures = read_figures(text, names)
    check_operating_point("ota1", figures)
    result = {"gain": figures["gain"]}
    if coupling:
        if not C1_RANGE[0] < figures["cs_ci1_ratio"] < C1_RANGE[1]:
            raise ValueError(f"cs/ci1 reads {figures['cs_ci1_ratio']:.4f}")
        result["vdda_coupling"] = figures["supply_gain"] / figures["cs_ci1_ratio"]
    if dynamics:
        table = runner.table("ota1_steps.txt")
        result.update(amplifier_dynamics(table, "v(i1p)", "v(i1n)", figures))
        result["step_shape"] = step_shape(table["time"], table["v(i1p)"] - table["v(i1n)"])
    return result


def step_shape(time, output, start=SMALL_STEP[0], stop=SMALL_STEP[1]):
    """OTA1's small-step response from start, as times from the step and shares of its size.

    It keeps the kick of the DAC charge through Ci1 and OTA1's settling, which the
    clocked run of the second integrator gives I1 at each phi2.
    """
    grid, wave = segment(time, output, start, stop)
    step = wave[-1] - wave[0]
    if abs(step) < 1e-6:
        raise ValueError("OTA1's output did not step")
    shape = (wave - wave[0]) / step
    if np.ptp(shape[-STEP_SHAPE_TAIL:]) > 1e-3:
        raise ValueError("OTA1's small step has not settled by the end of its window")

    # fine while the kick lasts, coarse on the tail
    offsets = np.concatenate([np.arange(0, STEP_SHAPE_FINE, 0.5e-9), np.arange(STEP_SHAPE_FINE, stop - start, 4e-9)])
    return offsets, np.interp(offsets, grid - start, shape)


def ota1_noise(runner, caps):
    # thermal noise sampled once a cycle keeps 1/OSR in band, as in the noise budget
    controls = ["dynamics=0", "coupling=0", "noise_run=1"]
    text = runner.deck("ota1", ota1_loads(caps), controls, label="ota1_noise")
    check_operating_point("ota1", read_figures(text, ["output_cm", "output_difference", "summing_cm", "gain"]))
    try:
        wide = spice.read_totals(runner.folder / "noise_wide.txt")
        band = spice.read_totals(runner.folder / "noise_band.txt")
    except OSError as error:
        raise RuntimeError(f"the noise run wrote no summary: {error}") from None
    thermal, flicker = spice.ota1_power(wide, band)
    return {"thermal_inband_v": math.sqrt(thermal), "flicker_inband_v": math.sqrt(flicker)}


def ota2(runner, dynamics):
    controls = [f"dynamics={int(dynamics)}", "operation=0", f"cycles={CLOCKED_CYCLES}"]
    text = runner.deck("ota2", [*quantizer_load(False), excitation_sources(())], controls)
    names = ["output_cm", "output_difference", "summing_cm", "gain", "output_resistance"]
    names += ["gain_at_range", "swing", "limit"] if dynamics else []
    figures = read_figures(text, names)
    check_operating_point("ota2", figures)
    result = {"gain": figures["gain"], "output_resistance": figures["output_resistance"]}
    if dynamics:
        result.update(amplifier_dynamics(runner.table("ota2_steps.txt"), "v(qp)", "v(qn)", figures))
    return result


def excitation_sources(levels, shape=None, zero=CLOCKED_ZERO, period=spice.PERIOD):
    points = [(0.0, 0.0)]
    previous = 0.0
    for n, level in enumerate(levels, start=zero):
        start = n * period + EXCITATION_DELAY
        points += [(start + time, previous + (level - previous) * share) for time, share in zip(*shape)]
        previous = level
    lines = []
    for side, sign in (("p", 0.5), ("n", -0.5)):
        steps = [f"{time:.4e} {sign * level:.6f}" for time, level in points]
        rows = [" ".join(steps[k : k + 8]) for k in range(0, len(steps), 8)]
        lines.append(f"vexcite{side} i1{side}_drive i1{side}_source pwl(" + "\n+ ".join(rows) + ")")
    return "\n".join(lines)


def quantizer_load(comparators):
    if not comparators:
        return [f".include {BENCHES / 'loop_quantizer_load.spice'}"]
    return [
        f".include {BENCHES / 'loop_quantizer.spice'}",
        "vrefp_source refp_source 0 1.3",
        "rrefp refp_source vrefp 50",
        "vlatch latch_source 0 pulse(0 0 54.5n 1n 1n 69n 125n)",
        "rlatch latch_source latch 100",
    ]


def clocked(runner, shape):
    controls = ["dynamics=0", "operation=1", f"cycles={CLOCKED_CYCLES}"]
    lines = [*quantizer_load(True), excitation_sources(EXCITATION_V, shape)]
    text = runner.deck("ota2", lines, controls, label="integrator2")
    check_operating_point("ota2", read_figures(text, ["output_cm", "output_difference", "summing_cm", "gain"]))
    table = runner.table("ota2_clocked.txt")
    cycles = np.arange(CLOCKED_CYCLES)

    # read as the comparators decide, and settled at the end of the next phi1
    reads = cycles * spice.PERIOD + CLOCKED_SAMPLE
    ends = cycles * spice.PERIOD + CLOCKED_SETTLED
    qp = spice.sample(table, "v(qp)", reads)
    qn = spice.sample(table, "v(qn)", reads)
    output_cm = settled_level(((qp + qn) / 2)[-CM_CYCLES:])
    i1 = spice.difference(table, "v(i1p)", "v(i1n)", reads)
    q_read = qp - qn
    q_settled = spice.difference(table, "v(qp)", "v(qn)", ends)
    first = CLOCKED_ZERO - 1
    return output_cm, integrator2_fit(i1[first:], q_read[first:], q_settled[first:])


def integrator2_fit(i1, q_read, q_settled):
    """Second integrator from I1 and Q, one value a cycle.

    I1 and q_read are read as the comparators decide, at the end of phi2, and q_settled
    at the end of the phi1 after it. Fits the charge balance
    Qs[n] - Qs[n-1] = a2 I1[n-1] + a1 (I1[n] - I1[n-1]) - leak Qs[n-1] + c
    and the share of each step still missing when the comparators decide,
    Qs[n] - Qr[n] = unsettled (Qs[n] - Qs[n-1]), over every cycle after the first.
    """
    i1, q_read, q_settled = (np.asarray(values, dtype=float) for values in (i1, q_read, q_settled))
    if i1.ndim != 1 or i1.shape != q_read.shape or i1.shape != q_settled.shape or i1.size < FIT_CYCLES + 1:
        raise ValueError(f"the second integrator fit needs I1 and Q of at least {FIT_CYCLES + 1} cycles")
    if not all(np.all(np.isfinite(values)) for values in (i1, q_read, q_settled)):
        raise ValueError("the second integrator record holds values that are not numbers")
    steps = np.diff(q_settled)
    design = np.column_stack([i1[:-1], np.diff(i1), -q_settled[:-1], np.ones(steps.size)])
    if np.linalg.cond(design) > FIT_CONDITION:
        raise ValueError("I1 and Q do not move enough to separate the coefficients")
    solution = np.linalg.lstsq(design, steps, rcond=None)[0]
    sample, feedforward, leak, offset = (float(value) for value in solution)
    scale = float(np.sqrt(np.mean(steps**2)))
    misfit = float(np.sqrt(np.mean((steps - design @ solution) ** 2)))
    if misfit > FIT_MISFIT * scale:
        raise ValueError(f"Q's steps miss the charge balance by {1e3 * misfit:.2f} mV rms")

    missing = q_settled[1:] - q_read[1:]
    unsettled = float(np.dot(missing, steps) / np.dot(steps, steps))
    if np.sqrt(np.mean((missing - unsettled * steps) ** 2)) > FIT_MISFIT * scale:
        raise ValueError("Q's unsettled part does not follow its steps")

    for name, value, (low, high) in (
        ("a2", sample, SAMPLE_GAIN_RANGE),
        ("a1", feedforward, FEEDFORWARD_GAIN_RANGE),
        ("leak", leak, LEAK_RANGE),
        ("unsettled share", unsettled, UNSETTLED_RANGE),
    ):
        if not low < value < high:
            raise ValueError(f"the second integrator's {name} = {value:.4f} lies outside {low} to {high}")
    if abs(offset) > OFFSET_LIMIT:
        raise ValueError(f"the second integrator's offset is {1e3 * offset:.1f} mV a cycle")
    return {
        "sample_gain": sample,
        "feedforward_gain": feedforward,
        "leak": leak,
        "offset_v": offset,
        "unsettled_share": unsettled,
        "misfit_v": misfit,
    }


def amplifier_dynamics(table, positive, negative, figures):
    if figures["gain_at_range"] > figures["gain"] / 2:
        raise ValueError("the gain is still above half at the end of the swing search")
    time = table["time"]
    output = table[positive] - table[negative]
    return {
        "tau_s": step_time_constant(time, output, *SMALL_STEP),
        "slew_v_per_s": slew_rate(time, output, *LARGE_STEP),
        "swing_v": figures["swing"],
        "limit_v": figures["limit"],
    }


def thresholds(runner, output_cm, source):
    second = second_common_mode(output_cm)
    parameters = [
        f".param first={SEARCH_FIRST} second={SEARCH_SECOND} span_first={SPAN_FIRST} span_second={SPAN_SECOND}",
        f".param common_first={output_cm:.6f} common_second={second:.6f} source={source:.1f}",
    ]
    runner.deck("comparators", parameters, ["first={first}", "second={second}"])
    first, other, common_first, common_second = search_thresholds(runner.table("comparators.txt"), SEARCH_FIRST, SEARCH_SECOND)
    if abs(common_first - output_cm) > 1e-4 or abs(common_second - second) > 1e-4:
        raise ValueError("the search ran at other common modes than were asked")
    gains = [(a - b) / (common_first - common_second) for a, b in zip(first, other)]
    return first, gains


def run(folder, models, parts=PARTS):
    parts = set(parts)
    if not parts or parts - set(PARTS):
        raise ValueError(f"parts must be taken from {', '.join(PARTS)}")
    amplifiers = {"gains", "dynamics"}
    runner = Runner(folder, models)
    blocks = {}

    if parts & {"capacitors", "gains", "dynamics", "coupling", "noise", "integrator2", "thresholds"}:
        caps = capacitors(runner)
        if "capacitors" in parts:
            blocks.update(capacitor_results(caps))

    clocking = bool(parts & {"integrator2", "thresholds"})
    if parts & {"gains", "dynamics", "coupling"} or clocking:
        first = ota1(runner, caps, "dynamics" in parts or clocking, "coupling" in parts)
        shape = first.pop("step_shape", None)
        if "coupling" in parts:
            blocks["vdda_coupling"] = first.pop("vdda_coupling")
        if parts & amplifiers:
            blocks["ota1"] = first
            if "dynamics" not in parts:
                for name in ("tau_s", "slew_v_per_s", "swing_v", "limit_v"):
                    first.pop(name, None)
    if "noise" in parts:
        blocks.setdefault("ota1", {}).update(ota1_noise(runner, caps))

    if parts & {"gains", "dynamics", "thresholds"}:
        second = ota2(runner, "dynamics" in parts)
        resistance = second.pop("output_resistance")
        if parts & amplifiers:
            blocks["ota2"] = second
    if clocking:
        output_cm, coefficients = clocked(runner, shape)
        blocks.setdefault("ota2", {})["output_cm_v"] = output_cm
        if "integrator2" in parts:
            blocks["integrator2"] = coefficients
        if "thresholds" in parts:
            blocks["thresholds_v"], blocks["threshold_cm_gain"] = thresholds(runner, output_cm, resistance)
    return blocks, runner.cpu


def environment():
    seed = os.environ.get("SIGNOFF_SEED", "")
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "standalone"),
        "temperature_c": float(os.environ.get("SIGNOFF_TEMP", "27")),
        "seed": int(seed) if seed else None,
    }


def check_complete(blocks):
    def numbers(value, count=None):
        values = value if isinstance(value, list) else [value]
        if count is not None and len(values) != count:
            raise ValueError(f"expected {count} values, found {len(values)}")
        if not all(isinstance(item, float) and math.isfinite(item) for item in values):
            raise ValueError("every value must be a finite number")

    for key in ("integrator1_f", "sample2_f", "feedforward_f", "integrator2_f"):
        numbers([blocks[key]["p"], blocks[key]["n"]])
    for side in "pn":
        numbers(blocks["units_f"][side], UNITS)
    numbers([blocks["integrator2"][name] for name in ["sample_gain", "feedforward_gain", "leak", "offset_v", "unsettled_share"]])
    numbers([blocks["ota1"]["thermal_inband_v"], blocks["ota1"]["flicker_inband_v"]])
    for key, extra in (("ota1", []), ("ota2", ["output_cm_v"])):
        numbers([blocks[key][name] for name in ["gain", "tau_s", "slew_v_per_s", "swing_v", "limit_v", *extra]])
        if not blocks[key]["limit_v"] >= blocks[key]["swing_v"]:
            raise ValueError(f"{key} limit lies below its swing")
    numbers(blocks["thresholds_v"], COMPARATORS)
    numbers(blocks["threshold_cm_gain"], COMPARATORS)
    numbers(blocks["vdda_coupling"])
    if blocks["vdda_coupling"] < 0:
        raise ValueError("the supply coupling is a magnitude")


def write_blocks(path, blocks, context):
    check_complete(blocks)
    document = {**context, **{key: blocks[key] for key in (
        "units_f", "integrator1_f", "sample2_f", "feedforward_f", "integrator2_f", "integrator2",
        "ota1", "ota2", "thresholds_v", "threshold_cm_gain", "vdda_coupling",
    )}}
    Path(path).write_text(json.dumps(document, indent=2) + "\n")
    return path


def signoff_models():
    return [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']


def standalone_models():
    models = [f".lib {os.path.expandvars(KIT_LIBRARY)} tt", ".temp 27", ".param vdd=1.8 vddd=1.8"]
    return models + [f".include {ROOT / 'circuit' / cell}.spice" for cell in CELLS]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--folder", default=str(ROOT / "build" / "blocks"))
    parser.add_argument("--parts", default=",".join(PARTS), help="comma-separated, from " + ", ".join(PARTS))
    args = parser.parse_args()
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    try:
        blocks, cpu = run(folder, standalone_models(), args.parts.split(","))
    except (RuntimeError, ValueError) as error:
        raise SystemExit(f"block runs failed: {error}")
    print(json.dumps(blocks, indent=2))
    for name, seconds in cpu.items():
        print(f"{name}_cpu_s = {seconds:.2f}")
    if set(args.parts.split(",")) == set(PARTS):
        write_blocks(folder / "blocks.json", blocks, environment())


if __name__ == "__main__":
    main()
