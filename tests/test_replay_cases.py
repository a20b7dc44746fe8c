import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import modulator  # noqa: E402
import run  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "replay_ss_hot"

# limits of the model_replay row
CODE_MATCHES_MIN = 48
I1_RMS_MAX_V = 2e-3
Q_RMS_MAX_V = 5e-3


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


@pytest.fixture(scope="module")
def case():
    document = json.loads((CASE / "blocks.json").read_text())
    return modulator.read_cycles(CASE / "transistor_cycles.txt"), document["vdc"], run.parameters(document)


def test_model_as_built_meets_the_replay_limits(case, tmp_path):
    cycles, vdc, values = case
    found = modulator.replay(cycles, vdc, values, tmp_path)
    assert within_limits(found), found


@pytest.mark.parametrize("name", PERTURBATIONS)
def test_wrong_model_fails_the_replay_limits(case, tmp_path, name):
    cycles, vdc, values = case
    changed = dict(values)
    PERTURBATIONS[name](changed)
    found = modulator.replay(cycles, vdc, changed, tmp_path)
    assert not within_limits(found), found
