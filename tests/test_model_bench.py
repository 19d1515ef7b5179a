# ==========================================================================================
# test_model_bench.py: the model bench's measurement code
# ==========================================================================================

import math
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, CASES)

import model_bench as bench  # noqa: E402
import model_logs as logs  # noqa: E402


def case_text(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def harvest_template():
    with open(os.path.join(ROOT, "benches", "harvest.spice")) as f:
        return f.read()


# --- numbers with SPICE suffixes ----------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("95k", 95e3), ("20000", 2e4), ("1meg", 1e6), ("1MEG", 1e6), ("1m", 1e-3), ("1M", 1e-3),
    ("9.0", 9.0), ("25n", 25e-9), ("2.5e-8", 2.5e-8), (".5u", 0.5e-6), ("4.5", 4.5),
])
def test_spice_number_known_values(text, value):
    assert bench.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "abc", "20x", "20 k", "1e", "k20", "nan", "inf", "1e999",
                                  "--1", "20kk"])
def test_spice_number_garbage_fails(text):
    with pytest.raises(ValueError):
        bench.spice_number(text)


def test_settings_default_to_the_specification_bench():
    assert bench.positive_setting({}, "SIGNOFF_RLOAD", bench.RLOAD_DEFAULT) == 95e3
    assert bench.positive_setting({}, "SIGNOFF_VPP", bench.VPP_DEFAULT) == 6.0
    env = {"SIGNOFF_RLOAD": "20k", "SIGNOFF_VPP": "9.0"}
    assert bench.positive_setting(env, "SIGNOFF_RLOAD", bench.RLOAD_DEFAULT) == 20e3
    assert bench.positive_setting(env, "SIGNOFF_VPP", bench.VPP_DEFAULT) == 9.0


@pytest.mark.parametrize("text", ["0", "-95k", "ninety"])
def test_settings_not_positive_or_garbled_fail(text):
    with pytest.raises(ValueError):
        bench.positive_setting({"SIGNOFF_RLOAD": text}, "SIGNOFF_RLOAD", "95k")


# --- grid ---------------------------------------------------------------------------------

def test_ideal_output_of_the_specification_bench():
    # kb = 4 * 200 * 25n * 95k = 1.9: V0 = 1.9 * 3 / 2.9
    assert bench.ideal_output_v(95e3, 3.0) == pytest.approx(1.965517, abs=1e-6)
    assert bench.ideal_output_v(20e3, 4.5) == pytest.approx(0.4 * 4.5 / 1.4, rel=1e-12)


def test_grid_brackets_the_ideal_output_from_above():
    v0 = bench.ideal_output_v(95e3, 3.0)
    grid = bench.supply_grid(v0)
    assert grid == sorted(grid)
    assert len(grid) == 6
    assert grid[-1] == pytest.approx(v0 + 0.05, abs=1e-6)
    assert grid[0] == pytest.approx(v0 - 0.45, abs=1e-6)
    assert all(b - a == pytest.approx(0.1, abs=1e-6) for a, b in zip(grid, grid[1:]))


def test_grid_stops_at_its_floor():
    assert bench.supply_grid(0.5) == pytest.approx([0.35, 0.45, 0.55], abs=1e-9)


def test_grid_below_its_floor_fails():
    with pytest.raises(ValueError):
        bench.supply_grid(0.3)


# --- slope fit ----------------------------------------------------------------------------

def test_slope_through_origin_known_answers():
    currents = [5e-6 * k for k in range(1, 21)]
    assert bench.slope_through_origin(currents, [150.0 * i for i in currents]) == \
        pytest.approx(150.0, rel=1e-12)
    assert bench.slope_through_origin(currents, [-150.0 * i for i in currents]) == \
        pytest.approx(-150.0, rel=1e-12)
    # no intercept: (1*2 + 2*2) / (1 + 4), where a free line would give 0
    assert bench.slope_through_origin([1.0, 2.0], [2.0, 2.0]) == pytest.approx(1.2, rel=1e-12)


def test_slope_needs_two_points():
    with pytest.raises(ValueError):
        bench.slope_through_origin([1.0], [1.0])
    with pytest.raises(ValueError):
        bench.slope_through_origin([0.0, 0.0], [1.0, 2.0])


# --- readings -----------------------------------------------------------------------------

def test_drop_readings_give_offset_and_slope_at_each_supply():
    rows = bench.parse_reads(logs.drop_text(), "drop")
    out = bench.drop_figures(rows, list(logs.SUPPLIES))
    for k, v in enumerate(logs.SUPPLIES):
        vos, rp = out[v]
        assert vos == pytest.approx(logs.vos_v(k), rel=1e-5)
        assert rp == pytest.approx(logs.rp_ohm(k), rel=1e-5)


