# ==========================================================================================
# wakrect_model.py: charge-balance model of the rectifier's efficiency
# ==========================================================================================

import math
from dataclasses import dataclass, fields

from scipy import integrate, optimize, stats


# --- block figures ------------------------------------------------------------------------

@dataclass(frozen=True)
class Blocks:
    """Figures of the blocks at one supply, VOUT = VDD (SI units). The turn-off figures belong
    to the source that drove their run."""
    supply_v: float
    vos_v: float        # NMOS path: drop at I_REF, the regulated offset at s = 0
    ron_ohm: float      # NMOS switch, gate driven to VDD; 0 where the op-amp can't drive it
    rp_ohm: float       # PMOS path: ohmic part of its drop
    iq_a: float         # control draw from VDD
    ileak_a: float      # reverse current out of VOUT at rest
    noise_v: float      # op-amp input noise, rms over the loop bandwidth
    vbdn_v: float       # NMOS body diode: drop at I_REF
    nbdn_v: float       # NMOS body diode: drop per e-fold of current, n UT
    vbdp_v: float       # PMOS drain-to-well diode: drop at I_REF
    nbdp_v: float       # PMOS drain-to-well diode: drop per e-fold of current
    nchn_v: float       # NMOS path: drop per e-fold of current, near 0 while regulated
    rn_ohm: float       # NMOS path: ohmic part of its drop
    imax_a: float       # highest current of the drop run that gave the path laws
    vp_v: float         # PMOS path: drop at I_REF beside the ohmic part
    nchp_v: float       # PMOS path: drop per e-fold of current, a subthreshold channel
    vpeak_v: float      # NMOS path: drop at the source's peak, turn-off run
    qlate_c: float      # charge forward through the switch after the source's peak
    qback_c: float      # charge back through the switch after the source's peak
    lead_s: float       # gate's fall through 0.5 V before the source's peak, negative after
    qtail_c: float      # forward charge through the switch's drain after that fall

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ValueError(f"{item.name} is not a finite number: {value!r}")
        for name in ("ron_ohm", "rp_ohm", "rn_ohm", "iq_a", "ileak_a", "noise_v", "nbdn_v",
                     "nbdp_v", "imax_a", "qlate_c", "qback_c", "qtail_c"):
            if getattr(self, name) < 0:
                raise ValueError(f"{name} is negative: {getattr(self, name)}")
        if self.ron_ohm == 0 and self.vos_v < 0:
            raise ValueError("a negative offset needs a finite ron_ohm > 0")
        if self.nbdn_v == 0 or self.nbdp_v == 0:
            raise ValueError("a body diode needs a slope above zero")


# The switches are interpolated in conductance: a switch whose control has not started is
# megohms, and a line in resistance would hold it off far into the live range.
CONDUCTANCES = ("ron_ohm", "rp_ohm")


def blend(name, low, high, share):
    if name in CONDUCTANCES and low > 0 and high > 0:
        return 1.0 / ((1 - share) / low + share / high)
    return (1 - share) * low + share * high


class BlockTable:
    """Block figures at two or more supplies, linear between them."""

    def __init__(self, rows):
        rows = sorted(rows, key=lambda row: row.supply_v)
        if len(rows) < 2:
            raise ValueError("the table needs block figures at two supplies at least")
        supplies = [row.supply_v for row in rows]
        if len(set(supplies)) != len(supplies):
            raise ValueError(f"a supply is given twice: {supplies}")
        self.rows = rows

    @property
    def lowest_v(self):
        return self.rows[0].supply_v

    @property
    def highest_v(self):
        return self.rows[-1].supply_v

    def at(self, supply_v):
        if not self.lowest_v <= supply_v <= self.highest_v:
            raise ValueError(f"supply {supply_v:.4g} V is outside the table "
                             f"({self.lowest_v:.4g} to {self.highest_v:.4g} V)")
        for low, high in zip(self.rows, self.rows[1:]):
            if supply_v <= high.supply_v:
                share = (supply_v - low.supply_v) / (high.supply_v - low.supply_v)
                values = {item.name: blend(item.name, getattr(low, item.name),
                                           getattr(high, item.name), share)
                          for item in fields(Blocks)}
                values["supply_v"] = supply_v
                return Blocks(**values)
        raise AssertionError("unreachable")


