import argparse
import json
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def main():
    parser = argparse.ArgumentParser(description="record a transistor run and its block runs as a replay case")
    parser.add_argument("--corner", default="ss_hot")
    parser.add_argument("--vdc", default="0.5")
    parser.add_argument("--case", default=str(Path(__file__).resolve().parent / "replay_ss_hot"))
    args = parser.parse_args()

    out = ROOT / "build" / f"replay_case_{args.corner}_{args.vdc}"
    command = ["signoff", "sim", "signoff/ludem.toml", "modulator_dc", "--corner", args.corner,
               "--at", f"vdc={args.vdc}", "--out", str(out.relative_to(ROOT))]
    done = subprocess.run(command, cwd=ROOT)
    run = out / "spec" / "modulator_dc" / f"{args.corner}_vdc_{float(args.vdc)}"
    if done.returncode != 0 or not (run / "transistor_cycles.txt").exists():
        sys.exit(f"no record in {run}")

    case = Path(args.case)
    case.mkdir(parents=True, exist_ok=True)
    note = f"written by tests/cases/record_replay.py from `{' '.join(command)}`"
    cycles = (run / "transistor_cycles.txt").read_text()
    (case / "transistor_cycles.txt").write_text(f"# {note}\n{cycles}")
    document = json.loads((run / "blocks.json").read_text())
    (case / "blocks.json").write_text(json.dumps({"recorded_by": note, "vdc": float(args.vdc), **document}, indent=2) + "\n")


if __name__ == "__main__":
    main()
