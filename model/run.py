import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import spectrum

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SOURCES = [HERE / "ludem_tb.sv", HERE / "ludem.sv", HERE / "reset_synchroniser.sv", ROOT / "rtl" / "dwa.sv"]
PARAMETER_FILE = "model_parameters.svh"
RECORD_FILE = "record.txt"
RAW_FILE = "start.hex"
REPLAY_FILE = "replay.txt"
COMPILE_TIMEOUT_S = 300
RUN_TIMEOUT_S = 1200

FULL_SCALE_V = 0.8
VCM_V = 0.9
UNITS = 7
# the first cycle whose code is a registered decision, as on the transistors
FIRST_DECISION = 2
TONE_BIN = 61
RECORD = 2**15
TONE_FS = 10 ** (-3 / 20)
CELSIUS_TO_KELVIN = 273.15

STIMULUS = {
    "warmup_cycles": 256,
    "cycles": RECORD,
    "dc_fs": 0.0,
    "tone_fs": 0.0,
    "tone_bin": TONE_BIN,
    "record_length": RECORD,
    "ripple_v": 0.0,
    "ripple_hz": 100e3,
    "burst_start": 0,
    "burst_cycles": 0,
    "burst_fs": 0.0,
    "noise": False,
    "seed": 1,
    "rotate": True,
    "start": None,
    "replay": None,
}

# second integrator coefficients of the clocked block run, as named in the model
INTEGRATOR2 = {
    "sample_v_per_v": "sample_gain",
    "feedforward_v_per_v": "feedforward_gain",
    "leak_per_cycle": "leak",
    "offset_v": "offset_v",
    "unsettled_share": "unsettled_share",
}

MODEL_PARAMETERS = (
    ["vrefp_v", "vrefn_v", "vcm_v", "vdda_nominal_v", "temperature_k"]
    + [f"unit_{side}{i}_f" for side in "pn" for i in range(UNITS)]
    + [f"{name}_{side}_f" for name in ("integrator1", "sample2") for side in "pn"]
    + [f"integrator2_{name}" for name in INTEGRATOR2]
    + [f"ota1_{name}" for name in ("gain", "tau_s", "slew_v_per_s", "swing_v", "limit_v")]
    + ["ota2_limit_v"]
    + [f"threshold{j}_v" for j in range(UNITS)]
    + [f"threshold_cm_gain{j}_v_per_v" for j in range(UNITS)]
    + ["q_cm_v", "vdda_coupling_v_per_v", "ota1_thermal_inband_v", "ota1_flicker_inband_v"]
)


class ModelError(RuntimeError):
    pass


def ideal_thresholds():
    return [(j - 3) * FULL_SCALE_V / UNITS for j in range(UNITS)]


def ideal_blocks(mismatch_sigma=0.0, seed=1):
    rng = np.random.default_rng(seed)
    units = 200e-15 * (1 + mismatch_sigma * rng.standard_normal((2, UNITS)))
    amplifier = {"gain": 1e6, "tau_s": 0.1e-9, "slew_v_per_s": 1e12, "swing_v": 1.6, "limit_v": 1.6}
    return {
        "corner": "tt",
        "temperature_c": 27.0,
        "seed": None,
        "units_f": {"p": units[0].tolist(), "n": units[1].tolist()},
        "integrator1_f": {"p": 2.8e-12, "n": 2.8e-12},
        "sample2_f": {"p": 32e-15, "n": 32e-15},
        "feedforward_f": {"p": 64e-15, "n": 64e-15},
        "integrator2_f": {"p": 32e-15, "n": 32e-15},
        "integrator2": {"sample_gain": 1.0, "feedforward_gain": 2.0, "leak": 0.0, "offset_v": 0.0, "unsettled_share": 0.0},
        "ota1": dict(amplifier, thermal_inband_v=0.0, flicker_inband_v=0.0),
        "ota2": dict(amplifier, output_cm_v=VCM_V),
        "thresholds_v": ideal_thresholds(),
        "threshold_cm_gain": [0.0] * UNITS,
        "vdda_coupling": 0.0,
    }


