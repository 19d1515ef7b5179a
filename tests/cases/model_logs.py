#!/usr/bin/env python3
# ==========================================================================================
# model_logs.py: made-up ngspice logs of the model bench's block runs
# ==========================================================================================

SUPPLIES = (1.5155, 1.6155, 1.7155, 1.8155, 1.9155, 2.0155)
CURRENTS = tuple(5e-6 * k for k in range(1, 21))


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


def ron_text(supplies=SUPPLIES, gate_below_v=0.0):
    lines = [f"MODELREAD ron {v:.6g} {100.0 + 10.0 * k:.6g} {v - gate_below_v:.6g} 1.5e-07"
             for k, v in reversed(list(enumerate(supplies)))]
    return done(lines)


def rest_text(supplies=SUPPLIES):
    lines = [f"MODELREAD rest {v:.6g} {(110 + k) * 1e-9:.6g} {(50 + 5 * k) * 1e-12:.6g} 1.1e-07"
             for k, v in reversed(list(enumerate(supplies)))]
    return done(lines)


def noise_text(supplies=SUPPLIES, f_unity_hz=1800.0):
    lines = ["MODELREAD switch 0.710239 1.00013E-06 1.844E-05 6.0169E-05 2.90401E-14"]
    lines += [f"MODELREAD noise {v:.6g} {f_unity_hz:.6g} {(17 + k) * 1e-6:.6g} 12.2 0.7095 "
              f"{-vos_v(k):.6g} 1.3e-07" for k, v in reversed(list(enumerate(supplies)))]
    return done(lines)
