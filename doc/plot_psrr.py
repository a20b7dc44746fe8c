import argparse
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_gain(path):
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected two finite columns")
    return data[:, 0], data[:, 1]


def rejection_db(folder):
    frequency, signal = read_gain(Path(folder) / "psrr_signal.txt")
    supply_frequency, supply = read_gain(Path(folder) / "psrr_supply.txt")
    if not np.allclose(frequency, supply_frequency):
        raise ValueError(f"{folder}: the two sweeps have different frequencies")
    if np.any(supply <= 0) or np.any(signal <= 0):
        raise ValueError(f"{folder}: a gain is not positive")
    return frequency, 20 * np.log10(signal / supply)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", help="psrr run folders, each LABEL=FOLDER")
    args = parser.parse_args()

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for run in args.runs:
        label, folder = run.split("=", 1)
        frequency, rejection = rejection_db(folder)
        axis.semilogx(frequency, rejection, linewidth=1.1, label=label)
    axis.axhline(55, color="grey", linewidth=0.8, linestyle="--", label="specification, 55 dB")
    axis.axvline(100e3, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlabel("VDDA frequency (Hz)")
    axis.set_ylabel("rejection (dB)")
    axis.set_title("VDDA to I1, input-referred, integrating phase (ota1 and dac extracted)", fontsize=10)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