def _number(value, name, low=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"blocks: {name} is not a number ({value!r})")
    if low is not None and not value > low:
        raise ValueError(f"blocks: {name} = {value} must exceed {low}")
    return float(value)


def _sides(blocks, key):
    pair = blocks.get(key)
    if not isinstance(pair, dict) or set(pair) != {"p", "n"}:
        raise ValueError(f"blocks: {key} needs exactly the sides p and n")
    return pair


def _list(blocks, key, length):
    values = blocks.get(key)
    if not isinstance(values, list) or len(values) != length:
        raise ValueError(f"blocks: {key} needs {length} values")
    return values


def parameters(blocks):
    """Model parameters from a blocks.json dict."""
    if not isinstance(blocks, dict):
        raise ValueError("blocks: not a dict")
    result = {
        "vrefp_v": 1.3,
        "vrefn_v": 0.5,
        "vcm_v": VCM_V,
        "vdda_nominal_v": 1.8,
        "temperature_k": _number(blocks.get("temperature_c"), "temperature_c", -273.15) + CELSIUS_TO_KELVIN,
    }

    units = _sides(blocks, "units_f")
    for side in "pn":
        for i, value in enumerate(_list(units, side, UNITS)):
            result[f"unit_{side}{i}_f"] = _number(value, f"units_f.{side}[{i}]", 0)
    for name in ("integrator1", "sample2"):
        pair = _sides(blocks, f"{name}_f")
        for side in "pn":
            result[f"{name}_{side}_f"] = _number(pair[side], f"{name}_f.{side}", 0)

    second = blocks.get("integrator2")
    if not isinstance(second, dict) or set(second) - {"misfit_v"} != set(INTEGRATOR2.values()):
        raise ValueError(f"blocks: integrator2 needs exactly {', '.join(INTEGRATOR2.values())}")
    for name, key in INTEGRATOR2.items():
        result[f"integrator2_{name}"] = _number(second[key], f"integrator2.{key}")

    for k in (1, 2):
        if not isinstance(blocks.get(f"ota{k}"), dict):
            raise ValueError(f"blocks: ota{k} is missing")
    first = blocks["ota1"]
    result["ota1_gain"] = _number(first.get("gain"), "ota1.gain", 1)
    for name in ("tau_s", "slew_v_per_s", "swing_v", "limit_v"):
        result[f"ota1_{name}"] = _number(first.get(name), f"ota1.{name}", 0)
    result["ota2_limit_v"] = _number(blocks["ota2"].get("limit_v"), "ota2.limit_v", 0)
    q_cm = _number(blocks["ota2"].get("output_cm_v"), "ota2.output_cm_v", 0)
    result["q_cm_v"] = q_cm

    # the model takes each threshold at Q's common mode of VCM
    thresholds = _list(blocks, "thresholds_v", UNITS)
    gains = _list(blocks, "threshold_cm_gain", UNITS)
    for j in range(UNITS):
        gain = _number(gains[j], f"threshold_cm_gain[{j}]")
        result[f"threshold_cm_gain{j}_v_per_v"] = gain
        result[f"threshold{j}_v"] = _number(thresholds[j], f"thresholds_v[{j}]") - gain * (q_cm - VCM_V)

    coupling = _number(blocks.get("vdda_coupling"), "vdda_coupling")
    if coupling < 0:
        raise ValueError("blocks: vdda_coupling is a magnitude and cannot be negative")
    result["vdda_coupling_v_per_v"] = coupling
    for name in ("thermal_inband_v", "flicker_inband_v"):
        result[f"ota1_{name}"] = _number(first.get(name), f"ota1.{name}")
        if result[f"ota1_{name}"] < 0:
            raise ValueError(f"blocks: ota1.{name} is an rms figure and cannot be negative")
    return result


