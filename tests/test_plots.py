import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import plot_current as pc  # noqa: E402
import plot_trips as pt  # noqa: E402
from plot_current import CurrentError  # noqa: E402
from plot_trips import TripError  # noqa: E402

TRIPS = CASES / "plot_trips"
SWEEP = CASES / "plot_current"


@pytest.fixture
def trips_case(tmp_path):
    shutil.copytree(TRIPS, tmp_path / "case")
    return tmp_path / "case"


@pytest.fixture
def sweep_case(tmp_path):
    shutil.copytree(SWEEP, tmp_path / "case")
    return tmp_path / "case"


def read_case(case):
    limits = pt.read_limits(case / "limits.toml")
    return pt.read_trips(case / "report" / "report.json", limits)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ---- plot_trips ----

def test_limits_give_corners_supplies_windows():
    limits = pt.read_limits(TRIPS / "limits.toml")
    assert limits["corners"] == ["tt", "hot"]
    assert limits["supplies"] == [1.62, 1.98]
    assert limits["windows"] == {0: (60.0, 90.0), 1: (85.0, 115.0)}
    assert limits["hysteresis"] == {0: 2.0, 1: 2.0}
    assert limits["stretches"] == {0: 1.0, 1: 1.0}


def test_project_limits_name_every_corner():
    limits = pt.read_limits(ROOT / "signoff" / "spelter_trip.limits.toml")
    assert limits["corners"] == ["tt", "ss_cold", "ff_hot", "fs_cold", "sf_hot"]
    assert limits["supplies"] == [1.62, 1.98]
    assert limits["windows"] == {0: (60.0, 90.0), 1: (85.0, 115.0)}


def test_trips_read_as_printed_with_their_sign():
    trips = read_case(TRIPS)
    assert set(trips) == {("tt", 1.62), ("tt", 1.98), ("hot", 1.62), ("hot", 1.98)}
    # falling below the rising trip, then above it
    rise, fall, hyst = trips["tt", 1.62][0]
    assert (rise, fall, hyst) == (77.58, 76.80, 0.78)
    assert fall - rise == pytest.approx(-0.78)
    rise, fall, hyst = trips["hot", 1.62][0]
    assert fall - rise == pytest.approx(0.40)
    assert trips["hot", 1.62][1] == (91.00, 90.10, 0.90)
    assert trips["tt", 1.62][1][1] - trips["tt", 1.62][1][0] == pytest.approx(0.20)


def test_panel_plots_fall_less_rise_by_corner_and_supply():
    limits = pt.read_limits(TRIPS / "limits.toml")
    series = pt.panel(read_case(TRIPS), limits, 0)
    assert [entry[0] for entry in series] == [1.62, 1.98]
    vdd, x, rise, fall, difference = series[0]
    assert x == pytest.approx([-0.12, 0.88])
    assert rise == [77.58, 70.20]
    assert fall == [76.80, 70.60]
    assert difference == pytest.approx([-0.78, 0.40])
    vdd, x, rise, fall, difference = pt.panel(read_case(TRIPS), limits, 1)[1]
    assert x == pytest.approx([0.12, 1.12])
    assert difference == pytest.approx([-0.10, 0.0])


def test_main_fails_on_a_missing_report(tmp_path, capsys):
    code = pt.main([str(tmp_path / "report.json"), "--limits",
                    str(TRIPS / "limits.toml"), "-o", str(tmp_path / "t.png")])
    assert code == 1
    assert "no report" in capsys.readouterr().err
    assert not (tmp_path / "t.png").exists()


def test_garbled_report_fails(trips_case):
    (trips_case / "report" / "report.json").write_text("{\"figures\": ")
    with pytest.raises(TripError):
        read_case(trips_case)


def test_missing_corner_fails(trips_case):
    shutil.rmtree(trips_case / "report" / "spec" / "trip" / "hot_vdd_1.98")
    with pytest.raises(TripError, match="hot_vdd_1.98"):
        read_case(trips_case)


def test_missing_figure_fails(trips_case):
    edit(trips_case / "report" / "spec" / "trip" / "hot_vdd_1.62" / "command.log",
         "fall_t1_c = 90.10\n", "")
    with pytest.raises(TripError, match="fall_t1_c"):
        read_case(trips_case)


def test_garbled_number_fails(trips_case):
    edit(trips_case / "report" / "spec" / "trip" / "tt_vdd_1.98" / "command.log",
         "fall_t0_c = 77.95", "fall_t0_c = 7o.95")
    with pytest.raises(TripError, match="not a number"):
        read_case(trips_case)