# --- source and operating point -----------------------------------------------------------

@dataclass(frozen=True)
class Source:
    """The transducer: a sine of peak amplitude_v behind cp_f."""
    amplitude_v: float
    freq_hz: float = 200.0
    cp_f: float = 25e-9


@dataclass(frozen=True)
class Result:
    vout_v: float           # mean output
    vend_v: float           # output at the source's peak, the top of its ripple
    iout_a: float           # mean current into VOUT
    pload_w: float
    psrc_w: float
    efficiency_pct: float
    conduction_n_w: float   # NMOS active diodes
    conduction_p_w: float   # PMOS switches
    lead_w: float           # forward current left to the body diodes by a leading gate
    quiescent_w: float
    leakage_w: float
    qback_c: float          # charge back through a switch per turn-off, run and noise
    blocks: Blocks


# --- one half-cycle -----------------------------------------------------------------------
# The source is -A cos(theta) over a half-cycle, its peak at theta = pi, where the current of
# terminals held still is zero. The swing is counted from peak to peak: each terminal is
# left with its path's edge drop, so the bridge swings 2 (V_e + V_edge) between two
# conductions, whatever the drop at the start. V_e is the output at the peak.

I_REF_A = 10e-6


def body_drop(current_a, drop_v, slope_v):
    """Diode law: V_ref + n UT ln(i / I_REF), never below zero."""
    if current_a <= 0:
        return 0.0
    return max(0.0, drop_v + slope_v * math.log(current_a / I_REF_A))


def path_drop(current_a, drop_v, slope_v, resistance_ohm=0.0):
    """A channel's drop against current: V_ref + n UT ln(i / I_REF) + i R, never below zero.
    A regulated channel has n near 0, a triode one V_ref and n near 0, a subthreshold one R
    near 0."""
    if current_a <= 0:
        return 0.0
    return max(0.0, drop_v + slope_v * math.log(current_a / I_REF_A)
               + current_a * resistance_ohm)


def nmos_drop(current_a, blocks):
    """Regulated channel as the drop run measured it, beyond that run's currents no less than
    R_on with the gate at VDD, and the body diode beside it: min(V_ch(i), V_bd(i)), with
    V_ch = max(V_ch, i R_on) above imax."""
    channel = path_drop(current_a, blocks.vos_v, blocks.nchn_v, blocks.rn_ohm)
    if current_a > blocks.imax_a:
        channel = max(channel, current_a * blocks.ron_ohm)
    return min(channel, body_drop(current_a, blocks.vbdn_v, blocks.nbdn_v))


def pmos_drop(current_a, blocks):
    """PMOS channel with its drain-to-well diode beside it: min(V_ch(i), V_bd(i))."""
    channel = path_drop(current_a, blocks.vp_v, blocks.nchp_v, blocks.rp_ohm)
    return min(channel, body_drop(current_a, blocks.vbdp_v, blocks.nbdp_v))


def edge_current(blocks, source):
    """Current at which a diode-like path lets go at the source's peak: where the source's
    curvature C_P A omega^2 t overtakes the diode's own decay C_P n UT / t,
    i = omega C_P sqrt(n UT A)."""
    omega = 2.0 * math.pi * source.freq_hz
    return omega * source.cp_f * math.sqrt(blocks.nbdn_v * source.amplitude_v)


