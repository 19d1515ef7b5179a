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
import wakrect_model as model  # noqa: E402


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


def test_trim_setting_known_codes():
    assert bench.trim_setting({}) == 0
    assert bench.trim_setting({"SIGNOFF_TRIM": "-4"}) == -4
    assert bench.trim_setting({"SIGNOFF_TRIM": "-4.0"}) == -4
    assert bench.trim_setting({"SIGNOFF_TRIM": "3"}) == 3


@pytest.mark.parametrize("text", ["4", "-5", "1.5", "minus4", ""])
def test_trim_setting_off_the_codes_fails(text):
    with pytest.raises(ValueError):
        bench.trim_setting({"SIGNOFF_TRIM": text})


def test_trim_pins_match_the_decks_own_decode():
    assert bench.trim_pins(0, "vdd") == "0 0 0"
    assert bench.trim_pins(-4, "vdd") == "vdd 0 0"
    assert bench.trim_pins(-1, "vdd") == "vdd vdd vdd"
    assert bench.trim_pins(1, "v") == "0 0 v"
    assert bench.trim_pins(2, "v") == "0 v 0"
    for code in bench.TRIM_CODES:
        # benches/harvest.spice and benches/turn_off.spice: t2, t1 and t0 from trim
        t2 = 1 if code < 0 else 0
        t1 = math.floor((code + 4 * t2) / 2)
        t0 = code + 4 * t2 - 2 * t1
        bits = [1 if pin == "vdd" else 0 for pin in bench.trim_pins(code, "vdd").split()]
        assert bits == [t2, t1, t0]
        assert -4 * bits[0] + 2 * bits[1] + bits[2] == code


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


def test_lowest_output_known_answer():
    # kb = 1.9: (1.9 * (3 - 1.1) - 1 uA * 95k) / 2.9
    assert bench.lowest_output_v(95e3, 3.0) == pytest.approx(1.212069, abs=1e-6)
    assert bench.lowest_output_v(20e3, 4.5) == pytest.approx((0.4 * 3.4 - 0.02) / 1.4, rel=1e-12)


def test_grid_of_the_specification_bench():
    grid = bench.supply_grid(95e3, 3.0)
    assert grid == pytest.approx([1.212069, 1.3, 1.4, 1.5, 1.6, 1.7, 1.8, 1.9, 2.015517],
                                 abs=1e-6)


def test_grid_is_fine_where_the_reference_starts():
    grid = bench.supply_grid(95e3, 1.5)
    assert grid[0] == pytest.approx(bench.lowest_output_v(95e3, 1.5), abs=1e-6)
    assert grid[-1] == pytest.approx(bench.ideal_output_v(95e3, 1.5) + 0.05, abs=1e-6)
    assert grid == sorted(grid)
    for low, high in zip(grid, grid[1:]):
        assert bench.GRID_SPACING_V - 1e-9 <= high - low <= 0.1 + 1e-9
        if 0.5 <= low and high <= 1.1:
            assert high - low <= 0.05 + 1e-9
    assert [0.5, 0.55, 0.6, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0] == \
        [v for v in grid if 0.5 <= v <= 1.0]


def test_grid_stops_at_its_floor():
    assert bench.supply_grid(20e3, 1.5) == pytest.approx([0.15, 0.2, 0.3, 0.4, 0.478571],
                                                         abs=1e-6)


def test_grid_below_its_floor_fails():
    with pytest.raises(ValueError, match="no grid"):
        bench.supply_grid(20e3, 0.3)


def sweep_table(grid, **figures):
    rows = [model.Blocks(supply_v=v, **figures) for v in grid]
    return model.BlockTable(rows)


PASSIVE = dict(vos_v=0.24, nchn_v=0.046, rn_ohm=0.0, imax_a=100e-6, ron_ohm=0.0, vp_v=0.15, nchp_v=0.02, rp_ohm=0.0,
               iq_a=1e-11, ileak_a=1e-11, noise_v=0.0,
               vbdn_v=0.61, nbdn_v=0.04, vbdp_v=0.9, nbdp_v=0.036,
               vpeak_v=0.34, qlate_c=0.9e-9, qback_c=0.0, lead_s=0.0, qtail_c=0.0)
ACTIVE = dict(vos_v=0.02, nchn_v=0.0, rn_ohm=0.0, imax_a=100e-6, ron_ohm=110.0, vp_v=0.0, nchp_v=0.0, rp_ohm=115.0,
              iq_a=200e-9, ileak_a=2e-9, noise_v=20e-6,
              vbdn_v=0.49, nbdn_v=0.046, vbdp_v=0.75, nbdp_v=0.041,
              vpeak_v=0.0095, qlate_c=50e-12, qback_c=5e-12, lead_s=-113e-6, qtail_c=0.0)


@pytest.mark.parametrize("figures", [PASSIVE, ACTIVE])
def test_grid_brackets_the_output_over_the_sweep(figures):
    for rload in (20e3, 35e3, 50e3, 95e3, 200e3, 500e3, 1e6):
        for vpp in (3.0, 4.5, 6.0, 7.5, 9.0):
            grid = bench.supply_grid(rload, vpp / 2)
            source = model.Source(amplitude_v=vpp / 2)
            vout = model.solve(sweep_table(grid, **figures), source, rload).vout_v
            assert grid[0] < vout < grid[-1]


