# ==========================================================================================
# test_plots.py: the datasheet plots' readers and measurements
# ==========================================================================================
import os
import shutil
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "doc"))

import plots  # noqa: E402


def case(name):
    return os.path.join(CASES, name)


# --- numbers ------------------------------------------------------------------------------

def test_spice_number_scales():
    assert plots.spice_number("95000") == 95000
    assert plots.spice_number("95k") == pytest.approx(95e3)
    assert plots.spice_number("1meg") == pytest.approx(1e6)
    assert plots.spice_number("1M") == pytest.approx(1e-3)
    assert plots.spice_number("-2.5e-3") == pytest.approx(-2.5e-3)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "55.1..56.2", "nan", "1e999"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(plots.PlotInputError):
        plots.spice_number(text)


# --- model sweep summary ------------------------------------------------------------------

LINE = ("model tt rload=20000 vpp=3: efficiency_error_pts=1.2, efficiency_pct=55.1, "
        "efficiency_sim_pct=53.9, vout_v=0.41, vout_sim_v=0.40")


def test_summary_line_known_figures():
    points, failures = plots.parse_summary(LINE)
    assert failures == {}
    figures = points[("tt", 20000.0, 3.0)]
    assert figures["efficiency_pct"] == pytest.approx(55.1)
    assert figures["efficiency_sim_pct"] == pytest.approx(53.9)
    assert figures["vout_sim_v"] == pytest.approx(0.40)


def test_summary_settings_in_either_order_and_with_suffix():
    line = "model ff_hot vpp=4.5 rload=1meg: efficiency_pct=90, efficiency_sim_pct=89"
    points, _ = plots.parse_summary(line)
    assert list(points) == [("ff_hot", 1e6, 4.5)]


def test_summary_failed_run_is_missing_not_zero():
    text = LINE + "\nmodel tt rload=50000 vpp=3: the command of bench model exited with 1: x\n"
    points, failures = plots.parse_summary(text)
    assert ("tt", 50000.0, 3.0) not in points
    assert failures[("tt", 50000.0, 3.0)].startswith("the command of bench model exited")


def test_summary_point_with_no_model_is_missing_not_garbled():
    """The model bench prints its R_on and no efficiency where the model cannot take the
    circuit: that point is a failure, not a garbled line."""
    text = LINE + "\nmodel tt rload=50000 vpp=3: ron_ohm=828.3\n"
    points, failures = plots.parse_summary(text)
    assert list(points) == [("tt", 20000.0, 3.0)]
    assert failures[("tt", 50000.0, 3.0)] == "no model, only ron_ohm"


def test_summary_skips_other_lines():
    text = "row efficiency, met: 97 % at tt\n" + LINE + "\nNot a sign-off.\n"
    points, _ = plots.parse_summary(text)
    assert len(points) == 1


@pytest.mark.parametrize("line", [
    LINE.replace("efficiency_pct=55.1", "efficiency_pct=55.x"),
    LINE.replace("efficiency_pct=55.1", "efficiency_pct=55.1..56.2"),
    LINE.replace("efficiency_sim_pct=53.9, ", ""),
    LINE.replace(" vpp=3", ""),
    LINE.replace(":", ""),
    LINE + "\n" + LINE,
    "no line of the bench here",
])
def test_summary_garbled_fails(line):
    with pytest.raises(plots.PlotInputError):
        plots.parse_summary(line)


def test_summary_keyed_by_other_settings():
    text = "\n".join([
        "model tt rload=95000 vpp=6 trim=-4.0: efficiency_pct=98.4, efficiency_sim_pct=98.0",
        "model tt rload=95000 vpp=6 trim=3.0: efficiency_pct=97.5, efficiency_sim_pct=97.4",
    ])
    points, _ = plots.parse_summary(text, by=("rload", "vpp", "trim"))
    assert sorted(points) == [("tt", 95000.0, 6.0, -4.0), ("tt", 95000.0, 6.0, 3.0)]
    # in the sweep's own summary a point at another code is not taken for its nominal one
    with pytest.raises(plots.PlotInputError, match="alone"):
        plots.parse_summary(text)


