"""Period check on synthetic traces (tests/cases/periods_*.dat, written by
make_cases.py's write_period_cases): VALID, RESET, SAMPLE, CLEAR, SAMPLEP and
CLEARP in wrdata columns, VDD = 1.8 V, 20 ns edges. RESET first rises at 4
cycles, VALID 0.5 cycle after the second RESET rise (12 cycles, 366.2 us), and
the trace ends 1.5 cycles after the last: four whole periods after VALID.
The odd cases change the second checked period, from 20 cycles (610.4 us).
"""

import filecmp
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402
import periods  # noqa: E402
import tripsearch as ts  # noqa: E402

VDD = make_cases.VDD
NAMES = list(make_cases.PERIOD_SIGNALS)
CYCLE = periods.CYCLE


def trace(name, names=NAMES):
    return periods.read(CASES / f"periods_{name}.dat", names)


def check(name, **options):
    times, signals = trace(name)
    return periods.check(times, signals, VDD, **options)


def test_committed_cases_match_generator(tmp_path):
    make_cases.write_period_cases(tmp_path)
    written = sorted(p.name for p in tmp_path.iterdir())
    assert written == sorted(p.name for p in CASES.glob("periods_*.dat"))
    assert len(written) == 13
    for name in written:
        assert filecmp.cmp(tmp_path / name, CASES / name, shallow=False), name


def test_constants():
    assert periods.CYCLE == pytest.approx(30.517578125e-6)
    assert (periods.CYCLES, periods.SLIP, periods.OVERLAP) == (8, 0.25, 2e-9)


def test_good_trace():
    result = check("good")
    assert result["periods"] == 4
    # crossings in the middle of the 20 ns edges
    assert result["valid_at"] == pytest.approx(12.5 * CYCLE + 10e-9, abs=1e-12)
    assert result["resets"] == pytest.approx([(12 + 8 * k) * CYCLE + 10e-9
                                              for k in range(5)], abs=1e-12)
    # the same answer without the buffered copies, and with fewer asked for
    times, signals = trace("good")
    del signals["samplep"], signals["clearp"]
    assert periods.check(times, signals, VDD, periods=4) == result


def test_clear_glitch_passes():
    times, signals = trace("glitch")
    # CLEAR really dips through vdd/2 at the step from cycle 2 to 3
    assert len(periods.highs(times, signals["clear"], 0.5 * VDD, "CLEAR")) == 10
    assert periods.check(times, signals, VDD)["periods"] == 4


def test_clear_falls_with_sample_rise():
    # as in a co-simulated run: CLEAR falls on the same instant SAMPLE rises
    times, signals = trace("good")
    level = 0.5 * VDD
    falls = periods.mf.crossings(times, signals["clear"], level, rising=False)
    rises = periods.mf.crossings(times, signals["sample"], level, rising=True)
    assert falls == pytest.approx(rises, abs=1e-15)


@pytest.mark.parametrize("name, message", [
    ("slip7", "period 2 from the RESET rise at 610.362 us: the next RESET rise "
              "7.000 cycles on"),
    ("slip9", "period 2 .* the next RESET rise 9.000 cycles on"),
    ("overlap", "period 2 .* SAMPLE and RESET high together for 1000.0 ns"),
    ("clear_late", "period 2 .* CLEAR's last fall at 824.985 us, after SAMPLE's rise"),
    ("clearp_late", "period 2 .* CLEARP's last fall at 824.986 us, not before SAMPLEP"),
    ("no_sample", "period 2 .* SAMPLE rose 0 times"),
    ("no_valid", "VALID never rose"),
    ("valid_falls", "VALID fell at 1000.987 us"),
    ("few", "1 whole periods after the RESET rise at 366.221 us, need 2"),
])
def test_bad_periods_fail(name, message):
    with pytest.raises(ts.TraceError, match=message):
        check(name)


def test_where_leads_the_message():
    times, signals = periods.read(CASES / "periods_slip7.dat", NAMES)
    with pytest.raises(ts.TraceError, match=r"^run007: period 2 .* 7\.000 cycles on"):
        periods.check(times, signals, VDD, where="run007")


def made(valid_at=12.5, index=None, change=None):
    """The good case in memory, VALID rising at valid_at cycles and change made
    to the period edges[index] (2 is the second checked period)."""
    edges = make_cases.period_edges((8,) * 5)
    if change:
        change(edges[index])
    rows = np.array(make_cases.period_rows(edges, [(valid_at * CYCLE, VDD)]))
    return rows[:, 0], dict(zip(NAMES, rows[:, 1::2].T))


def test_made_is_the_good_case():
    times, signals = trace("good")
    made_times, made_signals = made()
    # the files hold 11 digits
    assert np.allclose(times, made_times, rtol=1e-10, atol=0.0)
    for name in NAMES:
        assert np.allclose(signals[name], made_signals[name], rtol=1e-9, atol=1e-12)


