#!/usr/bin/env python3
# ==========================================================================================
# make_trim_log.py: made-up ngspice log of one trim run
# ==========================================================================================

import math

K_OVER_Q = 8.617333e-5
CODES = range(-4, 4)


# Offset law UT ln(W1/W2) of a 9:4 pair with trim units 1 and 2 beside M1 and 2 beside M2,
# at 35 C (test) and 70 C (use). The ACN diode sits 4 mV high and the ACP diode 3 mV low, so
# the two take different codes (ACP +1, ACN -2). The tester reads every code; in use each diode
# is read at s = 0 and at its pick. Every reading is settled, except those listed in unsettled
# as (cond, diode, code), whose three-quarter value is 1 mV off; those listed in kicked read
# -85 mV, settled.
def law_mv(s, temp_c):
    t2, t1, t0 = ((s & 7) >> 2) & 1, ((s & 7) >> 1) & 1, s & 1
    w1 = 9 + t0 + 2 * t1
    w2 = 4 + 2 * t2
    return 1e3 * K_OVER_Q * (temp_c + 273.15) * math.log(w1 / w2)


def meas_line(name, volts):
    """A measure as ngspice prints it, to 7 digits."""
    return f"{name:<20}=  {volts:e}"


def text(unsettled=(), kicked=(), picks=(("acn", -2), ("acp", 1))):
    lines = ["Circuit: * wakrect production trim, test configuration (made-up log for tests)",
             "Doing analysis at TEMP = 35.000000 and TNOM = 27.000000"]
    pick = dict(picks)
    for cond, temp, vdd in (("test", 35.0, 2.8), ("use", 70.0, 3.3)):
        if cond == "use":
            lines += [f"TRIMPICK {diode} {code}" for diode, code in picks]
        lines.append(meas_line(f"vsup_{cond}", vdd))
        for diode, shift in (("acn", +4.0), ("acp", -3.0)):
            steps = ([(s, str(s + 4)) for s in CODES] if cond == "test"
                     else [(0, "zero"), (pick.get(diode, 0), "pick")])
            for s, index in steps:
                v = -0.085 if (cond, diode, s) in kicked else -(law_mv(s, temp) + shift) * 1e-3
                v_mid = v + 1e-3 if (cond, diode, s) in unsettled else v
                lines.append(meas_line(f"e_{cond}_{diode}_{index}", v))
                lines.append(meas_line(f"m_{cond}_{diode}_{index}", v_mid))
    lines.append("TRIMDONE")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    print(text(), end="")
