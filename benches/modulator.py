import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import blocks  # noqa: E402
import record  # noqa: E402
import run  # noqa: E402
import tone  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "build" / "rtl" / "dwa_cosim.vvp"
CELLS = ["clocks", "bias", "dac", "int1_caps", "ota1", "int2_net", "ota2", "ladder", "comparator", "reset"]
TIME_STEP = "2n"
SETTLE = 16
CYCLES = 80
KIT_LIBRARY = "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice"
INTEGRATOR = ("v(xdut.i1p)", "v(xdut.i1n)")
STATES = (*INTEGRATOR, "v(xdut.qp)", "v(xdut.qn)")
C1_RANGE = (0.4, 0.65)
# past the code of the last cycle and Q's settled state at the end of its phi1
STOP_AFTER = 65e-9
CASE_FILE = "transistor_cycles.txt"
# released inside phi2 of cycle 0, so the integrators and the logic start at the rise of phi1 of cycle 1
RESET = ["vreset_source reset_source 0 pwl(0 0 100n 0 101n {vddd})", "rreset reset_source rst_n 100"]


def top_level(folder):
    # ngspice lowers the case of a sim_args path, so the logic is linked into the run folder
    link = folder / "dwa_cosim.vvp"
    if not LOGIC.exists():
        raise SystemExit(f"{LOGIC} is missing: run make logic")
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC)
    text = (ROOT / "circuit" / "ludem.spice").read_text()
    return re.sub(r"\$ROOT/build/rtl/dwa_cosim\.vvp", "./dwa_cosim.vvp", text)


def deck(folder, models, cycles, vin_dc, vin_amplitude, vin_hz, probes=()):
    lines = ["modulator run", *models]
    lines += [f".param vin_dc={vin_dc} vin_amplitude={vin_amplitude} vin_hz={vin_hz}"]
    lines += [top_level(folder), (ROOT / "benches" / "modulator_rig.spice").read_text()]
    lines += RESET
    stop = cycles * record.PERIOD + STOP_AFTER
    saved = " ".join(["v(code0) v(code1) v(code2) v(vinp) v(vinn)", *probes])
    lines += [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {saved}",
        f"tran {TIME_STEP} {stop:.7g}",
        f"wrdata codes.txt {saved}",
        ".endc",
        ".end",
    ]
    path = folder / "modulator.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def simulate(path):
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    (path.parent / "ngspice.log").write_text(done.stdout + done.stderr)
    failed = re.search(r"(?im)^.*(error|cannot|could not|aborted|singular|timestep too small).*$", done.stdout + done.stderr)
    if done.returncode != 0 or failed or not (path.parent / "codes.txt").exists():
        reason = failed[0] if failed else f"exit {done.returncode}"
        raise SystemExit(f"ngspice failed in {path.parent}: {reason}")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return record.read_table(path.parent / "codes.txt"), seconds


def mean_code_error(table, vin_dc, vddd, settle, count):
    if settle < 0 or count < 1:
        raise ValueError("the window needs at least one cycle")
    if not -1 <= vin_dc <= 1:
        raise ValueError(f"the input of {vin_dc} FS lies outside full scale")
    codes = record.codes_at(table, np.arange(settle, settle + count), vddd)
    mean = float(np.mean((2.0 * codes - 7) / 7))
    return mean, 100.0 * abs(mean - vin_dc)


def fit_integrator(levels, i1):
    levels = np.asarray(levels, dtype=float)
    i1 = np.asarray(i1, dtype=float)
    if len(levels) < 16 or len(i1) != len(levels) + 1:
        raise ValueError(f"{len(levels)} codes and {len(i1)} integrator samples are too few to fit")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(i1))):
        raise ValueError("the record holds values that are not numbers")
    if np.ptp(levels) == 0:
        raise ValueError("the codes stay on one level, so the integrator gain cannot be fitted")

    # steps of I1 against the fed-back level, I1[n+1] - I1[n] = c1 (X - Y[n])
    steps = np.diff(i1)
    design = np.column_stack([levels, np.ones_like(levels)])
    solution = np.linalg.lstsq(design, steps, rcond=None)[0]
    c1 = -solution[0]
    if not C1_RANGE[0] < c1 < C1_RANGE[1]:
        raise ValueError(f"fitted c1 = {c1:.4f} is outside {C1_RANGE[0]} to {C1_RANGE[1]}")

    # A code read in the wrong cycle leaves residuals of a whole level step.
    residual = np.sqrt(np.mean((steps - design @ solution) ** 2))
    level_step = c1 * 2 * record.FULL_SCALE / 7
    if residual > 0.1 * level_step:
        raise ValueError(f"I1 steps miss the fit by {1e3 * residual:.2f} mV rms")
    return solution[1] / c1, c1


def offset_from(table, vddd, settle, count):
    if settle < 1:
        raise ValueError("the window needs I1 from the cycle before it")
    levels = (2.0 * record.codes_at(table, np.arange(settle, settle + count), vddd) - 7) / 7
    i1 = record.integrator_at(table, np.arange(settle - 1, settle + count))
    offset, c1 = fit_integrator(record.FULL_SCALE * levels, i1)
    return float(np.mean(levels)), float(offset), float(c1)