def stimulus(**changes):
    """The default stimulus with some keys changed.

    warmup_cycles, cycles: cycles run before the record, and cycles recorded.
    dc_fs, tone_fs: DC input and tone amplitude in full scales (1 FS = 0.8 V differential).
    tone_bin, record_length: the tone has tone_bin periods in record_length cycles, and
    its phase is zero at the first recorded cycle.
    ripple_v, ripple_hz: sine on VDDA around its nominal level.
    burst_start, burst_cycles, burst_fs: the input is held at burst_fs over cycles
    burst_start on (counted from cycle 0, warm-up included) in place of the DC and tone.
    noise, seed: kT/C and OTA1 noise on or off, and the seed of its generator.
    rotate: DWA pointer rotation on (True) or frozen at unit 0.
    start: None, or {"raw": [...], "i1_v": I1, "q_v": Q} as the module describes.
    replay: None, or {"raw": [...], "i1_v": [...], "q_v": [...]} of a transistor run,
    one value a cycle from cycle 0, as replay() describes.
    """
    unknown = set(changes) - set(STIMULUS)
    if unknown:
        raise ValueError(f"unknown stimulus keys: {sorted(unknown)}")
    return {**STIMULUS, **changes}


def _parameter_file(values):
    missing = set(MODEL_PARAMETERS) - set(values)
    unknown = set(values) - set(MODEL_PARAMETERS)
    if missing or unknown:
        raise ValueError(f"model parameters: missing {sorted(missing)}, unknown {sorted(unknown)}")
    lines = []
    for name in MODEL_PARAMETERS:
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"model parameter {name} = {value!r} is not a number")
        lines.append(f"    .{name}({float(value)!r})")
    return ",\n".join(lines) + "\n"


def _defines(stim, vdda_v):
    stim = stimulus(**stim)
    integers = {
        "warmup_cycles": 0,
        "cycles": 1,
        "tone_bin": 0,
        "record_length": 1,
        "seed": 0,
        "burst_start": 0,
        "burst_cycles": 0,
    }
    reals = ("dc_fs", "tone_fs", "ripple_v", "ripple_hz", "burst_fs")
    values = {}
    for name, low in integers.items():
        value = stim[name]
        if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < low:
            raise ValueError(f"stimulus {name} = {value!r} must be a whole number of at least {low}")
        values[name] = str(int(value))
    for name in reals:
        value = stim[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"stimulus {name} = {value!r} is not a number")
        values[name] = repr(float(value))
    values["noise_on"] = "1" if stim["noise"] else "0"
    values["rotate"] = "1" if stim["rotate"] else "0"
    values["vdda_v"] = repr(float(vdda_v))
    values["record_file"] = f'"{RECORD_FILE}"'
    values["raw_file"] = f'"{RAW_FILE}"'
    values["replay_file"] = f'"{REPLAY_FILE}"'
    first = stim["warmup_cycles"]

    start = stim["start"]
    raw = None
    replay = stim["replay"]
    if replay is not None:
        if start is not None:
            raise ValueError("stimulus start and replay exclude each other")
        if stim["tone_fs"] != 0 or stim["burst_cycles"] != 0 or stim["ripple_v"] != 0:
            raise ValueError("a replay holds its DC input")
        if not isinstance(replay, dict) or set(replay) != {"raw", "i1_v", "q_v"}:
            raise ValueError("stimulus replay needs exactly raw, i1_v and q_v")
        words = _words(replay["raw"], "replay")
        if len(words) < 2:
            raise ValueError("a replay needs at least two cycles")
        states = [np.asarray(replay[name], dtype=float) for name in ("i1_v", "q_v")]
        if any(state.shape != (len(words),) or not np.all(np.isfinite(state)) for state in states):
            raise ValueError("stimulus replay needs one finite I1 and Q for each raw word")
        values["replay_cycles"] = str(len(words))
        lines = [f"{word:02x} {float(i1)!r} {float(q)!r}\n" for word, i1, q in zip(words, *states)]
        return values, "".join(lines), 1, len(words) - 1
    if start is not None:
        if not isinstance(start, dict) or set(start) != {"raw", "i1_v", "q_v"}:
            raise ValueError("stimulus start needs exactly raw, i1_v and q_v")
        raw = _words(start["raw"], "start")
        if len(raw) <= FIRST_DECISION:
            raise ValueError(f"a start needs raw bits up to cycle {FIRST_DECISION} at least, "
                             "because the logic is in reset at the edges before it")
        for name in ("i1_v", "q_v"):
            if not math.isfinite(float(start[name])):
                raise ValueError(f"stimulus start {name} is not a number")
            values[f"start_{name}"] = repr(float(start[name]))
        values["start_cycle"] = str(len(raw) - 1)
        first = len(raw) - 1
    if raw is not None:
        raw = "".join(f"{word:02x}\n" for word in raw)
    return values, raw, first, stim["cycles"]


