# ==========================================================================================
# test_turn_off.py: the turn-off bench's lead and charge back
# ==========================================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import turn_off  # noqa: E402
import turnoff_lead  # noqa: E402
import make_turn_off_run as case  # noqa: E402


def figures(**options):
    return turn_off.turn_off(turnoff_lead.read_wave(case.wave_text(**options),
                                                    turn_off.WAVE_COLUMNS))


def run_folder(tmp_path, texts):
    for code, text in texts.items():
        (tmp_path / turn_off.WAVE_FILE.format(code=code)).write_text(text)
    return {"SIGNOFF_DIR": str(tmp_path)}


def printed(text):
    out = []
    for line in text.splitlines():
        if "=" in line:
            name, value = line.split("=")
            out.append((name.strip(), float(value)))
    return out


# --- known answers ------------------------------------------------------------------------

def test_early_gate_reads_positive_lead():
    lead, qback, notes = figures(lead_us=30.0)
    assert lead == pytest.approx(30.0, abs=0.05)
    assert qback == 0.0 and notes == []


def test_late_gate_reads_negative_lead():
    lead, _, _ = figures(lead_us=-12.0)
    assert lead == pytest.approx(-12.0, abs=0.05)


def test_charge_back_is_the_reverse_current_only():
    """1 uA back for 3 us is 3 pC; the 20 uA forward before the zero is not counted."""
    _, qback, _ = figures(back=(5e-6, 3e-6, 1e-6))
    assert qback == pytest.approx(0.003, rel=0.01)
    _, twice, _ = figures(back=(5e-6, 6e-6, 1e-6))
    assert twice == pytest.approx(0.006, rel=0.01)


def test_step_to_step_ringing_is_not_charge_back():
    """20 nA alternating in sign each sample would count 0.016 nC sample by sample."""
    _, qback, _ = figures(noise_a=20e-9)
    assert qback == pytest.approx(0.0, abs=1e-6)
    _, qback, _ = figures(noise_a=20e-9, back=(5e-6, 3e-6, 1e-6))
    assert qback == pytest.approx(0.003, rel=0.02)


def test_gate_on_again_after_the_zero_counts_late():
    """A second pulse peaking 40 us after the zero falls through 0.5 V 56 us after it."""
    lead, _, notes = figures(lead_us=30.0, again_us=40.0)
    assert lead == pytest.approx(-56.0, abs=0.05)
    assert any("turns on 2 times" in note for note in notes)


def test_gate_still_on_at_the_end_bounds_the_lead():
    lead, _, notes = figures(lead_us="end")
    assert lead == pytest.approx(-(case.STOP - case.ZERO) * 1e6, abs=0.05)
    assert any("still on" in note for note in notes)


# --- what cannot be measured ---------------------------------------------------------------

def test_gate_that_never_turns_on_has_no_lead():
    with pytest.raises(turnoff_lead.NotFound, match="does not turn on"):
        figures(lead_us=None)


def test_two_ends_of_conduction_fail():
    with pytest.raises(turnoff_lead.NotFound, match="2 ends of conduction"):
        figures(second_dip=True)


def test_drain_that_never_conducts_fails():
    text = case.wave_text()
    lines = text.splitlines()
    flat = [lines[0]] + [" ".join(line.split()[:2] + ["1.0000000000e-01"] + line.split()[3:])
                         for line in lines[1:]]
    with pytest.raises(turnoff_lead.NotFound, match="0 ends of conduction"):
        turn_off.turn_off(turnoff_lead.read_wave("\n".join(flat), turn_off.WAVE_COLUMNS))


# --- the post script -----------------------------------------------------------------------

def test_post_prints_each_code_in_order(tmp_path, capsys):
    leads = {code: 10.0 + 5 * k for k, code in enumerate(turn_off.CODES)}
    texts = {code: case.wave_text(lead_us=leads[code],
                                  back=(5e-6, (k + 1) * 1e-6, 1e-6))
             for k, code in enumerate(turn_off.CODES)}
    assert turn_off.main(run_folder(tmp_path, texts)) == 0
    out = printed(capsys.readouterr().out)
    assert [name for name, _ in out] == ["lead_us", "qback_nc"] * len(turn_off.CODES)
    assert [v for name, v in out if name == "lead_us"] == pytest.approx(
        [leads[c] for c in turn_off.CODES], abs=0.05)
    assert [v for name, v in out if name == "qback_nc"] == pytest.approx(
        [0.001 * (k + 1) for k in range(len(turn_off.CODES))], rel=0.01)


def test_post_fails_on_a_missing_code(tmp_path, capsys):
    texts = {code: case.wave_text() for code in turn_off.CODES if code != -2}
    assert turn_off.main(run_folder(tmp_path, texts)) == 1
    assert "code -2" in capsys.readouterr().err


def test_post_fails_on_a_garbled_file(tmp_path, capsys):
    texts = {code: case.wave_text() for code in turn_off.CODES}
    texts[3] = texts[3].replace("e-04", "x-04", 1)
    assert turn_off.main(run_folder(tmp_path, texts)) == 1
    assert "garbled" in capsys.readouterr().err


def test_post_fails_on_wrong_columns(tmp_path):
    texts = {code: case.wave_text().replace("back_a", "meter_a") for code in turn_off.CODES}
    assert turn_off.main(run_folder(tmp_path, texts)) == 1


def test_post_fails_on_a_turn_off_it_cannot_find(tmp_path, capsys):
    texts = {code: case.wave_text() for code in turn_off.CODES}
    texts[0] = case.wave_text(lead_us=None)
    assert turn_off.main(run_folder(tmp_path, texts)) == 1
    assert "code 0" in capsys.readouterr().err


def test_post_needs_its_folder():
    assert turn_off.main({}) == 1
