# ==========================================================================================
# test_turnoff_lead.py: the harvest bench's turn-off lead
# ==========================================================================================

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import turnoff_lead  # noqa: E402
import make_turnoff_wave as case  # noqa: E402


def leads(lead_us, **options):
    wave = turnoff_lead.read_wave(case.wave_text(lead_us, **options))
    return turnoff_lead.leads_us(wave, *turnoff_lead.read_window(case.window_text()))


def run_folder(tmp_path, wave_text, window_text=None):
    (tmp_path / turnoff_lead.WAVE_FILE).write_text(wave_text)
    (tmp_path / turnoff_lead.WINDOW_FILE).write_text(window_text or case.window_text())
    return {"SIGNOFF_DIR": str(tmp_path)}


def printed_figures(text):
    return [line for line in text.splitlines() if "=" in line]


# --- known answers ------------------------------------------------------------------------

def test_late_gate_reads_negative_and_counts_five_turn_offs():
    """ACN falls 55 us after its zero, ACP 12 us before its own: -55 and +12, five each."""
    out = leads({"acp": case.same(12.0), "acn": case.same(-55.0)})
    assert out["acp"] == pytest.approx([12.0] * 5, abs=0.05)
    assert out["acn"] == pytest.approx([-55.0] * 5, abs=0.05)


def test_figure_is_the_least_lead(tmp_path, capsys):
    env = run_folder(tmp_path, case.wave_text({"acp": case.same(12.0), "acn": case.same(-55.0)}))
    assert turnoff_lead.main(env) == 0
    figures = printed_figures(capsys.readouterr().out)
    assert len(figures) == 1
    name, value = figures[0].split("=")
    assert name.strip() == "turnoff_lead_us"
    assert float(value) == pytest.approx(-55.0, abs=0.05)


def test_early_gates_read_positive():
    out = leads({"acp": case.same(20.0), "acn": case.same(35.0)})
    assert min(out["acp"]) == pytest.approx(20.0, abs=0.05)
    assert min(out["acn"]) == pytest.approx(35.0, abs=0.05)


def test_drain_noise_does_not_move_the_zero():
    """0.2 mV of step-to-step noise on the drains, which cross 0 V at 1 mV/us."""
    out = leads({"acp": case.same(12.0), "acn": case.same(30.0)}, noise_v=0.2e-3)
    assert out["acp"] == pytest.approx([12.0] * 5, abs=0.3)
    assert out["acn"] == pytest.approx([30.0] * 5, abs=0.3)


def test_gate_on_again_after_the_zero_counts_from_its_last_fall():
    """A pulse 100 us after the zero that falls through 0.5 V 11.7 us after its peak."""
    out = leads({"acp": case.same(12.0), "acn": case.same(30.0)}, again_us=100.0)
    assert out["acn"] == pytest.approx([-(100.0 + 0.7 / 0.06)] * 5, abs=0.05)


# --- the worst, wherever it is ------------------------------------------------------------

@pytest.mark.parametrize("acp, acn", [(8.0, 30.0), (30.0, 8.0)])
def test_worst_diode_in_both_orders(tmp_path, capsys, acp, acn):
    env = run_folder(tmp_path, case.wave_text({"acp": case.same(acp), "acn": case.same(acn)}))
    assert turnoff_lead.main(env) == 0
    value = float(printed_figures(capsys.readouterr().out)[0].split("=")[1])
    assert value == pytest.approx(8.0, abs=0.05)


@pytest.mark.parametrize("cycles", [[-7.0, 30, 30, 30, 30], [30, 30, 30, 30, -7.0]])
def test_worst_cycle_first_or_last(cycles):
    out = leads({"acp": case.same(30.0), "acn": [30.0] + cycles + [30.0]})
    assert min(out["acn"]) == pytest.approx(-7.0, abs=0.05)
    assert out["acn"][cycles.index(-7.0)] == pytest.approx(-7.0, abs=0.05)


# --- no figure ----------------------------------------------------------------------------

