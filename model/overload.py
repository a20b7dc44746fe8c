import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run  # noqa: E402
import spectrum  # noqa: E402

DC_LEVELS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75, 0.8, 0.85, 0.9)
DC_CYCLES = 2000
SETTLE = 64
MEAN_TOLERANCE_FS = 0.005
SWING_MARGIN = 0.9

BURSTS_FS = (1.5, -1.5)
BURST_START = 200
BURST_CYCLES = 64
AFTER_BURST = 400
RANGE_MARGIN = 1.2
WINDOW = 16
WINDOW_TOLERANCE_FS = 1 / 7

TARGET_DC_FS = 0.9
TARGET_RECOVERY = 20


def levels(code):
    return spectrum.levels(code, len(code))


def dc_stable(parameters, dc_fs, folder):
    stimulus = run.stimulus(warmup_cycles=0, cycles=DC_CYCLES, dc_fs=dc_fs)
    code, i1, q = run.run(parameters, stimulus, folder)
    error = abs(np.mean(levels(code[SETTLE:])) - dc_fs)
    i1_peak = float(np.max(np.abs(i1[SETTLE:])))
    q_peak = float(np.max(np.abs(q[SETTLE:])))

    # Q may reach OTA2's swing above the outer thresholds, where every comparator has
    # decided already, but I1 must stay clear of OTA1's or the loop loses charge.
    bounded = i1_peak < SWING_MARGIN * parameters["ota1_swing_v"]
    return error <= MEAN_TOLERANCE_FS and bounded, bounded, i1_peak, q_peak


def regulated_from(code, i1, q, input_fs, i1_limit, q_limit):
    """First index from which the record stays in regulation, or None."""
    inside = (np.abs(i1) <= i1_limit) & (np.abs(q) <= q_limit)
    means = np.convolve(levels(code), np.ones(WINDOW) / WINDOW, mode="valid")
    tracking = np.abs(means - input_fs) <= WINDOW_TOLERANCE_FS
    if len(tracking) < 1:
        raise ValueError("the record is shorter than one window")

    # a window that starts at index k covers codes k to k + WINDOW - 1
    good = inside[: len(tracking)] & tracking
    good &= np.all(inside[len(tracking) - 1 :])
    failing = np.flatnonzero(~good)
    if len(failing) == 0:
        return 0
    last = int(failing[-1]) + 1
    return last if last < len(good) else None


def recovery(parameters, burst_fs, folder, i1_limit, q_limit):
    stimulus = run.stimulus(
        warmup_cycles=0,
        cycles=BURST_START + BURST_CYCLES + AFTER_BURST,
        burst_start=BURST_START,
        burst_cycles=BURST_CYCLES,
        burst_fs=burst_fs,
    )
    code, i1, q = run.run(parameters, stimulus, folder)
    after = BURST_START + BURST_CYCLES
    return regulated_from(code[after:], i1[after:], q[after:], 0.0, i1_limit, q_limit)


def worst_recovery(recoveries):
    """Longest recovery over the bursts, or None when any burst never recovered."""
    recoveries = list(recoveries)
    if not recoveries:
        raise ValueError("no burst was run")
    if any(cycles is None for cycles in recoveries):
        return None
    return max(recoveries)


def overload_figures(parameters, folder):
    """Stability of the model at large DC inputs and its recovery from an overload burst.
    
    A DC input is stable when the mean of its codes after the first 64 cycles lies
    within 0.5% FS of the input and I1 stays more than 10% inside OTA1's swing, and
    the largest stable input is the largest swept level below which every level of
    either sign is stable. The loop is in regulation from a cycle on when, from that
    cycle to the end of the record, I1 and Q stay within 1.2 times the largest
    magnitudes that they reach over the stable DC inputs, and every mean of 16
    consecutive codes lies within 1/7 FS of the input. Recovery is counted in cycles
    from the first cycle after the burst. The idle pattern at zero input depends on
    the state that the loop starts from, so a range taken from one idle run is no
    bound for another.
    """
    folder = Path(folder)
    largest = 0.0
    bounded = True
    peaks = (0.0, 0.0)
    for level in DC_LEVELS:
        results = [dc_stable(parameters, sign * level, folder / "dc") for sign in (1, -1)]
        bounded &= all(result[1] for result in results)
        if not all(result[0] for result in results):
            break
        largest = level
        peaks = (max(peaks[0], *(result[2] for result in results)), max(peaks[1], *(result[3] for result in results)))

    if largest == 0.0:
        raise ValueError("no DC input is stable, so there is no normal range to recover to")
    i1_limit = RANGE_MARGIN * peaks[0]
    q_limit = RANGE_MARGIN * peaks[1]

    recovered = worst_recovery(recovery(parameters, burst_fs, folder / "burst", i1_limit, q_limit) for burst_fs in BURSTS_FS)
    if recovered is None:
        bounded = False
        recovered = AFTER_BURST

    return {
        "largest_stable_dc_fs": largest,
        "recovery_cycles": recovered,
        "integrators_bounded": bounded,
        "i1_peak_v": peaks[0],
        "q_peak_v": peaks[1],
    }


def main():
    parser = argparse.ArgumentParser(description="stability up to 0.9 FS and recovery after an overload burst")
    parser.add_argument("--blocks", help="blocks.json of a corner (default: ideal blocks)")
    parser.add_argument("--folder", default=str(run.ROOT / "build" / "overload"))
    args = parser.parse_args()

    blocks = run.load_blocks(args.blocks) if args.blocks else run.ideal_blocks()
    figures = overload_figures(run.parameters(blocks), args.folder)
    print(f"largest_stable_dc_fs = {figures['largest_stable_dc_fs']:.2f}")
    print(f"recovery_cycles = {figures['recovery_cycles']}")
    print(f"integrators_bounded = {int(figures['integrators_bounded'])}")
    print(f"i1_peak_v = {figures['i1_peak_v']:.4f}")
    print(f"q_peak_v = {figures['q_peak_v']:.4f}")
    met = (
        figures["largest_stable_dc_fs"] >= TARGET_DC_FS
        and figures["recovery_cycles"] <= TARGET_RECOVERY
        and figures["integrators_bounded"]
    )
    return 0 if met else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ValueError, run.ModelError) as error:
        sys.exit(f"overload: {error}")
