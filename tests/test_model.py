# ==========================================================================================
# test_model.py: the efficiency model against closed forms
# ==========================================================================================

import math
import os
import sys

import pytest
from scipy import integrate, stats

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import wakrect_model as model  # noqa: E402

# specification's bench: 6 Vpp behind 25 nF at 200 Hz, into 95 kOhm
SOURCE = model.Source(amplitude_v=3.0, freq_hz=200.0, cp_f=25e-9)
RLOAD = 95e3
KB = 4 * SOURCE.freq_hz * SOURCE.cp_f * RLOAD


# body diodes far out of reach; a turn-off exactly at the source's peak
NO_DIODES = dict(vbdn_v=100.0, nbdn_v=0.04, vbdp_v=100.0, nbdp_v=0.04,
                 nchn_v=0.0, vp_v=0.0, nchp_v=0.0, rn_ohm=0.0, imax_a=0.0)
AT_PEAK = dict(qlate_c=0.0, qback_c=0.0, lead_s=0.0, qtail_c=0.0)


def blocks(supply_v, vos_v, ron_ohm, rp_ohm, iq_a, ileak_a, noise_v, **diodes):
    """Block figures whose drain holds -vos at the peak unless vpeak_v is given."""
    figures = dict(NO_DIODES, vpeak_v=vos_v, **AT_PEAK)
    figures.update(diodes)
    return model.Blocks(supply_v, vos_v, ron_ohm, rp_ohm, iq_a, ileak_a, noise_v, **figures)


def flat_table(**figures):
    """The same block figures at every supply from 0.1 to 5 V."""
    base = dict(vos_v=0.0, ron_ohm=0.0, rp_ohm=0.0, iq_a=0.0, ileak_a=0.0, noise_v=0.0)
    base.update(NO_DIODES)
    base.update(AT_PEAK)
    base.update(figures)
    base.setdefault("vpeak_v", base["vos_v"])
    return model.BlockTable([model.Blocks(supply_v=v, **base) for v in (0.1, 5.0)])


# --- ideal bridge -------------------------------------------------------------------------

def test_ideal_bridge_closed_form():
    result = model.solve(flat_table(), SOURCE, RLOAD)
    assert result.vout_v == pytest.approx(1.966, abs=5e-4)
    assert result.pload_w == pytest.approx(40.7e-6, abs=0.05e-6)
    assert result.iout_a == pytest.approx(4 * 200 * 25e-9 * (3.0 - result.vout_v), rel=1e-6)
    assert result.efficiency_pct == pytest.approx(100.0, abs=1e-9)


def test_ideal_bridge_scales_with_amplitude():
    doubled = model.Source(amplitude_v=6.0)
    single = model.solve(flat_table(), SOURCE, RLOAD)
    double = model.solve(flat_table(), doubled, RLOAD)
    assert double.vout_v == pytest.approx(2 * single.vout_v, rel=1e-6)
    assert double.pload_w == pytest.approx(4 * single.pload_w, rel=1e-6)


# --- known drops --------------------------------------------------------------------------

def test_constant_drop_costs_its_share():
    vos = 0.1
    result = model.solve(flat_table(vos_v=vos), SOURCE, RLOAD)
    vout = KB * (SOURCE.amplitude_v - vos) / (1 + KB)
    assert result.vout_v == pytest.approx(vout, rel=1e-6)
    assert result.efficiency_pct == pytest.approx(100 * vout / (vout + vos), rel=1e-6)
    assert 100 - result.efficiency_pct == pytest.approx(4.9, abs=0.1)


def test_pmos_resistance_against_closed_form():
    rp = 1000.0
    result = model.solve(flat_table(rp_ohm=rp), SOURCE, RLOAD)
    omega = 2 * math.pi * SOURCE.freq_hz
    peak = omega * SOURCE.cp_f * SOURCE.amplitude_v
    edge = rp * omega * SOURCE.cp_f * math.sqrt(0.04 * SOURCE.amplitude_v)
    assert result.vout_v == pytest.approx(KB * (SOURCE.amplitude_v - edge) / (1 + KB), rel=1e-6)
    start = math.acos(1 - 2 * (result.vout_v + edge) / SOURCE.amplitude_v)
    # i^2 R over the conduction phase, two half-cycles a period
    mean_square = peak ** 2 / math.pi * ((math.pi - start) / 2 + math.sin(2 * start) / 4)
    assert result.conduction_p_w == pytest.approx(rp * mean_square, rel=1e-6)
    assert result.conduction_n_w == 0.0
    assert result.psrc_w == pytest.approx(result.pload_w + result.conduction_p_w, rel=1e-9)


