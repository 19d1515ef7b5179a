#!/usr/bin/env python3
# ==========================================================================================
# turn_off.py: lead and charge back of one diode's turn-off
# ==========================================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from turnoff_lead import (GATE_OFF_V, NotFound, conduction_ends, crossings,  # noqa: E402
                          read_wave)

CODES        = tuple(range(-4, 4))
WAVE_FILE    = "turn_off_{code}.txt"
WAVE_COLUMNS = ("time", "gate_v", "drain_v", "back_a")


# ------------------------------------------------------------------------------------------
# The figures
# ------------------------------------------------------------------------------------------

def back_charge_c(time, current):
    """Charge back into the switch's drain (C): the positive part of each step's mean current
    over the step. The solver's current alternates in sign from step to step, so single
    samples are not counted."""
    step = (current[1:] + current[:-1]) / 2
    return float(np.sum(np.clip(step, 0.0, None) * np.diff(time)))


def turn_off(wave):
    """(lead in us, charge back in nC, notes) of the one turn-off in a run. Raises NotFound.

    The lead runs from the gate's last fall through GATE_OFF_V to the drain's rise through
    0 V that ends conduction, positive when the gate falls first, so a gate that turns on
    again after the zero counts late. A gate still on at the end of the run gives the time
    from the zero to that end, negated: the lead is no more than that."""
    time, gate = wave["time"], wave["gate_v"]
    zeros = conduction_ends(time, wave["drain_v"])
    if len(zeros) != 1:
        raise NotFound(f"{len(zeros)} ends of conduction in the run, not one")
    zero = zeros[0]
    rises = crossings(time, gate, rising=True)
    on = rises[rises <= zero]
    if len(on) == 0:
        raise NotFound(f"the gate does not turn on before the drain's zero at "
                       f"{zero * 1e6:.1f} us")
    notes = []
    falls = crossings(time, gate, rising=False)
    falls = falls[falls > on[0]]
    if gate[-1] > GATE_OFF_V or len(falls) == 0:
        lead_s = zero - time[-1]
        notes.append(f"the gate is still on {(time[-1] - zero) * 1e6:.1f} us after the zero, "
                     "at the end of the run")
    else:
        lead_s = zero - falls[-1]
    if len(rises) > 1:
        notes.append(f"the gate turns on {len(rises)} times")
    return lead_s * 1e6, back_charge_c(time, wave["back_a"]) * 1e9, notes


# ------------------------------------------------------------------------------------------
# Post script of the turn_off bench
# ------------------------------------------------------------------------------------------

def main(env=os.environ, codes=CODES):
    try:
        folder = env["SIGNOFF_DIR"]
    except KeyError:
        print("turn_off.py: needs SIGNOFF_DIR", file=sys.stderr)
        return 1
    found = []
    for code in codes:
        path = os.path.join(folder, WAVE_FILE.format(code=code))
        try:
            with open(path) as f:
                wave = read_wave(f.read(), WAVE_COLUMNS)
            lead_us, qback_nc, notes = turn_off(wave)
        except (OSError, ValueError, NotFound) as exc:
            print(f"turn_off.py: code {code}: {exc}", file=sys.stderr)
            return 1
        found.append((code, lead_us, qback_nc, notes))

    # No '=' on these lines: every 'name = number' line of a bench's output is a figure.
    for code, lead_us, qback_nc, notes in found:
        print(f"turn_off.py: code {code:+d}, lead {lead_us:.2f} us, charge back "
              f"{qback_nc:.6f} nC" + "".join(f"; {note}" for note in notes), file=sys.stderr)
    for code, lead_us, qback_nc, _ in found:
        print(f"lead_us = {lead_us:.4f}")
        print(f"qback_nc = {qback_nc:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
