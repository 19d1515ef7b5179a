#!/usr/bin/env python3
# ==========================================================================================
# model_bench.py: efficiency model against the transistor harvest
# ==========================================================================================

import math
import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from wakrect_model import I_REF_A, Blocks, BlockTable, Source, blend, solve  # noqa: E402

# --- specification's bench ----------------------------------------------------------------
FREQ_HZ            = 200.0
CP_F               = 25e-9
CL_F               = 1e-6
SETTLE_CYCLES      = 20
SETTLE_TIME_CONSTANTS = 3
RLOAD_DEFAULT      = "95k"
VPP_DEFAULT        = "6"
TRIM_DEFAULT       = "0"
TRIM_CODES         = range(-4, 4)

# --- supply grid (V) ----------------------------------------------------------------------
# The grid runs from the output of a bridge losing 1.1 V and drawing 1 uA, more than the
# passive bridge loses, up to 50 mV above the ideal bridge's output. Its steps are 50 mV
# where the reference starts (0.55 V ff_hot to 1.0 V ss_cold) and 100 mV elsewhere.
GRID_DROP_V        = 1.1
GRID_DRAW_A        = 1e-6
GRID_ABOVE_V       = 0.05
GRID_FLOOR_V       = 0.15
GRID_STEP_V        = 0.1
GRID_FINE_FROM_V   = 0.5
GRID_FINE_TO_V     = 1.1
GRID_FINE_STEP_V   = 0.05
GRID_SPACING_V     = 0.025
SUPPLY_TOL_V       = 1e-3

# Below 1.8 V the reference and the op-amps are outside their specified range: their figures
# are taken as measured, and only from 1.8 V up is a dead reference a fault.
CONTROL_FROM_V     = 1.8

# --- block conditions ---------------------------------------------------------------------
DROP_START_A       = 5e-6
DROP_STOP_A        = 100e-6
DROP_STEP_A        = 5e-6
VOS_CURRENT_A      = 10e-6
RON_DRAIN_V        = 0.01
RON_SENSE_V        = -0.2
GATE_MARGIN_V      = 0.05
REST_DROP_V        = 0.02
REST_STOP_S        = 20e-3
REST_FROM_S        = 10e-3
TURN_OFF_CURRENT_A = 1e-6
NOISE_FROM_HZ      = 1.0
LIVE_DRAW_A        = 2e-9       # a reference that has not started draws picoamps
GATE_ON_V          = 0.5        # the gate level that counts as the switch's edge
TURN_OFF_TAIL_S    = 100e-6     # the gate's fall must leave this much of the run after it
BODY_SENSE_V       = 0.2
DIODE_MIN_POINTS   = 3
DIODE_RESIDUAL_V   = 0.01
PRESET_TOL_V       = 1e-3
NGSPICE_TIMEOUT_S  = 600

READ_TAG           = "MODELREAD"
DONE_TAG           = "MODELDONE"
READ_WIDTHS        = {"drop": 5, "ron": 4, "rest": 4, "switch": 5, "noise": 7,
                      "ndiode": 4, "pdiode": 3, "turnoff": 11}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6,
         "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER_RE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)(meg|mil|[tgkmunpf])?$",
                       re.IGNORECASE)


class BenchError(Exception):
    pass


class NoModel(ValueError):
    """A block run that finished and was read whole found the circuit in a state the model
    cannot take (a loop with no unity-gain crossing inside the control's range). The figures
    printed before it stand; the model's are not printed, so their rows fail unmeasured."""


# ------------------------------------------------------------------------------------------
# Numbers, grid and parsers
# ------------------------------------------------------------------------------------------

def spice_number(text):
    """A SPICE number with an optional scale suffix (20k, 1meg, 9.0, 25n) as a float."""
    m = NUMBER_RE.match(text.strip())
    if not m:
        raise ValueError(f"not a SPICE number: {text!r}")
    value = float(m.group(1)) * SCALE.get((m.group(2) or "").lower(), 1.0)
    if not math.isfinite(value):
        raise ValueError(f"not a finite number: {text!r}")
    return value


def positive_setting(env, name, default):
    text = env.get(name, default)
    value = spice_number(text)
    if value <= 0:
        raise ValueError(f"{name} must be positive, not {text!r}")
    return value


def trim_setting(env):
    """Trim code s of both diodes, -4 to +3, from SIGNOFF_TRIM (signoff's --at trim=)."""
    text = env.get("SIGNOFF_TRIM", TRIM_DEFAULT)
    value = spice_number(text)
    if value != int(value) or int(value) not in TRIM_CODES:
        raise ValueError(f"trim must be a code from -4 to +3, not {text!r}")
    return int(value)


def trim_pins(code, high):
    """Trim pins T2 T1 T0 of a code, s = -4 T2 + 2 T1 + T0: node high for a 1, 0 for a 0."""
    word = code % 8
    return " ".join(high if word >> bit & 1 else "0" for bit in (2, 1, 0))


def ideal_output_v(rload_ohm, amplitude_v, freq_hz=FREQ_HZ, cp_f=CP_F):
    """Output of a bridge with no drop: V0 = 4 f C_P R A / (1 + 4 f C_P R)."""
    kb = 4.0 * freq_hz * cp_f * rload_ohm
    return kb * amplitude_v / (1.0 + kb)


def lowest_output_v(rload_ohm, amplitude_v, freq_hz=FREQ_HZ, cp_f=CP_F):
    """Output of a bridge losing GRID_DROP_V a half-cycle and drawing GRID_DRAW_A:
    (kb (A - V_d) - I R) / (1 + kb)."""
    kb = 4.0 * freq_hz * cp_f * rload_ohm
    return (kb * (amplitude_v - GRID_DROP_V) - GRID_DRAW_A * rload_ohm) / (1.0 + kb)


def grid_lattice(bottom_v, top_v):
    """Multiples of the fine step inside the fine band, of the coarse step outside it,
    strictly between bottom_v and top_v."""
    points = set()
    for step, low, high in ((GRID_STEP_V, 0.0, math.inf),
                            (GRID_FINE_STEP_V, GRID_FINE_FROM_V, GRID_FINE_TO_V)):
        k = math.ceil(max(bottom_v, low) / step - 1e-9)
        while k * step <= min(top_v, high) + 1e-9:
            points.add(round(k * step, 6))
            k += 1
    return sorted(v for v in points if bottom_v < v < top_v)


def supply_grid(rload_ohm, amplitude_v):
    """Supplies from the lowest output (not below the floor) to 50 mV above the ideal
    output, on the lattice between them, ascending; none within GRID_SPACING_V of another."""
    top = round(ideal_output_v(rload_ohm, amplitude_v) + GRID_ABOVE_V, 6)
    bottom = round(max(GRID_FLOOR_V, lowest_output_v(rload_ohm, amplitude_v)), 6)
    if top - bottom < GRID_SPACING_V:
        raise ValueError(f"the ideal output {top - GRID_ABOVE_V:.3f} V leaves no grid above "
                         f"{GRID_FLOOR_V} V")
    inner = [v for v in grid_lattice(bottom, top)
             if v - bottom >= GRID_SPACING_V and top - v >= GRID_SPACING_V]
    return [bottom] + inner + [top]


