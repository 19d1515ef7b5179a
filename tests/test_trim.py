# ==========================================================================================
# test_trim.py: the production trim's measurement code
# ==========================================================================================

import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "trim"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import trim  # noqa: E402
import make_trim_log  # noqa: E402

def nominal_text(unsettled=()):
    return make_trim_log.text(unsettled)


def figure_values(text):
    figs, notes = trim.figures(trim.parse_readings(text))
    values = {}
    for name, value in figs:
        values.setdefault(name, []).append(value)
    return values, notes


# --- the trim word ------------------------------------------------------------------------

def test_code_bits_twos_complement():
    assert trim.code_bits(0) == (0, 0, 0)
    assert trim.code_bits(1) == (0, 0, 1)
    assert trim.code_bits(2) == (0, 1, 0)
    assert trim.code_bits(3) == (0, 1, 1)
    assert trim.code_bits(-1) == (1, 1, 1)
    assert trim.code_bits(-4) == (1, 0, 0)
    for s in trim.CODES:
        t2, t1, t0 = trim.code_bits(s)
        assert -4 * t2 + 2 * t1 + t0 == s


def test_code_bits_out_of_range_fails():
    with pytest.raises(ValueError):
        trim.code_bits(4)
    with pytest.raises(ValueError):
        trim.code_bits(-5)


def _pwl_value(pwl, t, vsup):
    body = pwl[pwl.index("(") + 1:pwl.rindex(")")].split()
    ts = [float(x) for x in body[0::2]]
    vs = [vsup if x == "{vsup}" else float(x) for x in body[1::2]]
    return float(np.interp(t, ts, vs))


def test_pin_sequence_applies_each_code_in_its_step():
    """Decoding the three pin waveforms in the middle of every step gives that step's code."""
    pwls = {bit: trim.trim_pin_pwl(bit) for bit in (2, 1, 0)}
    for diode in ("acn", "acp"):
        for s in trim.CODES:
            t = trim.step_start(diode, s) + 0.5 * trim.T_STEP
            bits = [_pwl_value(pwls[b], t, 2.8) > 1.4 for b in (2, 1, 0)]
            assert -4 * bits[0] + 2 * bits[1] + bits[2] == s, (diode, s)


def test_current_pulls_out_of_acn_first_then_acp():
    pwl = trim.current_pwl()
    t_acn = trim.step_start("acn", 0) + 0.5 * trim.T_STEP
    t_acp = trim.step_start("acp", 0) + 0.5 * trim.T_STEP
    # ngspice: a positive ITST ACN ACP current flows out of ACN, through the source, into ACP.
    assert _pwl_value(pwl, t_acn, 0) == pytest.approx(10e-6)
    assert _pwl_value(pwl, t_acp, 0) == pytest.approx(-10e-6)


def test_deck_reads_each_diode_in_its_own_step():
    deck = trim.build_deck("/h.spice", "/n.spice", "/r", 70.0, 3.3)
    assert ".include /h.spice" in deck and ".include /n.spice" in deck
    assert "option temp=35" in deck and "option temp=70.0" in deck
    assert "alterparam vsup=3.3" in deck
    # the temperature is set after each reset, which would restore the deck's own
    lines = deck.splitlines()
    for temp in ("option temp=35", "option temp=70.0"):
        k = next(i for i, line in enumerate(lines) if line.startswith(temp))
        assert lines[k - 1] == "reset" and lines[k + 1].startswith("tran ")
    t_end = trim.step_start("acp", 3) + trim.T_STEP
    assert f"meas tran e_use_acp_7 find v(acp) at={t_end:.6e}" in deck
    # the last reading lies inside the transient, not on its last point
    assert t_end < trim.t_stop()


# --- reading the log ----------------------------------------------------------------------

def test_parse_nominal_case():
    r = trim.parse_readings(nominal_text())
    assert len(r) == 2 + 2 * 2 * 8
    assert r[("test", "vdd", 0)][0] == pytest.approx(2.8)
    assert r[("use", "vdd", 0)][0] == pytest.approx(3.3)


def test_offset_sign_is_minus_drain_voltage():
    """The drain regulates at -Vos: a drain at -21 mV is an offset of +21 mV, not -21."""
    r = {("test", "acn", s): (-0.021, -0.021) for s in trim.CODES}
    assert trim.usable_offsets(r, "acn") == pytest.approx({s: 21.0 for s in trim.CODES})