@pytest.mark.parametrize("valid_at, ok", [(12.3, True), (12.7, True), (12.2, False),
                                          (12.8, False), (20.5, True)])
def test_valid_half_a_cycle_after_reset(valid_at, ok):
    times, signals = made(valid_at)
    if ok:
        assert periods.check(times, signals, VDD)["valid_at"] == \
            pytest.approx(valid_at * CYCLE + 10e-9, abs=1e-12)
    else:
        with pytest.raises(ts.TraceError, match="no RESET rise 0.25 to 0.75 cycle"):
            periods.check(times, signals, VDD)


def shift(name, which, by):
    def change(period):
        period[name][which] += by * CYCLE
    return change


@pytest.mark.parametrize("index, change, message", [
    # every whole period to the end, not only the two asked for
    (4, lambda p: p.pop("sample"), "period 4 .* SAMPLE rose 0"),
    (2, shift("reset", 1, -0.5), "period 2 .* RESET high 0.500 cycles"),
    (2, shift("sample", 0, -0.5), "period 2 .* SAMPLE rose 6.500 cycles on"),
    (2, shift("sample", 1, 0.3), "period 2 .* SAMPLE high 1.300 cycles"),
    (1, shift("sample", 1, 0.3), "period 1 .* SAMPLE high 1.300 cycles"),
    (2, shift("clear", 1, -2.0), "period 2 .* CLEAR high 4.000 cycles in all"),
    (2, shift("clear", 0, -0.5), "period 2 .* CLEAR and RESET high together for 15258"),
    (2, shift("clear", 1, 3e-9 / CYCLE), "period 2 .* CLEAR's last fall"),
])
def test_each_rule(index, change, message):
    times, signals = made(index=index, change=change)
    with pytest.raises(ts.TraceError, match=message):
        periods.check(times, signals, VDD, periods=2)


def test_rules_hold_within_their_tolerances():
    for index, change in [(2, shift("reset", 1, -0.2)), (2, shift("sample", 0, 0.2)),
                          (2, shift("clear", 1, -1.4)),
                          (2, shift("clear", 0, -1.5e-9 / CYCLE)),
                          (2, shift("clear", 1, 1.5e-9 / CYCLE))]:
        times, signals = made(index=index, change=change)
        assert periods.check(times, signals, VDD)["periods"] == 4


def test_few_periods_asked():
    assert check("few", periods=1)["periods"] == 1
    with pytest.raises(ts.TraceError, match="4 whole periods .* need 5"):
        check("good", periods=5)


@pytest.mark.parametrize("name", ["missing", "garbled", "column"])
def test_bad_files_fail(name):
    with pytest.raises(ts.TraceError, match=f"periods_{name}.dat"):
        trace(name)


def test_wrong_column_count_fails():
    with pytest.raises(ts.TraceError, match="12 columns, expected 10"):
        trace("good", NAMES[:-1])
    with pytest.raises(ts.TraceError, match="short line"):
        trace("good", NAMES + ["extra"])


@pytest.mark.parametrize("bad", ["empty.dat", "nan.dat", "ragged.dat"])
def test_other_bad_traces_fail(bad):
    with pytest.raises(ts.TraceError, match=bad):
        periods.read(CASES / bad, ["valid"])


def test_bad_arguments():
    times, signals = trace("good")
    with pytest.raises(ValueError):
        periods.read(CASES / "periods_good.dat", ["valid", "valid"])
    with pytest.raises(ValueError):
        periods.check(times, {k: signals[k] for k in ("valid", "reset", "sample")}, VDD)
    with pytest.raises(ValueError):
        periods.check(times, {k: v for k, v in signals.items() if k != "clearp"}, VDD)
    with pytest.raises(ValueError):
        periods.check(times, signals, 0.0)


def run(*args):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "periods.py"), *args],
                          capture_output=True, text=True)


def test_command_line():
    names = ",".join(NAMES)
    good = run(str(CASES / "periods_good.dat"), "--names", names, "--vdd", "1.8")
    assert good.returncode == 0
    assert good.stdout.strip() == "periods: 4 checked from RESET at 366.221 us"
    slipped = run(str(CASES / "periods_slip7.dat"), "--names", names, "--vdd", "1.8",
                  "--periods", "2")
    assert slipped.returncode == 1 and slipped.stdout == ""
    assert "7.000 cycles on" in slipped.stderr
    few = run(str(CASES / "periods_good.dat"), "--names", names, "--vdd", "1.8",
              "--periods", "5")
    assert few.returncode == 1 and "need 5" in few.stderr
    missing = run(str(CASES / "periods_missing.dat"), "--names", names, "--vdd", "1.8")
    assert missing.returncode == 1 and "no such trace" in missing.stderr