def noise_back_charge(blocks, source):
    """Mean charge sent back per turn-off by the op-amp's noise.

    With an input noise n the drain is held at -(vos + n). Where vos + n = -d < 0 the switch
    stays on past the current's zero until the reverse current i = C_P A omega^2 t reaches
    d / R_on, which returns Q = d^2 / (2 R_on^2 C_P A omega^2). Averaged over a Gaussian n of
    rms sigma: E[d^2; d > 0] = (mu^2 + sigma^2) Phi(-mu/sigma) - mu sigma phi(mu/sigma)."""
    mu, sigma = blocks.vos_v, blocks.noise_v
    if blocks.ron_ohm == 0:
        return 0.0
    if sigma == 0:
        mean_square = mu * mu if mu < 0 else 0.0
    else:
        z = mu / sigma
        mean_square = (mu * mu + sigma * sigma) * stats.norm.cdf(-z) - mu * sigma * stats.norm.pdf(z)
    omega = 2.0 * math.pi * source.freq_hz
    return max(0.0, mean_square) / (2.0 * blocks.ron_ohm ** 2 * source.cp_f
                                    * source.amplitude_v * omega ** 2)


def back_charge(blocks, source):
    """Charge back through the switch per turn-off: the turn-off run's and the noise's."""
    return blocks.qback_c + noise_back_charge(blocks, source)


def nmos_edge_drop(blocks, source):
    """NMOS path's edge drop as the turn-off run leaves the charge:
    V_edge = V_peak - (Q_late - Q_back) / C_P. Charge carried forward after the peak lets the
    drop relax. Charge sent back holds the terminal while the source retreats, so the next
    pair starts Q_back / C_P later: it leaves VOUT and is missed by the next conduction."""
    return blocks.vpeak_v - (blocks.qlate_c - back_charge(blocks, source)) / source.cp_f


def edge_drop(blocks, source):
    """Drop left across the conducting pair when its conduction ends: the NMOS path's from the
    turn-off run, the PMOS path's at the edge current."""
    return nmos_edge_drop(blocks, source) + pmos_drop(edge_current(blocks, source), blocks)


def conduction_start(vout_v, blocks, source):
    """Phase at which a pair starts to conduct: cos(theta1) = 1 - 2 (V + V_edge) / A."""
    cos_start = 1.0 - 2.0 * (vout_v + edge_drop(blocks, source)) / source.amplitude_v
    if cos_start <= -1.0:
        return None
    return math.acos(max(cos_start, -1.0))


def charge_per_half(vend_v, blocks, source):
    """Net charge into VOUT per half-cycle: Q = C_P (2A - 2 (V_e + V_edge))."""
    swing = 2.0 * (vend_v + edge_drop(blocks, source))
    return max(0.0, source.cp_f * (2.0 * source.amplitude_v - swing))


def ripple_top(vout_v, draw_a, blocks, source, cload_f):
    """Output at the source's peak above its mean. It falls at I / C_L while the bridge
    swings and rises with I_pk sin(theta) - I while a pair conducts, so
    V_e - V = [I pi^2 / 2 - I_pk ((pi - theta1) cos(theta1) + sin(theta1))] / (pi omega C_L),
    with theta1 taken at the mean output."""
    start = conduction_start(vout_v, blocks, source)
    if math.isinf(cload_f) or start is None:
        return 0.0
    omega = 2.0 * math.pi * source.freq_hz
    peak_a = omega * source.cp_f * source.amplitude_v
    area = draw_a * math.pi ** 2 / 2.0 \
        - peak_a * ((math.pi - start) * math.cos(start) + math.sin(start))
    return area / (math.pi * omega * cload_f)


def conduction_energy(vout_v, blocks, source):
    """Energy lost in the two conducting switches per half-cycle, split NMOS and PMOS:
    E = integral of (Vn(i) + Vp(i)) i dt with i = omega C_P A sin(theta)."""
    start = conduction_start(vout_v, blocks, source)
    if start is None:
        return 0.0, 0.0
    omega = 2.0 * math.pi * source.freq_hz
    peak_a = omega * source.cp_f * source.amplitude_v

    def current(theta):
        return peak_a * math.sin(theta)

    def power_n(theta):
        return nmos_drop(current(theta), blocks) * current(theta) / omega

    def power_p(theta):
        return pmos_drop(current(theta), blocks) * current(theta) / omega

    energy_n, _ = integrate.quad(power_n, start, math.pi, limit=400)
    energy_p, _ = integrate.quad(power_p, start, math.pi, limit=400)
    return energy_n, energy_p


