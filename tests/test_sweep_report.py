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