def test_control_range_starts_at_1v8():
    assert bench.in_control_range(1.8)
    assert bench.in_control_range(3.3)
    assert not bench.in_control_range(1.79)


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
        (vos, slope_n, rn), (vp, slope_p, rp), draw = out[v]
        assert rn == pytest.approx(0.0, abs=1e-6)
        assert vos == pytest.approx(logs.vos_v(k), rel=1e-5)
        assert slope_n == pytest.approx(0.0, abs=1e-9)
        assert rp == pytest.approx(logs.rp_ohm(k), rel=1e-5)
        assert vp == pytest.approx(0.0, abs=1e-9) and slope_p == pytest.approx(0.0, abs=1e-9)
        assert draw == pytest.approx(100e-9)
    assert bench.turn_off_drain_v(out) == pytest.approx(-0.0225, rel=1e-5)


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
    noise, notes = bench.noise_figures(bench.parse_reads(text, "noise"), list(logs.SUPPLIES))
    assert notes == []
    assert noise[logs.SUPPLIES[2]][0] == pytest.approx(19e-6)
    assert noise[logs.SUPPLIES[2]][1] == pytest.approx(1800.0)
    switch = bench.switch_figures(bench.parse_reads(text, "switch"))
    assert switch["gm"] == pytest.approx(18.44e-6)
    assert switch["cgg"] == pytest.approx(29.04e-15, rel=1e-3)


# --- turn-off run -------------------------------------------------------------------------

def test_turn_off_readings_known_answer_in_either_order():
    rows = bench.parse_reads(logs.turn_off_text(), "turnoff")
    up, notes = bench.turn_off_figures(rows, list(logs.SUPPLIES), 500e-6)
    down, _ = bench.turn_off_figures(rows[::-1], list(logs.SUPPLIES), 500e-6)
    assert up == down and notes == []
    first, last = up[logs.SUPPLIES[0]], up[logs.SUPPLIES[-1]]
    assert first["lead"] == pytest.approx(-100e-6) and last["lead"] == pytest.approx(-50e-6)
    # the drop is the drain's depth below ground, positive
    assert first["vpeak"] == pytest.approx(0.010) and last["vpeak"] == pytest.approx(0.015)
    assert first["qlate"] == pytest.approx(50e-12) and last["qlate"] == pytest.approx(75e-12)
    assert first["qback"] == pytest.approx(5e-12) and last["qback"] == pytest.approx(7.5e-12)


def test_turn_off_leading_gate_keeps_its_tail():
    rows = bench.parse_reads(logs.turn_off_text(lead_s=20e-6, qtail_c=15e-12), "turnoff")
    out, notes = bench.turn_off_figures(rows, list(logs.SUPPLIES), 500e-6)
    assert notes == []
    assert out[logs.SUPPLIES[2]]["lead"] == pytest.approx(20e-6)
    assert out[logs.SUPPLIES[2]]["qtail"] == pytest.approx(15e-12)
    rows = bench.parse_reads(logs.turn_off_text(lead_s=20e-6, qtail_c=-15e-12), "turnoff")
    with pytest.raises(ValueError, match="negative"):
        bench.turn_off_figures(rows, list(logs.SUPPLIES), 500e-6)


def test_turn_off_gate_left_on_fails_in_the_control_range():
    rows = bench.parse_reads(logs.turn_off_text(logs.EDGE_SUPPLIES, falls=0), "turnoff")
    with pytest.raises(ValueError, match="stays on to the end of the run at 1.8000 V"):
        bench.turn_off_figures(rows, list(logs.EDGE_SUPPLIES), 500e-6)


def test_turn_off_gate_left_on_below_1v8_is_measured():
    rows = bench.parse_reads(logs.turn_off_text(logs.LOW_SUPPLIES, falls=0), "turnoff")
    out, notes = bench.turn_off_figures(rows, list(logs.LOW_SUPPLIES), 500e-6)
    assert out[0.3]["lead"] == pytest.approx(-500e-6)
    assert out[0.3]["qback"] == pytest.approx(5e-12)
    assert len(notes) == 4 and "stays on to the end of the run" in notes[0]


def test_turn_off_late_fall_fails_in_the_control_range_only():
    rows = bench.parse_reads(logs.turn_off_text(logs.EDGE_SUPPLIES, lead_s=-450e-6),
                             "turnoff")
    with pytest.raises(ValueError, match="falls 450 us after the peak at 1.8000 V"):
        bench.turn_off_figures(rows, list(logs.EDGE_SUPPLIES), 500e-6)
    # with a longer run the same fall leaves room
    out, _ = bench.turn_off_figures(rows, list(logs.EDGE_SUPPLIES), 600e-6)
    assert out[1.8]["lead"] == pytest.approx(-450e-6)
    low = bench.parse_reads(logs.turn_off_text(logs.LOW_SUPPLIES, lead_s=-450e-6), "turnoff")
    _, notes = bench.turn_off_figures(low, list(logs.LOW_SUPPLIES), 500e-6)
    assert "near the end of the run" in notes[0]


def test_turn_off_undriven_gate_has_no_lead():
    text = logs.turn_off_text(logs.LOW_SUPPLIES, gate_max_v=0.4, falls=0, rises=0,
                              lead_s=0.0)
    out, notes = bench.turn_off_figures(bench.parse_reads(text, "turnoff"),
                                        list(logs.LOW_SUPPLIES), 500e-6)
    assert all(out[v]["lead"] == 0.0 for v in logs.LOW_SUPPLIES)
    assert "diode-like" in notes[0]
    # edges counted on a gate that never reached 0.5 V are a garbled run
    text = logs.turn_off_text(logs.LOW_SUPPLIES, gate_max_v=0.4)
    with pytest.raises(ValueError, match="edges"):
        bench.turn_off_figures(bench.parse_reads(text, "turnoff"), list(logs.LOW_SUPPLIES),
                               500e-6)


