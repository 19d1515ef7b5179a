#!/usr/bin/env python3
# ==========================================================================================
# model_logs.py: made-up ngspice logs of the model bench's block runs
# ==========================================================================================

import math

SUPPLIES = (1.5155, 1.6155, 1.7155, 1.8155, 1.9155, 2.0155)
CURRENTS = tuple(5e-6 * k for k in range(1, 21))

# below the control's range, and the same grid reaching its first supply
LOW_SUPPLIES = (0.3, 0.8, 1.3, 1.7)
EDGE_SUPPLIES = (1.6, 1.7, 1.8)
DEAD_DRAW_A = 1e-12


# Offset 20 mV at 1.5155 V rising 1 mV a step, PMOS 300 ohm at 1.5155 V falling 20 ohm a
# step, so that a swapped supply or a factor of 2 shows. The control draws 100 nA.
def vos_v(k):
    return 0.020 + 0.001 * k


def rp_ohm(k):
    return 300.0 - 20.0 * k


def done(lines):
    return "\n".join(["Circuit: * made-up log for tests"] + lines + ["MODELDONE", ""])


def drop_text(supplies=SUPPLIES, draw_a=100e-9):
    lines = []
    for k, v in reversed(list(enumerate(supplies))):
        for i in CURRENTS:
            lines.append(f"MODELREAD drop {v:.6g} {i:.6g} {-vos_v(k):.6g} "
                         f"{i * rp_ohm(k):.6g} {draw_a:.6g}")
    return done(lines)


# R_on 100 ohm at the first supply rising 10 ohm a step, unless given
def ron_text(supplies=SUPPLIES, gate_below_v=0.0, draw_a=150e-9, ron_ohm=None):
    lines = []
    for k, v in reversed(list(enumerate(supplies))):
        ron = 100.0 + 10.0 * k if ron_ohm is None else ron_ohm
        lines.append(f"MODELREAD ron {v:.6g} {ron:.6g} {v - gate_below_v:.6g} {draw_a:.6g}")
    return done(lines)


# iq 110 nA at the first supply rising 1 nA a step, leakage 50 pA rising 5 pA, unless given
def rest_text(supplies=SUPPLIES, iq_a=None, held_a=110e-9):
    lines = []
    for k, v in reversed(list(enumerate(supplies))):
        iq = (110 + k) * 1e-9 if iq_a is None else iq_a
        lines.append(f"MODELREAD rest {v:.6g} {iq:.6g} {(50 + 5 * k) * 1e-12:.6g} {held_a:.6g}")
    return done(lines)


def noise_text(supplies=SUPPLIES, f_unity_hz=1800.0, draw_a=130e-9):
    lines = ["MODELREAD switch 0.710239 1.00013E-06 1.844E-05 6.0169E-05 2.90401E-14"]
    lines += [f"MODELREAD noise {v:.6g} {f_unity_hz:.6g} {(17 + k) * 1e-6:.6g} 12.2 0.7095 "
              f"{-vos_v(k):.6g} {draw_a:.6g}" for k, v in reversed(list(enumerate(supplies)))]
    return done(lines)


# NMOS 558 mV at 10 uA and 43 mV an e-fold, PMOS 840 mV and 36 mV, as at tt
def diode_drop(current_a, v_ref, slope):
    return v_ref + slope * math.log(current_a / 10e-6)


def diode_text(supply_v=2.0155, n=(0.558, 0.043), p=(0.840, 0.036), gate_v=0.003):
    lines = [f"MODELREAD ndiode {supply_v:.6g} {i:.6g} {diode_drop(i, *n):.6g} {gate_v:.6g}"
             for i in CURRENTS]
    lines += [f"MODELREAD pdiode {supply_v:.6g} {i:.6g} {diode_drop(i, *p):.6g}"
              for i in CURRENTS]
    return done(lines)


# Gate falls 100 us after the peak at 1.5155 V and 10 us sooner a step; the drain 10 mV down at
# the peak and 1 mV more a step; 50 pC on after the peak and 5 pC back, 10% more a step.
def turn_off_text(supplies=SUPPLIES, draw_a=110e-9, gate_max_v=1.4, falls=1, rises=1,
                  lead_s=None, qtail_c=0.0):
    lines = []
    for k, v in reversed(list(enumerate(supplies))):
        lead = -(100 - 10 * k) * 1e-6 if lead_s is None else lead_s
        lines.append(f"MODELREAD turnoff {v:.6g} {draw_a:.6g} {gate_max_v:.6g} {falls} "
                     f"{rises} {lead:.6g} {-(0.010 + 0.001 * k):.6g} "
                     f"{50e-12 * (1 + 0.1 * k):.6g} {5e-12 * (1 + 0.1 * k):.6g} "
                     f"{qtail_c:.6g} 1.2e-07")
    return done(lines)
