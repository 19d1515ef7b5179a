# ==========================================================================================
# test_trim.py: the production trim's measurement code
# ==========================================================================================

import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "trim"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import trim  # noqa: E402
import make_trim_log  # noqa: E402
import make_turn_off_run  # noqa: E402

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


def _pwl_value(pwl, t, vsup, itest=trim.TEST_CURRENT_A):
    body = pwl[pwl.index("(") + 1:pwl.rindex(")")].split()
    ts = [float(x) for x in body[0::2]]
    named = {"{vsup}": vsup, "{itest}": itest, "{-itest}": -itest}
    vs = [named[x] if x in named else float(x) for x in body[1::2]]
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
    assert f"meas tran e_test_acp_7 find v(acp) at={t_end:.6e}" in deck
    # the last reading lies inside the transient, not on its last point
    assert t_end < trim.t_stop()
    # in use only s = 0 and the pick are read, each diode in its own step
    t_use = trim.use_step_start("acp", "pick") + trim.T_STEP
    assert f"meas tran e_use_acp_pick find v(acp) at={t_use:.6e}" in deck
    assert t_use < trim.t_stop(len(trim.USE_STEPS))
    assert f"tran 2u {trim.t_stop(len(trim.USE_STEPS)):.6e} 0 5u" in deck
    assert not any(line.startswith("meas tran e_use_acn_4 ") for line in lines)


def test_use_pins_hold_s0_then_the_pick():
    """In use each word is 0 through the s = 0 step and its pick from its pick step on; the
    ACN current flows first, then the ACP one, each over two steps."""
    for word, diode in (("n", "acn"), ("p", "acp")):
        for bit in (2, 1, 0):
            pwl = trim.use_pin_pwl(word, bit)
            body = pwl[pwl.index("(") + 1:pwl.rindex(")")].split()
            assert body[-1] == f"{{a{word}{bit}*vsup}}" and body[1] == body[3] == "0"
            assert float(body[2]) == pytest.approx(trim.use_step_start(diode, "pick"))
    pwl = trim.current_pwl(len(trim.USE_STEPS), "iuse")
    assert "{iuse}" in pwl and "{-iuse}" in pwl
    body = pwl[pwl.index("(") + 1:pwl.rindex(")")].split()
    t_rev = float(body[4])
    assert trim.use_step_start("acn", "pick") + trim.T_STEP <= t_rev
    assert t_rev < trim.use_step_start("acp", "zero")


# --- reading the log ----------------------------------------------------------------------

def test_parse_nominal_case():
    r = trim.parse_readings(nominal_text())
    assert len(r) == 2 + 2 * 8 + 2 * 2
    assert r[("test", "vdd", 0)][0] == pytest.approx(2.8)
    assert r[("use", "vdd", 0)][0] == pytest.approx(3.3)


def test_offset_sign_is_minus_drain_voltage():
    """The drain regulates at -Vos: a drain at -21 mV is an offset of +21 mV, not -21."""
    r = {("test", "acn", s): (-0.021, -0.021) for s in trim.CODES}
    assert trim.usable_offsets(r, "acn") == pytest.approx({s: 21.0 for s in trim.CODES})


def test_readings_are_the_measures_to_seven_digits():
    text = nominal_text()
    line = next(l for l in text.splitlines() if l.startswith("e_test_acn_0 "))
    assert line == "e_test_acn_0        =  " + f"{float(line.split('=')[1]):e}"
    r = trim.parse_readings(text)
    assert r[("test", "acn", -4)][0] == float(line.split("=")[1])


@pytest.mark.parametrize("cut", ["m_use_acp_pick ", "e_use_acn_zero ", "e_test_acn_0 ",
                                 "vsup_use "])
def test_missing_reading_fails(cut):
    text = "\n".join(l for l in nominal_text().splitlines() if not l.startswith(cut))
    with pytest.raises(ValueError, match="missing"):
        trim.parse_readings(text)