def test_missing_reading_fails():
    text = "\n".join(l for l in nominal_text().splitlines() if "use acp 2 " not in l)
    with pytest.raises(ValueError, match="missing"):
        trim.parse_readings(text)


def test_unfinished_run_fails():
    text = nominal_text().replace("TRIMDONE", "")
    with pytest.raises(ValueError, match="did not finish"):
        trim.parse_readings(text)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        trim.parse_readings("")


@pytest.mark.parametrize("bad", ["TRIMREAD test acn 0 -2.1e-02", "TRIMREAD test acn 0 abc -2e-2",
                                 "TRIMREAD test acn 0 nan nan", "TRIMREAD test acn x 1 1"])
def test_garbled_reading_fails(bad):
    text = nominal_text().replace("TRIMREAD test acn 0 ", "IGNORED ", 1) + bad + "\n"
    with pytest.raises(ValueError):
        trim.parse_readings(text)


def test_repeated_reading_fails():
    line = next(l for l in nominal_text().splitlines() if l.startswith("TRIMREAD use acn 1 "))
    with pytest.raises(ValueError, match="twice"):
        trim.parse_readings(nominal_text() + line + "\n")


def test_unsettled_reading_fails_and_its_code_is_unusable():
    r = {("test", "acn", s): (-0.020, -0.020) for s in trim.CODES}
    r[("test", "acn", 2)] = (-0.0200, -0.0195)
    with pytest.raises(ValueError, match="not settled"):
        trim.offset_at(r, "test", "acn", 2)
    assert sorted(trim.usable_offsets(r, "acn")) == [-4, -3, -2, -1, 0, 1, 3]


# --- picking the code ---------------------------------------------------------------------

def test_pick_nominal_part_takes_s0():
    law = [make_trim_log.law_mv(s, 35.0) for s in trim.CODES]
    assert trim.pick_code(law) == 0


def test_pick_low_part_takes_top_code():
    """A part 9 mV low (3 sigma) needs the top code, and it reaches 20 mV from there."""
    law = np.array([make_trim_log.law_mv(s, 35.0) for s in trim.CODES]) - 9.0
    assert trim.pick_code(law) == 3
    assert law[-1] == pytest.approx(20.17, abs=0.05)


def test_pick_catches_a_factor_of_two():
    """Offsets read at half their size pick a different, higher code."""
    law = np.array([make_trim_log.law_mv(s, 35.0) for s in trim.CODES])
    assert trim.pick_code(law / 2) == 3
    assert trim.pick_code(law * 2) == -4


def test_pick_unequal_values_both_orders():
    a = [5, 8, 11, 14, 19.0, 22.5, 26, 30]
    b = [5, 8, 11, 14, 17.5, 21.0, 26, 30]
    assert trim.pick_code(a) == 0
    assert trim.pick_code(b) == 1


def test_pick_tie_goes_toward_s0_then_up():
    assert trim.pick_code([5, 8, 11, 18, 25, 22, 26, 30]) == 1    # -1 and +1 tie: the higher
    assert trim.pick_code([5, 8, 11, 14, 18, 22, 26, 30]) == 0    # 0 and +1 tie: s = 0
    assert trim.pick_code([5, 8, 18, 22, 30, 31, 32, 33]) == -1   # -2 and -1 tie: nearer 0


def test_pick_among_usable_codes_keeps_the_tie_rules():
    assert trim.pick_code([18, 22], (-1, 1)) == 1      # -1 and +1 tie: the higher
    assert trim.pick_code([18, 22], (-2, -1)) == -1    # -2 and -1 tie: nearer 0
    assert trim.pick_code([22, 18], (3, -2)) == -2     # +3 and -2 tie: nearer 0
    assert trim.pick_code([19, 23], (3, -2)) == 3      # unequal, in both orders
    assert trim.pick_code([23, 19], (-2, 3)) == 3


def test_pick_garbled_offsets_fail():
    with pytest.raises(ValueError):
        trim.pick_code([20, 21])
    with pytest.raises(ValueError):
        trim.pick_code([5, 8, 11, 14, float("nan"), 22, 26, 30])
    with pytest.raises(ValueError):
        trim.pick_code([], ())
    with pytest.raises(ValueError):
        trim.pick_code([20, 21], (0, 0))
    with pytest.raises(ValueError):
        trim.pick_code([20, 21], (0, 4))


# --- the printed figures ------------------------------------------------------------------