def test_nan_fails(trips_case):
    edit(trips_case / "report" / "spec" / "trip" / "tt_vdd_1.98" / "command.log",
         "rise_t1_c = 99.77", "rise_t1_c = nan")
    with pytest.raises(TripError, match="finite"):
        read_case(trips_case)


def test_figure_printed_twice_fails(trips_case):
    log = trips_case / "report" / "spec" / "trip" / "tt_vdd_1.98" / "command.log"
    log.write_text(log.read_text() + "rise_t0_c = 78.05\n")
    with pytest.raises(TripError, match="twice"):
        read_case(trips_case)


def test_hysteresis_unlike_rise_and_fall_fails(trips_case):
    edit(trips_case / "report" / "spec" / "trip" / "hot_vdd_1.62" / "command.log",
         "hyst_t0_c = 0.40", "hyst_t0_c = 0.80")
    with pytest.raises(TripError, match="hyst_t0_c"):
        read_case(trips_case)


def test_run_folder_unlike_report_fails(trips_case):
    # a stale folder: its rising trip is not in the report's range
    edit(trips_case / "report" / "spec" / "trip" / "hot_vdd_1.62" / "command.log",
         "rise_t0_c = 70.20\nrise_t1_c = 91.00\nstep_c = 20.80\nfall_t0_c = 70.60",
         "rise_t0_c = 69.20\nrise_t1_c = 91.00\nstep_c = 21.80\nfall_t0_c = 69.60")
    with pytest.raises(TripError, match="trip_rise_t0"):
        read_case(trips_case)


def test_report_without_row_fails(trips_case):
    path = trips_case / "report" / "report.json"
    report = json.loads(path.read_text())
    report["checks"]["spec"]["items"] = [
        item for item in report["checks"]["spec"]["items"]
        if item["name"] != "trip_fall_t1"]
    path.write_text(json.dumps(report))
    with pytest.raises(TripError, match="trip_fall_t1"):
        read_case(trips_case)


def test_limits_without_supplies_fail(trips_case):
    edit(trips_case / "limits.toml",
         'name = "trip_rise_t1"\nfigure = "trip.rise_t1_c"\nmin = 85\nmax = 115\n'
         'at = {vdd = [1.62, 1.98]}',
         'name = "trip_rise_t1"\nfigure = "trip.rise_t1_c"\nmin = 85\nmax = 115')
    with pytest.raises(TripError, match="supplies"):
        pt.read_limits(trips_case / "limits.toml")


# ---- plot_current ----

def test_current_is_power_over_supply_in_order_of_temperature():
    corner, vdd, series = pc.read_sweeps([SWEEP / "sweep"])
    assert (corner, vdd) == ("tt", 1.8)
    assert [run["temp"] for run in series[0]] == [27.0, 90.0]
    assert [run["current_na"] for run in series[0]] == pytest.approx([300.0, 200.0])
    assert [run["state"] for run in series[0]] == ["cold", "hot"]
    assert [run["temp"] for run in series[1]] == [27.0, 99.5, 110.0]
    assert [run["current_na"] for run in series[1]] == pytest.approx(
        [500.0, 400.0, 250.0])
    assert [run["state"] for run in series[1]] == ["cold", "changing", "hot"]


def test_segments_break_where_ovt_changes():
    _, _, series = pc.read_sweeps([SWEEP / "sweep"])
    groups = pc.segments(series[1])
    assert [[run["temp"] for run in group] for group in groups] == [[27.0], [99.5],
                                                                    [110.0]]
    assert [[run["temp"] for run in group] for group in pc.segments(series[0])] == [
        [27.0], [90.0]]
    runs = [{"state": state} for state in ("cold", "cold", "hot", "hot", "hot")]
    assert [len(group) for group in pc.segments(runs)] == [2, 3]


def test_report_trips_and_states_agree():
    _, _, series = pc.read_sweeps([SWEEP / "sweep"])
    trips = pc.read_report_trips(SWEEP / "report.json", "tt")
    assert trips == {0: 77.86, 1: 99.48}
    pc.check_states(series, trips)


def test_hot_run_below_the_trip_fails(sweep_case):
    edit(sweep_case / "sweep" / "tt_temp_27.0_tsel_1.0" / "post.log",
         "ovt_min_frac = -1.1e-05", "ovt_min_frac = 0.99")
    _, _, series = pc.read_sweeps([sweep_case / "sweep"])
    with pytest.raises(CurrentError, match="hot at 27.0 C"):
        pc.check_states(series, {0: 77.86, 1: 99.48})