def test_readings_map_to_supplies_in_either_order():
    rows = bench.parse_reads(logs.ron_text(), "ron")
    up = bench.ron_figures(rows, list(logs.SUPPLIES))
    down = bench.ron_figures(rows[::-1], list(logs.SUPPLIES))
    assert up == down
    assert up[logs.SUPPLIES[0]] == pytest.approx(100.0)
    assert up[logs.SUPPLIES[-1]] == pytest.approx(150.0)


def test_rest_and_noise_readings():
    rest = bench.rest_figures(bench.parse_reads(logs.rest_text(), "rest"), list(logs.SUPPLIES))
    assert rest[logs.SUPPLIES[0]] == pytest.approx((110e-9, 50e-12))
    assert rest[logs.SUPPLIES[-1]] == pytest.approx((115e-9, 75e-12))
    text = logs.noise_text()
    noise = bench.noise_figures(bench.parse_reads(text, "noise"), list(logs.SUPPLIES))
    assert noise[logs.SUPPLIES[2]][0] == pytest.approx(19e-6)
    assert noise[logs.SUPPLIES[2]][1] == pytest.approx(1800.0)
    switch = bench.switch_figures(bench.parse_reads(text, "switch"))
    assert switch["gm"] == pytest.approx(18.44e-6)
    assert switch["cgg"] == pytest.approx(29.04e-15, rel=1e-3)


def test_unfinished_run_fails():
    text = logs.drop_text().replace("MODELDONE", "")
    with pytest.raises(ValueError, match="did not finish"):
        bench.parse_reads(text, "drop")


def test_missing_readings_fail():
    with pytest.raises(ValueError, match="no ron readings"):
        bench.parse_reads(logs.drop_text(), "ron")
    rows = bench.parse_reads(logs.ron_text(), "ron")
    with pytest.raises(ValueError, match="no reading at"):
        bench.ron_figures(rows[1:], list(logs.SUPPLIES))
    drop = bench.parse_reads(logs.drop_text(), "drop")
    with pytest.raises(ValueError, match="currents"):
        bench.drop_figures(drop[1:], list(logs.SUPPLIES))
    at_10ua = [r for r in drop if abs(r[1] - 10e-6) > 1e-9]
    with pytest.raises(ValueError, match="10 uA"):
        bench.drop_figures(at_10ua, list(logs.SUPPLIES))


def test_repeated_or_off_grid_readings_fail():
    rows = bench.parse_reads(logs.ron_text(), "ron")
    with pytest.raises(ValueError, match="two readings"):
        bench.ron_figures(rows + rows[:1], list(logs.SUPPLIES))
    with pytest.raises(ValueError, match="off the grid"):
        bench.ron_figures(rows + [(2.5, 100.0, 2.5, 1e-7)], list(logs.SUPPLIES))
    drop = bench.parse_reads(logs.drop_text(), "drop")
    with pytest.raises(ValueError, match="twice"):
        bench.drop_figures(drop + drop[:1], list(logs.SUPPLIES))


@pytest.mark.parametrize("line", [
    "MODELREAD ron 1.5155 100 1.5155",
    "MODELREAD ron 1.5155 100 1.5155 1e-7 5",
    "MODELREAD ron 1.5155 1OO 1.5155 1e-7",
    "MODELREAD ron 1.5155 nan 1.5155 1e-7",
    "MODELREAD ron 1.5155 inf 1.5155 1e-7",
])
def test_garbled_reading_fails(line):
    text = logs.ron_text().replace("MODELDONE", line + "\nMODELDONE")
    with pytest.raises(ValueError):
        bench.parse_reads(text, "ron")


def test_dead_reference_fails():
    rows = bench.parse_reads(logs.drop_text(draw_a=1e-12), "drop")
    with pytest.raises(ValueError, match="reference has not started"):
        bench.drop_figures(rows, list(logs.SUPPLIES))


def test_gate_short_of_vdd_fails():
    rows = bench.parse_reads(logs.ron_text(gate_below_v=0.2), "ron")
    with pytest.raises(ValueError, match="gate"):
        bench.ron_figures(rows, list(logs.SUPPLIES))


def test_loop_without_unity_gain_fails():
    rows = bench.parse_reads(logs.noise_text(f_unity_hz=0.5), "noise")
    with pytest.raises(ValueError, match="unity-gain"):
        bench.noise_figures(rows, list(logs.SUPPLIES))


# --- harvest output -----------------------------------------------------------------------