def in_control_range(supply_v):
    return supply_v > CONTROL_FROM_V - 1e-6


def parse_reads(text, kind):
    """Rows of one kind from a run's log: lines 'MODELREAD kind x1 x2 ...' as float tuples.

    Raises ValueError when the run did not finish, when a line of that kind is garbled or
    holds a number that is not finite, or when there is none."""
    if not any(line.strip() == DONE_TAG for line in text.splitlines()):
        raise ValueError(f"the simulation did not finish (no {DONE_TAG} line)")
    width = READ_WIDTHS[kind]
    rows = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != READ_TAG or words[1] != kind:
            continue
        if len(words) != width + 2:
            raise ValueError(f"garbled {kind} line: {line.strip()!r}")
        try:
            values = tuple(float(w) for w in words[2:])
        except ValueError as exc:
            raise ValueError(f"garbled {kind} line: {line.strip()!r}") from exc
        if not all(math.isfinite(v) for v in values):
            raise ValueError(f"{kind} reading is not a finite number: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise ValueError(f"no {kind} readings in the log")
    return rows


def by_supply(rows, supplies, what):
    """Group rows (supply first) by the grid supply they were taken at: {supply: [rows]}.
    Each supply must have rows, and every row must belong to one."""
    out = {v: [] for v in supplies}
    for row in rows:
        near = [v for v in supplies if abs(row[0] - v) <= SUPPLY_TOL_V]
        if not near:
            raise ValueError(f"{what}: a reading at {row[0]:.4f} V, off the grid")
        out[near[0]].append(row)
    missing = [v for v in supplies if not out[v]]
    if missing:
        raise ValueError(f"{what}: no reading at {missing[0]:.4f} V")
    return out


def one_per_supply(rows, supplies, what):
    grouped = by_supply(rows, supplies, what)
    twice = [v for v in supplies if len(grouped[v]) > 1]
    if twice:
        raise ValueError(f"{what}: two readings at {twice[0]:.4f} V")
    return {v: grouped[v][0] for v in supplies}


def slope_through_origin(x, y):
    """Least-squares slope of y = k x with no intercept."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2 or not np.any(x):
        raise ValueError("a slope needs two points or more with a nonzero abscissa")
    return float(np.dot(x, y) / np.dot(x, x))


def path_fit(current, drop, ohmic):
    """Least-squares channel law drop = V_ref + n ln(i / 10 uA) (+ i R when ohmic):
    (V_ref, n, R, worst residual)."""
    current = np.asarray(current, dtype=float)
    drop = np.asarray(drop, dtype=float)
    if current.shape != drop.shape or current.size < 4 or np.any(current <= 0):
        raise ValueError("a path fit needs four positive currents or more, one drop each")
    columns = [np.ones_like(current), np.log(current / VOS_CURRENT_A)]
    if ohmic:
        columns.append(current)
    matrix = np.column_stack(columns)
    coefficients, *_ = np.linalg.lstsq(matrix, drop, rcond=None)
    residual = float(np.max(np.abs(matrix @ coefficients - drop)))
    resistance = float(coefficients[2]) if ohmic else 0.0
    return float(coefficients[0]), float(coefficients[1]), resistance, residual


def check_live(draw_a, supply_v, what):
    """A dead reference fails inside the control's range and is taken as measured below it."""
    if in_control_range(supply_v) and draw_a < LIVE_DRAW_A:
        raise ValueError(f"{what}: the reference has not started at {supply_v:.4f} V "
                         f"({draw_a * 1e9:.3g} nA drawn)")


def drop_figures(rows, supplies):
    """Channel laws and control draw at each supply from the drop readings
    (supply, current, V(ACN), V(ACP) - V(VOUT), control draw): {supply: (nmos, pmos,
    draw_a)}, nmos = (V_ref, n) and pmos = (V_ref, n, R) from path_fit, the draw at 10 uA."""
    out = {}
    for v, group in by_supply(rows, supplies, "drop").items():
        current = np.array([r[1] for r in group])
        if len(set(np.round(current / DROP_STEP_A, 6))) != len(current):
            raise ValueError(f"drop: a current is given twice at {v:.4f} V")
        at_vos = [r for r in group if abs(r[1] - VOS_CURRENT_A) < 0.01 * VOS_CURRENT_A]
        if len(at_vos) != 1:
            raise ValueError(f"drop: no single reading at {VOS_CURRENT_A * 1e6:g} uA "
                             f"at {v:.4f} V")
        span = [r for r in group if DROP_START_A * 0.99 <= r[1] <= DROP_STOP_A * 1.01]
        want = round((DROP_STOP_A - DROP_START_A) / DROP_STEP_A) + 1
        if len(span) != want:
            raise ValueError(f"drop: {len(span)} of {want} currents at {v:.4f} V")
        for r in group:
            check_live(r[4], v, "drop")
        currents = [r[1] for r in span]
        nmos_drops = [-r[2] for r in span]
        vos, slope_n, rn, _ = path_fit(currents, nmos_drops, ohmic=True)
        if rn < 0:
            vos, slope_n, rn, _ = path_fit(currents, nmos_drops, ohmic=False)
        pmos_drops = [r[3] for r in span]
        vp, slope_p, rp, _ = path_fit(currents, pmos_drops, ohmic=True)
        # A negative ohmic part is the bend of a subthreshold channel: the log law alone.
        if rp < 0:
            vp, slope_p, rp, _ = path_fit(currents, pmos_drops, ohmic=False)
        out[v] = ((vos, slope_n, rn), (vp, slope_p, rp), at_vos[0][4])
    return out


def turn_off_drain_v(drop):
    """Drain voltage at turn-off, -vos averaged over the supplies whose reference runs;
    None when it runs at none of them."""
    live = [nmos[0] for nmos, _, draw in drop.values() if draw >= LIVE_DRAW_A]
    if not live:
        return None
    return -float(np.mean(live))


def ron_figures(rows, supplies):
    """R_on at each supply from (supply, R_on, V(G), supply current): {supply: ohm}.
    Inside the control's range the op-amp must have driven the gate to VDD. Below it, where
    the gate falls short of VDD, the switch has no knee to give, and R_on is 0 (the model's
    sign for none): the drop run's channel law then holds at every current."""
    out = {}
    for v, (supply, ron, gate, draw) in one_per_supply(rows, supplies, "ron").items():
        if ron <= 0:
            raise ValueError(f"ron: {ron:.4g} ohm at {v:.4f} V is not positive")
        check_live(draw, v, "ron")
        driven = gate >= supply - GATE_MARGIN_V
        if in_control_range(v) and not driven:
            raise ValueError(f"ron: the gate sits at {gate:.3f} V, not at VDD = {supply:.3f} V")
        out[v] = ron if driven else 0.0
    return out


def ron_at(ron, supply_v):
    """R_on at supply_v from {supply: ohm}, linear in conductance between the grid's supplies
    as the model takes it (linear where one side is 0, no knee)."""
    supplies = sorted(ron)
    if not supplies[0] <= supply_v <= supplies[-1]:
        raise ValueError(f"{supply_v:.4f} V is outside the grid, {supplies[0]:.4f} to "
                         f"{supplies[-1]:.4f} V")
    for low, high in zip(supplies, supplies[1:]):
        if supply_v <= high:
            return blend("ron_ohm", ron[low], ron[high], (supply_v - low) / (high - low))
    return ron[supplies[-1]]


def rest_figures(rows, supplies):
    """Control draw and reverse current at rest from (supply, iq, ileak, held copy's draw)."""
    out = {}
    for v, (_, iq, ileak, held_draw) in one_per_supply(rows, supplies, "rest").items():
        check_live(iq, v, "rest")
        check_live(held_draw, v, "rest, held copy")
        out[v] = (iq, ileak)
    return out


def noise_figures(rows, supplies):
    """Input noise at each supply from (supply, f_unity, noise, phase margin, V(G), V(D),
    draw): ({supply: (noise_v, f_unity_hz, margin_deg, vd_v)}, [notes]). Below the control's
    range an op-amp with no unity-gain crossing or a dead reference does not regulate and
    makes no turn-off noise: its noise is 0, with a note saying why."""
    out = {}
    notes = []
    for v, (_, fc, noise, margin, gate, drain, draw) in one_per_supply(rows, supplies,
                                                                        "noise").items():
        check_live(draw, v, "noise")
        if fc <= NOISE_FROM_HZ and in_control_range(v):
            raise NoModel(f"noise: the loop's unity-gain frequency {fc:.3g} Hz is below "
                             f"{NOISE_FROM_HZ:g} Hz at {v:.4f} V")
        if fc <= NOISE_FROM_HZ:
            notes.append(f"noise taken as 0 at {v:.4f} V: the loop has no unity-gain "
                         f"crossing above {NOISE_FROM_HZ:g} Hz")
            noise = 0.0
        elif draw < LIVE_DRAW_A:
            notes.append(f"noise taken as 0 at {v:.4f} V: the reference has not started "
                         f"({draw * 1e9:.3g} nA drawn)")
            noise = 0.0
        out[v] = (noise, fc, margin, drain)
    return out, notes


def switch_figures(rows):
    """Small-signal switch at the turn-off current from (V(G), I, g_G, g_D, C_gg)."""
    if len(rows) != 1:
        raise ValueError(f"switch: {len(rows)} readings, not one")
    vg, current, gm, gd, cgg = rows[0]
    if abs(current - TURN_OFF_CURRENT_A) > 0.01 * TURN_OFF_CURRENT_A:
        raise ValueError(f"switch: {current:.4g} A at the gate found, not {TURN_OFF_CURRENT_A:g}")
    if gm <= 0 or gd <= 0 or cgg <= 0:
        raise ValueError(f"switch: g_G {gm:.3g} S, g_D {gd:.3g} S, C_gg {cgg:.3g} F must "
                         "be positive")
    return {"vg": vg, "current": current, "gm": gm, "gd": gd, "cgg": cgg}


def turn_off_figures(rows, supplies, tafter_s):
    """Turn-off at each supply from (supply, draw, gate's highest, falls and rises through
    0.5 V, lead, V(D) at the source's peak, Q_late, Q_back, Q_tail, back current's peak):
    ({supply: figures}, [notes]), with the drain's drop vpeak = -V(D).

    A gate that stays below 0.5 V leaves a diode-like path and no lead. Inside the control's
    range the gate must fall, early enough that the run holds what flows after it; below it a
    gate left on is taken as measured over the run, with a note."""
    out = {}
    notes = []
    for v, row in one_per_supply(rows, supplies, "turnoff").items():
        _, draw, gate_max, falls, rises, lead, drain, qlate, qback, qtail, back_peak = row
        check_live(draw, v, "turnoff")
        if min(falls, rises, qlate, qback, qtail, back_peak) < 0:
            raise ValueError(f"turnoff: a count or charge is negative at {v:.4f} V: {row}")
        where = f"turn-off at {v:.4f} V"
        if gate_max <= GATE_ON_V:
            if falls or rises:
                raise ValueError(f"turnoff: edges through {GATE_ON_V} V counted at {v:.4f} V "
                                 f"with the gate no higher than {gate_max:.3f} V")
            notes.append(f"{where}: the gate stays below {GATE_ON_V} V, the path is diode-like")
            lead = 0.0
        elif falls == 0:
            if in_control_range(v):
                raise ValueError(f"turnoff: the gate stays on to the end of the run at "
                                 f"{v:.4f} V")
            notes.append(f"{where}: the gate stays on to the end of the run, charge counted "
                         f"over {tafter_s * 1e6:.0f} us after the peak")
            lead = -tafter_s
        elif -lead > tafter_s - TURN_OFF_TAIL_S:
            if in_control_range(v):
                raise ValueError(f"turnoff: the gate falls {-lead * 1e6:.0f} us after the peak "
                                 f"at {v:.4f} V, less than {TURN_OFF_TAIL_S * 1e6:.0f} us "
                                 "before the run ends")
            notes.append(f"{where}: the gate falls {-lead * 1e6:.0f} us after the peak, near "
                         "the end of the run")
        if rises > 1:
            notes.append(f"{where}: the gate turns on {rises:.0f} times")
        out[v] = {"lead": lead, "vpeak": -drain, "qlate": qlate, "qback": qback,
                  "qtail": qtail + 0.0, "back_peak": back_peak}
    return out, notes


def diode_fit(currents_a, drops_v):
    """Least-squares fit of drop = V_ref + n ln(i / I_REF) in ln(i):
    (V_ref, n, worst residual as a magnitude)."""
    current = np.asarray(currents_a, dtype=float)
    drop = np.asarray(drops_v, dtype=float)
    if current.ndim != 1 or current.shape != drop.shape or current.size < DIODE_MIN_POINTS:
        raise ValueError(f"a diode fit needs {DIODE_MIN_POINTS} pairs of current and drop "
                         "or more")
    if not (np.all(np.isfinite(current)) and np.all(np.isfinite(drop))):
        raise ValueError("a diode fit's current or drop is not a finite number")
    if np.any(current <= 0):
        raise ValueError("a diode fit's currents must be positive")
    x = np.log(current / I_REF_A)
    if np.ptp(x) == 0:
        raise ValueError("a diode fit needs two currents or more")
    slope, v_ref = np.polyfit(x, drop, 1)
    worst = float(np.max(np.abs(drop - (v_ref + slope * x))))
    return float(v_ref), float(slope), worst


def gate_at_vss(rows):
    """The NMOS diode's sweep (supply, current, drop, V(G)) with the switch held off."""
    for r in rows:
        if abs(r[3]) > GATE_MARGIN_V:
            raise ValueError(f"NMOS body diode: the gate sits at {r[3]:.3f} V at "
                             f"{r[1] * 1e6:.3g} uA, not at VSS")
    return rows


def diode_figures(rows, what, supply_v):
    """Drop at 10 uA and slope of one body diode from its sweep (supply, current, drop, ...):
    (v_ref, n, worst residual). The fit must be a diode's."""
    want = round((DROP_STOP_A - DROP_START_A) / DROP_STEP_A) + 1
    if len(rows) != want:
        raise ValueError(f"{what}: {len(rows)} of {want} currents")
    current = np.array([r[1] for r in rows])
    if len(set(np.round(current / DROP_STEP_A, 6))) != len(current):
        raise ValueError(f"{what}: a current is given twice")
    off = [r for r in rows if abs(r[0] - supply_v) > SUPPLY_TOL_V]
    if off:
        raise ValueError(f"{what}: a reading at {off[0][0]:.4f} V, not at {supply_v:.4f} V")
    v_ref, slope, worst = diode_fit(current, [r[2] for r in rows])
    if slope <= 0:
        raise ValueError(f"{what}: the drop falls with current ({slope * 1e3:.3g} mV an "
                         "e-fold)")
    if worst > DIODE_RESIDUAL_V:
        raise ValueError(f"{what}: not a diode law, {worst * 1e3:.3g} mV off the fit")
    return v_ref, slope, worst


FIGURE_RE = re.compile(r"^\s*([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)


HARVEST_FIGURES = ("efficiency_pct", "vout_avg_v", "pload_uw", "qback_nc")


def read_harvest(text):
    """efficiency_pct, vout_avg_v, pload_uw and qback_nc from the harvest deck's output.

    Raises ValueError when the output drifted (the deck prints no efficiency), or when a
    figure is missing, given twice, garbled or not finite."""
    for line in text.splitlines():
        if line.strip().startswith("no efficiency"):
            raise ValueError(f"harvest: {line.strip()}")
    found = {}
    for line in text.splitlines():
        m = FIGURE_RE.match(line)
        if not m or m.group(1) not in HARVEST_FIGURES:
            continue
        name = m.group(1)
        try:
            value = float(m.group(2))
        except ValueError as exc:
            raise ValueError(f"harvest: garbled line {line.strip()!r}") from exc
        if not math.isfinite(value):
            raise ValueError(f"harvest: {name} is not a finite number: {line.strip()!r}")
        if name in found:
            raise ValueError(f"harvest: {name} given twice")
        found[name] = value
    for name in HARVEST_FIGURES:
        if name not in found:
            raise ValueError(f"harvest: no {name} in the output")
    preset = re.findall(r"^preset of VOUT \(charge balance\):\s*(\S+) V\s*$", text, re.MULTILINE)
    if len(preset) != 1:
        raise ValueError("harvest: no single preset line in the output")
    try:
        found["preset_v"] = float(preset[0])
    except ValueError as exc:
        raise ValueError(f"harvest: garbled preset {preset[0]!r}") from exc
    return found


# ------------------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------------------

def deck_head(title, header, netlist, *includes):
    lines = [f"* {title}", f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    return lines


def drop_deck(header, netlist, root, supplies, trim=0):
    """Conduction drop of the whole macro: VOUT and VDD forced, current from ACN to ACP."""
    pins = trim_pins(trim, "vdd")
    lines = deck_head("model bench: conduction drop of the macro", header, netlist,
                      os.path.join(root, "ip", "wakrect.spice"))
    lines += [
        "",
        "* The forced current leaves ACN and enters ACP: the ACN active diode and the ACP-side",
        f"* PMOS conduct it. Both diodes at s = {trim}.",
        f"VSUP  out  0    {supplies[-1]}",
        "VDDM  out  vdd  0",
        "VIM   acn  acm  0",
        f"ITST  acm  acp  {VOS_CURRENT_A:g}",
        f"Xdut  acp  acn  out vdd 0 {pins} {pins} wakrect",
        "",
        ".control",
        "set num_threads=1",
    ]
    for v in reversed(supplies):
        lines += [
            f"alter VSUP dc={v}",
            f"dc ITST {DROP_START_A:g} {DROP_STOP_A + DROP_STEP_A / 2:g} {DROP_STEP_A:g}",
            "let isw = i(vim)",
            "let vn = v(acn)",
            "let dp = v(acp) - v(out)",
            "let vs = v(out)",
            "let idd = i(vddm)",
            "let k = 0",
            "while k < length(isw)",
            "  let a = vs[k]",
            "  let b = isw[k]",
            "  let c = vn[k]",
            "  let d = dp[k]",
            "  let e = idd[k]",
            f'  echo "{READ_TAG} drop $&a $&b $&c $&d $&e"',
            "  let k = k + 1",
            "end",
            "destroy all",
        ]
    lines += [f"echo {DONE_TAG}", ".endc", ".end", ""]
    return "\n".join(lines)


def ron_deck(header, netlist, supplies, trim=0):
    """R_on of the drawn active diode, biased by the reference, gate driven to VDD."""
    pins = trim_pins(trim, "vdd")
    lines = deck_head("model bench: on-resistance of the NMOS switch", header, netlist)
    lines += [
        "",
        "* Sense input 0.2 V below ground drives G to VDD; 10 mV across the switch.",
        f"VSUP  vdd  0    {supplies[-1]}",
        f"VSNS  sns  0    {RON_SENSE_V}",
        f"VD    d    0    {RON_DRAIN_V}",
        "XB    vdd  0    ib1 ib2 wak_bias",
        f"XDUT  d    sns  vdd 0 ib1 {pins} wak_active_diode",
        "* IB2 loaded as in the macro: the other diode, blocking",
        f"XIDLE vdd  vdd  vdd 0 ib2 {pins} wak_active_diode",
        "",
        ".control",
        "set num_threads=1",
    ]
    for v in reversed(supplies):
        lines += [
            f"alter VSUP dc={v}",
            "op",
            "let vs = v(vdd)",
            f"let ron = {RON_DRAIN_V}/(-i(vd))",
            "let vg = v(xdut.g)",
            "let idd = -i(vsup)",
            f'echo "{READ_TAG} ron $&vs $&ron $&vg $&idd"',
            "destroy all",
        ]
    lines += [f"echo {DONE_TAG}", ".endc", ".end", ""]
    return "\n".join(lines)


def rest_deck(header, netlist, root, supplies, trim=0):
    """The macro at rest: control draw (terminals on C_P) and reverse current (held)."""
    q_pins = trim_pins(trim, "qvdd")
    l_pins = trim_pins(trim, "lvdd")
    lines = deck_head("model bench: draw and reverse current at rest", header, netlist,
                      os.path.join(root, "ip", "wakrect.spice"))
    lines += [
        f".param vsup={supplies[-1]} vdrop={REST_DROP_V} cp={CP_F:g}",
        "",
        "* Copy Q: the end of ACP's conduction, terminals left on C_P as in the quiescent bench;",
        "* the VDD meter reads the control's draw.",
        "VQ    q    0     {vsup}",
        "VQDM  q    qvdd  0",
        "CPQ   qap  qan   {cp}",
        f"XQ    qap  qan   q qvdd 0 {q_pins} {q_pins} wakrect",
        ".ic v(qap)={vsup+vdrop} v(qan)={-vdrop}",
        "",
        "* Copy L: the same state held, ACP at VOUT and ACN at ground. Counted as reverse current:",
        "* all that leaves the VOUT source except the control's draw, that is the current into",
        "* the VOUT pin and the current the ACP holder sources, which MP1 (on, its gate at ACN)",
        "* would draw from VOUT in the product. ACN's holder is not counted: ground supplies it.",
        "VL    l    0     {vsup}",
        "VLDM  l    lvdd  0",
        "VHP   l    lap   0",
        "VHN   lan  0     0",
        f"XL    lap  lan   l lvdd 0 {l_pins} {l_pins} wakrect",
        "",
        ".control",
        "set num_threads=1",
        "save v(q) i(vqdm) i(vl) i(vldm)",
    ]
    for v in reversed(supplies):
        lines += [
            f"alterparam vsup={v}",
            "reset",
            f"tran 1m {REST_STOP_S:g} 0 1m",
            "let t = time",
            "let n = length(t)",
            "let dt = t[1,n-1] - t[0,n-2]",
            f"let win = t[1,n-1] gt {REST_FROM_S:g}",
            "let iv = i(vqdm)",
            "let il = -i(vl) - i(vldm)",
            "let ih = i(vldm)",
            "let vs = v(q)[n-1]",
            "let iq = mean((iv[1,n-1]+iv[0,n-2])/2*dt*win)/mean(dt*win)",
            "let ileak = mean((il[1,n-1]+il[0,n-2])/2*dt*win)/mean(dt*win)",
            "let iheld = mean((ih[1,n-1]+ih[0,n-2])/2*dt*win)/mean(dt*win)",
            f'echo "{READ_TAG} rest $&vs $&iq $&ileak $&iheld"',
            "destroy all",
        ]
    lines += [f"echo {DONE_TAG}", ".endc", ".end", ""]
    return "\n".join(lines)


def diode_deck(header, netlist, supply_v, trim=0):
    """Body diodes of both switches, their channels held off."""
    pins = trim_pins(trim, "vdd")
    sweep = f"{DROP_START_A:g} {DROP_STOP_A + DROP_STEP_A / 2:g} {DROP_STEP_A:g}"
    lines = deck_head("model bench: body diodes of the switches", header, netlist)
    lines += [
        "",
        f"VSUP  vdd  0    {supply_v}",
        "",
        "* NMOS: sense input 0.2 V above ground drives G to VSS; current pulled out of D",
        f"VSNS  sns  0    {BODY_SENSE_V}",
        "XB    vdd  0    ib1 ib2 wak_bias",
        f"XDUT  dn   sns  vdd 0 ib1 {pins} wak_active_diode",
        "* IB2 loaded as in the macro: the other diode, blocking",
        f"XIDLE vdd  vdd  vdd 0 ib2 {pins} wak_active_diode",
        "VMN   dn   dm   0",
        f"IDN   dm   0    {VOS_CURRENT_A:g}",
        "",
        "* PMOS: current into ACP, VOUT at the supply. ACN follows ACP, since with MP1's gate",
        "* at VOUT, ACP is MP1's source and its channel conducts from 0.6 V, hiding the junction.",
        "EAN   acn  0    acp 0 1",
        "XPS   acp  acn  vdd wak_pswitch",
        "VMP   ap   acp  0",
        f"IDP   0    ap   {VOS_CURRENT_A:g}",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* NMOS sweep",
        f"dc IDN {sweep}",
        "let vs = v(vdd)",
        "let isw = i(vmn)",
        "let dd = -v(dn)",
        "let vg = v(xdut.g)",
        "let k = 0",
        "while k < length(isw)",
        "  let a = vs[k]",
        "  let b = isw[k]",
        "  let c = dd[k]",
        "  let d = vg[k]",
        f'  echo "{READ_TAG} ndiode $&a $&b $&c $&d"',
        "  let k = k + 1",
        "end",
        "destroy all",
        "",
        "* PMOS sweep",
        f"dc IDP {sweep}",
        "let vs = v(vdd)",
        "let isw = i(vmp)",
        "let dd = v(acp) - v(vdd)",
        "let k = 0",
        "while k < length(isw)",
        "  let a = vs[k]",
        "  let b = isw[k]",
        "  let c = dd[k]",
        f'  echo "{READ_TAG} pdiode $&a $&b $&c"',
        "  let k = k + 1",
        "end",
        "destroy all",
        f"echo {DONE_TAG}",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def noise_deck(header, netlist, root, supplies, drain_v, trim=0):
    """Op-amp input noise at turn-off, the switch replaced by its small-signal model."""
    pins = trim_pins(trim, "vdd")
    ip = os.path.join(root, "ip")
    lines = deck_head("model bench: op-amp noise at turn-off", header, netlist,
                      os.path.join(ip, "wak_opamp.spice"), os.path.join(ip, "wak_trim.spice"),
                      os.path.join(ip, "wak_nswitch.spice"))
    lines += [
        "* An estimate from .noise: the kit gives a fully-on nfet_g5v0d10v5 negative thermal",
        "* noise, so the op-amp's switch is replaced by a noiseless model of it, sized from an",
        "* operating point of the kit's device at the turn-off current.",
        f".param vd0={drain_v:.6g} iturn={TURN_OFF_CURRENT_A:g} cp={CP_F:g}",
        ".param vg0=0.7 i0={iturn} gmsw=20u gdsw=60u cgsw=30f",
        "",
        "* ------------------------------------------------------------------------------------",
        "* Switch at the turn-off current",
        "* ------------------------------------------------------------------------------------",
        "VGK   gk   0    0",
        "VDK   dk   0    {vd0}",
        "XSWK  dk   gk   0 wak_nswitch",
        "",
        "* ------------------------------------------------------------------------------------",
        "* Op-amp loop",
        "* ------------------------------------------------------------------------------------",
        "* Unpowered while the switch alone is swept: near the reference's start the loop needs",
        "* gmin stepping at every point of that sweep.",
        "VSUP  vdd  0    0",
        "XB    vdd  0    ib1 ib2 wak_bias",
        "XOA   sns  g    vdd 0 ib1 ref x d t2b t1p wak_opamp",
        f"XTR   ref  sns  x vdd 0 {pins} t2b t1p wak_trim",
        "* IB2 loaded as in the macro: the other op-amp, blocking",
        "XOI   vdd  gi   vdd 0 ib2 refi xi vdd t2bi t1pi wak_opamp",
        f"XTI   refi vdd  xi vdd 0 {pins} t2bi t1pi wak_trim",
        "* input noise and loop gain referred to VIN, in series with the sense input",
        "VIN   sns  d    dc 0 ac 1",
        "* switch: gate capacitance, current from ground into D linear in V(G) and V(D)",
        "CGS   g    0    {cgsw}",
        "BSW   0    d    i = {i0} + {gmsw}*(v(g)-{vg0}) - {gdsw}*(v(d)-{vd0})",
        "* transducer near the current's zero: its current out of D beside C_P",
        "ITR   d    0    {iturn}",
        "CPD   d    0    {cp}",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* switch: gate voltage at the turn-off current, then its small-signal figures",
        "dc VGK 0 2 1m",
        f"meas dc vgt when i(vdk)={TURN_OFF_CURRENT_A:g}",
        "let vgu = vgt + 1m",
        'set vgate = "$&vgt"',
        'set vgup = "$&vgu"',
        "alter VGK dc=$vgate",
        "op",
        "let ia = i(vdk)",
        "let cg = @m.xswk.xmn.msky130_fd_pr__nfet_g5v0d10v5[cgg]",
        'set iat = "$&ia"',
        'set cgate = "$&cg"',
        "alter VGK dc=$vgup",
        "op",
        "let ib = i(vdk)",
        'set ibt = "$&ib"',
        "alter VGK dc=$vgate",
        f"alter VDK dc={drain_v + 1e-3:.6g}",
        "op",
        "let ic = i(vdk)",
        'set ict = "$&ic"',
        "let gmv = ($ibt - $iat)/1m",
        "let gdv = -($ict - $iat)/1m",
        'set gmt = "$&gmv"',
        'set gdt = "$&gdv"',
        f'echo "{READ_TAG} switch $vgate $iat $gmt $gdt $cgate"',
        "alterparam vg0=$vgate",
        "alterparam i0=$iat",
        "alterparam gmsw=$gmt",
        "alterparam gdsw=$gdt",
        "alterparam cgsw=$cgate",
        "reset",
    ]
    for v in reversed(supplies):
        lines += [
            "",
            f"alter VSUP dc={v}",
            "op",
            "let vs = v(vdd)",
            "let idd = -i(vsup)",
            "let vgl = v(g)",
            "let vdl = v(d)",
            'set vst = "$&vs"',
            'set iddt = "$&idd"',
            'set vgt = "$&vgl"',
            'set vdt = "$&vdl"',
            "ac dec 40 1 10meg",
            "let tl = -v(d)/v(sns)",
            "let tdb = db(tl)",
            "let tph = 180 + cph(tl)*180/pi",
            "* a loop whose gain never reaches 0 dB has no crossing: reported as 0 Hz",
            "let tpeak = vecmax(tdb)",
            "if tpeak > 0",
            "  meas ac fc when tdb=0 fall=1",
            '  set fct = "$&fc"',
            "  meas ac pm find tph at=$fct",
            '  set pmt = "$&pm"',
            f"  noise v(g) vin dec 40 {NOISE_FROM_HZ:g} $fct",
            "  let nrms = inoise_total",
            f'  echo "{READ_TAG} noise $vst $fct $&nrms $pmt $vgt $vdt $iddt"',
            "else",
            f'  echo "{READ_TAG} noise $vst 0 0 0 $vgt $vdt $iddt"',
            "end",
            "destroy all",
        ]
    lines += [f"echo {DONE_TAG}", ".endc", ".end", ""]
    return "\n".join(lines)


PARAM_RE = re.compile(r"([a-z_][a-z0-9_]*)\s*=\s*(\S+)", re.IGNORECASE)


def deck_params(text):
    """Plain-number .param values of a deck: {name: float}; expressions are skipped."""
    out = {}
    for line in text.splitlines():
        if not line.lower().startswith(".param"):
            continue
        for name, value in PARAM_RE.findall(line[len(".param"):]):
            try:
                out[name.lower()] = spice_number(value)
            except ValueError:
                continue
    return out


def deck_preset_v(params, rload_ohm, amplitude_v):
    """The harvest deck's own preset with dv0 = 0, from its parameters:
    (kb (A - vdn - vdp) - iq R) / (1 + kb)."""
    kb = 4.0 * params["fsig"] * params["cp"] * rload_ohm
    return (kb * (amplitude_v - params["vdn"] - params["vdp"]) - params["iq"] * rload_ohm) \
        / (1.0 + kb)


def settle_cycles(rload_ohm, freq_hz=FREQ_HZ, cp_f=CP_F, cl_f=CL_F):
    """Cycles before the measured ones: 20, or three of the output's time constants
    C_L R / (1 + 4 f C_P R) where they are longer (light loads)."""
    tau_s = cl_f * rload_ohm / (1.0 + 4.0 * freq_hz * cp_f * rload_ohm)
    return max(SETTLE_CYCLES, math.ceil(SETTLE_TIME_CONSTANTS * tau_s * freq_hz))


def harvest_deck(template, header, netlist, root, rload_ohm, vpp_v, dv0_v, trim=0):
    """benches/harvest.spice with the corner, an absolute include, the load, the amplitude,
    the preset moved by dv0, the settling cycles of the load and the trim code."""
    lines = template.splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    counts = {"include": 0, "vpp": 0, "rload": 0, "dv0": 0, "nsettle": 0, "trim": 0}
    for line in lines[1:]:
        if line.strip() == ".include ip/wakrect.spice":
            line = f".include {os.path.join(root, 'ip', 'wakrect.spice')}"
            counts["include"] += 1
        elif line.lower().startswith(".param"):
            for name, value in (("vpp", vpp_v), ("rload", rload_ohm), ("dv0", dv0_v),
                                ("nsettle", settle_cycles(rload_ohm)), ("trim", trim)):
                line, n = re.subn(rf"(?<![a-z0-9_]){name}=\S+", f"{name}={value:.9g}", line)
                counts[name] += n
        out.append(line)
    wrong = [k for k, n in counts.items() if n != 1]
    if wrong:
        raise ValueError(f"harvest deck: {wrong[0]} is not set once in benches/harvest.spice")
    return "\n".join(out) + "\n"


def turn_off_deck(template, header, netlist, supplies, rload_ohm, vpp_v, trim):
    """benches/turn_off.spice with the corner, the load, the amplitude at every supply, and
    one run at each supply of the grid at the one trim code, the first supply also the deck's
    own."""
    lines = template.splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    counts = {"vsup": 0, "rload": 0, "vpp": 0, "vpptop": 0, "supplies": 0, "codes": 0}
    for line in lines[1:]:
        if line.lower().startswith(".param"):
            for name, value in (("vsup", supplies[0]), ("rload", rload_ohm), ("vpp", vpp_v),
                                ("vpptop", vpp_v)):
                line, n = re.subn(rf"(?<![a-z0-9_]){name}=\S+", f"{name}={value:.9g}", line)
                counts[name] += n
        elif re.match(r"^\s*set supplies\s*=", line):
            line = "set supplies = ( " + " ".join(f"{v:.9g}" for v in supplies) + " )"
            counts["supplies"] += 1
        elif re.match(r"^\s*set codes\s*=", line):
            line = f"set codes = ( {trim:d} )"
            counts["codes"] += 1
        out.append(line)
    wrong = [k for k, n in counts.items() if n != 1]
    if wrong:
        raise ValueError(f"turn-off deck: {wrong[0]} is not set once in benches/turn_off.spice")
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------------------

def run_ngspice(deck, name, work):
    """Write and run one deck in work; the log text. Fails on an exit code, a time-out or
    an error line."""
    path = os.path.join(work, f"model_{name}.spice")
    log = os.path.join(work, f"model_{name}.log")
    with open(path, "w") as f:
        f.write(deck)
    try:
        proc = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True,
                              timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise BenchError(f"{name} run did not finish in {NGSPICE_TIMEOUT_S} s")
    text = proc.stdout + proc.stderr
    with open(log, "w") as f:
        f.write(text)
    if proc.returncode != 0:
        raise BenchError(f"{name} run: ngspice exited {proc.returncode}; see {log}")
    errors = [line.strip() for line in text.splitlines()
              if re.match(r"\s*(error|.*\bfailed!)", line, re.IGNORECASE)]
    if errors:
        raise BenchError(f"{name} run: {errors[0]}; see {log}")
    return text, log


def settings(env):
    """(header, netlist, work, rload, vpp, trim, supplies) of a run from signoff's
    environment."""
    header, netlist, work = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
    for p in (header, netlist):
        if not os.path.isfile(p):
            raise BenchError(f"missing file {p}")
    try:
        rload = positive_setting(env, "SIGNOFF_RLOAD", RLOAD_DEFAULT)
        vpp = positive_setting(env, "SIGNOFF_VPP", VPP_DEFAULT)
        trim = trim_setting(env)
        supplies = supply_grid(rload, vpp / 2.0)
    except ValueError as exc:
        raise BenchError(str(exc))
    return header, netlist, work, rload, vpp, trim, supplies


def ron_block(env, root, emit):
    """The R_on block run alone: the switch's on-resistance at the harvest deck's preset, the
    figure that the model takes (the bench's first block figure)."""
    header, netlist, work, rload, vpp, trim, supplies = settings(env)
    with open(os.path.join(root, "benches", "harvest.spice")) as f:
        params = deck_params(f.read())
    text, log = run_ngspice(ron_deck(header, netlist, supplies, trim), "ron", work)
    try:
        ron = ron_figures(parse_reads(text, "ron"), supplies)
    except ValueError as exc:
        raise BenchError(f"{exc}; see {log}")
    try:
        emit("ron_ohm", ron_at(ron, deck_preset_v(params, rload, vpp / 2.0)))
    except (KeyError, ValueError) as exc:
        raise BenchError(f"ron: {exc}")
    return ron


def measure(env, root, emit):
    """The block runs, the model and the transistor harvest. emit(name, value) prints a block
    run's figure as soon as that run is read, so that a later run's failure cannot hide it."""
    header, netlist, work, rload, vpp, trim, supplies = settings(env)
    amplitude = vpp / 2.0

    def reads(deck, name, kind, figures, *args):
        text, log = run_ngspice(deck, name, work)
        try:
            return figures(parse_reads(text, kind), *args)
        except ValueError as exc:
            raise BenchError(f"{exc}; see {log}")

    # The harvest deck's own preset is the output that the block figures printed before the
    # model's solve are taken at.
    with open(os.path.join(root, "benches", "harvest.spice")) as f:
        template = f.read()
    params = deck_params(template)

    # body diodes
    # Run at 1.8 V at least: below that the op-amp lets the NMOS gate rise (65 mV at 0.48 V,
    # ss_cold) and its channel joins the junction, which no supply changes.
    diode_v = max(supplies[-1], CONTROL_FROM_V)
    text, log = run_ngspice(diode_deck(header, netlist, diode_v, trim), "diode", work)
    try:
        diode_n = diode_figures(gate_at_vss(parse_reads(text, "ndiode")), "NMOS body diode",
                                diode_v)
        diode_p = diode_figures(parse_reads(text, "pdiode"), "PMOS body diode", diode_v)
    except ValueError as exc:
        raise BenchError(f"{exc}; see {log}")

    # blocks at each supply
    drop = reads(drop_deck(header, netlist, root, supplies, trim), "drop", "drop",
                 drop_figures, supplies)
    ron = ron_block(env, root, emit)
    rest = reads(rest_deck(header, netlist, root, supplies, trim), "rest", "rest",
                 rest_figures, supplies)

    # op-amp noise, none where no supply of the grid starts the reference
    drain_v = turn_off_drain_v(drop)
    switch = None
    if drain_v is None:
        noise = {v: (0.0, 0.0, 0.0, 0.0) for v in supplies}
        notes = [f"noise taken as 0 from {supplies[0]:.4f} to {supplies[-1]:.4f} V: the "
                 "reference has not started at any supply of the grid (drop run)"]
    else:
        text, log = run_ngspice(noise_deck(header, netlist, root, supplies, drain_v, trim),
                                "noise", work)
        try:
            switch = switch_figures(parse_reads(text, "switch"))
            noise, notes = noise_figures(parse_reads(text, "noise"), supplies)
        except NoModel as exc:
            raise NoModel(f"{exc}; see {log}")
        except ValueError as exc:
            raise BenchError(f"{exc}; see {log}")

    # turn-off at the source's peak, the active diode alone
    with open(os.path.join(root, "benches", "turn_off.spice")) as f:
        turn_template = f.read()
    turn_params = deck_params(turn_template)
    try:
        for name, want in (("fsig", FREQ_HZ), ("cp", CP_F), ("cl", CL_F)):
            if not math.isclose(turn_params[name], want, rel_tol=1e-9):
                raise ValueError(f"turn-off deck's {name} is {turn_params[name]:g}, the "
                                 f"model's {want:g}")
        if supplies[-1] >= amplitude:
            raise ValueError(f"the grid reaches {supplies[-1]:.4f} V, at or above the source's "
                             f"amplitude {amplitude:g} V, where no pair conducts")
        turn_deck = turn_off_deck(turn_template, header, netlist, supplies, rload, vpp, trim)
    except (KeyError, ValueError) as exc:
        raise BenchError(f"turn-off deck: {exc}")
    turn_off, turn_notes = reads(turn_deck, "turn_off", "turnoff", turn_off_figures, supplies,
                                 turn_params["tafter"])
    notes = notes + turn_notes

    # model
    try:
        rows = [Blocks(supply_v=v, vos_v=drop[v][0][0], nchn_v=drop[v][0][1],
                       rn_ohm=drop[v][0][2], imax_a=DROP_STOP_A,
                       ron_ohm=ron[v], vp_v=drop[v][1][0], nchp_v=drop[v][1][1],
                       rp_ohm=drop[v][1][2], iq_a=rest[v][0], ileak_a=rest[v][1],
                       noise_v=noise[v][0], vbdn_v=diode_n[0], nbdn_v=diode_n[1],
                       vbdp_v=diode_p[0], nbdp_v=diode_p[1], vpeak_v=turn_off[v]["vpeak"],
                       qlate_c=turn_off[v]["qlate"], qback_c=turn_off[v]["qback"],
                       lead_s=turn_off[v]["lead"], qtail_c=turn_off[v]["qtail"])
                for v in supplies]
        source = Source(amplitude_v=amplitude, freq_hz=FREQ_HZ, cp_f=CP_F)
        result = solve(BlockTable(rows), source, rload_ohm=rload, cload_f=CL_F)
    except ValueError as exc:
        raise BenchError(f"model: {exc}")
    if not supplies[0] <= result.vout_v <= supplies[-1]:
        raise BenchError(f"model: the output {result.vout_v:.4f} V is outside the supplies "
                         f"{supplies[0]:.4f} to {supplies[-1]:.4f} V")

    # transistor harvest, preset at the model's output
    try:
        for name, want in (("fsig", FREQ_HZ), ("cp", CP_F), ("cl", CL_F)):
            if not math.isclose(params[name], want, rel_tol=1e-9):
                raise ValueError(f"harvest deck's {name} is {params[name]:g}, the model's {want:g}")
        dv0 = result.vout_v - deck_preset_v(params, rload, amplitude)
        deck = harvest_deck(template, header, netlist, root, rload, vpp, dv0, trim)
    except (KeyError, ValueError) as exc:
        raise BenchError(f"harvest deck: {exc}")
    text, log = run_ngspice(deck, "harvest", work)
    try:
        harvest = read_harvest(text)
    except ValueError as exc:
        raise BenchError(f"{exc}; see {log}")
    if abs(harvest["preset_v"] - result.vout_v) > PRESET_TOL_V:
        raise BenchError(f"harvest: preset {harvest['preset_v']:.4f} V, not the model's "
                         f"{result.vout_v:.4f} V; see {log}")
    return {"rows": rows, "switch": switch, "noise": noise, "turn_off": turn_off,
            "notes": notes, "diode_v": diode_v, "diodes": (diode_n, diode_p), "result": result,
            "harvest": harvest}


def figures(result, harvest):
    """The figures printed after the model's solve: [(name, value), ...]. Charge back is per
    input cycle, two turn-offs, as the harvest bench counts it."""
    b = result.blocks
    return [
        ("efficiency_error_pts", abs(result.efficiency_pct - harvest["efficiency_pct"])),
        ("efficiency_pct", result.efficiency_pct),
        ("efficiency_sim_pct", harvest["efficiency_pct"]),
        ("vout_v", result.vout_v),
        ("vout_sim_v", harvest["vout_avg_v"]),
        ("pload_uw", result.pload_w * 1e6),
        ("pload_sim_uw", harvest["pload_uw"]),
        ("qback_nc", 2.0 * result.qback_c * 1e9),
        ("qback_sim_nc", harvest["qback_nc"]),
        ("ripple_mv", (result.vend_v - result.vout_v) * 1e3),
        ("lead_us", b.lead_s * 1e6),
        ("lead_uw", result.lead_w * 1e6),
        ("vpeak_mv", b.vpeak_v * 1e3),
        ("qlate_nc", b.qlate_c * 1e9),
        ("vos_mv", b.vos_v * 1e3),
        ("nchn_mv", b.nchn_v * 1e3),
        ("rn_ohm", b.rn_ohm),
        ("vp_mv", b.vp_v * 1e3),
        ("nchp_mv", b.nchp_v * 1e3),
        ("rp_ohm", b.rp_ohm),
        ("iq_na", b.iq_a * 1e9),
        ("ileak_na", b.ileak_a * 1e9),
        ("noise_uv", b.noise_v * 1e6),
        ("vbdn_mv", b.vbdn_v * 1e3),
        ("nbdn_mv", b.nbdn_v * 1e3),
        ("vbdp_mv", b.vbdp_v * 1e3),
        ("nbdp_mv", b.nbdp_v * 1e3),
    ]


def report(bench):
    """Block table, body diodes, switch and notes on stderr. No '=' there, since every
    'name = number' line is a figure."""
    lines = ["supply V, vos mV, R_on ohm, R_p ohm, iq nA, ileak nA, noise uV, f_unity Hz, "
             "phase margin deg"]
    for row in bench["rows"]:
        _, fc, margin, _ = bench["noise"][row.supply_v]
        lines.append(f"  {row.supply_v:.4f} {row.vos_v * 1e3:.3f} {row.ron_ohm:.5g} "
                     f"{row.rp_ohm:.5g} {row.iq_a * 1e9:.4g} {row.ileak_a * 1e9:.4g} "
                     f"{row.noise_v * 1e6:.2f} {fc:.0f} {margin:.1f}")
    for name, (v_ref, slope, worst) in zip(("NMOS", "PMOS"), bench["diodes"]):
        lines.append(f"{name} body diode at {bench['diode_v']:.4f} V: {v_ref * 1e3:.1f} mV at "
                     f"{I_REF_A * 1e6:g} uA, {slope * 1e3:.2f} mV an e-fold, worst residual "
                     f"{worst * 1e3:.2f} mV")
    lines.append("turn-off, supply V, lead us, drop at the peak mV, Q_late nC, Q_back nC, "
                 "Q_tail nC, back peak uA")
    for row in bench["rows"]:
        turn = bench["turn_off"][row.supply_v]
        lines.append(f"  {row.supply_v:.4f} {turn['lead'] * 1e6:.1f} {turn['vpeak'] * 1e3:.3f} "
                     f"{turn['qlate'] * 1e9:.4f} {turn['qback'] * 1e9:.4f} "
                     f"{turn['qtail'] * 1e9:.4f} {turn['back_peak'] * 1e6:.3f}")
    switch = bench["switch"]
    if switch is not None:
        lines.append(f"switch at turn-off, V(G) {switch['vg']:.4f} V, g_G "
                     f"{switch['gm'] * 1e6:.2f} uS, g_D {switch['gd'] * 1e6:.2f} uS, C_gg "
                     f"{switch['cgg'] * 1e15:.2f} fF")
    lines += bench["notes"]
    return [f"model_bench.py: {line}" for line in lines]


def main(env=os.environ, root=None, argv=()):
    root = root or os.getcwd()
    missing = [k for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if k not in env]
    if missing:
        print(f"model_bench.py: needs {', '.join(missing)}", file=sys.stderr)
        return 1
    if list(argv) not in ([], ["--block", "ron"]):
        print(f"model_bench.py: unknown arguments {' '.join(argv)} (--block ron or none)",
              file=sys.stderr)
        return 1
    def emit(name, value):
        if not math.isfinite(value):
            raise BenchError(f"{name} is not a finite number")
        print(f"{name} = {value:.6g}", flush=True)

    # --block ron: the R_on block run alone, the model's first parameter
    if argv:
        try:
            ron_block(env, root, emit)
        except (BenchError, OSError) as exc:
            print(f"model_bench.py: {exc}", file=sys.stderr)
            return 1
        return 0

    # A run that fails exits non-zero, and signoff then takes no figure from the bench. A
    # circuit the model cannot take exits 0 with the block figures printed so far, so that
    # their rows are judged (a planted fault's among them) and the model's rows fail
    # unmeasured.
    try:
        bench = measure(env, root, emit)
        out = figures(bench["result"], bench["harvest"])
        bad = [name for name, value in out if not math.isfinite(value)]
        if bad:
            raise BenchError(f"{bad[0]} is not a finite number")
    except NoModel as exc:
        print(f"model_bench.py: no model, {exc}", file=sys.stderr)
        return 0
    except (BenchError, OSError) as exc:
        print(f"model_bench.py: {exc}", file=sys.stderr)
        return 1

    for line in report(bench):
        print(line, file=sys.stderr)
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(argv=sys.argv[1:]))