def test_summary_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotInputError, match="missing"):
        plots.read_summary(str(tmp_path / "summary.txt"))


def test_absent_points_of_the_grid():
    text = "\n".join([
        "model tt rload=20000 vpp=3: efficiency_pct=90, efficiency_sim_pct=89",
        "model tt rload=95000 vpp=3: efficiency_pct=91, efficiency_sim_pct=90",
        "model tt rload=20000 vpp=6: failed",
        "model ss_cold rload=95000 vpp=6: efficiency_pct=92, efficiency_sim_pct=91",
    ])
    points, failures = plots.parse_summary(text)
    assert plots.absent_points(points, failures) == [("tt", 95000.0, 6.0)]


# The case's figures are made up: it stands in for build/model-sweep/summary.txt, the model
# sweep's own summary, until that sweep exists.
def test_made_up_summary_case():
    points, failures = plots.read_summary(case("plots_summary.txt"))
    assert len(points) == 39
    assert list(failures) == [("tt", 1e6, 3.0)]
    assert plots.absent_points(points, failures) == []
    assert points[("ss_cold", 95000.0, 6.0)]["efficiency_pct"] == pytest.approx(94.33)


# --- trim yield run -----------------------------------------------------------------------

def read_case(name):
    with open(case(name)) as f:
        return f.read()


def test_trim_log_known_figures():
    trimmed, untrimmed = plots.parse_trim_log(read_case("plots_trim_command.txt"))
    assert trimmed == pytest.approx([19.4043, 18.6830])
    assert untrimmed == pytest.approx(21.7285)


def test_trim_log_failed_run_gives_none():
    assert plots.parse_trim_log(read_case("plots_trim_failed.txt")) is None


def test_trim_log_garbled_fails():
    with pytest.raises(plots.PlotInputError):
        plots.parse_trim_log(read_case("plots_trim_garbled.txt"))


def test_trim_log_wrong_count_fails():
    text = read_case("plots_trim_command.txt").replace("offset_mv = 18.6830\n", "")
    with pytest.raises(plots.PlotInputError, match="2 offset_mv"):
        plots.parse_trim_log(text)


def make_yield_folder(root, logs):
    for run, name in logs.items():
        os.makedirs(root / run)
        if name:
            shutil.copy(case(name), root / run / "command.log")
    return str(root)


def test_yield_folder_counts_the_failed_run(tmp_path):
    folder = make_yield_folder(tmp_path, {"tt_vdd_1.8_sample_1": "plots_trim_command.txt",
                                          "tt_vdd_1.8_sample_2": "plots_trim_failed.txt",
                                          "tt_vdd_3.3_sample_1": "plots_trim_command.txt"})
    trimmed, untrimmed, failed, runs = plots.read_yield(folder)
    assert len(runs) == 3
    assert trimmed == pytest.approx([19.4043, 18.6830] * 2)
    assert untrimmed == pytest.approx([21.7285] * 2)
    assert [run for run, _ in failed] == ["tt_vdd_1.8_sample_2"]
    assert "not settled" in failed[0][1]
    assert 0.0 not in trimmed and 0.0 not in untrimmed


def test_describe_yield_runs():
    runs = [f"{c}_vdd_{v}_sample_{n}" for c in ("tt", "ff_hot") for v in ("1.8", "3.3")
            for n in range(1, 4)]
    assert plots.describe_yield(runs) == "3 samples at ff_hot, tt, VDD 1.8, 3.3 V"
    assert plots.describe_yield(["a", "b"]) == "2 runs"


def test_yield_run_without_log_fails(tmp_path):
    folder = make_yield_folder(tmp_path, {"tt_vdd_1.8_sample_1": "plots_trim_command.txt",
                                          "tt_vdd_1.8_sample_2": None})
    with pytest.raises(plots.PlotInputError, match="command.log"):
        plots.read_yield(folder)


