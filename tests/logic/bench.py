import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import run  # noqa: E402
import spectrum  # noqa: E402

MONITOR = ROOT / "tests" / "logic" / "dwa_monitor.sv"
MISMATCH_SIGMA = 0.005
MISMATCH_SEED = 1
# the model's pin rises inside cycle 0, so the logic is in reset at the edges of cycles 0 and 1
MODEL_RESET_CYCLES = 2


def figures(text, names):
    found = {}
    for name in names:
        values = re.findall(rf"(?m)^{name} = (-?[0-9.]+)$", text)
        if len(values) != 1:
            raise RuntimeError(f"the log holds {len(values)} lines of {name}")
        found[name] = float(values[0])
    return found


def unit_bench(build):
    done = subprocess.run(["vvp", "-n", str(build / "dwa_tb.vvp")], capture_output=True, text=True, timeout=300)
    (build / "dwa_tb.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"the logic bench stopped with exit {done.returncode}")
    return figures(done.stdout, ["reset_unknowns", "failures"])


def model_bench(build, rotate):
    folder = build / ("model_rotating" if rotate else "model_frozen")
    values = run.parameters(run.ideal_blocks(MISMATCH_SIGMA, MISMATCH_SEED))
    stimulus = run.stimulus(tone_fs=run.TONE_FS, rotate=rotate)
    code, _, _ = run.run(values, stimulus, folder, sources=[MONITOR])
    names = ["model_cycles", "model_reset_cycles", "model_unknowns", "model_failures"]
    result = figures((folder / "model.log").read_text(), names)
    if result["model_cycles"] != stimulus["warmup_cycles"] + stimulus["cycles"]:
        raise RuntimeError(f"the monitor saw {result['model_cycles']:.0f} cycles")
    if result["model_reset_cycles"] != MODEL_RESET_CYCLES:
        raise RuntimeError(f"the monitor saw the logic in reset at {result['model_reset_cycles']:.0f} edges")
    result["sfdr_dbc"] = spectrum.sfdr_dbc(spectrum.levels(code), run.TONE_BIN)
    return result


def main(build):
    build = Path(build)
    build.mkdir(parents=True, exist_ok=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        rotating = pool.submit(model_bench, build, True)
        frozen = pool.submit(model_bench, build, False)
        rotating, frozen = rotating.result(), frozen.result()
    logic = unit_bench(build)

    print(f"reset_unknowns = {logic['reset_unknowns'] + rotating['model_unknowns'] + frozen['model_unknowns']:.0f}")
    print(f"failures = {logic['failures'] + rotating['model_failures'] + frozen['model_failures']:.0f}")
    print(f"rotating_sfdr_dbc = {rotating['sfdr_dbc']:.2f}")
    print(f"frozen_sfdr_dbc = {frozen['sfdr_dbc']:.2f}")
    print(f"frozen_sfdr_loss_db = {rotating['sfdr_dbc'] - frozen['sfdr_dbc']:.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: bench.py BUILD_FOLDER")
    try:
        main(sys.argv[1])
    except (OSError, RuntimeError, ValueError, run.ModelError) as error:
        sys.exit(f"logic bench: {error}")
