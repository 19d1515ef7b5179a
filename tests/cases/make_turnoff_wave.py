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
RESIDUAL    = 1e-3        # share of the source current left once an early gate is off
GATE_HIGH_V = 1.2
GATE_SLEW   = 0.06e6      # V/s, 1.2 V in 20 us
SKEW        = 60e-6       # zeros 60 us after each half period, as on the bench


# ACP's conduction ends at k T + SKEW, ACN's half a period later; the bridge current is
# negative while ACP conducts. lead_us: {diode: lead of each of the 7 turn-offs in the file,
# or None for a gate that stays low}; a gate falls lead_us before its zero.
def zeros(diode):
    shift = 0.0 if diode == "acp" else PERIOD / 2
    return [k * PERIOD + shift + SKEW for k in range(19, 26)]


def waveforms(lead_us, ringing_a=0.0, again_us=None):
    time = np.arange(START - PERIOD, STOP + STEP / 2, STEP)
    omega = 2 * math.pi / PERIOD
    bridge = np.zeros_like(time)
    gates = {}
    for diode, sign in (("acp", -1.0), ("acn", +1.0)):
        gate = np.zeros_like(time)
        for zero, lead in zip(zeros(diode), lead_us[diode]):
            source = PEAK_A * np.sin(omega * (zero - time))
            lobe = (time >= zero - CONDUCTION) & (time <= zero + PERIOD / 5)
            if lead is None:
                on = lobe & (time <= zero)
                bridge[on] += sign * source[on]
                continue
            fall = zero - lead * 1e-6
            switch_on = lobe & (time < fall)
            residual = lobe & (time >= fall) & (time <= zero + PERIOD / 5)
            bridge[switch_on] += sign * source[switch_on]
            bridge[residual] += sign * RESIDUAL * source[residual]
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
    bridge += ringing_a * (-1.0) ** np.arange(len(time))
    return time, gates["acp"], gates["acn"], bridge


def wave_text(lead_us, ringing_a=0.0, again_us=None):
    time, gate_p, gate_n, bridge = waveforms(lead_us, ringing_a, again_us)
    lines = [" time gate_p_v gate_n_v bridge_a"]
    lines += [f" {t:.10e} {p:.10e} {n:.10e} {i:.10e}"
              for t, p, n, i in zip(time, gate_p, gate_n, bridge)]
    return "\n".join(lines) + "\n"


def window_text(start=START, stop=STOP, period=PERIOD):
    return (f"meas_start_s = {start:.10e}\n"
            f"meas_stop_s = {stop:.10e}\n"
            f"period_s = {period:.10e}\n")


def same(lead, count=7):
    return [lead] * count