def test_switch_resistance_takes_over_above_knee():
    vos, ron = 0.02, 1000.0
    result = model.solve(flat_table(vos_v=vos, ron_ohm=ron), SOURCE, RLOAD)
    omega = 2 * math.pi * SOURCE.freq_hz
    peak = omega * SOURCE.cp_f * SOURCE.amplitude_v
    start = math.acos(1 - 2 * (result.vout_v + vos) / SOURCE.amplitude_v)

    def power(theta):
        current = peak * math.sin(theta)
        return max(vos, current * ron) * current / omega

    energy, _ = integrate.quad(power, start, math.pi, points=[math.pi - math.asin(vos / ron / peak)])
    assert result.conduction_n_w == pytest.approx(2 * SOURCE.freq_hz * energy, rel=1e-5)
    # larger than the regulated drop alone, which it would be with a wide switch
    assert result.conduction_n_w > 1.5 * vos * result.iout_a


def test_quiescent_draw_from_the_output():
    iq = 1e-6
    result = model.solve(flat_table(iq_a=iq), SOURCE, RLOAD)
    vout = (KB * SOURCE.amplitude_v - iq * RLOAD) / (1 + KB)
    assert result.vout_v == pytest.approx(vout, rel=1e-6)
    load = vout / RLOAD
    assert result.efficiency_pct == pytest.approx(100 * load / (load + iq), rel=1e-6)
    assert result.quiescent_w == pytest.approx(vout * iq, rel=1e-9)


# --- paths when the control does not run -------------------------------------------------

# a dead control: subthreshold channels, no knee, body diodes beside them, and a drain that
# relaxes from 0.34 V at the peak as 0.9 nC flows on
DEAD = dict(vos_v=0.24, nchn_v=0.046, rn_ohm=0.0, imax_a=100e-6, ron_ohm=0.0,
            vp_v=0.15, nchp_v=0.02, rp_ohm=0.0,
            vbdn_v=0.56, nbdn_v=0.043, vbdp_v=0.84, nbdp_v=0.036,
            vpeak_v=0.34, qlate_c=0.9e-9, qback_c=0.0, lead_s=0.0, qtail_c=0.0)


def dead_law(current):
    log = math.log(current / 10e-6)
    nmos = min(max(0.0, 0.24 + 0.046 * log), max(0.0, 0.56 + 0.043 * log))
    pmos = min(max(0.0, 0.15 + 0.02 * log), max(0.0, 0.84 + 0.036 * log))
    return nmos, pmos


def test_channels_and_diodes_of_a_dead_control():
    row = model.Blocks(supply_v=0.5, iq_a=0.0, ileak_a=0.0, noise_v=0.0, **DEAD)
    for current in (5e-6, 50e-6, 5e-3):
        nmos, pmos = dead_law(current)
        assert model.nmos_drop(current, row) == pytest.approx(nmos)
        assert model.pmos_drop(current, row) == pytest.approx(pmos)
    # a diode below its channel carries the current
    lower = model.Blocks(supply_v=0.5, iq_a=0.0, ileak_a=0.0, noise_v=0.0,
                         **dict(DEAD, vbdn_v=0.20))
    assert model.nmos_drop(50e-6, lower) == pytest.approx(0.20 + 0.043 * math.log(5.0))


def test_regulated_path_and_its_knee():
    live = blocks(1.9, 0.02, 130.0, 120.0, 0.0, 0.0, 0.0, vbdn_v=0.56, nbdn_v=0.043,
                  imax_a=100e-6)
    assert model.nmos_drop(50e-6, live) == pytest.approx(0.02)
    assert model.nmos_drop(300e-6, live) == pytest.approx(300e-6 * 130.0)
    # inside the drop run's currents its law holds, whatever R_on says
    weak = blocks(0.8, 0.02, 3500.0, 120.0, 0.0, 0.0, 0.0, vbdn_v=0.56, nbdn_v=0.043,
                  nchn_v=0.035, imax_a=100e-6)
    assert model.nmos_drop(90e-6, weak) == pytest.approx(0.02 + 0.035 * math.log(9.0))
    assert model.nmos_drop(150e-6, weak) == pytest.approx(150e-6 * 3500.0)
    # and the body diode caps the knee
    assert model.nmos_drop(300e-6, weak) == pytest.approx(0.56 + 0.043 * math.log(30.0))
    assert model.pmos_drop(50e-6, live) == pytest.approx(50e-6 * 120.0)