def test_unfinished_run_fails():
    text = nominal_text().replace("TRIMDONE", "")
    with pytest.raises(ValueError, match="did not finish"):
        trim.parse_readings(text)


def test_empty_log_fails():
    with pytest.raises(ValueError):
        trim.parse_readings("")


@pytest.mark.parametrize("bad", ["e_test_acn_4        =  -2.1e-02 -2e-2",
                                 "e_test_acn_4        =  abc",
                                 "e_test_acn_4        =  nan",
                                 "e_test_acn_9        =  -2.1e-02",
                                 "e_use_acn_5         =  -2.1e-02",
                                 "vsup_test           =  failed"])
def test_garbled_reading_fails(bad):
    name = bad.split()[0] + " "
    text = "\n".join(l for l in nominal_text().splitlines() if not l.startswith(name))
    with pytest.raises(ValueError):
        trim.parse_readings(text + "\n" + bad + "\n")


def test_repeated_reading_fails():
    line = next(l for l in nominal_text().splitlines() if l.startswith("e_use_acn_zero "))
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
    values, _ = figure_values(make_trim_log.text({("test", "acp", 1)},
                                                 picks=(("acn", -2), ("acp", 0))))
    assert values["code"] == [0.0, -2.0]
    assert values["offset_mv"][0] == pytest.approx(make_trim_log.law_mv(0, 70.0) - 3.0,
                                                   abs=1e-3)


def test_unsettled_s0_leaves_out_both_reaches_of_that_diode():
    values, notes = figure_values(nominal_text({("test", "acp", 0)}))
    assert len(values["reach_up_mv"]) == 1 and len(values["reach_down_mv"]) == 1
    assert values["code"] == [1.0, -2.0]
    assert sum("acp: no reach" in n for n in notes) == 2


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


# --- kicked readings ------------------------------------------------------------------------

def test_kicked_reading_is_an_offset_above_50_mv():
    r = {("test", "acn", 0): (-0.085, -0.085), ("test", "acn", 1): (-0.045, -0.045),
         ("test", "acn", 2): (-0.0499, -0.0499), ("test", "acn", 3): (-0.0501, -0.0501)}
    assert trim.kicked(r, "test", "acn", 0)
    assert not trim.kicked(r, "test", "acn", 1)
    assert not trim.kicked(r, "test", "acn", 2)
    assert trim.kicked(r, "test", "acn", 3)


def test_kicked_code_not_chosen_is_left_out_with_a_note():
    """ACN's s = +3 reads -85 mV at the test condition: ACN still takes s = -2, its reach up
    is left out, and stderr says the code is kicked."""
    values, notes = figure_values(make_trim_log.text(kicked={("test", "acn", 3)}))
    nominal, _ = figure_values(nominal_text())
    assert values["code"] == [1.0, -2.0]
    assert values["reach_up_mv"] == pytest.approx(nominal["reach_up_mv"][:1])
    assert any("acn code 3 unusable, test reading kicked" in n for n in notes)


def test_kicked_nearest_code_gives_way_to_the_next():
    """A kicked reading is settled and reads 85 mV: far from 20 mV, but it must not count as
    a usable offset either. ACN's s = -2 kicked: s = -1 (20.97 mV) is taken over -3."""
    values, notes = figure_values(make_trim_log.text(kicked={("test", "acn", -2)},
                                                     picks=(("acn", -1), ("acp", 1))))
    assert values["code"] == [1.0, -1.0]
    assert values["offset_mv"][1] == pytest.approx(make_trim_log.law_mv(-1, 70.0) + 4.0,
                                                   abs=1e-3)
    assert any("acn code -2 unusable, test reading kicked" in n for n in notes)


def test_chosen_code_kicked_in_use_fails_the_part():
    with pytest.raises(ValueError, match="use acp code 1: kicked"):
        trim.figures(trim.parse_readings(make_trim_log.text(kicked={("use", "acp", 1)})))


def test_kicked_use_reading_at_s0_leaves_out_the_untrimmed_offset():
    values, notes = figure_values(make_trim_log.text(kicked={("use", "acn", 0)}))
    assert "offset_untrimmed_mv" not in values
    assert any("no offset_untrimmed_mv" in n and "kicked" in n for n in notes)