def test_turn_off_extra_turn_on_is_noted():
    rows = bench.parse_reads(logs.turn_off_text(rises=2), "turnoff")
    _, notes = bench.turn_off_figures(rows, list(logs.SUPPLIES), 500e-6)
    assert len(notes) == len(logs.SUPPLIES) and "turns on 2 times" in notes[0]


def test_turn_off_dead_reference_at_1v8_fails():
    rows = bench.parse_reads(logs.turn_off_text(logs.EDGE_SUPPLIES, draw_a=logs.DEAD_DRAW_A),
                             "turnoff")
    with pytest.raises(ValueError, match="reference has not started at 1.8000 V"):
        bench.turn_off_figures(rows, list(logs.EDGE_SUPPLIES), 500e-6)


def test_turn_off_negative_charge_fails():
    line = "MODELREAD turnoff 1.5155 1.1e-07 1.4 1 1 -0.0001 -0.01 -5e-11 5e-12 0 1.2e-07"
    text = logs.turn_off_text().replace(
        [x for x in logs.turn_off_text().splitlines() if " 1.5155 " in x][0], line)
    with pytest.raises(ValueError, match="negative"):
        bench.turn_off_figures(bench.parse_reads(text, "turnoff"), list(logs.SUPPLIES),
                               500e-6)


def test_turn_off_readings_missing_or_off_grid_fail():
    rows = bench.parse_reads(logs.turn_off_text(), "turnoff")
    with pytest.raises(ValueError, match="no reading at"):
        bench.turn_off_figures(rows[1:], list(logs.SUPPLIES), 500e-6)
    with pytest.raises(ValueError, match="two readings"):
        bench.turn_off_figures(rows + rows[:1], list(logs.SUPPLIES), 500e-6)
    with pytest.raises(ValueError, match="no turnoff readings"):
        bench.parse_reads(logs.drop_text(), "turnoff")


def turn_off_template():
    with open(os.path.join(ROOT, "benches", "turn_off.spice")) as f:
        return f.read()


def test_turn_off_deck_takes_supplies_load_amplitude_and_code():
    template = turn_off_template()
    params = bench.deck_params(template)
    assert params["fsig"] == 200.0 and params["cp"] == pytest.approx(25e-9)
    assert params["cl"] == pytest.approx(1e-6) and params["tafter"] == pytest.approx(500e-6)
    deck = bench.turn_off_deck(template, "/h.spice", "/n.spice", [1.5155, 1.6155], 20e3, 9.0,
                               -4)
    lines = deck.splitlines()
    assert lines[0] == template.splitlines()[0]
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    assert "set supplies = ( 1.5155 1.6155 )" in lines
    assert "set codes = ( -4 )" in lines
    assert not any(line.startswith("set codes") and line != "set codes = ( -4 )"
                   for line in lines)
    new = bench.deck_params(deck)
    assert (new["vsup"], new["rload"], new["vpp"]) == (1.5155, 20e3, 9.0)
    # the model's amplitude holds at every supply, the bench's higher one included
    assert new["vpptop"] == 9.0
    deck = bench.turn_off_deck(template, "/h", "/n", [3.05, 3.1], 1e6, 6.0, 2)
    new = bench.deck_params(deck)
    assert (new["vpp"], new["vpptop"]) == (6.0, 6.0)
    assert "set codes = ( 2 )" in deck.splitlines()


@pytest.mark.parametrize("cut", [".param vsup={vdd} trim=0\n", "set supplies = ( 0 )\n",
                                 "set codes = ( -4 -3 -2 -1 0 1 2 3 )\n",
                                 ".param vpp=6 vpptop=9 vtop=3\n",
                                 ".param rload=95k cl=1u\n"])
def test_turn_off_deck_without_a_setting_fails(cut):
    template = turn_off_template()
    assert cut in template
    with pytest.raises(ValueError, match="not set once"):
        bench.turn_off_deck(template.replace(cut, ""), "/h", "/n", [1.8], 95e3, 6.0, 0)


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


@pytest.mark.parametrize("text, kind, line", [
    (logs.ron_text, "ron", "MODELREAD ron 1.5155 100 1.5155"),
    (logs.ron_text, "ron", "MODELREAD ron 1.5155 100 1.5155 1e-7 5"),
    (logs.ron_text, "ron", "MODELREAD ron 1.5155 1OO 1.5155 1e-7"),
    (logs.ron_text, "ron", "MODELREAD ron 1.5155 nan 1.5155 1e-7"),
    (logs.ron_text, "ron", "MODELREAD ron 1.5155 inf 1.5155 1e-7"),
    (logs.diode_text, "ndiode", "MODELREAD ndiode 2.0155 1e-05 0.558"),
    (logs.diode_text, "ndiode", "MODELREAD ndiode 2.0155 1e-05 0.558 0.003 1"),
    (logs.diode_text, "ndiode", "MODELREAD ndiode 2.0155 1e-05 O.558 0.003"),
    (logs.diode_text, "ndiode", "MODELREAD ndiode 2.0155 1e-05 nan 0.003"),
    (logs.turn_off_text, "turnoff", "MODELREAD turnoff 1.5155 1.1e-07 1.4 1 1 -1e-4 -0.01"),
    (logs.turn_off_text, "turnoff",
     "MODELREAD turnoff 1.5155 1.1e-07 1.4 1 1 -1e-4 -0.01 5e-11 5e-12 0 1.2e-07 7"),
    (logs.turn_off_text, "turnoff",
     "MODELREAD turnoff 1.5155 1.1e-07 1.4 1 1 -1e-4 -0.01 5e-11 5e-l2 0 1.2e-07"),
    (logs.turn_off_text, "turnoff",
     "MODELREAD turnoff 1.5155 1.1e-07 1.4 1 1 nan -0.01 5e-11 5e-12 0 1.2e-07"),
])
def test_garbled_reading_fails(text, kind, line):
    garbled = text().replace("MODELDONE", line + "\nMODELDONE")
    with pytest.raises(ValueError):
        bench.parse_reads(garbled, kind)