def _words(words, name):
    words = list(words)
    whole = [isinstance(word, (int, np.integer)) and not isinstance(word, bool) for word in words]
    if not words or not all(whole) or any(not 0 <= word < 2**UNITS for word in words):
        raise ValueError(f"stimulus {name} raw needs 7-bit words")
    return [int(word) for word in words]


def read_record(path, first, cycles, decided=False):
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path} is missing")
    lines = path.read_text().splitlines()
    header = ["cycle", "code", "i1_v", "q_v"] + (["decided"] if decided else [])
    if not lines or lines[0].split() != header:
        raise ModelError(f"{path}: no header")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) != cycles:
        raise ModelError(f"{path}: {len(rows)} rows, expected {cycles}")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise ModelError(f"{path}: unknown or garbled value ({error})") from None
    if table.ndim != 2 or table.shape[1] != len(header) or not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: garbled rows")
    if not np.array_equal(table[:, 0], np.arange(first, first + cycles)):
        raise ModelError(f"{path}: cycles are not {first} to {first + cycles - 1} in order")
    counts = table[:, [1, 4]] if decided else table[:, [1]]
    if np.any(counts != np.round(counts)) or counts.min() < 0 or counts.max() > UNITS:
        raise ModelError(f"{path}: codes outside 0 to {UNITS}")
    result = (table[:, 1].astype(int), table[:, 2], table[:, 3])
    return (*result, table[:, 4].astype(int)) if decided else result