def test_figures_of_nominal_case():
    """ACP is 3 mV low and takes s = +1; ACN is 4 mV high and takes s = -2 (at 35 C); the
    offsets reported are those codes' at 70 C; the untrimmed one is ACN's s = 0 at 70 C."""
    figs, notes = trim.figures(trim.parse_readings(nominal_text()))
    assert notes == []
    names = [n for n, _ in figs]
    assert names == ["offset_mv", "offset_mv", "code", "code", "offset_untrimmed_mv",
                     "reach_up_mv", "reach_up_mv", "reach_down_mv", "reach_down_mv",
                     "step_min_mv", "step_min_mv"]
    vals = [v for _, v in figs]
    assert vals[2] == 1 and vals[3] == -2
    assert vals[0] == pytest.approx(make_trim_log.law_mv(1, 70.0) - 3.0, abs=1e-3)
    assert vals[1] == pytest.approx(make_trim_log.law_mv(-2, 70.0) + 4.0, abs=1e-3)
    assert vals[4] == pytest.approx(make_trim_log.law_mv(0, 70.0) + 4.0, abs=1e-3)


def test_reach_of_nominal_case():
    """Reach from s = 0 at 35 C (test readings), the same for both diodes since their shifts
    cancel. The case's 9:4 pair: up UT ln(12/9) = 7.64 mV (3 units more beside M1), down
    UT ln(6/4) = 10.76 mV (2 units more beside M2)."""
    figs, _ = trim.figures(trim.parse_readings(nominal_text()))
    up = [v for n, v in figs if n == "reach_up_mv"]
    down = [v for n, v in figs if n == "reach_down_mv"]
    assert up == pytest.approx([7.64, 7.64], abs=0.01)
    assert down == pytest.approx([10.76, 10.76], abs=0.01)


def test_reach_signs_and_garbled_input():
    """Unequal reaches in both orders: a swapped sign or end would show."""
    assert trim.reach_mv([10, 12, 14, 16, 20, 22, 24, 29]) == pytest.approx((9.0, 10.0))
    assert trim.reach_mv([15, 16, 17, 18, 20, 24, 28, 32]) == pytest.approx((12.0, 5.0))
    with pytest.raises(ValueError):
        trim.reach_mv([10, 20, 30])
    with pytest.raises(ValueError):
        trim.reach_mv([10, 12, 14, 16, float("nan"), 22, 24, 29])


def test_reach_without_a_code_it_needs_is_none():
    assert trim.reach_mv([10, 20, 29], (-4, 0, 3)) == pytest.approx((9.0, 10.0))
    assert trim.reach_mv([20, 29], (0, 3)) == (pytest.approx(9.0), None)
    assert trim.reach_mv([10, 20], (-4, 0)) == (None, pytest.approx(10.0))
    assert trim.reach_mv([10, 29], (-4, 3)) == (None, None)


def test_steps_and_crossing_of_law():
    law = np.array([make_trim_log.law_mv(s, 27.0) for s in trim.CODES])
    steps = trim.step_sizes_mv(law)
    assert np.all(steps > 0) and steps.max() < 3.2
    assert trim.code_for_offset(law) == pytest.approx(-0.31, abs=0.05)
    assert np.isnan(trim.code_for_offset(law[::-1]))


def test_least_step_finds_a_reversed_code_in_both_orders():
    """The least step is negative where a code reads below the one under it, wherever it is."""
    a = [5, 8, 11, 14, 13, 22, 26, 30]
    b = [5, 8, 11, 14, 20, 19.5, 26, 30]
    assert trim.step_sizes_mv(a).min() == pytest.approx(-1.0)
    assert trim.step_sizes_mv(b).min() == pytest.approx(-0.5)
    assert trim.step_sizes_mv([10, 12, 14, 16, 20, 22, 24, 29]).min() == pytest.approx(2.0)
    with pytest.raises(ValueError):
        trim.step_sizes_mv([10, 20])
    with pytest.raises(ValueError):
        trim.step_sizes_mv([5, 8, 11, 14, float("nan"), 22, 26, 30])