def test_edge_current_and_drop():
    omega = 2 * math.pi * SOURCE.freq_hz
    current = omega * SOURCE.cp_f * math.sqrt(0.043 * SOURCE.amplitude_v)
    dead = model.Blocks(supply_v=0.5, iq_a=0.0, ileak_a=0.0, noise_v=0.0, **DEAD)
    assert model.edge_current(dead, SOURCE) == pytest.approx(current, rel=1e-9)
    assert current == pytest.approx(11.28e-6, rel=1e-3)
    # NMOS: 0.34 V at the peak less 0.9 nC / 25 nF that flows on; PMOS: its law at the edge
    assert model.nmos_edge_drop(dead, SOURCE) == pytest.approx(0.34 - 0.036, rel=1e-9)
    assert model.edge_drop(dead, SOURCE) == pytest.approx(0.304 + dead_law(current)[1],
                                                          rel=1e-9)
    # a drain held at -vos to the peak, the triode PMOS nearly nothing
    live = blocks(1.9, 0.02, 130.0, 120.0, 0.0, 0.0, 0.0, vbdn_v=0.56, nbdn_v=0.043,
                  imax_a=100e-6)
    assert model.edge_drop(live, SOURCE) == pytest.approx(0.02 + 120.0 * current, rel=1e-9)


def test_passive_bridge_against_its_integral():
    table = model.BlockTable([model.Blocks(supply_v=v, iq_a=0.0, ileak_a=0.0, noise_v=0.0,
                                           **DEAD) for v in (0.1, 3.0)])
    result = model.solve(table, SOURCE, 20e3)
    row = table.at(result.vout_v)
    edge = model.edge_drop(row, SOURCE)
    assert result.iout_a == pytest.approx(4 * 200 * 25e-9 * (3.0 - result.vout_v - edge), rel=1e-6)
    assert result.iout_a == pytest.approx(result.vout_v / 20e3, rel=1e-6)

    omega = 2 * math.pi * SOURCE.freq_hz
    peak = omega * SOURCE.cp_f * SOURCE.amplitude_v
    start = math.acos(1 - 2 * (result.vout_v + edge) / SOURCE.amplitude_v)

    def power(theta):
        current = peak * math.sin(theta)
        return sum(dead_law(current)) * current / omega if current > 0 else 0.0

    energy, _ = integrate.quad(power, start, math.pi, limit=400)
    losses = result.conduction_n_w + result.conduction_p_w
    assert losses == pytest.approx(2 * SOURCE.freq_hz * energy, rel=1e-4)
    # two channel drops of a few tenths of a volt against an output near 1 V
    assert 55 < result.efficiency_pct < 85


# --- noise at turn-off --------------------------------------------------------------------

def test_no_backflow_with_positive_offset_and_no_noise():
    row = blocks(1.9, 0.02, 130.0, 0.0, 0.0, 0.0, 0.0)
    assert model.noise_back_charge(row, SOURCE) == 0.0


def test_negative_offset_backflow_closed_form():
    row = blocks(1.9, -0.002, 130.0, 0.0, 0.0, 0.0, 0.0)
    omega = 2 * math.pi * SOURCE.freq_hz
    charge = 0.002 ** 2 / (2 * 130.0 ** 2 * SOURCE.cp_f * SOURCE.amplitude_v * omega ** 2)
    assert model.noise_back_charge(row, SOURCE) == pytest.approx(charge, rel=1e-9)


def test_noise_backflow_against_integral():
    vos, sigma, ron = 0.001, 0.002, 130.0
    row = blocks(1.9, vos, ron, 0.0, 0.0, 0.0, sigma)
    omega = 2 * math.pi * SOURCE.freq_hz

    def weighted(noise):
        depth = -(vos + noise)
        return depth ** 2 * stats.norm.pdf(noise, scale=sigma) if depth > 0 else 0.0

    mean_square, _ = integrate.quad(weighted, -12 * sigma, -vos)
    charge = mean_square / (2 * ron ** 2 * SOURCE.cp_f * SOURCE.amplitude_v * omega ** 2)
    assert model.noise_back_charge(row, SOURCE) == pytest.approx(charge, rel=1e-6)