def test_yield_garbled_log_fails(tmp_path):
    folder = make_yield_folder(tmp_path, {"tt_vdd_1.8_sample_1": "plots_trim_garbled.txt"})
    with pytest.raises(plots.PlotInputError, match="sample_1"):
        plots.read_yield(folder)


def test_yield_missing_folder_fails(tmp_path):
    with pytest.raises(plots.PlotInputError, match="missing"):
        plots.read_yield(str(tmp_path / "trim"))


# --- waveforms ----------------------------------------------------------------------------

def test_crossing_time_interpolates_both_directions():
    x = np.array([0.0, 1.0, 2.0, 3.0])
    assert plots.crossing_time(x, np.array([0.0, 1.0, 3.0, 3.0]), 2.0, True) == pytest.approx(1.5)
    assert plots.crossing_time(x, np.array([3.0, 3.0, 1.0, 0.0]), 2.0, False) == pytest.approx(1.5)
    assert plots.crossing_time(x, np.array([3.0, 3.0, 1.0, 0.0]), 2.0, True) is None


def test_startup_crossing_known_answer():
    wave = plots.read_wrdata(case("plots_startup.txt"), ["cycles", "vout_v"])
    figures = plots.read_run_figures(case("plots_startup_run.txt"))
    assert figures == {"vout_final_v": 2.0, "cycles_to_90": 9.0}
    assert plots.startup_crossing(wave, figures, "case") == pytest.approx(9.0)


@pytest.mark.parametrize("figures", [{"vout_final_v": 2.0, "cycles_to_90": 4.5},
                                     {"vout_final_v": 1.0, "cycles_to_90": 9.0},
                                     {"vout_final_v": 4.0, "cycles_to_90": 9.0},
                                     {"vout_final_v": 2.0}])
def test_startup_crossing_disagreeing_or_missing_figures_fail(figures):
    wave = plots.read_wrdata(case("plots_startup.txt"), ["cycles", "vout_v"])
    with pytest.raises(plots.PlotInputError):
        plots.startup_crossing(wave, figures, "case")


def test_turn_off_known_times():
    wave = plots.read_wrdata(case("plots_turn_off.txt"), ["gate_v", "drain_v", "bridge_a"])
    gate_off, current_zero, reverse = plots.turn_off_times(wave, "case")
    assert gate_off == pytest.approx(65e-6)
    assert current_zero == pytest.approx(36.667e-6, rel=1e-4)
    assert reverse == pytest.approx(3e-6)


def test_turn_off_with_the_current_sign_swapped_fails():
    wave = plots.read_wrdata(case("plots_turn_off.txt"), ["gate_v", "drain_v", "bridge_a"])
    wave["bridge_a"] = -wave["bridge_a"]
    with pytest.raises(plots.PlotInputError, match="zero"):
        plots.turn_off_times(wave, "case")


def test_wrdata_missing_column_fails():
    with pytest.raises(plots.PlotInputError, match="no column"):
        plots.read_wrdata(case("plots_startup.txt"), ["gate_v"])


def test_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "startup.txt"
    text = read_case("plots_startup.txt").splitlines()
    text[5] = text[5].replace("e-", "x-")
    path.write_text("\n".join(text))
    with pytest.raises(plots.PlotInputError, match="garbled"):
        plots.read_wrdata(str(path), ["cycles", "vout_v"])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(plots.PlotInputError, match="missing"):
        plots.read_wrdata(str(tmp_path / "startup.txt"), ["cycles", "vout_v"])


# --- pictures -----------------------------------------------------------------------------

def test_efficiency_plots_are_small(tmp_path):
    plots.efficiency_plots(case("plots_summary.txt"), str(tmp_path))
    for name in ("efficiency_vs_load.png", "efficiency_vs_amplitude.png"):
        assert 0 < os.path.getsize(tmp_path / name) < plots.MAX_BYTES