def signoff_context():
    folder = Path(os.environ["SIGNOFF_DIR"])
    models = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    return folder, models, float(os.environ["SIGNOFF_VDDD"])


def offset_bench():
    folder, models, vddd = signoff_context()
    try:
        table, seconds = simulate(deck(folder, models, CYCLES, 0, 0, 1e3, INTEGRATOR))
        mean, offset, c1 = offset_from(table, vddd, SETTLE, CYCLES - SETTLE)
    except ValueError as error:
        raise SystemExit(f"no offset from {folder}: {error}")
    print(f"cycle_cpu_s = {seconds / CYCLES:.2f}")
    print(f"mean_code_fs = {mean:.5f}")
    print(f"mean_mv = {1e3 * record.FULL_SCALE * mean:.3f}")
    print(f"c1 = {c1:.4f}")
    print(f"offset_mv = {1e3 * offset:.3f}")
    print(f"offset_pct_fs = {100 * offset / record.FULL_SCALE:.4f}")


def thermometer(counts):
    # the raw comparator bits that the logic registers for each count
    return [(1 << int(count)) - 1 for count in counts]


def model_start(table, vddd, start):
    # The count registered at each phi1 edge replays the pointer, and I1 and Q are
    # taken from the cycle before the start, Q as it has settled by the end of phi1.
    raw = thermometer(record.codes_at(table, np.arange(start + 1), vddd))
    i1 = float(record.integrator_at(table, [start - 1])[0])
    q = float(record.settled_quantizer_at(table, [start - 1])[0])
    return {"raw": raw, "i1_v": i1, "q_v": q}


def mean_code_values(measured):
    # only the parts that set the mean code, with OTA1's settling, noise and supply ideal
    ideal = run.ideal_blocks()
    chosen = {key: measured[key] for key in ("units_f", "integrator1_f", "sample2_f", "integrator2", "thresholds_v",
                                             "threshold_cm_gain")}
    first = {**ideal["ota1"], "gain": measured["ota1"]["gain"]}
    second = {**ideal["ota2"], "output_cm_v": measured["ota2"]["output_cm_v"]}
    return run.parameters({**ideal, **chosen, "ota1": first, "ota2": second, **blocks.environment()})


def model_gap(table, vddd, vin_dc, values, folder):
    stimulus = run.stimulus(dc_fs=vin_dc, cycles=CYCLES - SETTLE, start=model_start(table, vddd, SETTLE))
    code, _, _ = run.run(values, stimulus, folder)
    transistors = record.codes_at(table, np.arange(SETTLE, CYCLES), vddd)
    return 100.0 * abs(tone.weighted_mean_fs(code) - tone.weighted_mean_fs(transistors)), code


def transistor_cycles(table, vddd, last):
    """Codes, I1, Q as decided and Q settled of cycles 0 to last, and the code of last + 1."""
    cycles = np.arange(last + 1)
    return {
        "code": record.codes_at(table, np.arange(last + 2), vddd),
        "i1_v": record.integrator_at(table, cycles),
        "q_v": record.quantizer_at(table, cycles),
        "q_settled_v": record.settled_quantizer_at(table, cycles),
    }


def write_cycles(path, cycles):
    rows = ["cycle code i1_v q_v q_settled_v"]
    for n in range(len(cycles["i1_v"])):
        rows.append(f"{n} {cycles['code'][n]} {cycles['i1_v'][n]:.9e} {cycles['q_v'][n]:.9e} {cycles['q_settled_v'][n]:.9e}")
    rows.append(f"{len(cycles['i1_v'])} {cycles['code'][-1]}")
    Path(path).write_text("\n".join(rows) + "\n")


def read_cycles(path):
    lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split() != ["cycle", "code", "i1_v", "q_v", "q_settled_v"]:
        raise ValueError(f"{path}: no header")
    rows = [line.split() for line in lines[1:]]
    if len(rows) < 3 or any(len(row) != 5 for row in rows[:-1]) or len(rows[-1]) != 2:
        raise ValueError(f"{path}: garbled rows")
    try:
        table = np.array([[float(value) for value in row] for row in rows[:-1]])
        last = [float(value) for value in rows[-1]]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not np.all(np.isfinite(table)) or not np.array_equal(table[:, 0], np.arange(len(rows) - 1)) or last[0] != len(rows) - 1:
        raise ValueError(f"{path}: cycles out of order or not numbers")
    codes = np.append(table[:, 1], last[1])
    if np.any(codes != np.round(codes)) or codes.min() < 0 or codes.max() > 7:
        raise ValueError(f"{path}: codes outside 0 to 7")
    return {"code": codes.astype(int), "i1_v": table[:, 2], "q_v": table[:, 3], "q_settled_v": table[:, 4]}