# --- below the control's range ------------------------------------------------------------

def test_dead_reference_in_the_drop_run_below_1v8_is_measured():
    rows = bench.parse_reads(logs.drop_text(logs.LOW_SUPPLIES, draw_a=logs.DEAD_DRAW_A), "drop")
    out = bench.drop_figures(rows, list(logs.LOW_SUPPLIES))
    (vos, _, _), (_, _, rp), draw = out[0.3]
    assert (vos, rp, draw) == pytest.approx((logs.vos_v(0), logs.rp_ohm(0), logs.DEAD_DRAW_A),
                                            rel=1e-5)
    assert bench.turn_off_drain_v(out) is None


def test_dead_reference_in_the_drop_run_at_1v8_fails():
    rows = bench.parse_reads(logs.drop_text(logs.EDGE_SUPPLIES, draw_a=logs.DEAD_DRAW_A),
                             "drop")
    with pytest.raises(ValueError, match="reference has not started at 1.8000 V"):
        bench.drop_figures(rows, list(logs.EDGE_SUPPLIES))


def test_turn_off_drain_averages_the_live_supplies_only():
    drop = {0.5: ((0.3, 0.04, 0.0), (0.1, 0.02, 0.0), 1e-11),
            1.0: ((0.020, 0.0, 0.0), (0.0, 0.0, 900.0), 50e-9),
            2.0: ((0.024, 0.0, 0.0), (0.0, 0.0, 120.0), 100e-9)}
    assert bench.turn_off_drain_v(drop) == pytest.approx(-0.022, rel=1e-12)


def test_dead_control_in_the_ron_run_below_1v8_is_measured():
    text = logs.ron_text(logs.LOW_SUPPLIES, gate_below_v=0.5, draw_a=logs.DEAD_DRAW_A,
                         ron_ohm=1.5e9)
    out = bench.ron_figures(bench.parse_reads(text, "ron"), list(logs.LOW_SUPPLIES))
    # a gate short of VDD gives no knee: 0, the model's sign for none
    assert out == {v: 0.0 for v in logs.LOW_SUPPLIES}


def test_driven_gate_below_1v8_keeps_its_ron():
    text = logs.ron_text(logs.LOW_SUPPLIES, draw_a=logs.DEAD_DRAW_A, ron_ohm=300.0)
    out = bench.ron_figures(bench.parse_reads(text, "ron"), list(logs.LOW_SUPPLIES))
    assert out == {v: pytest.approx(300.0) for v in logs.LOW_SUPPLIES}


# --- channel laws -------------------------------------------------------------------------

def test_path_fit_known_law():
    current = [k * 5e-6 for k in range(1, 21)]
    drop = [0.2 + 0.04 * math.log(i / 10e-6) + 500.0 * i for i in current]
    vref, slope, resistance, residual = bench.path_fit(current, drop, ohmic=True)
    assert (vref, slope, resistance) == pytest.approx((0.2, 0.04, 500.0), rel=1e-6)
    assert residual < 1e-9
    # without its ohmic term the same curve leaves a residual and a larger slope
    _, slope2, resistance2, residual2 = bench.path_fit(current, drop, ohmic=False)
    assert resistance2 == 0.0 and slope2 > 0.04 and residual2 > 1e-3


def test_subthreshold_pmos_takes_the_log_law_alone():
    rows = []
    for k in range(1, 21):
        current = k * 5e-6
        pmos = 0.17 + 0.011 * math.log(current / 10e-6) - 60.0 * current
        rows.append((0.5, current, -0.27, pmos, 1e-11))
    (_, _, _), (vp, slope_p, rp), _ = bench.drop_figures(rows, [0.5])[0.5]
    assert rp == 0.0 and slope_p > 0 and 0.1 < vp < 0.2


def test_path_fit_catches_a_doubled_slope():
    current = [k * 5e-6 for k in range(1, 21)]
    drop = [0.2 + 0.08 * math.log(i / 10e-6) for i in current]
    _, slope, _, _ = bench.path_fit(current, drop, ohmic=False)
    assert slope == pytest.approx(0.08, rel=1e-9)


@pytest.mark.parametrize("current, drop", [([1e-6, 2e-6, 3e-6], [0.1, 0.2, 0.3]),
                                           ([0.0, 1e-6, 2e-6, 3e-6], [0.0, 0.1, 0.2, 0.3]),
                                           ([1e-6, 2e-6, 3e-6, 4e-6], [0.1, 0.2, 0.3])])
def test_path_fit_garbled_input_fails(current, drop):
    with pytest.raises(ValueError):
        bench.path_fit(current, drop, ohmic=True)


@pytest.mark.parametrize("edit, message", [
    (dict(draw_a=logs.DEAD_DRAW_A), "reference has not started at 1.8000 V"),
    (dict(gate_below_v=0.5), "gate sits at 1.300 V"),
])
def test_dead_control_in_the_ron_run_at_1v8_fails(edit, message):
    text = logs.ron_text(logs.EDGE_SUPPLIES, **edit)
    with pytest.raises(ValueError, match=message):
        bench.ron_figures(bench.parse_reads(text, "ron"), list(logs.EDGE_SUPPLIES))


