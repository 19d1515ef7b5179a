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
CODES             = tuple(range(-4, 4))
DIODES            = ("acp", "acn")   # order of the printed figures
CONDITIONS        = ("test", "use")

# --- timeline of one transient (s) ------------------------------------------------------------
# Each reading is taken at the end of its step and at three quarters of it, and the two must
# agree within SETTLE_MV. The first code of each diode waits longer (T_START, T_SWAP) because
# its op-amp comes out of saturation there.
T_RAMP            = 100e-6
T_START           = 4.5e-3
T_STEP            = 1.5e-3
T_SWAP            = 1.5e-3
T_EDGE            = 2e-6
SETTLE_MV         = 0.2
NGSPICE_TIMEOUT_S = 600

READ_RE = re.compile(r"^TRIMREAD\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def code_bits(s):
    """Trim pin levels (T2, T1, T0) of code s: 3-bit two's complement, s = -4*T2 + 2*T1 + T0."""
    if s not in CODES:
        raise ValueError(f"code {s} is outside -4..+3")
    u = s & 0b111
    return (u >> 2) & 1, (u >> 1) & 1, u & 1


def step_start(diode, s):
    """Start time of the step that reads diode at code s (ACN first, then ACP)."""
    k = CODES.index(s) + (0 if diode == "acn" else len(CODES))
    return T_START + k * T_STEP + (0.0 if diode == "acn" else T_SWAP)


def code_start(diode, s):
    """Time at which the trim pins take code s for diode: its step's start, except the ACP
    diode's first code, which is set at the current's reversal, T_SWAP earlier."""
    if diode == "acp" and s == CODES[0]:
        return step_start(diode, s) - T_SWAP
    return step_start(diode, s)


def t_stop():
    # 100 us past the last reading: a measure at the very last time point fails in ngspice
    return T_START + 2 * len(CODES) * T_STEP + T_SWAP + 100e-6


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


def current_pwl():
    """Forced current from ACN to ACP: +I while ACN is tested, -I while ACP is."""
    t_rev = code_start("acp", CODES[0])
    i = TEST_CURRENT_A
    return _pwl([(0.0, 0), (T_RAMP, f"{i:.6e}"), (t_rev, f"{i:.6e}"),
                 (t_rev + 10 * T_EDGE, f"{-i:.6e}")])


def build_deck(header, netlist, root, use_temp, use_vdd):
    """The ngspice deck of one part: the test readings, then the readings in use."""
    lines = [
        "* wakrect production trim, test configuration (written by trim/trim.py)",
        f".include {header}",
        f".include {netlist}",
        f".include {os.path.join(root, 'ip', 'wakrect.spice')}",
        f".param vsup={TEST_VDD_V}",
        "Xdut ACP ACN VOUT VDD 0 TP2 TP1 TP0 TN2 TN1 TN0 wakrect",
        "* Tester: VOUT and VDD forced by two channels (1 ohm contact each), the forced current",
        "* from ACN to ACP (output resistance 100 MOhm), 100 pF of probe and cable a terminal.",
        f"VOUTF vof 0 pwl(0 0 {T_RAMP:.6e} {{vsup}})",
        "ROUTF vof VOUT 1",
        f"VDDF vdf 0 pwl(0 0 {T_RAMP:.6e} {{vsup}})",
        "RDDF vdf VDD 1",
        f"ITST ACN ACP {current_pwl()}",
        "RITST ACN ACP 100meg",
        "CPRP ACP 0 100p",
        "CPRN ACN 0 100p",
        "* Trim pins: both words follow one sequence, each pin through 10 kOhm.",
    ]
    for bit in (2, 1, 0):
        lines.append(f"VT{bit} t{bit}f 0 {trim_pin_pwl(bit)}")
        lines.append(f"RTP{bit} t{bit}f TP{bit} 10k")
        lines.append(f"RTN{bit} t{bit}f TN{bit} 10k")
    lines += [".control", "set num_threads=1", "save v(acp) v(acn) v(vdd)"]
    for cond, temp, vdd in (("test", TEST_TEMP_C, TEST_VDD_V), ("use", use_temp, use_vdd)):
        # `reset` restores the options of the deck, so the temperature is set after it
        # (an `option temp` before the reset left the run at the corner's temperature).
        lines += [f"alterparam vsup={vdd}", "reset", f"option temp={temp}",
                  # a 5 us step limit: with 10 us the reading at the lowest code wandered by
                  # 0.2 mV in some mismatch samples (an integration artefact; design notes)
                  f"tran 2u {t_stop():.6e} 0 5u"]
        lines.append(f"meas tran vsup_{cond} find v(vdd) at={T_START - T_STEP / 2:.6e}")
        lines.append(f'echo "TRIMREAD {cond} vdd 0 $&vsup_{cond} $&vsup_{cond}"')
        for diode in ("acn", "acp"):
            for s in CODES:
                t_end = step_start(diode, s) + T_STEP
                t_mid = step_start(diode, s) + 0.75 * T_STEP
                tag = f"{cond}_{diode}_{s + 4}"
                lines.append(f"meas tran e_{tag} find v({diode}) at={t_end:.6e}")
                lines.append(f"meas tran m_{tag} find v({diode}) at={t_mid:.6e}")
                lines.append(f'echo "TRIMREAD {cond} {diode} {s} $&e_{tag} $&m_{tag}"')
    lines += ["echo TRIMDONE", ".endc", ".end", ""]
    return "\n".join(lines)


def parse_readings(text):
    """Readings from the run's log: {(cond, diode, code): (volts at end, volts at 3/4)}.

    Also {(cond, 'vdd', 0): ...} for the supply actually applied. Raises ValueError when a
    reading is missing, repeated or not a finite number, or when the run did not finish."""
    out = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if line == "TRIMDONE":
            done = True
            continue
        if not line.startswith("TRIMREAD"):
            continue
        m = READ_RE.match(line)
        if not m:
            raise ValueError(f"garbled reading line: {line!r}")
        cond, diode, code, v_end, v_mid = m.groups()
        try:
            key = (cond, diode, int(code))
            vals = (float(v_end), float(v_mid))
        except ValueError as exc:
            raise ValueError(f"garbled reading line: {line!r}") from exc
        if not all(math.isfinite(v) for v in vals):
            raise ValueError(f"reading is not a finite number: {line!r}")
        if key in out:
            raise ValueError(f"reading given twice: {line!r}")
        out[key] = vals
    if not done:
        raise ValueError("the simulation did not finish (no TRIMDONE line)")
    want = [(c, "vdd", 0) for c in CONDITIONS]
    want += [(c, d, s) for c in CONDITIONS for d in DIODES for s in CODES]
    missing = [k for k in want if k not in out]
    if missing:
        raise ValueError(f"{len(missing)} readings missing, first {missing[0]}")
    return out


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


def usable_offsets(readings, diode, settle_mv=SETTLE_MV):
    """{code: test offset (mV)} of the codes of one diode whose test reading settled."""
    return {s: offset_at(readings, "test", diode, s, settle_mv) for s in CODES
            if settled(readings, "test", diode, s, settle_mv)}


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


def figures(readings):
    """The printed figures from a run's readings and the notes for stderr:
    ([(name, value), ...], [note, ...]).

    A code whose test reading has not settled is unusable: the part is trimmed from the rest,
    and a figure that needs that code is left out for that diode with a note. The least step
    is taken between consecutive usable codes. Raises ValueError when a diode has no usable
    code inside WINDOW_MV, or when its chosen code's reading in use has not settled."""
    out_off, out_code, out_up, out_down, out_step, notes = [], [], [], [], [], []
    for diode in DIODES:
        usable = usable_offsets(readings, diode)
        codes = sorted(usable)
        offs = [usable[s] for s in codes]
        for s in CODES:
            if s not in usable:
                v_end, v_mid = readings[("test", diode, s)]
                notes.append(f"{diode} code {s} unusable, test reading not settled "
                             f"({v_mid * 1e3:.3f} mV then {v_end * 1e3:.3f} mV)")
        inside = [s for s in codes if WINDOW_MV[0] <= usable[s] <= WINDOW_MV[1]]
        if not inside:
            raise ValueError(f"{diode}: no usable code inside {WINDOW_MV[0]:g} to "
                             f"{WINDOW_MV[1]:g} mV at the test condition")
        s = pick_code(offs, codes)
        out_off.append(("offset_mv", offset_at(readings, "use", diode, s)))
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
    if settled(readings, "use", "acn", 0):
        untrimmed.append(("offset_untrimmed_mv", offset_at(readings, "use", "acn", 0)))
    else:
        notes.append("acn: no offset_untrimmed_mv, its reading in use at s = 0 not settled")
    return (out_off + out_code + untrimmed + out_up + out_down + out_step), notes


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
    except ValueError as exc:
        raise SystemExit(f"trim.py: {exc}; see {log}")

    # No '=' on these lines: every 'name = number' line of a bench's output is a figure.
    for diode in DIODES:
        usable = usable_offsets(readings, diode)
        codes = sorted(usable)
        crossing = code_for_offset([usable[s] for s in codes], codes)
        print(f"trim.py: {diode} test offsets in mV, codes -4 to +3: "
              + " ".join(f"{usable[s]:.2f}" if s in usable else "unsettled" for s in CODES)
              + f"; 20 mV falls at code {crossing:.2f}", file=sys.stderr)
    for note in notes:
        print(f"trim.py: {note}", file=sys.stderr)
    for name, value in figs:
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    run()
