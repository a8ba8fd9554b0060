import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))

import fold  # noqa: E402
import lod  # noqa: E402


def test_stressed_devices_join_continuations():
    text = (CASES / "lod_stressed.spice").read_text()
    found = lod.stressed_devices(text)
    assert [line.split()[0] for line in found] == ["XM1", "XM2"]


def test_reference_strips_every_length_and_keeps_the_rest():
    text = (CASES / "lod_stressed.spice").read_text()
    reference = lod.reference_netlist(text)
    for key in ("sa=", "sb=", "sd=", "SB="):
        assert key not in reference
    assert "W=12.5 L=1 nf=2 ad=1.8 as=3.6 pd=0.58 ps=1.16" in reference
    assert "ad=1.16 as=1.16" in reference
    assert "XC1 D B sky130_fd_pr__cap_mim_m3_1 W=5 L=5" in reference


def test_netlist_without_lengths_fails():
    text = (CASES / "lod_plain.spice").read_text()
    assert lod.stressed_devices(text) == []
    with pytest.raises(lod.StressError):
        lod.reference_netlist(text)


def test_fold_crossing_interpolates_first_fall():
    temps = [70.0, 72.0, 74.0, 76.0]
    gaps = [0.030, 0.010, -0.010, -0.030]
    t1, t2, temp = fold.crossing(temps, gaps)
    assert (t1, t2) == (72.0, 74.0)
    assert temp == pytest.approx(73.0)


def test_fold_crossing_counts_a_lost_branch_as_no_on_state():
    assert fold.crossing([70.0, 72.0, 74.0], [0.02, None, None])[:2] == (70.0, 72.0)
    assert fold.crossing([70.0, 72.0], [0.02, 0.01]) is None
    # a rise through zero is no fold
    assert fold.crossing([70.0, 72.0, 74.0], [-0.01, 0.01, 0.02]) is None