def test_every_code_kicked_fails_the_part():
    kicked = {("test", "acp", s) for s in trim.CODES}
    with pytest.raises(ValueError, match="acp: no usable code"):
        trim.figures(trim.parse_readings(make_trim_log.text(kicked=kicked)))


# --- the deck's pick against the procedure's --------------------------------------------------

def test_picks_of_the_nominal_log():
    assert trim.parse_picks(nominal_text()) == {"acn": -2, "acp": 1}
    trim.check_picks(trim.parse_readings(nominal_text()), {"acn": -2, "acp": 1})


@pytest.mark.parametrize("picks", [{"acn": -1, "acp": 1}, {"acn": -2, "acp": 0}])
def test_a_pick_that_disagrees_fails(picks):
    with pytest.raises(ValueError, match="the deck picked code"):
        trim.check_picks(trim.parse_readings(nominal_text()), picks)


def test_a_pick_of_a_kicked_code_fails():
    text = make_trim_log.text(kicked={("test", "acn", -2)})
    with pytest.raises(ValueError, match="acn: the deck picked code -2, the procedure picks -1"):
        trim.check_picks(trim.parse_readings(text), trim.parse_picks(text))


@pytest.mark.parametrize("bad", ["TRIMPICK acn x", "TRIMPICK acn 5", "TRIMPICK acq 1",
                                 "TRIMPICK acn 0.5"])
def test_garbled_pick_fails(bad):
    text = nominal_text().replace("TRIMPICK acn -2", bad)
    with pytest.raises(ValueError, match="garbled pick"):
        trim.parse_picks(text)


def test_missing_or_repeated_pick_fails():
    with pytest.raises(ValueError, match="no pick of the deck for acp"):
        trim.parse_picks(nominal_text().replace("TRIMPICK acp 1", ""))
    with pytest.raises(ValueError, match="twice"):
        trim.parse_picks(nominal_text() + "TRIMPICK acn -2\n")


def deck_pick(cases):
    """Run the deck's pick lines in ngspice on made-up test readings, one diode a case:
    [code picked], in the order of cases. Each case is {code: (volts at end, at 3/4)}."""
    lines = ["* pick lines of trim/trim.py on made-up readings", "V1 a 0 1", "R1 a 0 1k",
             ".control", "op"]
    for k, case in enumerate(cases):
        diode = "acn"
        for s, (v_end, v_mid) in case.items():
            lines += [f"let e_test_{diode}_{s + 4} = {v_end:e}",
                      f"let m_test_{diode}_{s + 4} = {v_mid:e}"]
        lines += trim.pick_lines(diode)
        lines.append(f'echo "CASE {k} $pick_acn"')
    lines += [".endc", ".end", ""]
    proc = subprocess.run(["ngspice", "-b", "-n"], input="\n".join(lines), capture_output=True,
                          text=True, timeout=60)
    picked = {}
    for line in proc.stdout.splitlines():
        if line.startswith("CASE "):
            _, k, code = line.split()
            picked[int(k)] = int(float(code))
    assert sorted(picked) == list(range(len(cases))), proc.stdout + proc.stderr
    return [picked[k] for k in range(len(cases))]


def readings_case(offsets_mv, unsettled=(), kicked=()):
    case = {}
    for s, off in zip(trim.CODES, offsets_mv):
        v = -0.085 if s in kicked else float(f"{-off * 1e-3:e}")
        case[s] = (v, v + 1e-3 if s in unsettled else v)
    return case


