#!/usr/bin/env python3
# ==========================================================================================
# trim.py: production trim of the active diodes' built-in offset
# ==========================================================================================

import math
import os
import re
import subprocess
import sys

import numpy as np
from scipy import interpolate

# --- test conditions ------------------------------------------------------------------------
TARGET_MV         = 20.0       # middle of the 12..28 mV row
WINDOW_MV         = (12.0, 28.0)   # a part needs a usable code whose test offset is inside
TEST_TEMP_C       = 35.0       # middle of 0..70 C: the ratio term is PTAT, the mismatch is not
TEST_VDD_V        = 2.8
TEST_CURRENT_A    = 10e-6
KICKED_MV         = 50.0       # above this a reading is the kick's second state, near 85 mV
CODES             = tuple(range(-4, 4))
DIODES            = ("acp", "acn")   # order of the printed figures
CONDITIONS        = ("test", "use")
# In use a part is read at s = 0 (the untrimmed offset) and at its chosen code; the tester
# reads all eight codes.
USE_STEPS         = ("zero", "pick")

# --- timeline of one transient (s) ------------------------------------------------------------
# Each reading is taken at the end of its step and at three quarters of it, and the two must
# agree within SETTLE_MV. The first code of each diode waits longer (T_START, T_SWAP) because
# its op-amp comes out of saturation there. Steps of 0.75 ms read within 0.004 mV of 1.5 ms
# ones; 0.5 ms left readings unsettled after the sign bit's change (design notes, "CI time").
T_RAMP            = 100e-6
T_START           = 2.25e-3
T_STEP            = 0.75e-3
T_SWAP            = 0.75e-3
T_EDGE            = 2e-6
SETTLE_MV         = 0.2
NGSPICE_TIMEOUT_S = 600

# --- turn-off at the chosen codes, on the transducer of benches/turn_off.spice ----------------
TURN_OFF_VPP      = 6.0
TURN_OFF_VPP_TOP  = 9.0        # from TURN_OFF_TOP_V of output up, which 6 Vpp cannot lift
TURN_OFF_TOP_V    = 3.0
TURN_OFF_FREQ_HZ  = 200.0
TURN_OFF_CP_F     = 25e-9
TURN_OFF_CL_F     = 1e-6
TURN_OFF_RLOAD    = 95e3
TURN_OFF_START_V  = 0.1        # drain above ground where the run starts, the switch off
TURN_OFF_AFTER_S  = 500e-6     # run on past the source's peak
TURN_OFF_FILE     = "trim_turn_off_{diode}.txt"

# ngspice prints a measure to 7 digits and keeps that value, so the readings parsed from its
# lines are the very numbers that the deck's own pick compares.
MEAS_RE = re.compile(r"^\s*([em])_(test|use)_(acn|acp)_(\S+?)\s*=\s*(\S+)\s*$")
SUPPLY_RE = re.compile(r"^\s*vsup_(test|use)\s*=\s*(\S+)\s*$")
PICK_RE = re.compile(r"^\s*TRIMPICK\s+(\S+)\s+(\S+)\s*$")

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "benches"))

import turn_off  # noqa: E402
from turnoff_lead import NotFound, read_wave  # noqa: E402


def code_bits(s):
    """Trim pin levels (T2, T1, T0) of code s: 3-bit two's complement, s = -4*T2 + 2*T1 + T0."""
    if s not in CODES:
        raise ValueError(f"code {s} is outside -4..+3")
    u = s & 0b111
    return (u >> 2) & 1, (u >> 1) & 1, u & 1


def _start(diode, k, count):
    """Start of step k of count steps a diode (ACN first, then ACP)."""
    k = k + (0 if diode == "acn" else count)
    return T_START + k * T_STEP + (0.0 if diode == "acn" else T_SWAP)


def step_start(diode, s):
    """Start time of the test step that reads diode at code s (ACN first, then ACP)."""
    return _start(diode, CODES.index(s), len(CODES))


def use_step_start(diode, step):
    """Start time of the step in use that reads diode at s = 0 ("zero") or at its chosen
    code ("pick")."""
    return _start(diode, USE_STEPS.index(step), len(USE_STEPS))


def code_start(diode, s):
    """Time at which the trim pins take code s for diode: its step's start, except the ACP
    diode's first code, which is set at the current's reversal, T_SWAP earlier."""
    if diode == "acp" and s == CODES[0]:
        return step_start(diode, s) - T_SWAP
    return step_start(diode, s)