def test_least_step_spans_a_code_left_out_in_both_orders():
    """Without s = 0, the step from -1 to +1 is one step; a reversal across it still shows."""
    codes = (-4, -3, -2, -1, 1, 2, 3)
    assert trim.step_sizes_mv([5, 8, 11, 14, 22, 26, 30], codes).min() == pytest.approx(3.0)
    assert trim.step_sizes_mv([5, 8, 11, 14, 13, 26, 30], codes).min() == pytest.approx(-1.0)
    assert trim.step_sizes_mv([30, 26, 13, 14, 11, 8, 5], codes[::-1]).min() \
        == pytest.approx(-1.0)
    assert trim.code_for_offset([5, 8, 11, 14, 22, 26, 30], codes) == pytest.approx(0.5)


def test_figures_least_step_of_nominal_case():
    """The case's 9:4 law at 35 C: the least step is UT ln(12/11) = 2.31 mV, for both diodes
    (their shifts leave the steps alone); the test readings give it, not the ones in use."""
    figs, _ = trim.figures(trim.parse_readings(nominal_text()))
    steps = [v for n, v in figs if n == "step_min_mv"]
    assert steps == pytest.approx([2.311, 2.311], abs=0.002)


# --- readings that did not settle -----------------------------------------------------------

def test_unsettled_code_not_chosen_leaves_the_trim_alone():
    """ACN's s = +3 rings at the test condition: ACN still takes s = -2, its reach up (which
    needs +3) is left out with a note, and its least step ends at +2."""
    values, notes = figure_values(nominal_text({("test", "acn", 3)}))
    nominal, _ = figure_values(nominal_text())
    assert values["code"] == [1.0, -2.0]
    assert values["offset_mv"] == pytest.approx(nominal["offset_mv"])
    assert values["reach_up_mv"] == pytest.approx(nominal["reach_up_mv"][:1])
    assert values["reach_down_mv"] == pytest.approx(nominal["reach_down_mv"])
    assert values["step_min_mv"] == pytest.approx(nominal["step_min_mv"], abs=1e-3)
    assert any("acn code 3 unusable" in n for n in notes)
    assert any("acn: no reach_up_mv" in n for n in notes)


def test_unsettled_nearest_code_gives_way_to_the_next():
    """ACP's nearest code, +1 (21.33 mV), rings at the test condition: s = 0 (18.53 mV) is
    taken over +2 (23.86 mV), and its offset in use is reported."""
    values, _ = figure_values(nominal_text({("test", "acp", 1)}))
    assert values["code"] == [0.0, -2.0]
    assert values["offset_mv"][0] == pytest.approx(make_trim_log.law_mv(0, 70.0) - 3.0,
                                                   abs=1e-3)


def test_unsettled_s0_leaves_out_both_reaches_of_that_diode():
    values, notes = figure_values(nominal_text({("test", "acp", 0)}))
    assert len(values["reach_up_mv"]) == 1 and len(values["reach_down_mv"]) == 1
    assert values["code"] == [1.0, -2.0]
    assert sum("acp: no reach" in n for n in notes) == 2


def test_unsettled_use_reading_off_the_chosen_code_is_not_used():
    values, _ = figure_values(nominal_text({("use", "acp", 3), ("use", "acn", 1)}))
    nominal, _ = figure_values(nominal_text())
    assert values == nominal


def test_unsettled_use_reading_at_s0_leaves_out_the_untrimmed_offset():
    values, notes = figure_values(nominal_text({("use", "acn", 0)}))
    assert "offset_untrimmed_mv" not in values
    assert values["code"] == [1.0, -2.0]
    assert any("no offset_untrimmed_mv" in n for n in notes)


def test_chosen_code_unsettled_in_use_fails_the_part():
    with pytest.raises(ValueError, match="use acn code -2: not settled"):
        trim.figures(trim.parse_readings(nominal_text({("use", "acn", -2)})))


def test_every_code_in_the_window_unsettled_fails_the_part():
    """ACN's codes -4 to 0 read 14.8 to 25.5 mV; with all of them ringing only +1 to +3
    (28.3 mV and up) are usable, outside 12 to 28 mV."""
    ringing = {("test", "acn", s) for s in range(-4, 1)}
    with pytest.raises(ValueError, match="acn: no usable code inside 12 to 28 mV"):
        trim.figures(trim.parse_readings(nominal_text(ringing)))


def test_one_usable_code_in_the_window_is_enough():
    ringing = {("test", "acn", s) for s in range(-4, 0)}
    values, _ = figure_values(nominal_text(ringing))
    assert values["code"] == [1.0, 0.0]
    assert "step_min_mv" in values and len(values["step_min_mv"]) == 2


def test_run_without_environment_fails():
    with pytest.raises(SystemExit):
        trim.run(env={})