@pytest.mark.parametrize("ron", [0.0, -150.0])
def test_ron_not_positive_fails_below_1v8_too(ron):
    text = logs.ron_text(logs.LOW_SUPPLIES, ron_ohm=ron)
    with pytest.raises(ValueError, match="not positive"):
        bench.ron_figures(bench.parse_reads(text, "ron"), list(logs.LOW_SUPPLIES))


def test_tiny_draw_in_the_rest_run_below_1v8_is_measured():
    text = logs.rest_text(logs.LOW_SUPPLIES, iq_a=7e-12, held_a=7e-12)
    out = bench.rest_figures(bench.parse_reads(text, "rest"), list(logs.LOW_SUPPLIES))
    assert out[0.3] == pytest.approx((7e-12, 50e-12))
    assert out[1.7] == pytest.approx((7e-12, 65e-12))


@pytest.mark.parametrize("edit", [dict(iq_a=7e-12), dict(held_a=7e-12)])
def test_tiny_draw_in_the_rest_run_at_1v8_fails(edit):
    text = logs.rest_text(logs.EDGE_SUPPLIES, **edit)
    with pytest.raises(ValueError, match="reference has not started at 1.8000 V"):
        bench.rest_figures(bench.parse_reads(text, "rest"), list(logs.EDGE_SUPPLIES))


@pytest.mark.parametrize("edit, why", [
    (dict(f_unity_hz=0.0), "no unity-gain crossing"),
    (dict(draw_a=logs.DEAD_DRAW_A), "reference has not started"),
])
def test_dead_loop_below_1v8_makes_no_noise(edit, why):
    rows = bench.parse_reads(logs.noise_text(logs.LOW_SUPPLIES, **edit), "noise")
    noise, notes = bench.noise_figures(rows, list(logs.LOW_SUPPLIES))
    assert all(noise[v][0] == 0.0 for v in logs.LOW_SUPPLIES)
    assert len(notes) == len(logs.LOW_SUPPLIES)
    assert notes[0].startswith("noise taken as 0 at 0.3000 V") and why in notes[0]


def test_live_loop_below_1v8_keeps_its_noise():
    rows = bench.parse_reads(logs.noise_text(logs.LOW_SUPPLIES), "noise")
    noise, notes = bench.noise_figures(rows, list(logs.LOW_SUPPLIES))
    assert noise[0.3][0] == pytest.approx(17e-6)
    assert noise[1.7][0] == pytest.approx(20e-6)
    assert notes == []


@pytest.mark.parametrize("edit, message", [
    (dict(f_unity_hz=0.0), "unity-gain"),
    (dict(f_unity_hz=0.5), "unity-gain"),
    (dict(draw_a=logs.DEAD_DRAW_A), "reference has not started at 1.8000 V"),
])
def test_dead_loop_at_1v8_fails(edit, message):
    rows = bench.parse_reads(logs.noise_text(logs.EDGE_SUPPLIES, **edit), "noise")
    with pytest.raises(ValueError, match=message):
        bench.noise_figures(rows, list(logs.EDGE_SUPPLIES))


# --- body diodes --------------------------------------------------------------------------

def test_diode_fit_known_answer():
    v_ref, slope, worst = bench.diode_fit(logs.CURRENTS,
                                          [logs.diode_drop(i, 0.558, 0.043)
                                           for i in logs.CURRENTS])
    assert v_ref == pytest.approx(0.558, abs=1e-9)
    assert slope == pytest.approx(0.043, abs=1e-9)
    assert worst < 1e-9


def test_diode_fit_catches_a_doubled_slope():
    _, slope, _ = bench.diode_fit(logs.CURRENTS, [logs.diode_drop(i, 0.558, 0.086)
                                                  for i in logs.CURRENTS])
    assert slope == pytest.approx(0.086, abs=1e-9)
    # 10 uA is the reference: the drop at 20 uA is V_ref + n ln 2
    v_ref, slope, _ = bench.diode_fit([10e-6, 20e-6, 40e-6], [0.5, 0.5 + 0.05 * math.log(2),
                                                              0.5 + 0.05 * math.log(4)])
    assert (v_ref, slope) == pytest.approx((0.5, 0.05), abs=1e-12)


@pytest.mark.parametrize("currents, drops", [
    ([10e-6, 20e-6], [0.5, 0.53]),
    ([], []),
    ([10e-6, 20e-6, 40e-6], [0.5, 0.53]),
    ([10e-6, 20e-6, 40e-6], [0.5, math.nan, 0.56]),
    ([10e-6, math.inf, 40e-6], [0.5, 0.53, 0.56]),
    ([10e-6, 0.0, 40e-6], [0.5, 0.53, 0.56]),
    ([10e-6, -20e-6, 40e-6], [0.5, 0.53, 0.56]),
    ([10e-6, 10e-6, 10e-6], [0.5, 0.53, 0.56]),
])
def test_diode_fit_garbled_or_too_few_points_fail(currents, drops):
    with pytest.raises(ValueError):
        bench.diode_fit(currents, drops)


def test_diode_readings_give_both_diodes():
    text = logs.diode_text()
    n = bench.diode_figures(bench.gate_at_vss(bench.parse_reads(text, "ndiode")), "NMOS",
                            2.0155)
    p = bench.diode_figures(bench.parse_reads(text, "pdiode"), "PMOS", 2.0155)
    assert n[:2] == pytest.approx((0.558, 0.043), abs=2e-6)
    assert p[:2] == pytest.approx((0.840, 0.036), abs=2e-6)


@pytest.mark.parametrize("gate", [0.06, -0.06])
def test_nmos_diode_with_its_gate_off_vss_fails(gate):
    rows = bench.parse_reads(logs.diode_text(gate_v=gate), "ndiode")
    with pytest.raises(ValueError, match="gate sits"):
        bench.gate_at_vss(rows)