def test_noise_costs_efficiency():
    quiet = model.solve(flat_table(vos_v=0.001, ron_ohm=130.0), SOURCE, RLOAD)
    noisy = model.solve(flat_table(vos_v=0.001, ron_ohm=130.0, noise_v=0.002), SOURCE, RLOAD)
    assert noisy.qback_c > 0 and quiet.qback_c == 0.0
    assert noisy.vout_v < quiet.vout_v


# --- turn-off at the source's peak -------------------------------------------------------

def test_charge_back_costs_twice():
    vos, back = 0.02, 1e-9
    sent = model.solve(flat_table(vos_v=vos, qback_c=back), SOURCE, RLOAD)
    held = model.solve(flat_table(vos_v=vos), SOURCE, RLOAD)
    # Q = C_P (2A - 2 (V + vos)) - 2 Q_back: once out of VOUT, once from the next conduction
    vout = KB * (SOURCE.amplitude_v - vos - back / SOURCE.cp_f) / (1 + KB)
    assert sent.vout_v == pytest.approx(vout, rel=1e-6)
    assert held.vout_v - sent.vout_v == pytest.approx(KB / (1 + KB) * 0.04, rel=1e-6)
    assert sent.qback_c == pytest.approx(back, rel=1e-12)


def test_charge_after_the_peak_relaxes_the_edge():
    # a drain 20 mV down at the peak that relaxes fully ends like an ideal diode
    relaxed = model.solve(flat_table(vos_v=0.02, vpeak_v=0.02, qlate_c=0.02 * SOURCE.cp_f),
                          SOURCE, RLOAD)
    assert relaxed.vout_v == pytest.approx(model.solve(flat_table(), SOURCE, RLOAD).vout_v,
                                           rel=1e-6)
    half = model.Blocks(supply_v=1.9, iq_a=0.0, ileak_a=0.0, noise_v=0.0,
                        **dict(DEAD, vpeak_v=0.02, qlate_c=0.01 * SOURCE.cp_f))
    assert model.nmos_edge_drop(half, SOURCE) == pytest.approx(0.01, rel=1e-9)


def test_charge_back_returns_to_the_source():
    figures = dict(vos_v=0.02, iq_a=100e-9, ileak_a=1e-9, rp_ohm=100.0)
    held = model.solve(flat_table(**figures), SOURCE, RLOAD)
    sent = model.solve(flat_table(qback_c=1e-9, **figures), SOURCE, RLOAD)
    for r in (held, sent):
        assert r.psrc_w == pytest.approx(r.pload_w + r.quiescent_w + r.leakage_w
                                         + r.conduction_n_w + r.conduction_p_w + r.lead_w,
                                         rel=1e-12)
    # the load loses 2.7 % while the efficiency barely moves, as on the transistors
    assert sent.pload_w < 0.975 * held.pload_w
    assert sent.efficiency_pct == pytest.approx(held.efficiency_pct, abs=0.05)


def test_lead_moves_the_last_charge_onto_the_body_diode():
    lead, tail = 20e-6, 15e-12
    # a body diode of 0.5 V at 10 uA, 40 mV an e-fold, beside a channel regulated at 20 mV
    row = blocks(1.9, 0.02, 130.0, 0.0, 0.0, 0.0, 0.0, vbdn_v=0.5, nbdn_v=0.04,
                 imax_a=100e-6, lead_s=lead, qtail_c=tail)
    omega = 2 * math.pi * SOURCE.freq_hz
    # the gate falls at i_off = I_pk sin(omega t_lead), near k t = 2.37 uA
    current = omega * SOURCE.cp_f * SOURCE.amplitude_v * math.sin(omega * lead)
    assert current == pytest.approx(SOURCE.cp_f * SOURCE.amplitude_v * omega ** 2 * lead,
                                    rel=1e-3)
    diode = 0.5 + 0.04 * math.log(current / 10e-6)
    assert model.lead_energy(row, SOURCE) == pytest.approx(tail * (diode - 0.02), rel=1e-9)
    late = model.Blocks(**dict(vars(row), lead_s=-lead))
    assert model.lead_energy(late, SOURCE) == 0.0


