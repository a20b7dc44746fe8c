import json
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import modulator  # noqa: E402
import run  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def row_limit(name, bound):
    rows = tomllib.loads((ROOT / "signoff" / "ludem.toml").read_text())["spec"]
    return next(row[bound] for row in rows if row["name"] == name)


# limits of the model_replay rows
CODE_MATCHES_MIN = row_limit("model_replay", "min")
I1_RMS_MAX_V = 1e-3 * row_limit("model_replay_i1", "max")
Q_RMS_MAX_V = 1e-3 * row_limit("model_replay_q", "max")


def within_limits(found):
    return (found["code_matches"] >= CODE_MATCHES_MIN and found["i1_rms_v"] <= I1_RMS_MAX_V
            and found["q_rms_v"] <= Q_RMS_MAX_V)


def scaled(names, factor):
    def change(values):
        for name in names:
            values[name] *= factor
    return change


PERTURBATIONS = {
    "one_unit_large": scaled(["unit_p0_f", "unit_n0_f"], 1.5),
    "thresholds_doubled": scaled([f"threshold{j}_v" for j in range(7)], 2.0),
    "cs2_doubled": scaled(["integrator2_sample_v_per_v"], 2.0),
    "c1_halved": scaled(["integrator1_p_f", "integrator1_n_f"], 2.0),
}


# At 0 FS the loop toggles between codes 3 and 4 on the middle threshold, which
# sits near 0 V, so doubling every threshold changes no decision there.
MISSES = {
    ("replay_tt_zero", "thresholds_doubled"): "at 0 FS only the middle threshold decides, and it lies near 0 V",
}


def load(name):
    document = json.loads((CASES / name / "blocks.json").read_text())
    return modulator.read_cycles(CASES / name / "transistor_cycles.txt"), document["vdc"], run.parameters(document)


@pytest.mark.parametrize("case", ["replay_ss_hot", "replay_tt_zero"])
def test_model_as_built_meets_the_replay_limits(tmp_path, case):
    cycles, vdc, values = load(case)
    found = modulator.replay(cycles, vdc, values, tmp_path)
    assert within_limits(found), found


@pytest.mark.parametrize(
    "case, name",
    [
        pytest.param(case, name, marks=pytest.mark.xfail(strict=True, reason=MISSES[case, name]))
        if (case, name) in MISSES else (case, name)
        for case in ("replay_ss_hot", "replay_tt_zero")
        for name in PERTURBATIONS
    ],
)
def test_wrong_model_fails_the_replay_limits(tmp_path, case, name):
    cycles, vdc, values = load(case)
    changed = dict(values)
    PERTURBATIONS[name](changed)
    found = modulator.replay(cycles, vdc, changed, tmp_path)
    assert not within_limits(found), found