def test_cold_run_above_the_trip_fails(sweep_case):
    edit(sweep_case / "sweep" / "tt_temp_90.0_tsel_0.0" / "post.log",
         "ovt_max_frac = 1.00001\novt_min_frac = 0.99999",
         "ovt_max_frac = 1e-05\novt_min_frac = -1e-05")
    _, _, series = pc.read_sweeps([sweep_case / "sweep"])
    with pytest.raises(CurrentError, match="cold at 90.0 C"):
        pc.check_states(series, {0: 77.86, 1: 99.48})


def test_main_fails_on_a_missing_sweep(tmp_path, capsys):
    code = pc.main([str(tmp_path / "none"), "--report", str(SWEEP / "report.json"),
                    "-o", str(tmp_path / "c.png")])
    assert code == 1
    assert "no sweep folder" in capsys.readouterr().err
    assert not (tmp_path / "c.png").exists()


def test_main_fails_on_a_missing_report(tmp_path, capsys):
    code = pc.main([str(SWEEP / "sweep"), "--report", str(tmp_path / "report.json"),
                    "-o", str(tmp_path / "c.png")])
    assert code == 1
    assert "no report" in capsys.readouterr().err


def test_missing_log_fails(sweep_case):
    (sweep_case / "sweep" / "tt_temp_90.0_tsel_0.0" / "run.log").unlink()
    with pytest.raises(CurrentError, match="run.log: missing"):
        pc.read_sweeps([sweep_case / "sweep"])


def test_missing_post_log_fails(sweep_case):
    (sweep_case / "sweep" / "tt_temp_90.0_tsel_0.0" / "post.log").unlink()
    with pytest.raises(CurrentError, match="post.log: missing"):
        pc.read_sweeps([sweep_case / "sweep"])


def test_missing_figure_fails_for_current(sweep_case):
    edit(sweep_case / "sweep" / "tt_temp_90.0_tsel_0.0" / "post.log",
         "power_uw = 0.36\n", "")
    with pytest.raises(CurrentError, match="power_uw"):
        pc.read_sweeps([sweep_case / "sweep"])


def test_garbled_power_fails(sweep_case):
    edit(sweep_case / "sweep" / "tt_temp_90.0_tsel_0.0" / "post.log",
         "power_uw = 0.36", "power_uw = 0.3.6")
    with pytest.raises(CurrentError, match="not a number"):
        pc.read_sweeps([sweep_case / "sweep"])


def test_negative_power_fails(sweep_case):
    edit(sweep_case / "sweep" / "tt_temp_90.0_tsel_0.0" / "post.log",
         "power_uw = 0.36", "power_uw = -0.36")
    with pytest.raises(CurrentError, match="not positive"):
        pc.read_sweeps([sweep_case / "sweep"])


def test_analysis_at_another_temperature_fails(sweep_case):
    edit(sweep_case / "sweep" / "tt_temp_90.0_tsel_0.0" / "run.log",
         "TEMP = 90.000000", "TEMP = 27.000000")
    with pytest.raises(CurrentError, match="no analysis at 90.0 C"):
        pc.read_sweeps([sweep_case / "sweep"])


def test_ngspice_error_fails(sweep_case):
    log = sweep_case / "sweep" / "tt_temp_90.0_tsel_0.0" / "run.log"
    log.write_text(log.read_text() + "Error: unknown subckt: xtop\n")
    with pytest.raises(CurrentError, match="unknown subckt"):
        pc.read_sweeps([sweep_case / "sweep"])


def test_params_that_disagree_fail(sweep_case):
    deck = sweep_case / "sweep" / "tt_temp_90.0_tsel_0.0" / "run.sp"
    text = deck.read_text()
    deck.write_text(text[::-1].replace("8.1=ddv", "89.1=ddv", 1)[::-1])
    with pytest.raises(CurrentError, match="vdd"):
        pc.read_sweeps([sweep_case / "sweep"])


def test_one_tsel_alone_fails(sweep_case):
    for folder in (sweep_case / "sweep").glob("*_tsel_1.0"):
        shutil.rmtree(folder)
    with pytest.raises(CurrentError, match="TSEL=1"):
        pc.read_sweeps([sweep_case / "sweep"])


def test_report_trip_at_another_corner_fails(sweep_case):
    edit(sweep_case / "report.json", "at most 115) at tt", "at most 115) at ff_hot")
    with pytest.raises(CurrentError, match="function_trip_t1"):
        pc.read_report_trips(sweep_case / "report.json", "tt")


def test_report_without_trip_fails(sweep_case):
    edit(sweep_case / "report.json", '"spec.function_trip_t0": 77.86,', "")
    with pytest.raises(CurrentError, match="function_trip_t0"):
        pc.read_report_trips(sweep_case / "report.json", "tt")
