#!/usr/bin/env python3
# ==========================================================================================
# make_turn_off_run.py: made-up waveforms of one turn-off run
# ==========================================================================================

import numpy as np

STEP        = 0.5e-6
STOP        = 1.6e-3
ZERO        = 1.2e-3      # the drain rises through 0 V here
CONDUCTION  = 0.9e-3      # the drain is below ground for this long before its zero
GATE_HIGH_V = 1.3
GATE_SLEW   = 0.05e6      # V/s, 1 V in 20 us
DRAIN_OFF_V = 0.1         # drain at the start of the run, before conduction
DRAIN_ON_V  = -0.02
DRAIN_SLEW  = 1e3         # V/s through the zero, 1 mV/us
FORWARD_A   = -20e-6      # meter current while the switch conducts


# lead_us: gate fall ahead of the zero (None for a gate that never turns on, "end" for one
# still on at the end); back: (start after the zero in s, duration in s, current in A) of a
# rectangular current back into the switch; again_us: a second gate pulse that long after the
# zero; noise_a: current alternating in sign from sample to sample; second_dip: the drain below
# ground again from 1.40 to 1.45 ms, a second end of conduction.
def waveforms(lead_us=30.0, back=None, again_us=None, noise_a=0.0, second_dip=False):
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    start = ZERO - CONDUCTION
    fall = np.clip(DRAIN_OFF_V - 100 * DRAIN_SLEW * (time - start), DRAIN_ON_V, DRAIN_OFF_V)
    rise = np.clip(DRAIN_ON_V + DRAIN_SLEW * (time - ZERO + 0.02 / DRAIN_SLEW), DRAIN_ON_V,
                   0.6)
    drain = np.where(time < ZERO - 0.02 / DRAIN_SLEW, fall, rise)
    if second_dip:
        drain[(time >= 1.40e-3) & (time < 1.45e-3)] = DRAIN_ON_V

    gate = np.zeros_like(time)
    if lead_us is not None:
        rise_t = ZERO - CONDUCTION + 10e-6
        up = np.clip((time - rise_t) * GATE_SLEW, 0, GATE_HIGH_V)
        if lead_us == "end":
            gate = up
        else:
            fall_t = ZERO - lead_us * 1e-6
            down = np.clip(0.5 + (fall_t - time) * GATE_SLEW, 0, GATE_HIGH_V)
            gate = np.minimum(up, down)
    if again_us is not None:
        pulse = np.clip(GATE_HIGH_V - np.abs(time - ZERO - again_us * 1e-6) * GATE_SLEW, 0,
                        GATE_HIGH_V)
        gate = np.maximum(gate, pulse)

    current = np.where(drain < 0, FORWARD_A, 0.0)
    if back is not None:
        start, duration, amps = back
        current[(time >= ZERO + start) & (time < ZERO + start + duration)] = amps
    current = current + noise_a * (-1.0) ** np.arange(len(time))
    return time, gate, drain, current


def wave_text(**options):
    time, gate, drain, current = waveforms(**options)
    lines = [" time              gate_v            drain_v           back_a"]
    lines += [f" {t:.10e}  {g:.10e}  {d:.10e}  {i:.10e}"
              for t, g, d, i in zip(time, gate, drain, current)]
    return "\n".join(lines) + "\n"
