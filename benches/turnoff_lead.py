#!/usr/bin/env python3
# ==========================================================================================
# turnoff_lead.py: gate fall ahead of the drain's zero
# ==========================================================================================

import math
import os
import sys

import numpy as np

GATE_OFF_V    = 0.5
DRAIN_CLEAR_V = 0.05       # a drain that rises this far has ended its conduction
MIN_POINTS    = 100
PERIOD_SLACK  = 0.01       # the measured window is a whole number of periods within 1%

WAVE_FILE     = "turnoff_wave.txt"
WINDOW_FILE   = "turnoff_window.txt"
WAVE_COLUMNS  = ("time", "gate_p_v", "gate_n_v", "drain_p_v", "drain_n_v")
WINDOW_NAMES  = ("meas_start_s", "meas_stop_s", "period_s")

# diode, its gate, its drain
DIODES = (("acp", "gate_p_v", "drain_p_v"),
          ("acn", "gate_n_v", "drain_n_v"))


class NotFound(Exception):
    """The figure cannot be found in a valid waveform (a gate that does not fall)."""


# ------------------------------------------------------------------------------------------
# Reading the bench's files
# ------------------------------------------------------------------------------------------

def read_window(text):
    """(start, stop, period) in s from the deck's `print` lines; raises ValueError."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split("=")
        if len(parts) != 2 or parts[0].strip() not in WINDOW_NAMES:
            raise ValueError(f"window: garbled line {line.strip()!r}")
        name = parts[0].strip()
        try:
            value = float(parts[1])
        except ValueError as exc:
            raise ValueError(f"window: garbled line {line.strip()!r}") from exc
        if not math.isfinite(value) or name in found:
            raise ValueError(f"window: {name} is not one finite number")
        found[name] = value
    missing = [n for n in WINDOW_NAMES if n not in found]
    if missing:
        raise ValueError(f"window: no {missing[0]}")
    start, stop, period = (found[n] for n in WINDOW_NAMES)
    if period <= 0 or stop <= start:
        raise ValueError(f"window: {start} to {stop} s with a period of {period} s")
    cycles = (stop - start) / period
    if round(cycles) < 1 or abs(cycles - round(cycles)) > PERIOD_SLACK:
        raise ValueError(f"window: {cycles:.3f} periods, not a whole number")
    return start, stop, period


def read_wave(text, columns=WAVE_COLUMNS):
    """{column: array} from a deck's wrdata file with these columns, time first among them;
    raises ValueError."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError("wave: empty file")
    names = lines[0].split()
    if sorted(names) != sorted(columns):
        raise ValueError(f"wave: columns {names}, not {list(columns)}")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"wave: garbled line {line.strip()!r}")
        try:
            rows.append([float(x) for x in fields])
        except ValueError as exc:
            raise ValueError(f"wave: garbled line {line.strip()!r}") from exc
    data = np.array(rows, dtype=float)
    if len(data) < MIN_POINTS:
        raise ValueError(f"wave: {len(data)} points, fewer than {MIN_POINTS}")
    if not np.all(np.isfinite(data)):
        raise ValueError("wave: a value is not a finite number")
    wave = {name: data[:, k] for k, name in enumerate(names)}
    if np.any(np.diff(wave["time"]) <= 0):
        raise ValueError("wave: time does not rise")
    return wave


# ------------------------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------------------------

def crossings(time, gate, rising, level=GATE_OFF_V):
    """Times at which the gate rises or falls through level (linear between samples)."""
    a, b = gate[:-1], gate[1:]
    if rising:
        k = np.nonzero((a <= level) & (b > level))[0]
    else:
        k = np.nonzero((a > level) & (b <= level))[0]
    return time[k] + (a[k] - level) / (a[k] - b[k]) * (time[k + 1] - time[k])