def test_gate_that_never_turns_on_gives_no_figure(tmp_path, capsys):
    acn = case.same(20.0)
    acn[3] = None
    env = run_folder(tmp_path, case.wave_text({"acp": case.same(20.0), "acn": acn}))
    assert turnoff_lead.main(env) == 0
    captured = capsys.readouterr()
    assert printed_figures(captured.out) == []
    assert "acn: the gate does not turn on" in captured.err


def test_gate_that_does_not_fall_by_a_quarter_period_after_the_zero_gives_no_figure():
    with pytest.raises(turnoff_lead.NotFound, match="acp: the gate does not fall"):
        leads({"acp": case.same(-2000.0), "acn": case.same(20.0)})


def test_gate_on_again_a_quarter_period_after_the_zero_gives_no_figure():
    with pytest.raises(turnoff_lead.NotFound, match="acn: the gate is on"):
        leads({"acp": case.same(20.0), "acn": case.same(20.0)}, again_us=1250.0)


def test_swapped_gates_give_no_figure():
    """Each gate must turn on in the half period before its own diode's zero."""
    text = case.wave_text({"acp": case.same(-40.0), "acn": case.same(-40.0)})
    text = text.replace("gate_p_v gate_n_v", "gate_n_v gate_p_v", 1)
    with pytest.raises(turnoff_lead.NotFound, match="does not turn on"):
        turnoff_lead.leads_us(turnoff_lead.read_wave(text),
                              *turnoff_lead.read_window(case.window_text()))


# --- garbled input ------------------------------------------------------------------------

def good_wave():
    return case.wave_text({"acp": case.same(12.0), "acn": case.same(-55.0)})


@pytest.mark.parametrize("garble", [
    lambda t: "",
    lambda t: t.replace("drain_n_v", "drain_n", 1),
    lambda t: t.replace(t.splitlines()[500].split()[3], "abc", 1),
    lambda t: t.replace(t.splitlines()[500].split()[3], "nan", 1),
    lambda t: t.replace(t.splitlines()[500], " ".join(t.splitlines()[500].split()[:3]), 1),
    lambda t: "\n".join(t.splitlines()[:50]) + "\n",
])
def test_garbled_wave_fails(garble):
    with pytest.raises(ValueError):
        turnoff_lead.read_wave(garble(good_wave()))


def test_time_that_does_not_rise_fails():
    lines = good_wave().splitlines()
    lines[800], lines[801] = lines[801], lines[800]
    with pytest.raises(ValueError, match="does not rise"):
        turnoff_lead.read_wave("\n".join(lines) + "\n")


def test_wave_short_of_the_window_fails():
    lines = good_wave().splitlines()
    wave = turnoff_lead.read_wave("\n".join(lines[:-300]) + "\n")
    with pytest.raises(ValueError, match="does not hold"):
        turnoff_lead.leads_us(wave, *turnoff_lead.read_window(case.window_text()))


@pytest.mark.parametrize("text", [
    "",
    "meas_start_s = 0.1\nmeas_stop_s = 0.125\n",
    "meas_start_s = 0.1\nmeas_stop_s = 0.125\nperiod_s = abc\n",
    "meas_start_s = 0.1\nmeas_stop_s = 0.125\nperiod_s = 0.005\nperiod_s = 0.005\n",
    "meas_start_s = 0.1\nmeas_stop_s = 0.1235\nperiod_s = 0.005\n",
    "meas_start_s = 0.1\nmeas_stop_s = 0.09\nperiod_s = 0.005\n",
    "meas_start_s 0.1\nmeas_stop_s = 0.125\nperiod_s = 0.005\n",
])
def test_garbled_window_fails(text):
    with pytest.raises(ValueError):
        turnoff_lead.read_window(text)


def test_missing_files_fail(tmp_path, capsys):
    assert turnoff_lead.main({"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert printed_figures(capsys.readouterr().out) == []
    assert turnoff_lead.main({}) == 1


def test_garbled_file_fails_the_run(tmp_path, capsys):
    env = run_folder(tmp_path, good_wave().replace("drain_n_v", "drain_n", 1))
    assert turnoff_lead.main(env) == 1
    assert printed_figures(capsys.readouterr().out) == []
