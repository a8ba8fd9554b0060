"""The whole-circuit decks' post script on traces built from the period cases
(tests/cases/periods_*.dat): figures only when the sequencer kept its periods."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import periods  # noqa: E402
import wholecircuit as wc  # noqa: E402

SEQUENCER = ["valid", "reset", "sample", "clear", "samplep", "clearp"]
SUPPLY_A = -300e-9  # a constant supply current, so the power is known


def write_whole_trace(folder, case, ovt=0.0):
    """whole_trace.txt in the decks' column order from a period case."""
    times, signals = periods.read(CASES / case, SEQUENCER)
    signals.update(ovt=0.0 * times + ovt, vdd=0.0 * times + 1.8,
                   idd=0.0 * times + SUPPLY_A, vb=0.0 * times + 1.0,
                   vh=0.0 * times + 1.0)
    with open(folder / "whole_trace.txt", "w") as handle:
        for k, t in enumerate(times):
            handle.write(" ".join(f"{t:.9e} {signals[name][k]:.6e}"
                                  for name in wc.WHOLE_TRACE) + "\n")


def post(folder, mode):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "whole_post.py"), mode],
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines()}


def test_power_from_a_good_trace(tmp_path):
    write_whole_trace(tmp_path, "periods_good.dat")
    result = post(tmp_path, "power")
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["periods_failed"] == 0
    assert found["power_uw"] == pytest.approx(-SUPPLY_A * 1.8 * 1e6)
    assert found["reset_cycle_na"] == pytest.approx(-SUPPLY_A * 1e9)
    assert found["ovt_max_frac"] == pytest.approx(0.0)


def test_the_cosimulated_deck_names_its_supply_figures_apart(tmp_path):
    write_whole_trace(tmp_path, "periods_good.dat")
    found = figures(post(tmp_path, "whole").stdout)
    assert "power_uw" not in found
    assert found["power_without_logic_uw"] == pytest.approx(-SUPPLY_A * 1.8 * 1e6)


@pytest.mark.parametrize("case", ["periods_slip7.dat", "periods_overlap.dat",
                                  "periods_clearp_late.dat", "periods_no_valid.dat"])
def test_a_slip_gives_only_its_own_figure(tmp_path, case):
    write_whole_trace(tmp_path, case)
    result = post(tmp_path, "power")
    assert result.returncode == 0
    assert figures(result.stdout) == {"periods_failed": 1}
    assert "no figures of the circuit" in result.stderr


def test_a_missing_trace_gives_nothing(tmp_path):
    result = post(tmp_path, "power")
    assert result.returncode == 1
    assert result.stdout == ""


def test_a_trace_with_a_column_missing_gives_nothing(tmp_path):
    write_whole_trace(tmp_path, "periods_good.dat")
    path = tmp_path / "whole_trace.txt"
    path.write_text("".join(" ".join(line.split()[:-2]) + "\n"
                            for line in path.read_text().splitlines()))
    result = post(tmp_path, "power")
    assert result.returncode == 1
    assert result.stdout == ""
