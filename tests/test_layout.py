import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import capacitance  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
FEMTO = 1e-15

# limits of the drawn ota1 on the total wiring capacitance of its matched ports
INPUT_SPREAD = 0.3 * FEMTO
OUTPUT_SPREAD = 1.0 * FEMTO


def totals(name):
    return capacitance.net_capacitance((CASES / name).read_text())


def test_small_cell_totals():
    found = totals("capacitance_small.spice")
    expected = {"inp": 3.75, "inn": 2.7, "outp": 3.25, "outn": 4.0, "vss": 4.2}
    for net, femto in expected.items():
        assert found[net] == pytest.approx(femto * FEMTO, rel=1e-9)
    assert "tail" not in found


def test_difference_in_both_orders():
    small = totals("capacitance_small.spice")
    swapped = totals("capacitance_swapped.spice")
    assert swapped["inp"] == pytest.approx(small["inn"], rel=1e-9)
    for found in (small, swapped):
        assert capacitance.difference(found, "inp", "inn") == pytest.approx(1.05 * FEMTO, rel=1e-9)
        assert capacitance.difference(found, "inn", "inp") == pytest.approx(1.05 * FEMTO, rel=1e-9)
        assert capacitance.difference(found, "outp", "outn") == pytest.approx(0.75 * FEMTO, rel=1e-9)


def test_values_and_suffixes():
    assert capacitance.value("2.23e-18") == pytest.approx(2.23e-18)
    assert capacitance.value("1.3f") == pytest.approx(1.3e-15)
    assert capacitance.value("0.5p") == pytest.approx(5e-13)
    assert capacitance.value("2fF") == pytest.approx(2e-15)
    assert capacitance.value("1meg") == pytest.approx(1e6)


@pytest.mark.parametrize("name", ["capacitance_truncated.spice", "capacitance_garbled.spice"])
def test_broken_netlist_fails(name):
    with pytest.raises(ValueError):
        totals(name)


def test_empty_and_unread_lines_fail():
    with pytest.raises(ValueError):
        capacitance.net_capacitance("")
    with pytest.raises(ValueError):
        capacitance.net_capacitance(".subckt a b\nC0 a b\n.ends a\n")
    with pytest.raises(ValueError):
        capacitance.net_capacitance(".subckt a b\n.param x=1\nC0 a b 1f\n.ends a\n")


def test_missing_net_fails():
    with pytest.raises(KeyError):
        capacitance.difference(totals("capacitance_small.spice"), "inp", "vinp")


def test_drawn_ota1_is_balanced():
    # the extraction is made here, so a missing layout or tool fails rather than reading an old netlist
    layout = ROOT / "build" / "layout" / "ota1.gds"
    assert layout.is_file(), "build/layout/ota1.gds is missing (make layout)"
    tool = shutil.which("signoff")
    assert tool, "signoff is not installed"
    netlist = ROOT / "build" / "extracted" / "ota1.spice"
    netlist.unlink(missing_ok=True)
    run = subprocess.run([tool, "extract", "signoff/ota1.toml", "ota1"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr
    found = capacitance.net_capacitance(netlist.read_text())
    assert capacitance.difference(found, "inp", "inn") <= INPUT_SPREAD
    assert capacitance.difference(found, "outp", "outn") <= OUTPUT_SPREAD