@pytest.mark.parametrize("bump", [0.015, -0.015])
def test_diode_off_its_law_fails_either_way(bump):
    rows = bench.parse_reads(logs.diode_text(), "pdiode")
    rows[7] = (rows[7][0], rows[7][1], rows[7][2] + bump)
    with pytest.raises(ValueError, match="not a diode law, 14.2 mV"):
        bench.diode_figures(rows, "PMOS", 2.0155)
    rows[7] = (rows[7][0], rows[7][1], rows[7][2] - bump * 0.6)
    assert bench.diode_figures(rows, "PMOS", 2.0155)[2] < bench.DIODE_RESIDUAL_V


def test_diode_falling_with_current_fails():
    rows = bench.parse_reads(logs.diode_text(p=(0.840, -0.036)), "pdiode")
    with pytest.raises(ValueError, match="falls with current"):
        bench.diode_figures(rows, "PMOS", 2.0155)


def test_diode_readings_missing_repeated_or_elsewhere_fail():
    rows = bench.parse_reads(logs.diode_text(), "pdiode")
    with pytest.raises(ValueError, match="19 of 20"):
        bench.diode_figures(rows[1:], "PMOS", 2.0155)
    with pytest.raises(ValueError, match="twice"):
        bench.diode_figures(rows[1:] + rows[2:3], "PMOS", 2.0155)
    with pytest.raises(ValueError, match="not at 1.8000 V"):
        bench.diode_figures(rows, "PMOS", 1.8)
    with pytest.raises(ValueError, match="no ndiode readings"):
        bench.parse_reads(logs.drop_text(), "ndiode")


# --- harvest output -----------------------------------------------------------------------

def test_harvest_reader_known_answer():
    out = bench.read_harvest(case_text("model_harvest_steady.txt"))
    assert out["efficiency_pct"] == pytest.approx(97.70310)
    assert out["vout_avg_v"] == pytest.approx(1.947650)
    assert out["pload_uw"] == pytest.approx(39.97806)
    assert out["qback_nc"] == pytest.approx(0.01124618)
    assert out["preset_v"] == pytest.approx(1.94804)


def test_harvest_drift_fails_with_its_message():
    with pytest.raises(ValueError, match="no efficiency: the output drifted"):
        bench.read_harvest(case_text("model_harvest_drifted.txt"))