def test_harvest_reader_known_answer():
    out = bench.read_harvest(case_text("model_harvest_steady.txt"))
    assert out["efficiency_pct"] == pytest.approx(97.70310)
    assert out["vout_avg_v"] == pytest.approx(1.947650)
    assert out["preset_v"] == pytest.approx(1.94804)


def test_harvest_drift_fails_with_its_message():
    with pytest.raises(ValueError, match="no efficiency: the output drifted"):
        bench.read_harvest(case_text("model_harvest_drifted.txt"))


@pytest.mark.parametrize("edit", [
    lambda t: re.sub(r"^efficiency_pct.*\n", "", t, flags=re.MULTILINE),
    lambda t: re.sub(r"^vout_avg_v.*\n", "", t, flags=re.MULTILINE),
    lambda t: re.sub(r"^preset of VOUT.*\n", "", t, flags=re.MULTILINE),
    lambda t: t.replace("efficiency_pct = 9.770310e+01", "efficiency_pct = 9.77O310e+01"),
    lambda t: t.replace("efficiency_pct = 9.770310e+01", "efficiency_pct = nan"),
    lambda t: t + "efficiency_pct = 9.770310e+01\n",
    lambda t: "",
])
def test_harvest_missing_garbled_or_repeated_fails(edit):
    with pytest.raises(ValueError):
        bench.read_harvest(edit(case_text("model_harvest_steady.txt")))


# --- harvest deck -------------------------------------------------------------------------

def test_harvest_deck_takes_load_amplitude_and_preset():
    template = harvest_template()
    params = bench.deck_params(template)
    assert params["fsig"] == 200.0 and params["cp"] == pytest.approx(25e-9)
    v_model = 1.2345
    dv0 = v_model - bench.deck_preset_v(params, 20e3, 4.5)
    deck = bench.harvest_deck(template, "/h.spice", "/n.spice", "/r", 20e3, 9.0, dv0)
    lines = deck.splitlines()
    assert lines[0] == template.splitlines()[0]
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert ".include /r/ip/wakrect.spice" in lines
    assert ".include ip/wakrect.spice" not in lines
    new = bench.deck_params(deck)
    assert new["vpp"] == 9.0 and new["rload"] == 20e3
    # the deck's own preset formula, evaluated on the new deck, lands on the model's output
    assert bench.deck_preset_v(new, new["rload"], new["vpp"] / 2) + new["dv0"] == \
        pytest.approx(v_model, abs=1e-9)


def test_harvest_deck_without_a_parameter_fails():
    template = harvest_template().replace(".param dv0=0\n", "")
    with pytest.raises(ValueError, match="dv0"):
        bench.harvest_deck(template, "/h.spice", "/n.spice", "/r", 95e3, 6.0, 0.0)


# --- decks and figures --------------------------------------------------------------------

def test_block_decks_cover_every_supply_and_finish():
    grid = bench.supply_grid(bench.ideal_output_v(95e3, 3.0))
    decks = [bench.drop_deck("/h", "/n", "/r", grid), bench.ron_deck("/h", "/n", grid),
             bench.rest_deck("/h", "/n", "/r", grid),
             bench.noise_deck("/h", "/n", "/r", grid, -0.02)]
    for deck in decks:
        assert deck.splitlines()[1:3] == [".include /h", ".include /n"]
        assert "set num_threads=1" in deck and deck.rstrip().endswith(".end")
        assert f"echo {bench.DONE_TAG}" in deck
        for v in grid:
            assert f"={v}" in deck
    # the drop deck pulls the current out of ACN
    assert "ITST  acm  acp" in decks[0] and "VIM   acn  acm  0" in decks[0]


def test_error_is_a_magnitude_in_both_orders():
    class Result:
        efficiency_pct = 97.0
        vout_v = 1.9
        blocks = bench.Blocks(supply_v=1.9, vos_v=0.02, ron_ohm=120.0, rp_ohm=130.0,
                              iq_a=120e-9, ileak_a=70e-12, noise_v=17e-6)

    below = dict(bench.figures(Result, {"efficiency_pct": 95.5, "vout_avg_v": 1.89}))
    above = dict(bench.figures(Result, {"efficiency_pct": 98.5, "vout_avg_v": 1.91}))
    assert below["efficiency_error_pts"] == pytest.approx(1.5)
    assert above["efficiency_error_pts"] == pytest.approx(1.5)
    assert below["vos_mv"] == pytest.approx(20.0)
    assert below["iq_na"] == pytest.approx(120.0)
    assert below["ileak_na"] == pytest.approx(0.07)
    assert below["noise_uv"] == pytest.approx(17.0)
    assert all(math.isfinite(v) for v in below.values())