def lead_energy(blocks, source):
    """Energy that a gate falling before the peak adds per half-cycle: the forward charge
    that the drain still carries after the fall flows at the body diode's drop at the current
    of the fall, not at the regulated one, E = Q_tail (V_bd(i_off) - Vn(i_off)) with
    i_off = I_pk sin(omega t_lead). It is a bound: the fading channel conducts beside the
    diode. What C_P takes instead is counted in the drop at the peak."""
    if blocks.lead_s <= 0:
        return 0.0
    omega = 2.0 * math.pi * source.freq_hz
    peak_a = omega * source.cp_f * source.amplitude_v
    current = peak_a * math.sin(min(omega * blocks.lead_s, math.pi / 2))
    return blocks.qtail_c * (body_drop(current, blocks.vbdn_v, blocks.nbdn_v)
                             - nmos_drop(current, blocks))


# --- steady state -------------------------------------------------------------------------

def draw_current(vout_v, blocks, rload_ohm):
    """Mean current out of VOUT: the load, the control and the leakage."""
    return vout_v / rload_ohm + blocks.iq_a + blocks.ileak_a


def output_end(vout_v, blocks, source, rload_ohm, cload_f):
    """Output at the source's peak, V_e, for a mean output V."""
    draw = draw_current(vout_v, blocks, rload_ohm)
    return vout_v + ripple_top(vout_v, draw, blocks, source, cload_f)


def balance(vout_v, table, source, rload_ohm, cload_f):
    """Charge balance at VOUT: what the bridge delivers, I = 2 f Q(V_e), less the draw."""
    blocks = table.at(vout_v)
    vend = output_end(vout_v, blocks, source, rload_ohm, cload_f)
    delivered = 2.0 * source.freq_hz * charge_per_half(vend, blocks, source)
    return delivered - draw_current(vout_v, blocks, rload_ohm)


def solve(table, source, rload_ohm, cload_f=math.inf):
    """Steady output where the charge balance closes, and the power flow there. With no
    C_L given the output has no ripple."""
    if source.amplitude_v <= 0 or source.freq_hz <= 0 or source.cp_f <= 0 or rload_ohm <= 0 \
            or cload_f <= 0:
        raise ValueError("amplitude, frequency, C_P, load and C_L must be positive")
    low, high = table.lowest_v, table.highest_v
    if balance(low, table, source, rload_ohm, cload_f) < 0:
        raise ValueError(f"the output settles below the table's lowest supply ({low:.4g} V)")
    if balance(high, table, source, rload_ohm, cload_f) > 0:
        raise ValueError(f"the output settles above the table's highest supply ({high:.4g} V)")
    vout = optimize.brentq(balance, low, high, args=(table, source, rload_ohm, cload_f),
                           xtol=1e-7)

    # P_src = P_load + P_q + P_leak + P_n + P_p + P_lead: charge sent back is energy that
    # the source takes back, netted out of both sides
    blocks = table.at(vout)
    cycles = 2.0 * source.freq_hz
    energy_n, energy_p = conduction_energy(vout, blocks, source)
    pload = vout * vout / rload_ohm
    conduction_n = cycles * energy_n
    conduction_p = cycles * energy_p
    lead = cycles * lead_energy(blocks, source)
    quiescent = vout * blocks.iq_a
    leakage = vout * blocks.ileak_a
    psrc = pload + quiescent + leakage + conduction_n + conduction_p + lead
    return Result(vout_v=vout, vend_v=output_end(vout, blocks, source, rload_ohm, cload_f),
                  iout_a=draw_current(vout, blocks, rload_ohm), pload_w=pload, psrc_w=psrc,
                  efficiency_pct=100.0 * pload / psrc, conduction_n_w=conduction_n,
                  conduction_p_w=conduction_p, lead_w=lead, quiescent_w=quiescent,
                  leakage_w=leakage, qback_c=back_charge(blocks, source), blocks=blocks)
