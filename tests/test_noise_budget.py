import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import noise_budget  # noqa: E402
import spice  # noqa: E402

DEVICE = ".m.xota1.xinp.msky130_fd_pr__pfet_01v8_lvt"
OTHER = ".m.xota2.xinp.msky130_fd_pr__pfet_01v8_lvt"


def summary(path, devices):
    lines = ["onoise_total = 1.0e-04"]
    for name, total, flicker in devices:
        lines += [f"onoise_total{name} = {total:e}", f"onoise_total{name}.1overf = {flicker:e}", f"onoise_total{name}.id = 1e-6"]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_block_power_splits_flicker_from_thermal(tmp_path):
    totals = spice.read_totals(summary(tmp_path / "n.txt", [(DEVICE, 5e-6, 3e-6), (OTHER, 40e-6, 30e-6)]))
    thermal, flicker = spice.block_power(totals, "xota1")
    assert flicker == pytest.approx(9e-12)
    assert thermal == pytest.approx(16e-12)


def test_quantization_noise_of_the_ideal_loop():
    totals = {"": 1e-4, DEVICE: 1e-9}
    terms = noise_budget.budget(totals, totals, 300.15)
    assert 1e6 * math.sqrt(terms["quantization"]) == pytest.approx(50.28, abs=0.01)


def test_sampled_thermal_noise_keeps_one_in_oversampling_ratio():
    wide = {"": 1e-4, DEVICE: 64e-6}
    band = {"": 1e-4, DEVICE: 1e-9}
    terms = noise_budget.budget(wide, band, 300.15)
    assert terms["ota1_thermal"] == pytest.approx((64e-6) ** 2 / 32)
    assert terms["sampling_ktc"] == pytest.approx(4 * 1.380649e-23 * 300.15 / 1.4e-12 / 32)


def test_summary_without_total_fails(tmp_path):
    path = tmp_path / "n.txt"
    path.write_text("inoise_total = 1e-3\n")
    with pytest.raises(ValueError):
        spice.read_totals(path)


def test_summary_without_the_block_fails(tmp_path):
    totals = spice.read_totals(summary(tmp_path / "n.txt", [(OTHER, 40e-6, 30e-6)]))
    with pytest.raises(ValueError):
        spice.block_power(totals, "xota1")


def test_missing_summary_fails(tmp_path):
    with pytest.raises(OSError):
        spice.read_totals(tmp_path / "absent.txt")


def test_ota1_power_in_band():
    wide = {"": 1e-4, DEVICE: 64e-6, DEVICE + ".1overf": 8e-6}
    band = {"": 1e-4, DEVICE: 20e-6, DEVICE + ".1overf": 12e-6}
    thermal, flicker = spice.ota1_power(wide, band)
    assert thermal == pytest.approx(((64e-6) ** 2 - (8e-6) ** 2) / 32)
    assert flicker == pytest.approx((12e-6) ** 2)


def test_ota1_power_ignores_the_bench_paths():
    bench = {"": 1e-4, DEVICE: 64e-6, ".r.rdcp": 1e-3, ".r.xfilterp.r1": 1e-3}
    assert spice.ota1_power(bench, bench)[0] == pytest.approx((64e-6) ** 2 / 32)