def test_lead_costs_efficiency():
    figures = dict(vos_v=0.02, vbdn_v=0.5, qtail_c=0.5e-9)
    on_time = model.solve(flat_table(**figures), SOURCE, RLOAD)
    early = model.solve(flat_table(lead_s=100e-6, **figures), SOURCE, RLOAD)
    assert on_time.lead_w == 0.0 and early.lead_w > 0.0
    assert early.psrc_w == pytest.approx(early.pload_w + early.conduction_n_w + early.lead_w,
                                         rel=1e-12)
    assert early.efficiency_pct < on_time.efficiency_pct


# --- output ripple ------------------------------------------------------------------------

def test_ripple_top_against_the_sawtooth():
    row = blocks(1.9, 0.02, 130.0, 0.0, 0.0, 0.0, 0.0)
    vout, draw, cload = 1.9, 20e-6, 1e-6
    start = model.conduction_start(vout, row, SOURCE)
    omega = 2 * math.pi * SOURCE.freq_hz
    peak = omega * SOURCE.cp_f * SOURCE.amplitude_v

    # V_e - V(theta), times omega C_L: the draw since the peak less what the pair brought in
    def droop(theta):
        brought = peak * (math.cos(start) - math.cos(theta)) if theta > start else 0.0
        return draw * theta - brought

    area, _ = integrate.quad(droop, 0.0, math.pi, points=[start])
    expected = area / math.pi / (omega * cload)
    assert model.ripple_top(vout, draw, row, SOURCE, cload) == pytest.approx(expected, rel=1e-7)
    assert 0.005 < expected < 0.02
    assert model.ripple_top(vout, draw, row, SOURCE, cload / 2) == pytest.approx(2 * expected)
    assert model.ripple_top(vout, draw, row, SOURCE, math.inf) == 0.0


def test_ripple_lowers_the_output():
    vos = 0.02
    stiff = model.solve(flat_table(vos_v=vos), SOURCE, RLOAD)
    rippled = model.solve(flat_table(vos_v=vos), SOURCE, RLOAD, cload_f=1e-6)
    top = rippled.vend_v - rippled.vout_v
    assert stiff.vend_v == stiff.vout_v
    assert rippled.vout_v == pytest.approx(KB * (SOURCE.amplitude_v - vos - top) / (1 + KB),
                                           rel=1e-6)
    assert rippled.vout_v < stiff.vout_v - 0.005


# --- the block table ----------------------------------------------------------------------

def test_table_interpolates_between_supplies():
    low = blocks(1.0, 0.010, 200.0, 400.0, 100e-9, 1e-9, 100e-6)
    high = blocks(2.0, 0.030, 100.0, 200.0, 300e-9, 3e-9, 300e-6)
    for rows in ([low, high], [high, low]):
        middle = model.BlockTable(rows).at(1.25)
        assert middle.vos_v == pytest.approx(0.015)
        assert middle.ron_ohm == pytest.approx(1 / (0.75 / 200.0 + 0.25 / 100.0))
        assert middle.iq_a == pytest.approx(150e-9)


def test_solution_outside_table_fails():
    rows = [blocks(v, 0.02, 130.0, 300.0, 100e-9, 1e-9, 0.0) for v in (2.2, 2.6)]
    with pytest.raises(ValueError, match="below"):
        model.solve(model.BlockTable(rows), SOURCE, RLOAD)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "20m"])
def test_garbled_block_figure_fails(bad):
    with pytest.raises(ValueError):
        blocks(1.9, bad, 130.0, 300.0, 100e-9, 1e-9, 0.0)
    with pytest.raises(ValueError):
        blocks(1.9, 0.02, 130.0, 300.0, 100e-9, 1e-9, 0.0, lead_s=bad)


@pytest.mark.parametrize("name", ["qback_c", "qlate_c", "qtail_c"])
def test_negative_turn_off_charge_fails(name):
    with pytest.raises(ValueError, match=name):
        blocks(1.9, 0.02, 130.0, 300.0, 100e-9, 1e-9, 0.0, **{name: -1e-12})


def test_load_capacitor_must_be_positive():
    with pytest.raises(ValueError):
        model.solve(flat_table(vos_v=0.02), SOURCE, RLOAD, cload_f=0.0)


def test_table_needs_two_supplies():
    with pytest.raises(ValueError):
        model.BlockTable([blocks(1.9, 0.02, 130.0, 300.0, 100e-9, 1e-9, 0.0)])
