#!/usr/bin/env python3
# ==========================================================================================
# make_turnoff_wave.py: made-up harvest turn-off files
# ==========================================================================================

import math

import numpy as np

PERIOD      = 5e-3
START       = 20 * PERIOD
STOP        = 25 * PERIOD
STEP        = 2e-6
PEAK_A      = 90e-6
CONDUCTION  = 1e-3        # each lobe lasts 1 ms up to its zero
GATE_HIGH_V = 1.2
GATE_SLEW   = 0.06e6      # V/s, 1.2 V in 20 us
SKEW        = 60e-6       # zeros 60 us after each half period, as on the bench
DRAIN_ON_V  = -0.02       # drain while the diode conducts
DRAIN_OFF_V = 2.0         # drain while it blocks
DRAIN_SLEW  = 1e3         # V/s through the zero, 1 mV/us


# ACP's conduction ends at k T + SKEW, ACN's half a period later, where its drain rises through
# 0 V. lead_us: {diode: lead of each of the 7 turn-offs in the file, or None for a gate that
# stays low}; a gate falls lead_us before its zero.
def zeros(diode):
    shift = 0.0 if diode == "acp" else PERIOD / 2
    return [k * PERIOD + shift + SKEW for k in range(19, 26)]


def drain(time, diode):
    level = np.full_like(time, DRAIN_OFF_V)
    for zero in zeros(diode):
        lobe = (time >= zero - CONDUCTION) & (time <= zero + PERIOD / 5)
        rise = np.clip(DRAIN_SLEW * (time - zero), DRAIN_ON_V, DRAIN_OFF_V)
        level[lobe] = rise[lobe]
    return level


def waveforms(lead_us, again_us=None, noise_v=0.0):
    time = np.arange(START - PERIOD, STOP + STEP / 2, STEP)
    gates = {}
    for diode in ("acp", "acn"):
        gate = np.zeros_like(time)
        for zero, lead in zip(zeros(diode), lead_us[diode]):
            if lead is None:
                continue
            fall = zero - lead * 1e-6
            rise = zero - CONDUCTION + 5e-6
            up = np.clip((time - rise) * GATE_SLEW, 0, GATE_HIGH_V)
            down = np.clip(0.5 + (fall - time) * GATE_SLEW, 0, GATE_HIGH_V)
            level = np.minimum(up, down)
            if again_us is not None and diode == "acn":
                back = zero + again_us * 1e-6
                pulse = np.clip(GATE_HIGH_V - np.abs(time - back) * GATE_SLEW, 0, GATE_HIGH_V)
                level = np.maximum(level, pulse)
            gate = np.maximum(gate, level)
        gates[diode] = gate
    alternate = noise_v * (-1.0) ** np.arange(len(time))
    drains = {diode: drain(time, diode) + alternate for diode in ("acp", "acn")}
    return time, gates["acp"], gates["acn"], drains["acp"], drains["acn"]


def wave_text(lead_us, again_us=None, noise_v=0.0):
    time, gate_p, gate_n, drain_p, drain_n = waveforms(lead_us, again_us, noise_v)
    lines = [" time gate_p_v gate_n_v drain_p_v drain_n_v"]
    lines += [f" {t:.10e} {p:.10e} {n:.10e} {dp:.10e} {dn:.10e}"
              for t, p, n, dp, dn in zip(time, gate_p, gate_n, drain_p, drain_n)]
    return "\n".join(lines) + "\n"


def window_text(start=START, stop=STOP, period=PERIOD):
    return (f"meas_start_s = {start:.10e}\n"
            f"meas_stop_s = {stop:.10e}\n"
            f"period_s = {period:.10e}\n")


def same(lead, count=7):
    return [lead] * count