@pytest.mark.parametrize("edit", [
    lambda t: re.sub(r"^efficiency_pct.*\n", "", t, flags=re.MULTILINE),
    lambda t: re.sub(r"^vout_avg_v.*\n", "", t, flags=re.MULTILINE),
    lambda t: re.sub(r"^qback_nc.*\n", "", t, flags=re.MULTILINE),
    lambda t: t.replace("pload_uw = 3.997806e+01", "pload_uw = 3.99780Ge+01"),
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
    assert new["vpp"] == 9.0 and new["rload"] == 20e3 and new["nsettle"] == 20
    light = bench.deck_params(bench.harvest_deck(template, "/h", "/n", "/r", 1e6, 9.0, 0.0))
    assert light["nsettle"] == 29 and light["trim"] == 0
    bottom = bench.harvest_deck(template, "/h", "/n", "/r", 95e3, 6.0, 0.0, trim=-4)
    assert bench.deck_params(bottom)["trim"] == -4
    # the deck's own preset formula, evaluated on the new deck, lands on the model's output
    assert bench.deck_preset_v(new, new["rload"], new["vpp"] / 2) + new["dv0"] == \
        pytest.approx(v_model, abs=1e-9)


def test_harvest_deck_without_a_parameter_fails():
    template = harvest_template().replace(".param dv0=0\n", "")
    with pytest.raises(ValueError, match="dv0"):
        bench.harvest_deck(template, "/h.spice", "/n.spice", "/r", 95e3, 6.0, 0.0)


# --- decks and figures --------------------------------------------------------------------

def test_block_decks_cover_every_supply_and_finish():
    grid = bench.supply_grid(95e3, 1.5)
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
    assert "Xdut  acp  acn  out vdd 0 0 0 0 0 0 0 wakrect" in decks[0]
    # the noise deck reports a loop with no crossing as 0 Hz, its supply off for the switch
    noise = decks[3].splitlines()
    assert "VSUP  vdd  0    0" in noise
    assert "if tpeak > 0" in noise and "else" in noise
    assert f'  echo "{bench.READ_TAG} noise $vst 0 0 0 $vgt $vdt $iddt"' in noise


def test_block_decks_take_the_trim_code():
    grid = [1.8, 1.9]
    drop = bench.drop_deck("/h", "/n", "/r", grid, trim=-4)
    assert "Xdut  acp  acn  out vdd 0 vdd 0 0 vdd 0 0 wakrect" in drop
    rest = bench.rest_deck("/h", "/n", "/r", grid, trim=3)
    assert "XQ    qap  qan   q qvdd 0 0 qvdd qvdd 0 qvdd qvdd wakrect" in rest
    assert "XL    lap  lan   l lvdd 0 0 lvdd lvdd 0 lvdd lvdd wakrect" in rest
    ron = bench.ron_deck("/h", "/n", grid, trim=-1)
    assert "XDUT  d    sns  vdd 0 ib1 vdd vdd vdd wak_active_diode" in ron
    noise = bench.noise_deck("/h", "/n", "/r", grid, -0.011, trim=-4)
    assert "XTR   ref  sns  x vdd 0 vdd 0 0 t2b t1p wak_trim" in noise
    diode = bench.diode_deck("/h", "/n", 1.9, trim=2)
    assert "XDUT  dn   sns  vdd 0 ib1 0 vdd 0 wak_active_diode" in diode


def test_diode_deck_holds_both_channels_off():
    deck = bench.diode_deck("/h", "/n", 1.8).splitlines()
    assert deck[1:3] == [".include /h", ".include /n"]
    assert "VSUP  vdd  0    1.8" in deck
    assert "VSNS  sns  0    0.2" in deck
    assert "EAN   acn  0    acp 0 1" in deck
    # current out of D, into ACP, over the drop run's currents
    assert "IDN   dm   0    1e-05" in deck and "IDP   0    ap   1e-05" in deck
    assert "dc IDN 5e-06 0.0001025 5e-06" in deck and "dc IDP 5e-06 0.0001025 5e-06" in deck
    assert "set num_threads=1" in deck and deck[-1] == ".end"
    assert f"echo {bench.DONE_TAG}" in deck


def test_settle_cycles_follow_the_output_time_constant():
    assert bench.settle_cycles(95e3) == 20
    # 1 MOhm: C_L R / (1 + 4 f C_P R) = 1 s / 21, three of them 28.6 cycles
    assert bench.settle_cycles(1e6) == 29
    assert bench.settle_cycles(20e3) == 20


def test_error_is_a_magnitude_in_both_orders():
    class Result:
        efficiency_pct = 97.0
        vout_v = 1.9
        vend_v = 1.912
        pload_w = 38.0e-6
        qback_c = 0.8e-9
        lead_w = 0.0
        blocks = bench.Blocks(supply_v=1.9, vos_v=0.02, nchn_v=0.0, rn_ohm=0.0, imax_a=100e-6,
                              ron_ohm=120.0, vp_v=0.0,
                              nchp_v=0.0, rp_ohm=130.0,
                              iq_a=120e-9, ileak_a=70e-12, noise_v=17e-6, vbdn_v=0.558,
                              nbdn_v=0.043, vbdp_v=0.840, nbdp_v=0.036, vpeak_v=0.0095,
                              qlate_c=50e-12, qback_c=0.8e-9, lead_s=-160e-6, qtail_c=0.0)

    harvest = {"pload_uw": 39.3, "qback_nc": 1.6}
    below = dict(bench.figures(Result, dict(harvest, efficiency_pct=95.5, vout_avg_v=1.89)))
    above = dict(bench.figures(Result, dict(harvest, efficiency_pct=98.5, vout_avg_v=1.91)))
    assert below["efficiency_error_pts"] == pytest.approx(1.5)
    assert above["efficiency_error_pts"] == pytest.approx(1.5)
    assert below["vos_mv"] == pytest.approx(20.0)
    assert below["iq_na"] == pytest.approx(120.0)
    assert below["ileak_na"] == pytest.approx(0.07)
    assert below["noise_uv"] == pytest.approx(17.0)
    assert below["vbdn_mv"] == pytest.approx(558.0)
    assert below["nbdn_mv"] == pytest.approx(43.0)
    assert below["vbdp_mv"] == pytest.approx(840.0)
    assert below["nbdp_mv"] == pytest.approx(36.0)
    # charge back a cycle is two turn-offs' worth
    assert below["qback_nc"] == pytest.approx(1.6) and below["qback_sim_nc"] == 1.6
    assert below["pload_uw"] == pytest.approx(38.0) and below["pload_sim_uw"] == 39.3
    assert below["ripple_mv"] == pytest.approx(12.0)
    assert below["lead_us"] == pytest.approx(-160.0)
    assert below["vpeak_mv"] == pytest.approx(9.5) and below["qlate_nc"] == pytest.approx(0.05)
    assert all(math.isfinite(v) for v in below.values())


def test_report_holds_no_figure_lines():
    rows = [bench.Blocks(supply_v=v, **PASSIVE) for v in (0.3, 0.4)]
    turn = {"lead": 0.0, "vpeak": 0.34, "qlate": 0.9e-9, "qback": 0.0, "qtail": 0.0,
            "back_peak": 0.0}
    lines = bench.report({"rows": rows, "noise": {0.3: (0.0, 0.0, 0.0, 0.0),
                                                  0.4: (0.0, 0.0, 0.0, 0.0)},
                          "turn_off": {0.3: turn, 0.4: turn},
                          "diodes": ((0.558, 0.043, 0.002), (0.840, 0.036, 0.001)),
                          "diode_v": 1.8, "switch": None,
                          "notes": ["noise taken as 0 at 0.3000 V: the loop has no crossing"]})
    assert not any("=" in line for line in lines)
    assert "model_bench.py: NMOS body diode at 1.8000 V: 558.0 mV at 10 uA, 43.00 mV an " \
           "e-fold, worst residual 2.00 mV" in lines
    assert "model_bench.py:   0.3000 0.0 340.000 0.9000 0.0000 0.0000 0.000" in lines
    assert lines[-1] == "model_bench.py: noise taken as 0 at 0.3000 V: the loop has no crossing"


# --- figures printed before a later run can fail --------------------------------------------

def test_ron_at_is_linear_in_conductance_in_either_order():
    ron = {1.6: 200.0, 2.0: 100.0}
    middle = 1 / (0.75 / 200.0 + 0.25 / 100.0)
    assert bench.ron_at(ron, 1.7) == pytest.approx(middle)
    assert bench.ron_at({2.0: 100.0, 1.6: 200.0}, 1.7) == pytest.approx(middle)
    assert bench.ron_at(ron, 1.6) == pytest.approx(200.0)
    assert bench.ron_at(ron, 2.0) == pytest.approx(100.0)


def test_ron_at_outside_the_grid_fails():
    with pytest.raises(ValueError, match="outside the grid"):
        bench.ron_at({1.6: 200.0, 2.0: 100.0}, 2.1)


def block_run_logs(noise):
    return {"diode": logs.diode_text(), "drop": logs.drop_text(), "ron": logs.ron_text(),
            "rest": logs.rest_text(), "noise": noise}


def answered_env(tmp_path, monkeypatch, texts, made=None):
    """signoff's environment for main() with the grid of the made-up logs and each run
    answered from texts; the names of the runs made go into made."""
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* made-up\n")
    monkeypatch.setattr(bench, "supply_grid", lambda rload, amplitude: list(logs.SUPPLIES))

    def answer(deck, name, work):
        if made is not None:
            made.append(name)
        if name not in texts:
            raise bench.BenchError(f"{name} run: ngspice exited 1")
        return texts[name], f"model_{name}.log"

    monkeypatch.setattr(bench, "run_ngspice", answer)
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_DIR": str(tmp_path)}


def run_with_logs(tmp_path, monkeypatch, texts):
    """main() with each run answered from texts."""
    return bench.main(answered_env(tmp_path, monkeypatch, texts), root=ROOT)


def printed_figures(text):
    return [(line.split("=")[0].strip(), float(line.split("=")[1]))
            for line in text.splitlines() if "=" in line]


def expected_ron():
    """R_on of ron_text (100 ohm at the first supply, 10 ohm more a step) at the harvest
    deck's preset, 95 kOhm and 6 Vpp, linear in conductance."""
    with open(os.path.join(ROOT, "benches", "harvest.spice")) as f:
        preset = bench.deck_preset_v(bench.deck_params(f.read()), 95e3, 3.0)
    k = max(i for i, v in enumerate(logs.SUPPLIES) if v <= preset)
    share = (preset - logs.SUPPLIES[k]) / (logs.SUPPLIES[k + 1] - logs.SUPPLIES[k])
    low, high = 100.0 + 10.0 * k, 110.0 + 10.0 * k
    return preset, 1 / ((1 - share) / low + share / high)


def test_no_crossing_leaves_ron_printed_and_no_model(tmp_path, monkeypatch, capsys):
    """A loop with no unity-gain crossing inside the control range: the noise run finished
    and was read, the ron figure is out before it, no model figure follows, and the bench
    exits 0 so that signoff judges ron_ohm (a failing command's figures are not taken)."""
    texts = block_run_logs(logs.noise_text(f_unity_hz=0.0))
    assert run_with_logs(tmp_path, monkeypatch, texts) == 0
    out = capsys.readouterr()
    preset, ron = expected_ron()
    assert 1.8 < preset < 2.0
    assert printed_figures(out.out) == [("ron_ohm", pytest.approx(ron, rel=1e-4))]
    assert "no model" in out.err and "unity-gain" in out.err


def test_ron_is_printed_before_a_failed_run_and_the_bench_fails(tmp_path, monkeypatch, capsys):
    texts = block_run_logs(logs.noise_text())
    del texts["rest"]
    assert run_with_logs(tmp_path, monkeypatch, texts) == 1
    out = capsys.readouterr()
    assert [name for name, _ in printed_figures(out.out)] == ["ron_ohm"]
    assert "rest run" in out.err


def test_garbled_noise_run_fails_the_bench(tmp_path, monkeypatch, capsys):
    texts = block_run_logs(logs.noise_text().replace("MODELDONE", ""))
    assert run_with_logs(tmp_path, monkeypatch, texts) == 1
    assert "did not finish" in capsys.readouterr().err


def test_nothing_is_printed_when_the_ron_run_fails(tmp_path, monkeypatch, capsys):
    texts = block_run_logs(logs.noise_text())
    texts["ron"] = logs.ron_text().replace("MODELREAD ron 1.9155", "MODELREAD ron 1.9155 x")
    assert run_with_logs(tmp_path, monkeypatch, texts) == 1
    out = capsys.readouterr()
    assert printed_figures(out.out) == []
    assert "garbled" in out.err


def run_block_with_logs(tmp_path, monkeypatch, texts, argv=("--block", "ron")):
    """main() in block mode, each run answered from texts; the names of the runs it made."""
    made = []
    env = answered_env(tmp_path, monkeypatch, texts, made)
    return bench.main(env, root=ROOT, argv=argv), made


def test_ron_block_alone_prints_the_model_ron(tmp_path, monkeypatch, capsys):
    """--block ron makes the R_on run alone and prints the figure that the full bench prints
    first, at the harvest deck's preset."""
    rc, made = run_block_with_logs(tmp_path, monkeypatch, block_run_logs(logs.noise_text()))
    assert rc == 0 and made == ["ron"]
    _, ron = expected_ron()
    assert printed_figures(capsys.readouterr().out) == [("ron_ohm", pytest.approx(ron,
                                                                                 rel=1e-4))]


def test_ron_block_garbled_or_missing_run_fails(tmp_path, monkeypatch, capsys):
    texts = {"ron": logs.ron_text().replace("MODELREAD ron 1.9155", "MODELREAD ron 1.9155 x")}
    rc, _ = run_block_with_logs(tmp_path, monkeypatch, texts)
    assert rc == 1 and printed_figures(capsys.readouterr().out) == []
    rc, _ = run_block_with_logs(tmp_path, monkeypatch, {})
    assert rc == 1 and "ron run" in capsys.readouterr().err


def test_unknown_block_argument_fails(tmp_path, monkeypatch, capsys):
    rc, made = run_block_with_logs(tmp_path, monkeypatch, block_run_logs(logs.noise_text()),
                                   argv=("--block", "drop"))
    assert rc == 1 and made == [] and "unknown arguments" in capsys.readouterr().err