def conduction_ends(time, drain):
    """Times at which a diode's drain rises through 0 V to end its conduction (s).

    While the switch conducts its drain sits at -I R_on, so the drain's zero is the current's
    zero; once the switch is off it is the instant at which a switch still on would start to
    pass charge back. Each rise through DRAIN_CLEAR_V counts once, at the last rise through
    0 V before it, so that noise about 0 V does not move the zero."""
    zeros = []
    for clear in crossings(time, drain, rising=True, level=DRAIN_CLEAR_V):
        before = crossings(time, drain, rising=True, level=0.0)
        before = before[before <= clear]
        if len(before):
            zeros.append(float(before[-1]))
    return zeros


# ------------------------------------------------------------------------------------------
# The figure
# ------------------------------------------------------------------------------------------

def leads_us(wave, start, stop, period):
    """{diode: [lead of each turn-off, us]}: the drain's zero minus the gate's fall through
    GATE_OFF_V; positive when the gate falls first. Raises NotFound.

    The turn-offs counted are the zeros in the whole periods from a quarter period before
    the measured window, one a period for each diode. The gate must have turned on in the
    half period before the zero and be off a quarter period after it; the lead is taken from
    its last fall in between, so a gate that turns on again after the zero counts late."""
    time = wave["time"]
    first, last = start - period / 4, stop - period / 4
    slack = 1e-6 * period
    if time[0] > first - period / 2 + slack or time[-1] < stop - slack:
        raise ValueError(f"wave: {time[0]:.6g} to {time[-1]:.6g} s does not hold the "
                         f"turn-offs from {first:.6g} to {last:.6g} s")
    cycles = int(round((stop - start) / period))
    out = {}
    for diode, gate_name, drain_name in DIODES:
        gate = wave[gate_name]
        rises = crossings(time, gate, rising=True)
        falls = crossings(time, gate, rising=False)
        zeros = [z for z in conduction_ends(time, wave[drain_name]) if first <= z < last]
        if len(zeros) != cycles:
            raise NotFound(f"{diode}: {len(zeros)} ends of conduction in {cycles} periods")
        leads = []
        for zero in zeros:
            on = rises[(rises >= zero - period / 2) & (rises <= zero)]
            if len(on) == 0:
                raise NotFound(f"{diode}: the gate does not turn on before the zero of "
                               f"{zero * 1e3:.3f} ms")
            after = zero + period / 4
            off = falls[(falls > on[0]) & (falls <= after)]
            if len(off) == 0:
                raise NotFound(f"{diode}: the gate does not fall through {GATE_OFF_V} V at "
                               f"the turn-off of {zero * 1e3:.3f} ms")
            if np.interp(after, time, gate) > GATE_OFF_V:
                raise NotFound(f"{diode}: the gate is on a quarter period after the zero "
                               f"of {zero * 1e3:.3f} ms")
            leads.append((zero - off[-1]) * 1e6)
        out[diode] = leads
    return out


def main(env=os.environ):
    try:
        folder = env["SIGNOFF_DIR"]
    except KeyError:
        print("turnoff_lead.py: needs SIGNOFF_DIR", file=sys.stderr)
        return 1
    try:
        with open(os.path.join(folder, WINDOW_FILE)) as f:
            start, stop, period = read_window(f.read())
        with open(os.path.join(folder, WAVE_FILE)) as f:
            wave = read_wave(f.read())
        leads = leads_us(wave, start, stop, period)
    except (OSError, ValueError) as exc:
        print(f"turnoff_lead.py: {exc}", file=sys.stderr)
        return 1
    except NotFound as exc:
        print(f"turnoff_lead.py: no turn-off lead, {exc}", file=sys.stderr)
        return 0

    # No '=' on these lines: every 'name = number' line of a bench's output is a figure.
    for diode, values in leads.items():
        print(f"turnoff_lead.py: {diode} leads in us: " + " ".join(f"{v:.1f}" for v in values),
              file=sys.stderr)
    worst = min(min(values) for values in leads.values())
    print(f"turnoff_lead_us = {worst:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