def replay(cycles, vin_dc, values, folder, first=SETTLE):
    """One-cycle replays of cycles first to the last, each from the transistors' cycle before."""
    last = len(cycles["i1_v"]) - 1
    if not 1 <= first <= last or len(cycles["code"]) != last + 2:
        raise ValueError(f"a replay from cycle {first} needs the cycles before it and the code after the last")
    raw = thermometer(cycles["code"][: last + 1])
    _, i1, q, decided = run.replay(values, vin_dc, raw, cycles["i1_v"], cycles["q_settled_v"], folder)

    # model row n - 1 holds cycle n
    window = np.arange(first, last + 1)
    return replay_errors(decided[window - 1], i1[window - 1], q[window - 1],
                         cycles["code"][window + 1], cycles["i1_v"][window], cycles["q_v"][window])


def replay_errors(model_codes, model_i1, model_q, codes, i1, q):
    arrays = [np.asarray(values, dtype=float) for values in (model_codes, model_i1, model_q, codes, i1, q)]
    if arrays[0].size == 0 or any(values.shape != arrays[0].shape for values in arrays):
        raise ValueError("the replay and the transistor run differ in length")
    if not all(np.all(np.isfinite(values)) for values in arrays):
        raise ValueError("the replay holds values that are not numbers")
    model_codes, model_i1, model_q, codes, i1, q = arrays
    return {
        "code_matches": int(np.sum(model_codes == codes)),
        "i1_rms_v": float(np.sqrt(np.mean((model_i1 - i1) ** 2))),
        "q_rms_v": float(np.sqrt(np.mean((model_q - q) ** 2))),
    }


def signoff_bench():
    folder, models, vddd = signoff_context()
    vin_dc = float(os.environ["SIGNOFF_VDC"])
    table, seconds = simulate(deck(folder, models, CYCLES, vin_dc, 0, 1e3, STATES))
    mean, error = mean_code_error(table, vin_dc, vddd, SETTLE, CYCLES - SETTLE)
    print(f"cycle_cpu_s = {seconds / CYCLES:.2f}")
    print(f"mean_code_fs = {mean:.5f}")
    print(f"error_pct_fs = {error:.4f}")

    try:
        cycles = transistor_cycles(table, vddd, CYCLES - 1)
        write_cycles(folder / CASE_FILE, cycles)
        measured, cpu = blocks.run(folder, models)
        blocks.write_blocks(folder / "blocks.json", measured, blocks.environment())
        gap, code = model_gap(table, vddd, vin_dc, mean_code_values(measured), folder / "model")
        cpu["model_gap"] = run.cpu_seconds(folder / "model")
        values = run.parameters({**measured, **blocks.environment()})
        replayed = replay(cycles, vin_dc, values, folder / "replay")
        cpu["model_replay"] = run.cpu_seconds(folder / "replay")
    except (RuntimeError, ValueError, run.ModelError) as error:
        raise SystemExit(f"model run failed in {folder}: {error}")
    print(f"model_mean_code_fs = {float(np.mean(tone.codes_to_fs(code))):.5f}")
    print(f"model_gap_pct_fs = {gap:.4f}")
    print(f"replay_code_matches = {replayed['code_matches']}")
    print(f"replay_i1_rms_mv = {1e3 * replayed['i1_rms_v']:.3f}")
    print(f"replay_q_rms_mv = {1e3 * replayed['q_rms_v']:.3f}")
    for name, spent in cpu.items():
        print(f"cpu_{name}_s = {spent:.2f}")


def standalone(args):
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = [f".lib {os.path.expandvars(KIT_LIBRARY)} tt", ".temp 27", ".param vdd=1.8 vddd=1.8"]
    models += [f".include {ROOT / 'circuit' / cell}.spice" for cell in CELLS]
    table, seconds = simulate(deck(folder, models, args.cycles, args.dc, args.amplitude, args.hz))
    print(f"cycle_cpu_s = {seconds / args.cycles:.2f}")
    codes = record.codes_at(table, np.arange(args.cycles), 1.8)
    print("codes:", " ".join(str(code) for code in codes))
    if args.amplitude == 0 and args.cycles > 16:
        mean, error = mean_code_error(table, args.dc, 1.8, 16, args.cycles - 16)
        print(f"mean_code_fs = {mean:.5f}")
        print(f"error_pct_fs = {error:.4f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--standalone", action="store_true", help="run at tt outside the sign-off")
    parser.add_argument("--offset", action="store_true", help="untrimmed offset at 0 FS, from the codes and I1")
    parser.add_argument("--dc", type=float, default=0.25, help="differential DC input in full scales")
    parser.add_argument("--amplitude", type=float, default=0.0, help="tone amplitude in full scales")
    parser.add_argument("--hz", type=float, default=62.5e3)
    parser.add_argument("--cycles", type=int, default=48)
    parser.add_argument("--folder", default=str(ROOT / "build" / "sim"))
    args = parser.parse_args()
    if args.standalone:
        standalone(args)
    elif args.offset:
        offset_bench()
    else:
        signoff_bench()


if __name__ == "__main__":
    main()