def _execute(command, folder, log, timeout_s):
    # wait4 gives this child's own CPU time, also while another run goes on in a thread
    with open(log, "w") as handle:
        try:
            process = subprocess.Popen(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        except OSError as error:
            raise ModelError(f"cannot start {command[0]}: {error}") from None
        waited = 0.0
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                break
            if waited > timeout_s:
                process.kill()
                os.wait4(process.pid, 0)
                raise ModelError(f"{command[0]} in {folder} did not finish in {timeout_s} s")
            time.sleep(0.02)
            waited += 0.02
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, Path(log).read_text(), usage.ru_utime + usage.ru_stime


def run(parameters, stimulus, folder, sources=()):
    """Compile and run the model in folder, and return the recorded code, I1 and Q.

    Runs of the real-number model of LUDEM in Icarus Verilog.
    
    Cycle n begins at the phi1 edge on which the logic registers the raw comparator
    bits. The input is held over each cycle at its value for that cycle, sampled when
    phi1e falls. A record row holds the code registered at the start of the cycle and
    I1 and Q (differential volts) at the end of its phi2, the Q on which the next
    cycle's code is decided.

    As on the transistor rig, rst_n is low from before cycle 0 and rises inside phi2 of
    cycle 0. The synchronised reset then holds both integrators at 0 through cycle 0
    and releases them and the logic at the edge of cycle 1, at which the logic is still
    in reset. Cycles 0 and 1 read code 3 with the pointer at unit 0, the first
    integration is cycle 1's phi2, and cycle 2's code is the first registered decision.

    A start replays a transistor run. With N = len(raw) - 1, at least 2, the raw bits
    registered at the phi1 edges that start cycles 2 to N are forced to raw[2] to raw[N]
    (7-bit words, bit j from comparator j), so that the DWA pointer takes the same path.
    raw[0] and raw[1] are ignored, because the logic is in reset at those edges.
    The state at the start of cycle N is I1 as at the end of phi2 of cycle N - 1 and
    Q as it has settled by the end of the phi1 after it, loaded after the phi1 edge of
    cycle N. A record's Q is the value that the comparators see, which falls short of
    the settled Q by the unsettled share of its step. From the end of phi2 of cycle N the
    loop runs free, and codes from cycle N on are recorded (warmup_cycles is then
    ignored).
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    text = _parameter_file(parameters)
    defines, table, first, cycles = _defines(stimulus, parameters["vdda_nominal_v"])
    replaying = stimulus.get("replay") is not None
    (folder / PARAMETER_FILE).write_text(text)
    for name in (RECORD_FILE, RAW_FILE, REPLAY_FILE, "model.vvp"):
        (folder / name).unlink(missing_ok=True)
    if table is not None:
        (folder / (REPLAY_FILE if replaying else RAW_FILE)).write_text(table)

    command = ["iverilog", "-g2012", "-grelative-include", "-Wall", "-I", str(folder), "-o", str(folder / "model.vvp")]
    command += [f"-Pludem_tb.{name}={value}" for name, value in defines.items()]
    command += [str(source) for source in [*SOURCES, *sources]]
    log = folder / "model.log"
    status, built, seconds = _execute(command, folder, log, COMPILE_TIMEOUT_S)
    if status != 0 or not (folder / "model.vvp").exists():
        raise ModelError(f"iverilog failed in {folder}:\n{built}")
    status, output, simulated = _execute(["vvp", "-n", "model.vvp"], folder, log, RUN_TIMEOUT_S)
    with open(log, "w") as handle:
        handle.write(f"{built}{output}cpu_s = {seconds + simulated:.2f}\n")

    if status != 0 or re.search(r"(?im)^(fatal|error)|\bfatal:", output):
        raise ModelError(f"the model failed in {folder}:\n{output}")
    return read_record(folder / RECORD_FILE, first, cycles, decided=replaying)


def replay(parameters, dc_fs, raw, i1_v, q_v, folder):
    """One-cycle replays of a transistor run at a DC input, all in one model run.

    raw, i1_v and q_v hold the transistor run's cycles 0 to N: the raw bits registered
    at the phi1 edge that starts each cycle, I1 at the end of its phi2, and Q as it has
    settled by the end of the phi1 after it. The raw bits of cycles 2 to N are forced,
    so the DWA pointer takes the transistor run's path from the release of reset on
    (those of cycles 0 and 1 are ignored, as run describes), and from cycle 1 on each
    cycle starts from I1 and Q of the cycle before. Row n of the result (cycles 1 to N)
    holds the model's I1 and Q at the end of phi2 of cycle n and the count of its
    comparator decisions, the code of cycle n + 1.
    """
    stim = stimulus(dc_fs=dc_fs, replay={"raw": raw, "i1_v": i1_v, "q_v": q_v})
    return run(parameters, stim, folder)


def cpu_seconds(folder):
    for line in (Path(folder) / "model.log").read_text().splitlines():
        if line.startswith("cpu_s = "):
            return float(line.split("=")[1])
    raise ModelError(f"{folder}: no CPU time in model.log")


def load_blocks(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"cannot read {path}: {error}") from None


def main():
    parser = argparse.ArgumentParser(description="-3 dBFS tone through the model, SNDR and SFDR of 2^15 codes")
    parser.add_argument("--blocks", help="blocks.json of a corner (default: ideal blocks)")
    parser.add_argument("--mismatch", type=float, default=0.0, help="unit sigma of the ideal blocks")
    parser.add_argument("--noise", action="store_true")
    parser.add_argument("--frozen", action="store_true", help="hold the DWA pointer at unit 0")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--folder", default=str(ROOT / "build" / "model"))
    args = parser.parse_args()

    blocks = load_blocks(args.blocks) if args.blocks else ideal_blocks(args.mismatch, args.seed)
    values = parameters(blocks)
    stim = stimulus(tone_fs=TONE_FS, noise=args.noise, seed=args.seed, rotate=not args.frozen)
    code, _, _ = run(values, stim, args.folder)
    levels = spectrum.levels(code)
    print(f"sndr_db = {spectrum.sndr_db(levels, TONE_BIN):.2f}")
    print(f"sfdr_dbc = {spectrum.sfdr_dbc(levels, TONE_BIN):.2f}")
    print(f"cpu_s = {cpu_seconds(args.folder):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ValueError, ModelError) as error:
        sys.exit(f"model: {error}")