def t_stop(count=len(CODES)):
    # 100 us past the last reading: a measure at the very last time point fails in ngspice
    return T_START + 2 * count * T_STEP + T_SWAP + 100e-6


def _pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v}" for t, v in points) + ")"


def trim_pin_pwl(bit):
    """PWL of one trim pin level source, in units of {vsup}: the code changes at each step."""
    pts = [(0.0, "0")]
    level = 0
    for diode in ("acn", "acp"):
        for s in CODES:
            b = code_bits(s)[2 - bit]
            t0 = code_start(diode, s)
            if b != level:
                pts.append((t0, str(level) if level == 0 else "{vsup}"))
                pts.append((t0 + T_EDGE, "{vsup}" if b else "0"))
                level = b
    return _pwl(pts)


def current_pwl(count=len(CODES), level="itest"):
    """Forced current from ACN to ACP in units of {level}: +I while ACN is read, -I while ACP
    is, with count steps a diode."""
    t_rev = _start("acp", 0, count) - T_SWAP
    return _pwl([(0.0, 0), (T_RAMP, f"{{{level}}}"), (t_rev, f"{{{level}}}"),
                 (t_rev + 10 * T_EDGE, f"{{-{level}}}")])


def use_pin_pwl(word, bit):
    """PWL of one trim pin in use, word "n" (ACN) or "p" (ACP): 0 through the s = 0 steps,
    then the chosen code's bit ({an2} .. {ap0}, set from the pick) times {vsup} from the
    diode's own pick step on."""
    diode = "acn" if word == "n" else "acp"
    t0 = use_step_start(diode, "pick")
    return _pwl([(0.0, "0"), (t0, "0"), (t0 + T_EDGE, f"{{a{word}{bit}*vsup}}")])


def turn_off_source(vdd):
    """The transducer of the turn-off run at output vdd, as benches/turn_off.spice drives it:
    (peak current A, start phase in degrees, stop time s). Current C_P A omega sin(theta)
    from the end of the swing, where the drain is TURN_OFF_START_V above ground and
    cos(theta0) = 1 - (2 VOUT - vstart) / A, through its zero at the source's peak."""
    amplitude = (TURN_OFF_VPP if vdd < TURN_OFF_TOP_V else TURN_OFF_VPP_TOP) / 2
    omega = 2 * math.pi * TURN_OFF_FREQ_HZ
    cosine = 1 - (2 * vdd - TURN_OFF_START_V) / amplitude
    if not -1 < cosine < 1:
        raise ValueError(f"a {2 * amplitude:g} Vpp source cannot lift the output to {vdd} V")
    theta0 = math.acos(cosine)
    return (TURN_OFF_CP_F * amplitude * omega, math.degrees(theta0),
            (math.pi - theta0) / omega + TURN_OFF_AFTER_S)


# Codes in the order in which a tie between them goes: nearer s = 0, then the higher.
PREFERENCE = tuple(sorted(CODES, key=lambda s: (abs(s), -s)))


def pick_lines(diode):
    """Control lines that pick diode's code from its test readings by pick_code's rule among
    the usable codes (settled and not kicked), into the variable pick_DIODE; s = 0 when none
    is usable, where trim.py fails the part anyway."""
    lines = [f"let pick_{diode} = 0", f"let best_{diode} = 1e30"]
    for s in PREFERENCE:
        e, m = f"e_test_{diode}_{s + 4}", f"m_test_{diode}_{s + 4}"
        lines += [f"if (abs({e} - {m})*1e3 le {SETTLE_MV}) & (-1e3*{e} le {KICKED_MV})",
                  f"  if abs(-1e3*{e} - {TARGET_MV}) lt best_{diode} - 1e-9",
                  f"    let best_{diode} = abs(-1e3*{e} - {TARGET_MV})",
                  f"    let pick_{diode} = {s}",
                  "  end",
                  "end"]
    lines.append(f'set pick_{diode} = "$&pick_{diode}"')
    return lines


