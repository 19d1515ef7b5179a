# ==========================================================================================
# test_sweep_report.py: worst point and misses of the model sweep
# ==========================================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import sweep_report  # noqa: E402
from plots import PlotInputError, parse_summary  # noqa: E402

LINE = ("model {corner} rload={rload} vpp={vpp}: efficiency_error_pts={err}, "
        "efficiency_pct={model}, efficiency_sim_pct={sim}, vout_v=1.9, vout_sim_v=1.9")


def summary(*rows):
    return "\n".join(LINE.format(corner=c, rload=r, vpp=v, err=abs(m - s), model=m, sim=s)
                     for c, r, v, m, s in rows) + "\n"


def test_worst_point_in_both_orders():
    rows = [("tt", 20000, 3, 90.0, 88.5), ("tt", 95000, 6, 97.0, 97.5)]
    for order in (rows, rows[::-1]):
        points, _ = parse_summary(summary(*order))
        key, worst = sweep_report.worst_point(points)
        assert key == ("tt", 20000.0, 3.0)
        assert worst == pytest.approx(1.5)


def test_worst_keeps_the_sign():
    points, _ = parse_summary(summary(("tt", 20000, 3, 85.0, 89.0), ("tt", 95000, 6, 97.0, 96.0)))
    key, worst = sweep_report.worst_point(points)
    assert key == ("tt", 20000.0, 3.0)
    assert worst == pytest.approx(-4.0)


def test_misses_outside_three_points_and_failed_runs():
    text = summary(("tt", 20000, 3, 85.0, 89.0), ("tt", 95000, 6, 97.0, 96.0),
                   ("ff_hot", 95000, 6, 97.0, 93.9))
    text += "model tt rload=1000000 vpp=9: the command of bench model exited with 1: model_bench.py: drop\n"
    points, failures = parse_summary(text)
    listed = dict(sweep_report.misses(points, failures))
    assert set(listed) == {("tt", 20000.0, 3.0), ("ff_hot", 95000.0, 6.0), ("tt", 1e6, 9.0)}
    assert listed[("tt", 20000.0, 3.0)] == "-4.00 points"
    assert listed[("tt", 1e6, 9.0)].startswith("no figures")


def test_garbled_and_missing_summary_fail(tmp_path):
    with pytest.raises(PlotInputError):
        parse_summary("model tt rload=20000 vpp=3: efficiency_pct=9x, efficiency_sim_pct=90\n")
    with pytest.raises(SystemExit):
        sweep_report.main([str(tmp_path / "absent.txt")])
    empty = tmp_path / "empty.txt"
    empty.write_text("Not a sign-off.\n")
    with pytest.raises(SystemExit):
        sweep_report.main([str(empty)])


TRIM_LINE = ("model tt rload=95000 vpp=6 trim={code}: efficiency_error_pts={err}, "
             "efficiency_pct={model}, efficiency_sim_pct={sim}, vout_v=1.928, "
             "vout_sim_v=1.931, pload_uw=39.14, pload_sim_uw=39.32, qback_nc=1.852, "
             "qback_sim_nc=1.596")


def trim_summary(*rows):
    return "\n".join(TRIM_LINE.format(code=c, err=abs(m - s), model=m, sim=s)
                     for c, m, s in rows) + "\n"


def test_trim_codes_keyed_apart_and_worst_in_both_orders():
    rows = [("-4.0", 98.4, 98.0), ("3.0", 97.4, 97.5)]
    for order in (rows, rows[::-1]):
        points, _ = parse_summary(trim_summary(*order), by=sweep_report.TRIM_SETTINGS)
        key, worst = sweep_report.worst_point(points)
        assert key == ("tt", 95000.0, 6.0, -4.0)
        assert worst == pytest.approx(0.4)
    assert sweep_report.label(key) == "tt, 95 kOhm, 6 Vpp, s = -4"


def test_trim_table_shows_load_power_and_charge_back():
    points, failures = parse_summary(trim_summary(("-4.0", 98.4, 98.0)),
                                     by=sweep_report.TRIM_SETTINGS)
    lines = sweep_report.trim_table(points, failures).splitlines()
    assert lines[2] == ("| tt | 95 | 6 | -4 | 98.40 | 98.00 | +0.40 | 1.928 / 1.931 | "
                        "39.14 / 39.32 | 1.852 / 1.596 |")


def test_report_lists_trim_misses(tmp_path, capsys):
    main = tmp_path / "summary.txt"
    main.write_text(summary(("tt", 95000, 6, 97.9, 97.7)))
    trim = tmp_path / "trim.txt"
    trim.write_text(trim_summary(("-4.0", 98.4, 98.0), ("3.0", 97.0, 93.5)))
    sweep_report.main([str(main), "--trim", str(trim)])
    out = capsys.readouterr().out
    assert "miss: tt, 95 kOhm, 6 Vpp, s = +3: +3.50 points" in out
    assert "worst disagreement at the trim codes: +3.50 points" in out


def test_trim_summary_missing_or_without_its_code_fails(tmp_path):
    main = tmp_path / "summary.txt"
    main.write_text(summary(("tt", 95000, 6, 97.9, 97.7)))
    with pytest.raises(SystemExit):
        sweep_report.main([str(main), "--trim", str(tmp_path / "absent.txt")])
    # a trim file whose lines lack the code is not read as the codes' runs
    trim = tmp_path / "trim.txt"
    trim.write_text(summary(("tt", 95000, 6, 97.9, 97.7)))
    with pytest.raises(SystemExit):
        sweep_report.main([str(main), "--trim", str(trim)])