def test_deck_pick_agrees_with_the_procedure():
    """Ties, unsettled and kicked codes, unequal values in both orders: the deck's ngspice
    lines pick what pick_code picks from the same 7-digit readings."""
    cases = [
        readings_case([12.5, 15.7, 18.4, 21.1, 22.5, 25.7, 28.4, 31.1]),    # -1
        readings_case([5, 8, 11, 18, 25, 22, 26, 30]),                      # -1 and +1 tie
        readings_case([5, 8, 11, 14, 18, 22, 26, 30]),                      # 0 and +1 tie
        readings_case([5, 8, 18, 22, 30, 31, 32, 33]),                      # -2 and -1 tie
        readings_case([12.5, 15.7, 18.4, 21.1, 22.5, 25.7, 28.4, 31.1], unsettled={-1}),
        readings_case([12.5, 15.7, 18.4, 21.1, 22.5, 25.7, 28.4, 31.1], kicked={-1}),
        readings_case([31.1, 28.4, 25.7, 22.5, 21.1, 18.4, 15.7, 12.5]),    # reversed law
        readings_case([10, 11, 12, 13, 14, 15, 16, 19.99]),                 # top code
        readings_case([20.01, 30, 35, 40, 45, 46, 47, 48]),                 # bottom code
    ]
    want = []
    for case in cases:
        readings = {("test", "acn", s): pair for s, pair in case.items()}
        want.append(trim.chosen_code(readings, "acn"))
    assert want == [-1, 1, 0, -1, -2, -2, 0, 3, -4]
    assert deck_pick(cases) == want


# --- turn-off at the picked code --------------------------------------------------------------

def test_turn_off_source_follows_the_bench():
    """1.8 V: 6 Vpp, 94.25 uA peak, cos(theta0) = 1 - 3.5/3; 3.3 V: 9 Vpp, 141.4 uA."""
    ipeak, theta0, stop = trim.turn_off_source(1.8)
    assert ipeak == pytest.approx(25e-9 * 3 * 2 * np.pi * 200)
    assert theta0 == pytest.approx(np.degrees(np.arccos(1 - 3.5 / 3)))
    assert stop == pytest.approx((np.pi - np.radians(theta0)) / (2 * np.pi * 200) + 500e-6)
    ipeak, theta0, _ = trim.turn_off_source(3.3)
    assert ipeak == pytest.approx(25e-9 * 4.5 * 2 * np.pi * 200)
    assert theta0 == pytest.approx(np.degrees(np.arccos(1 - 6.5 / 4.5)))
    with pytest.raises(ValueError, match="cannot lift"):
        trim.turn_off_source(4.6)


def test_turn_off_conditions_are_the_bench_decks():
    sys.path.insert(0, os.path.join(ROOT, "model"))
    import model_bench
    with open(os.path.join(ROOT, "benches", "turn_off.spice")) as f:
        params = model_bench.deck_params(f.read())
    assert (params["vpp"], params["vpptop"], params["vtop"]) == (
        trim.TURN_OFF_VPP, trim.TURN_OFF_VPP_TOP, trim.TURN_OFF_TOP_V)
    assert params["fsig"] == trim.TURN_OFF_FREQ_HZ
    for name, value in (("cp", trim.TURN_OFF_CP_F), ("cl", trim.TURN_OFF_CL_F),
                        ("rload", trim.TURN_OFF_RLOAD), ("vstart", trim.TURN_OFF_START_V),
                        ("tafter", trim.TURN_OFF_AFTER_S)):
        assert params[name] == pytest.approx(value), name


def test_deck_runs_the_turn_offs_after_the_pick_at_the_use_condition():
    deck = trim.build_deck("/h.spice", "/n.spice", "/r", 70.0, 3.3).splitlines()
    pick = deck.index('echo "TRIMPICK acn $pick_acn"')
    assert max(k for k, line in enumerate(deck) if line.startswith("let pick_acp")) < pick
    trans = [k for k, line in enumerate(deck) if line.startswith("tran ")]
    # the readings in use follow the pick, and the turn-offs follow them
    assert len(trans) == 4 and trans[0] < pick < trans[1]
    assert pick < deck.index("alterparam usep=1") < trans[1]
    for k in trans[2:]:
        assert deck[k - 1] == "option temp=70.0" and deck[k - 2] == "reset"
    assert "alterparam acncode=$pick_acn" in deck and "alterparam acpcode=$pick_acp" in deck
    assert deck.index("alterparam side=1") < trans[2] < deck.index("alterparam side=-1")
    for diode in ("acn", "acp"):
        assert f"wrdata trim_turn_off_{diode}.txt gate_v drain_v back_a" in deck
    # 9 Vpp at 3.3 V, the bench's source
    _, theta0, stop = trim.turn_off_source(3.3)
    assert any(line.startswith("ITRN trn VOUT SIN(") and f"{theta0:.6f}" in line
               for line in deck)
    assert f"tran 0.1u {stop:.6e} 0 1u" in deck


