import json
import math
import os
import sys
from pathlib import Path

import numpy as np

import blocks
import run
import spectrum

RIPPLE_V = 0.05
RIPPLE_HZ = 100e3


def tone_run(values, folder, seed, **changes):
    stimulus = run.stimulus(tone_fs=run.TONE_FS, seed=seed, **changes)
    code, _, _ = run.run(values, stimulus, folder)
    return spectrum.levels(code), run.cpu_seconds(folder)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    measured, cpu = blocks.run(folder, blocks.signoff_models())
    path = blocks.write_blocks(folder / "blocks.json", measured, blocks.environment())
    values = run.parameters(json.loads(path.read_text()))
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)

    # the tone with every noise source, then the ripple alone against the quantization floor
    levels, cpu["model_tone"] = tone_run(values, folder / "tone", seed, noise=True)
    rippled, cpu["model_ripple"] = tone_run(values, folder / "ripple", seed, ripple_v=RIPPLE_V, ripple_hz=RIPPLE_HZ)
    floor, cpu["model_floor"] = tone_run(values, folder / "floor", seed)
    spur, resolved = spectrum.spur_above_floor_dbfs(rippled, floor, RIPPLE_HZ)

    print(f"sndr_db = {spectrum.sndr_db(levels, run.TONE_BIN):.2f}")
    print(f"sfdr_dbc = {spectrum.sfdr_dbc(levels, run.TONE_BIN):.2f}")
    print(f"ripple_spur_dbfs = {spur:.2f}")
    print(f"ripple_floor_dbfs = {spectrum.power_dbfs(floor, RIPPLE_HZ):.2f}")
    print(f"ripple_record_dbfs = {spectrum.power_dbfs(rippled, RIPPLE_HZ):.2f}")
    print(f"ripple_above_floor = {int(resolved)}")

    units = np.array(measured["units_f"]["p"] + measured["units_f"]["n"])
    print(f"c1 = {sum(measured['units_f']['p']) / measured['integrator1_f']['p']:.4f}")
    print(f"unit_spread_ppm = {1e6 * np.std(units) / np.mean(units):.0f}")
    print(f"sample2_ff = {1e15 * measured['sample2_f']['p']:.2f}")
    for k in (1, 2):
        amplifier = measured[f"ota{k}"]
        print(f"ota{k}_gain = {amplifier['gain']:.1f}")
        print(f"ota{k}_tau_ns = {1e9 * amplifier['tau_s']:.3f}")
        print(f"ota{k}_slew_v_per_us = {1e-6 * amplifier['slew_v_per_s']:.2f}")
        print(f"ota{k}_swing_v = {amplifier['swing_v']:.3f}")
    second = measured["integrator2"]
    print(f"a1 = {second['feedforward_gain']:.4f}")
    print(f"a2 = {second['sample_gain']:.4f}")
    print(f"q_leak_pct = {100 * second['leak']:.3f}")
    print(f"q_offset_mv = {1e3 * second['offset_v']:.3f}")
    print(f"q_unsettled_pct = {100 * second['unsettled_share']:.3f}")
    print(f"integrator2_misfit_mv = {1e3 * second['misfit_v']:.3f}")
    print(f"ota1_thermal_uv = {1e6 * measured['ota1']['thermal_inband_v']:.2f}")
    print(f"ota1_flicker_uv = {1e6 * measured['ota1']['flicker_inband_v']:.2f}")
    print(f"q_cm_mv = {1e3 * measured['ota2']['output_cm_v']:.2f}")
    print(f"q_cm_error_mv = {blocks.common_mode_error_mv(measured['ota2']['output_cm_v']):.2f}")
    for j in range(blocks.COMPARATORS):
        print(f"threshold{j}_mv = {1e3 * measured['thresholds_v'][j]:.2f}")
    print(f"vdda_rejection_db = {-20 * math.log10(measured['vdda_coupling']):.2f}")
    for name, seconds in cpu.items():
        print(f"cpu_{name}_s = {seconds:.2f}")


if __name__ == "__main__":
    try:
        main()
    except KeyError as error:
        sys.exit(f"model bench: {error} is not set")
    except (OSError, RuntimeError, ValueError, run.ModelError) as error:
        sys.exit(f"model bench: {error}")