def build_deck(header, netlist, root, use_temp, use_vdd):
    """The ngspice deck of one part: the test readings, the readings in use, then each
    diode's turn-off at the code picked for it, all in one run (one mismatch draw)."""
    ipeak, theta0_deg, stop = turn_off_source(use_vdd)
    lines = [
        "* wakrect production trim, test configuration (written by trim/trim.py)",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(root, 'ip', 'wakrect.spice')}",
        f".param vsup={TEST_VDD_V} phase=0 usep=0 side=1 acncode=0 acpcode=0",
        f".param itest={{(1 - phase)*(1 - usep)*{TEST_CURRENT_A:g}}}",
        f".param iuse={{(1 - phase)*usep*{TEST_CURRENT_A:g}}}",
        ".param onn={phase*(side > 0 ? 1 : 0)} onp={phase*(side < 0 ? 1 : 0)}",
        ".param an2={acncode < 0 ? 1 : 0} an1={floor((acncode + 4*an2)/2)}",
        ".param an0={acncode + 4*an2 - 2*an1}",
        ".param ap2={acpcode < 0 ? 1 : 0} ap1={floor((acpcode + 4*ap2)/2)}",
        ".param ap0={acpcode + 4*ap2 - 2*ap1}",
        "Xdut ACP ACN VOUT VDD 0 TP2 TP1 TP0 TN2 TN1 TN0 wakrect",
        "* Tester: VOUT and VDD forced by two channels (1 ohm contact each), the forced current",
        "* from ACN to ACP (output resistance 100 MOhm), 100 pF of probe and cable a terminal.",
        "* The turn-off runs (phase 1) leave VDD forced and the rest of the tester off.",
        f"VOUTF vof 0 pwl(0 0 {T_RAMP:.6e} {{vsup}})",
        "ROUTF vof VOUT {phase > 0 ? 1e12 : 1}",
        # the turn-off runs start with VDD up and the reference running, as in use
        f"VDDF vdf 0 pwl(0 {{phase*vsup}} {T_RAMP:.6e} {{vsup}})",
        "RDDF vdf VDD 1",
        f"ITST ACN ACP {current_pwl()}",
        f"ITSU ACN ACP {current_pwl(len(USE_STEPS), 'iuse')}",
        "RITST ACN ACP {phase > 0 ? 1e15 : 100meg}",
        "CPRP ACP 0 {phase > 0 ? 1f : 100p}",
        "CPRN ACN 0 {phase > 0 ? 1f : 100p}",
        "* Turn-off: the transducer's current through its zero in Norton form into the tested",
        "* terminal (side 1 ACN, -1 ACP) beside C_P, both returning to VOUT; the other terminal",
        "* held at VOUT; C_L and R_L on VOUT. The meters read the current into each terminal.",
        "VMN trn ACN 0",
        f"ITRN trn VOUT SIN(0 {{onn*{ipeak:.6e}}} {TURN_OFF_FREQ_HZ:g} 0 0 {theta0_deg:.6f})",
        f"CPN trn VOUT {{onn > 0 ? {TURN_OFF_CP_F:g} : 1e-15}}",
        "RHN ACN VOUT {onp > 0 ? 1 : 1e12}",
        "VMP trp ACP 0",
        f"ITRP trp VOUT SIN(0 {{onp*{ipeak:.6e}}} {TURN_OFF_FREQ_HZ:g} 0 0 {theta0_deg:.6f})",
        f"CPP trp VOUT {{onp > 0 ? {TURN_OFF_CP_F:g} : 1e-15}}",
        "RHP ACP VOUT {onn > 0 ? 1 : 1e12}",
        f"CLT VOUT 0 {{phase > 0 ? {TURN_OFF_CL_F:g} : 1e-12}}",
        f"RLT VOUT 0 {{phase > 0 ? {TURN_OFF_RLOAD:g} : 1e12}}",
        f".ic v(trn)={{onn > 0 ? {TURN_OFF_START_V:g} : onp*vsup}}"
        f" v(trp)={{onp > 0 ? {TURN_OFF_START_V:g} : onn*vsup}} v(VOUT)={{phase*vsup}}",
        "* Trim pins, each through 10 kOhm: at test both words follow one sequence; in use",
        "* each word is 0, then its diode's picked code; in the turn-off runs each word holds",
        "* its diode's picked code.",
    ]
    for bit in (2, 1, 0):
        lines.append(f"VT{bit} t{bit}f 0 {trim_pin_pwl(bit)}")
        for word, code in (("P", "ap"), ("N", "an")):
            w = word.lower()
            lines.append(f"VU{word}{bit} u{w}{bit}f 0 {use_pin_pwl(w, bit)}")
            lines.append(f"BT{word}{bit} t{w}{bit}d 0 "
                         f"V=({{(1 - phase)*(1 - usep)}})*v(t{bit}f)"
                         f" + ({{(1 - phase)*usep}})*v(u{w}{bit}f) + ({{phase*{code}{bit}*vsup}})")
            lines.append(f"RT{word}{bit} t{w}{bit}d T{word}{bit} 10k")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save v(acp) v(acn) v(vdd) v(xdut.xadp.g) v(xdut.xadn.g) i(vmn) i(vmp)"]
    for cond, temp, vdd in (("test", TEST_TEMP_C, TEST_VDD_V), ("use", use_temp, use_vdd)):
        if cond == "use":
            lines += ['echo "TRIMPICK acn $pick_acn"', 'echo "TRIMPICK acp $pick_acp"',
                      "alterparam usep=1", "alterparam acncode=$pick_acn",
                      "alterparam acpcode=$pick_acp"]
        count = len(CODES) if cond == "test" else len(USE_STEPS)
        # `reset` restores the options of the deck, so the temperature is set after it
        # (an `option temp` before the reset left the run at the corner's temperature).
        lines += [f"alterparam vsup={vdd}", "reset", f"option temp={temp}",
                  # a 5 us step limit: with 10 us the reading at the lowest code wandered by
                  # 0.2 mV in some mismatch samples (an integration artefact; design notes)
                  f"tran 2u {t_stop(count):.6e} 0 5u"]
        lines.append(f"meas tran vsup_{cond} find v(vdd) at={T_START - T_STEP / 2:.6e}")
        for diode in ("acn", "acp"):
            if cond == "test":
                steps = [(str(s + 4), step_start(diode, s)) for s in CODES]
            else:
                steps = [(step, use_step_start(diode, step)) for step in USE_STEPS]
            for index, t0 in steps:
                tag = f"{cond}_{diode}_{index}"
                lines.append(f"meas tran e_{tag} find v({diode}) at={t0 + T_STEP:.6e}")
                lines.append(f"meas tran m_{tag} find v({diode}) at={t0 + 0.75 * T_STEP:.6e}")
        if cond == "test":
            for diode in ("acn", "acp"):
                lines += pick_lines(diode)
    lines += ["alterparam phase=1"]
    for side, diode in ((1, "acn"), (-1, "acp")):
        lines += [f"alterparam side={side}", "reset", f"option temp={use_temp}",
                  # the step limit of benches/turn_off.spice
                  f"tran 0.1u {stop:.6e} 0 1u",
                  f"let gate_v = v(xdut.xad{diode[-1]}.g)",
                  f"let drain_v = v({diode})",
                  f"let back_a = i(vm{diode[-1]})",
                  f"wrdata {TURN_OFF_FILE.format(diode=diode)} gate_v drain_v back_a"]
    lines += ["echo TRIMDONE", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_readings(text):
    """Readings from the run's log: {(cond, diode, key): (volts at end, volts at 3/4)}, key the
    code s at test and the step ("zero", "pick") in use.

    They are the deck's measure lines e_COND_DIODE_K and m_COND_DIODE_K, K = s + 4 at test and
    the step's name in use, and vsup_COND, given as {(cond, 'vdd', 0): (volts, volts)} for the
    supply actually applied.
    Raises ValueError when a reading is missing, repeated or not a finite number, or when the
    run did not finish."""
    found = {}
    done = False
    for line in text.splitlines():
        if line.strip() == "TRIMDONE":
            done = True
            continue
        m = MEAS_RE.match(line)
        supply = SUPPLY_RE.match(line)
        if m:
            which, cond, diode, index, value = m.groups()
            if cond == "test" and index in [str(s + 4) for s in CODES]:
                key = (which, cond, diode, int(index) - 4)
            elif cond == "use" and index in USE_STEPS:
                key = (which, cond, diode, index)
            else:
                raise ValueError(f"garbled reading line: {line.strip()!r}")
        elif supply:
            cond, value = supply.groups()
            key = ("vdd", cond)
        else:
            continue
        try:
            volts = float(value)
        except ValueError as exc:
            raise ValueError(f"garbled reading line: {line.strip()!r}") from exc
        if not math.isfinite(volts):
            raise ValueError(f"reading is not a finite number: {line.strip()!r}")
        if key in found:
            raise ValueError(f"reading given twice: {line.strip()!r}")
        found[key] = volts
    if not done:
        raise ValueError("the simulation did not finish (no TRIMDONE line)")
    out = {}
    for cond in CONDITIONS:
        if ("vdd", cond) not in found:
            raise ValueError(f"readings missing, first the supply of {cond}")
        out[(cond, "vdd", 0)] = (found[("vdd", cond)], found[("vdd", cond)])
        for diode in DIODES:
            for s in (CODES if cond == "test" else USE_STEPS):
                pair = [found.get((which, cond, diode, s)) for which in ("e", "m")]
                if None in pair:
                    raise ValueError(f"readings missing, first {(cond, diode, s)}")
                out[(cond, diode, s)] = tuple(pair)
    return out


def parse_picks(text):
    """The codes that the deck picked and ran the turn-offs at: {diode: code}. Raises
    ValueError when one is missing, repeated, garbled or not a code."""
    picks = {}
    for line in text.splitlines():
        m = PICK_RE.match(line)
        if not m:
            continue
        diode, code = m.groups()
        try:
            value = float(code)
        except ValueError as exc:
            raise ValueError(f"garbled pick line: {line.strip()!r}") from exc
        if diode not in DIODES or value not in CODES:
            raise ValueError(f"garbled pick line: {line.strip()!r}")
        if diode in picks:
            raise ValueError(f"pick given twice: {line.strip()!r}")
        picks[diode] = int(value)
    missing = [d for d in DIODES if d not in picks]
    if missing:
        raise ValueError(f"no pick of the deck for {missing[0]}")
    return picks


def settled(readings, cond, diode, s, settle_mv=SETTLE_MV):
    """Whether a reading's end and three-quarter values agree within settle_mv."""
    v_end, v_mid = readings[(cond, diode, s)]
    return abs(v_end - v_mid) * 1e3 <= settle_mv


def offset_at(readings, cond, diode, s, settle_mv=SETTLE_MV):
    """The offset of one diode at code s (mV, positive = turns off before zero current).

    The loop regulates the drain at -Vos, so Vos = -V(D). Raises ValueError when the reading has
    not settled (its end and three-quarter values differ by more than settle_mv)."""
    v_end, v_mid = readings[(cond, diode, s)]
    if not settled(readings, cond, diode, s, settle_mv):
        raise ValueError(f"{cond} {diode} code {s}: not settled "
                         f"({v_mid * 1e3:.3f} mV then {v_end * 1e3:.3f} mV)")
    return -1e3 * v_end


def kicked(readings, cond, diode, s, kicked_mv=KICKED_MV):
    """Whether a reading sits in the kick's second state: an offset above kicked_mv."""
    return -1e3 * readings[(cond, diode, s)][0] > kicked_mv


def usable(readings, cond, diode, s):
    return settled(readings, cond, diode, s) and not kicked(readings, cond, diode, s)


def usable_offsets(readings, diode):
    """{code: test offset (mV)} of the codes of one diode whose test reading settled outside
    the kicked state."""
    return {s: offset_at(readings, "test", diode, s) for s in CODES
            if usable(readings, "test", diode, s)}


def unusable_note(readings, cond, diode, s):
    v_end, v_mid = readings[(cond, diode, s)]
    if not settled(readings, cond, diode, s):
        return f"not settled ({v_mid * 1e3:.3f} mV then {v_end * 1e3:.3f} mV)"
    return f"kicked ({v_end * 1e3:.3f} mV, below {-KICKED_MV:g} mV)"


def _checked(offsets, codes):
    offs = np.asarray(offsets, dtype=float)
    codes = tuple(codes)
    if (offs.shape != (len(codes),) or not codes or not np.all(np.isfinite(offs))
            or len(set(codes)) != len(codes) or not set(codes) <= set(CODES)):
        raise ValueError(f"need one finite offset for each of the codes {codes!r}, "
                         f"got {offsets!r}")
    return offs, codes


def pick_code(offsets, codes=CODES, target_mv=TARGET_MV):
    """The code whose offset is nearest target_mv; offsets[k] is the offset of codes[k].

    A tie goes to the code nearer s = 0 (fewer trim switches on), then to the higher code."""
    offs, codes = _checked(offsets, codes)
    dist = np.abs(offs - target_mv)
    best = dist.min()
    ties = [s for s, d in zip(codes, dist) if np.isclose(d, best, rtol=0, atol=1e-9)]
    return min(ties, key=lambda s: (abs(s), -s))


def step_sizes_mv(offsets, codes=CODES):
    """Offset steps between consecutive codes, in the order of s (mV); a negative step is a
    code that is not monotonic. Where a code is left out, the step spans it."""
    offs, codes = _checked(offsets, codes)
    order = np.argsort(codes)
    return np.diff(offs[order])


def code_for_offset(offsets, codes=CODES, target_mv=TARGET_MV):
    """The (fractional) code at which the code-offset line crosses target_mv: a measure of
    where the part sits in the trim range (reported on stderr, not a figure)."""
    offs, codes = _checked(offsets, codes)
    order = np.argsort(codes)
    offs, levels = offs[order], np.array(codes, dtype=float)[order]
    if len(offs) < 2 or np.any(np.diff(offs) <= 0):
        return float("nan")
    f = interpolate.interp1d(offs, levels, bounds_error=False)
    return float(f(target_mv))


def reach_mv(offsets, codes=CODES):
    """How far the trim moves the offset each way from s = 0 (mV): (up, down), where up is
    offset(+3) - offset(0) and down is offset(0) - offset(-4); None where a code it needs is
    not among codes."""
    offs, codes = _checked(offsets, codes)
    at = dict(zip(codes, offs))
    top, bottom = max(CODES), min(CODES)
    up = float(at[top] - at[0]) if top in at and 0 in at else None
    down = float(at[0] - at[bottom]) if bottom in at and 0 in at else None
    return up, down


def chosen_code(readings, diode):
    """The code that the procedure picks for one diode from its test readings: the usable
    code nearest TARGET_MV. Raises ValueError when no usable code lies inside WINDOW_MV."""
    offsets = usable_offsets(readings, diode)
    codes = sorted(offsets)
    if not any(WINDOW_MV[0] <= offsets[s] <= WINDOW_MV[1] for s in codes):
        raise ValueError(f"{diode}: no usable code inside {WINDOW_MV[0]:g} to "
                         f"{WINDOW_MV[1]:g} mV at the test condition")
    return pick_code([offsets[s] for s in codes], codes)


def check_picks(readings, picks):
    """The deck ran the turn-offs at the codes it picked itself; they must be the codes that
    pick_code gives from the same readings. Raises ValueError on any disagreement."""
    for diode in DIODES:
        want = chosen_code(readings, diode)
        if picks[diode] != want:
            raise ValueError(f"{diode}: the deck picked code {picks[diode]}, the procedure "
                             f"picks {want}")


def figures(readings):
    """The printed figures from a run's readings and the notes for stderr:
    ([(name, value), ...], [note, ...]).

    A code whose test reading has not settled or is kicked is unusable: the part is trimmed
    from the rest, and a figure that needs that code is left out for that diode with a note.
    The least step is taken between consecutive usable codes. Raises ValueError when a diode
    has no usable code inside WINDOW_MV, or when its chosen code's reading in use has not
    settled or is kicked."""
    out_off, out_code, out_up, out_down, out_step, notes = [], [], [], [], [], []
    for diode in DIODES:
        offsets = usable_offsets(readings, diode)
        codes = sorted(offsets)
        offs = [offsets[s] for s in codes]
        for s in CODES:
            if s not in offsets:
                notes.append(f"{diode} code {s} unusable, test reading "
                             + unusable_note(readings, "test", diode, s))
        s = chosen_code(readings, diode)
        if kicked(readings, "use", diode, "pick"):
            raise ValueError(f"use {diode} code {s}: "
                             + unusable_note(readings, "use", diode, "pick"))
        try:
            out_off.append(("offset_mv", offset_at(readings, "use", diode, "pick")))
        except ValueError:
            raise ValueError(f"use {diode} code {s}: "
                             + unusable_note(readings, "use", diode, "pick")) from None
        out_code.append(("code", float(s)))
        up, down = reach_mv(offs, codes)
        for name, value, out in (("reach_up_mv", up, out_up), ("reach_down_mv", down, out_down)):
            if value is None:
                notes.append(f"{diode}: no {name}, a code it needs is unusable")
            else:
                out.append((name, value))
        if len(codes) < 2:
            notes.append(f"{diode}: no step_min_mv, fewer than two usable codes")
        else:
            out_step.append(("step_min_mv", float(step_sizes_mv(offs, codes).min())))
    untrimmed = []
    if usable(readings, "use", "acn", "zero"):
        untrimmed.append(("offset_untrimmed_mv", offset_at(readings, "use", "acn", "zero")))
    else:
        notes.append("acn: no offset_untrimmed_mv, its reading in use at s = 0 "
                     + unusable_note(readings, "use", "acn", "zero"))
    return (out_off + out_code + untrimmed + out_up + out_down + out_step), notes


def turn_off_figures(work):
    """Each diode's turn-off at its picked code from the deck's files in work:
    ([(name, value), ...], [note, ...]) with lead_us and qback_nc, one each a diode in the
    order of DIODES. Raises ValueError when a file is missing or garbled, or a turn-off cannot
    be found."""
    leads, charges, notes = [], [], []
    for diode in DIODES:
        path = os.path.join(work, TURN_OFF_FILE.format(diode=diode))
        try:
            with open(path) as f:
                wave = read_wave(f.read(), turn_off.WAVE_COLUMNS)
            lead_us, qback_nc, found = turn_off.turn_off(wave)
        except OSError as exc:
            raise ValueError(f"{diode} turn-off: {exc}") from exc
        except (ValueError, NotFound) as exc:
            raise ValueError(f"{diode} turn-off: {exc}") from exc
        leads.append(("lead_us", lead_us))
        charges.append(("qback_nc", qback_nc))
        notes.append(f"{diode} turn-off at the picked code, lead {lead_us:.2f} us, charge back "
                     f"{qback_nc:.6f} nC" + "".join(f"; {note}" for note in found))
    return charges + leads, notes


def run(env=os.environ, root=None):
    root = root or os.getcwd()
    try:
        header, netlist, work = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"]
        use_temp, use_vdd = float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])
    except (KeyError, ValueError) as exc:
        raise SystemExit(f"trim.py: needs SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR, "
                         f"SIGNOFF_TEMP and SIGNOFF_VDD ({exc!r})")
    for p in (header, netlist):
        if not os.path.isfile(p):
            raise SystemExit(f"trim.py: missing file {p}")
    deck = os.path.join(work, "trim.spice")
    log = os.path.join(work, "trim_ngspice.log")
    with open(deck, "w") as f:
        f.write(build_deck(header, netlist, root, use_temp, use_vdd))
    try:
        proc = subprocess.run(["ngspice", "-b", deck], cwd=work, capture_output=True, text=True,
                              timeout=NGSPICE_TIMEOUT_S)
    except FileNotFoundError:
        raise SystemExit("trim.py: ngspice is not installed")
    except subprocess.TimeoutExpired:
        raise SystemExit(f"trim.py: ngspice did not finish in {NGSPICE_TIMEOUT_S} s")
    text = proc.stdout + proc.stderr
    with open(log, "w") as f:
        f.write(text)
    if proc.returncode != 0:
        raise SystemExit(f"trim.py: ngspice exited {proc.returncode}; see {log}")
    try:
        readings = parse_readings(text)
        for cond, vdd in (("test", TEST_VDD_V), ("use", use_vdd)):
            applied = readings[(cond, "vdd", 0)][0]
            if abs(applied - vdd) > 0.01:
                raise ValueError(f"{cond}: VDD is {applied} V, not {vdd} V")
        figs, notes = figures(readings)
        check_picks(readings, parse_picks(text))
        turn_figs, turn_notes = turn_off_figures(work)
    except ValueError as exc:
        raise SystemExit(f"trim.py: {exc}; see {log}")

    # No '=' on these lines: every 'name = number' line of a bench's output is a figure.
    for diode in DIODES:
        offsets = usable_offsets(readings, diode)
        codes = sorted(offsets)
        crossing = code_for_offset([offsets[s] for s in codes], codes)
        print(f"trim.py: {diode} test offsets in mV, codes -4 to +3: "
              + " ".join(f"{offsets[s]:.2f}" if s in offsets else "unusable" for s in CODES)
              + f"; 20 mV falls at code {crossing:.2f}", file=sys.stderr)
    for note in notes + turn_notes:
        print(f"trim.py: {note}", file=sys.stderr)
    for name, value in figs:
        print(f"{name} = {value:.4f}")
    for name, value in turn_figs:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run()
