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


# body diodes far out of reach
NO_DIODES = dict(vbdn_v=100.0, nbdn_v=0.04, vbdp_v=100.0, nbdp_v=0.04)


def blocks(supply_v, vos_v, ron_ohm, rp_ohm, iq_a, ileak_a, noise_v, **diodes):
    figures = dict(NO_DIODES)
    figures.update(diodes)
    return model.Blocks(supply_v, vos_v, ron_ohm, rp_ohm, iq_a, ileak_a, noise_v, **figures)


def flat_table(**figures):
    """The same block figures at every supply from 0.1 to 5 V."""
    base = dict(vos_v=0.0, ron_ohm=0.0, rp_ohm=0.0, iq_a=0.0, ileak_a=0.0, noise_v=0.0)
    base.update(NO_DIODES)
    base.update(figures)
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
    start = math.acos(1 - 2 * result.vout_v / SOURCE.amplitude_v)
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


# --- body diodes when the control does not run --------------------------------------------

DIODES = dict(vbdn_v=0.45, nbdn_v=0.04, vbdp_v=0.50, nbdp_v=0.03)


def test_body_diode_beside_a_dead_switch():
    dead = blocks(0.6, 0.45, 1e9, 1e9, 0.0, 0.0, 0.0, **DIODES)
    live = blocks(1.9, 0.02, 130.0, 120.0, 0.0, 0.0, 0.0, **DIODES)
    assert model.nmos_drop(50e-6, dead) == pytest.approx(0.45 + 0.04 * math.log(5.0))
    assert model.pmos_drop(50e-6, dead) == pytest.approx(0.50 + 0.03 * math.log(5.0))
    assert model.nmos_drop(50e-6, live) == pytest.approx(0.02)
    assert model.pmos_drop(50e-6, live) == pytest.approx(50e-6 * 120.0)


def test_edge_current_and_drop():
    omega = 2 * math.pi * SOURCE.freq_hz
    current = omega * SOURCE.cp_f * math.sqrt(0.04 * SOURCE.amplitude_v)
    dead = blocks(0.6, 0.45, 1e9, 1e9, 0.0, 0.0, 0.0, **DIODES)
    assert model.edge_current(dead, SOURCE) == pytest.approx(current, rel=1e-9)
    assert current == pytest.approx(10.88e-6, rel=1e-3)
    diodes = (0.45 + 0.04 * math.log(current / 10e-6)) + (0.50 + 0.03 * math.log(current / 10e-6))
    assert model.edge_drop(dead, SOURCE) == pytest.approx(diodes, rel=1e-9)
    # a regulated channel and a triode PMOS hold vos and 0 to the end
    live = blocks(1.9, 0.02, 130.0, 120.0, 0.0, 0.0, 0.0, **DIODES)
    assert model.edge_drop(live, SOURCE) == pytest.approx(0.02, rel=1e-9)


def test_passive_bridge_against_its_integral():
    dead = dict(vos_v=0.45, ron_ohm=1e9, rp_ohm=1e9)
    dead.update(DIODES)
    table = model.BlockTable([model.Blocks(supply_v=v, iq_a=0.0, ileak_a=0.0, noise_v=0.0, **dead)
                              for v in (0.1, 3.0)])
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
        if current <= 0:
            return 0.0
        law = (0.45 + 0.04 * math.log(current / 10e-6)) + (0.50 + 0.03 * math.log(current / 10e-6))
        return max(0.0, law) * current / omega

    energy, _ = integrate.quad(power, start, math.pi, limit=400)
    losses = result.conduction_n_w + result.conduction_p_w
    assert losses == pytest.approx(2 * SOURCE.freq_hz * energy, rel=1e-4)
    # two diode drops of about 0.5 V each against a 0.58 V output
    assert 25 < result.efficiency_pct < 45


# --- noise at turn-off --------------------------------------------------------------------

def test_no_backflow_with_positive_offset_and_no_noise():
    row = blocks(1.9, 0.02, 130.0, 0.0, 0.0, 0.0, 0.0)
    assert model.backflow_charge(row, SOURCE) == 0.0


def test_negative_offset_backflow_closed_form():
    row = blocks(1.9, -0.002, 130.0, 0.0, 0.0, 0.0, 0.0)
    omega = 2 * math.pi * SOURCE.freq_hz
    charge = 0.002 ** 2 / (2 * 130.0 ** 2 * SOURCE.cp_f * SOURCE.amplitude_v * omega ** 2)
    assert model.backflow_charge(row, SOURCE) == pytest.approx(charge, rel=1e-9)


def test_noise_backflow_against_integral():
    vos, sigma, ron = 0.001, 0.002, 130.0
    row = blocks(1.9, vos, ron, 0.0, 0.0, 0.0, sigma)
    omega = 2 * math.pi * SOURCE.freq_hz

    def weighted(noise):
        depth = -(vos + noise)
        return depth ** 2 * stats.norm.pdf(noise, scale=sigma) if depth > 0 else 0.0

    mean_square, _ = integrate.quad(weighted, -12 * sigma, -vos)
    charge = mean_square / (2 * ron ** 2 * SOURCE.cp_f * SOURCE.amplitude_v * omega ** 2)
    assert model.backflow_charge(row, SOURCE) == pytest.approx(charge, rel=1e-6)


def test_noise_costs_efficiency():
    quiet = model.solve(flat_table(vos_v=0.001, ron_ohm=130.0), SOURCE, RLOAD)
    noisy = model.solve(flat_table(vos_v=0.001, ron_ohm=130.0, noise_v=0.002), SOURCE, RLOAD)
    assert noisy.backflow_w > 0
    assert noisy.vout_v < quiet.vout_v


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


def test_table_needs_two_supplies():
    with pytest.raises(ValueError):
        model.BlockTable([blocks(1.9, 0.02, 130.0, 300.0, 100e-9, 1e-9, 0.0)])
