import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import record  # noqa: E402
import tone  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("record", help="tone.txt of a modulator_sine run")
    parser.add_argument("output")
    parser.add_argument("--vddd", type=float, default=1.8)
    parser.add_argument("--label", default="ota1 and dac extracted, tt")
    args = parser.parse_args()

    table = record.read_table(args.record)
    cycles = np.arange(0, 144)
    codes = record.codes_at(table, cycles, args.vddd)
    inputs = record.inputs_at(table, cycles)

    figure, axis = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axis.step(cycles, tone.codes_to_fs(codes), where="post", linewidth=0.9, label="output code")
    axis.plot(cycles, inputs, linewidth=1.2, label="input")
    axis.axvline(16, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlabel("cycle (125 ns)")
    axis.set_ylabel("full scales")
    axis.set_ylim(-1.1, 1.1)
    axis.set_title(f"-3 dBFS tone at 62.5 kHz ({args.label})", fontsize=10)
    axis.legend(loc="lower left", fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