def write_turn_offs(folder, options=None):
    for diode in trim.DIODES:
        (folder / trim.TURN_OFF_FILE.format(diode=diode)).write_text(
            make_turn_off_run.wave_text(**(options or {}).get(diode, {})))


def test_turn_off_figures_per_diode_in_order(tmp_path):
    write_turn_offs(tmp_path, {"acp": {"lead_us": 12.0, "back": (5e-6, 2e-6, 1e-6)},
                               "acn": {"lead_us": -7.0, "back": (5e-6, 4e-6, 1e-6)}})
    figs, notes = trim.turn_off_figures(str(tmp_path))
    assert [n for n, _ in figs] == ["qback_nc", "qback_nc", "lead_us", "lead_us"]
    values = [v for _, v in figs]
    assert values[:2] == pytest.approx([0.002, 0.004], rel=0.01)
    assert values[2:] == pytest.approx([12.0, -7.0], abs=0.05)
    assert len(notes) == 2


def test_turn_off_figures_missing_or_unfound_fail(tmp_path):
    write_turn_offs(tmp_path)
    (tmp_path / trim.TURN_OFF_FILE.format(diode="acn")).unlink()
    with pytest.raises(ValueError, match="acn turn-off"):
        trim.turn_off_figures(str(tmp_path))
    write_turn_offs(tmp_path, {"acp": {"lead_us": None}})
    with pytest.raises(ValueError, match="acp turn-off: the gate does not turn on"):
        trim.turn_off_figures(str(tmp_path))
    (tmp_path / trim.TURN_OFF_FILE.format(diode="acp")).write_text("time gate_v\n1 2\n")
    with pytest.raises(ValueError, match="acp turn-off: wave"):
        trim.turn_off_figures(str(tmp_path))


def fake_ngspice(log_text, options=None):
    def run(command, cwd, **kwargs):
        write_turn_offs(pathlib.Path(cwd), options)
        return subprocess.CompletedProcess(command, 0, log_text, "")
    return run


def run_env(tmp_path):
    for name in ("header.spice", "netlist.spice"):
        (tmp_path / name).write_text("* made-up\n")
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
            "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_DIR": str(tmp_path),
            "SIGNOFF_TEMP": "70", "SIGNOFF_VDD": "3.3"}


def test_run_prints_the_trimmed_turn_offs(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim.subprocess, "run", fake_ngspice(
        nominal_text(), {"acp": {"back": (5e-6, 3e-6, 1e-6)}}))
    trim.run(env=run_env(tmp_path), root=ROOT)
    out = [line.split("=") for line in capsys.readouterr().out.splitlines()]
    values = {}
    for name, value in out:
        values.setdefault(name.strip(), []).append(float(value))
    assert values["code"] == [1.0, -2.0]
    assert values["qback_nc"] == pytest.approx([0.003, 0.0], abs=1e-5)
    assert values["lead_us"] == pytest.approx([30.0, 30.0], abs=0.05)


def test_run_fails_when_the_deck_picked_another_code(tmp_path, monkeypatch, capsys):
    text = nominal_text().replace("TRIMPICK acp 1", "TRIMPICK acp 0")
    monkeypatch.setattr(trim.subprocess, "run", fake_ngspice(text))
    with pytest.raises(SystemExit, match="acp: the deck picked code 0"):
        trim.run(env=run_env(tmp_path), root=ROOT)
    assert capsys.readouterr().out == ""
