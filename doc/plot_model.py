import argparse
import json
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import run  # noqa: E402
import spectrum  # noqa: E402

LEVELS_DBFS = (-80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -2, -1)


def tone(values, amplitude_fs, folder):
    stimulus = run.stimulus(tone_fs=amplitude_fs, noise=True, seed=1)
    code, _, _ = run.run(values, stimulus, folder)
    return spectrum.levels(code)


def plot_spectrum(levels, label, output):
    power = spectrum.power_spectrum(levels)
    frequency = np.arange(len(power)) * spectrum.SAMPLE_HZ / spectrum.RECORD
    sndr = spectrum.sndr_db(levels, run.TONE_BIN)
    sfdr = spectrum.sfdr_dbc(levels, run.TONE_BIN)

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.semilogx(frequency[1:], 10 * np.log10(np.maximum(power[1:], 1e-20)), linewidth=0.6)
    axis.axvline(spectrum.BAND_HZ, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlim(frequency[1], spectrum.SAMPLE_HZ / 2)
    axis.set_ylim(-160, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_title(f"-3 dBFS tone, 2^15 codes ({label}): SNDR {sndr:.1f} dB, SFDR {sfdr:.1f} dBc", fontsize=9)
    axis.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output)


def plot_levels(values, label, folder, output):
    amplitudes = [10 ** (level / 20) for level in LEVELS_DBFS]
    with ThreadPoolExecutor(max_workers=4) as pool:
        records = list(pool.map(lambda item: tone(values, item[1], folder / f"level{item[0]}"), enumerate(amplitudes)))
    sndr = [spectrum.sndr_db(levels, run.TONE_BIN) for levels in records]
    for level, value in zip(LEVELS_DBFS, sndr):
        print(f"{level} dBFS: SNDR {value:.2f} dB")

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.plot(LEVELS_DBFS, sndr, marker="o", markersize=3, linewidth=1.1)
    axis.axhline(70, color="grey", linewidth=0.8, linestyle="--", label="specification at -3 dBFS, 70 dB")
    axis.set_xlabel("tone amplitude (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.set_title(f"SNDR against input level, bin 61 of 2^15 ({label})", fontsize=10)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="upper left", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("blocks", help="blocks.json of a model run")
    parser.add_argument("spectrum_png")
    parser.add_argument("levels_png")
    parser.add_argument("--label", default="model, tt block runs")
    parser.add_argument("--folder", default=str(ROOT / "build" / "plots" / "model"))
    args = parser.parse_args()

    values = run.parameters(run.load_blocks(args.blocks))
    folder = Path(args.folder)
    plot_spectrum(tone(values, run.TONE_FS, folder / "tone"), args.label, args.spectrum_png)
    plot_levels(values, args.label, folder, args.levels_png)


if __name__ == "__main__":
    try:
        main()
    except (ValueError, run.ModelError) as error:
        sys.exit(f"model plots: {error}")
