import argparse
import re
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

RUN = re.compile(r"^(?P<corner>[a-z_]+)_vdc_(?P<vdc>-?[0-9.]+)$")
MEAN = re.compile(r"(?m)^mean_code_fs = (\S+)$")


def read_runs(folders):
    points = {}
    for folder in folders:
        for run in sorted(Path(folder).glob("*_vdc_*")):
            match = RUN.match(run.name)
            if not match:
                continue
            found = MEAN.findall((run / "command.log").read_text())
            if len(found) != 1:
                raise ValueError(f"{run}: expected one mean_code_fs")
            points.setdefault(match["corner"], []).append((float(match["vdc"]), float(found[0])))
    if not points:
        raise ValueError("no modulator_dc runs found")
    return {corner: sorted(values) for corner, values in points.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("output")
    parser.add_argument("folders", nargs="+", help="spec/modulator_dc folders of sign-off runs")
    args = parser.parse_args()
    points = read_runs(args.folders)

    figure, (transfer, error) = plt.subplots(1, 2, figsize=(7.6, 3.2), dpi=100)
    for corner, values in points.items():
        inputs = [value[0] for value in values]
        means = [value[1] for value in values]
        transfer.plot(inputs, means, marker="o", markersize=3, linewidth=0.9, label=corner)
        error.plot(inputs, [100 * (mean - x) for x, mean in values], marker="o", markersize=3, linewidth=0.9, label=corner)
    transfer.set_xlabel("DC input (FS)")
    transfer.set_ylabel("mean of 64 codes (FS)")
    error.set_xlabel("DC input (FS)")
    error.set_ylabel("mean less input (%FS)")
    error.axhline(2, color="grey", linewidth=0.8, linestyle="--")
    error.axhline(-2, color="grey", linewidth=0.8, linestyle="--")
    for axis in (transfer, error):
        axis.grid(True, linewidth=0.3)
    error.legend(loc="lower right", fontsize=7)
    figure.suptitle("DC transfer after 16 settling cycles (transistors, ota1 and dac extracted)", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
