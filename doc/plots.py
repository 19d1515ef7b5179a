#!/usr/bin/env python3
# ==========================================================================================
# plots.py: writes the generated PNGs of the datasheet
# ==========================================================================================

import argparse
import math
import os
import re
import sys

import numpy as np
import matplotlib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))),
                                "model"))
import model_bench  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

# --- picture ------------------------------------------------------------------------------
FIGSIZE_IN        = (6.0, 4.0)
DPI               = 100
MAX_BYTES         = 200_000

# --- bench conditions ---------------------------------------------------------------------
CORNERS           = ("tt", "ss_cold", "ff_hot")
RLOAD_NOMINAL     = 95e3        # the amplitude sweep's load
LOAD_RANGE        = (20e3, 1e6)
LOAD_TICKS        = (20e3, 50e3, 100e3, 200e3, 500e3, 1e6)
OFFSET_LIMITS_MV  = (12.0, 28.0)
GATE_THRESHOLD_V  = 0.5         # the harvest bench's gate level for on and off
CYCLES_TOLERANCE  = 1.0         # plotted against printed start-up time, 20 points a cycle

CORNER_STYLE = {
    "tt":      {"linestyle": "-",  "marker": "o"},
    "ss_cold": {"linestyle": "--", "marker": "v"},
    "ff_hot":  {"linestyle": ":",  "marker": "^"},
}
CORNER_COLOUR = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

HEADER_RE = re.compile(r"^(\w+)\s+(\w+)((?:\s+\w+=\S+)*)\s*:\s*(.*)$")
FIGURE_RE = re.compile(r"^(\w+)=(\S+)$")
LOG_FIGURE_RE = re.compile(r"^(\w+)\s*=\s*(.*?)\s*$")
YIELD_RUN_RE = re.compile(r"^(\w+?)_vdd_([\d.]+)_sample_(\d+)$")


class PlotError(Exception):
    """A plot that can't be written."""


class PlotInputError(PlotError, ValueError):
    """An input that can't be read: missing, garbled or incomplete."""


# ==========================================================================================
# Readers
# ==========================================================================================

def spice_number(text):
    """A number as the tools print it, with an optional SPICE scale suffix (20k, 1meg)."""
    try:
        return model_bench.spice_number(text)
    except ValueError as exc:
        raise PlotInputError(str(exc)) from exc


def read_text(path, what):
    if not os.path.isfile(path):
        raise PlotInputError(f"no {what}: {path} is missing")
    with open(path) as f:
        return f.read()


# --- model sweep summary ------------------------------------------------------------------

def parse_summary(text, bench="model", by=("rload", "vpp")):
    """Points of a model sweep's summary.

    Returns (points, failures): points maps the corner and the values of the settings in by,
    (corner, rload, vpp) by default, to the line's figures, and failures maps the same key to
    the text of a line without figures (a failed run). Lines of other benches and signoff's
    own lines are skipped; a line of this bench that can't be read, or whose settings are not
    those of by, raises PlotInputError, as does a summary with no line of this bench."""
    points, failures = {}, {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.startswith(bench + " "):
            continue
        where = f"line {number}"
        m = HEADER_RE.match(line)
        if not m:
            raise PlotInputError(f"{where}: garbled summary line: {line!r}")
        corner, settings, rest = m.group(2), m.group(3).split(), m.group(4).strip()
        at = {}
        for item in settings:
            name, value = item.split("=", 1)
            at[name] = spice_number(value)
        if sorted(at) != sorted(by):
            wanted = " and ".join(f"{name}=" for name in by)
            raise PlotInputError(f"{where}: needs {wanted} alone: {line!r}")
        key = (corner,) + tuple(at[name] for name in by)
        if key in points or key in failures:
            raise PlotInputError(f"{where}: point given twice: {line!r}")

        if not re.match(r"^\w+=", rest):
            failures[key] = rest or "no figures"
            continue
        figures = {}
        for item in rest.split(","):
            f = FIGURE_RE.match(item.strip())
            if not f:
                raise PlotInputError(f"{where}: garbled figure {item.strip()!r}")
            if ".." in f.group(2):
                raise PlotInputError(f"{where}: several values of {f.group(1)}, not one")
            try:
                figures[f.group(1)] = spice_number(f.group(2))
            except PlotInputError as exc:
                raise PlotInputError(f"{where}: {exc}") from exc
        # a circuit the model cannot take prints its block figures and no efficiency at all
        if not {"efficiency_pct", "efficiency_sim_pct"} & set(figures):
            failures[key] = "no model, only " + ", ".join(sorted(figures))
            continue
        for name in ("efficiency_pct", "efficiency_sim_pct"):
            if name not in figures:
                raise PlotInputError(f"{where}: no {name}: {line!r}")
        points[key] = figures
    if not points and not failures:
        raise PlotInputError(f"no '{bench}' line in the summary")
    return points, failures


def absent_points(points, failures, corner="tt"):
    """Points of the full grid (every load and amplitude of the sweep) that have no line at
    corner, which is swept in full."""
    keys = list(points) + list(failures)
    loads = {k[1] for k in keys}
    amplitudes = {k[2] for k in keys}
    return sorted((corner, r, v) for r in loads for v in amplitudes
                  if (corner, r, v) not in points and (corner, r, v) not in failures)


def read_summary(path, by=("rload", "vpp")):
    return parse_summary(read_text(path, "model sweep summary"), by=by)


# --- trim yield run -----------------------------------------------------------------------

def parse_trim_log(text):
    """Figures of one trim run's command.log: (trimmed offsets of both diodes, untrimmed
    offset), in mV. A log without any figure is a failed run: returns None. A figure that
    can't be read, a stray line among figures or a wrong count of them raises PlotInputError."""
    figures, stray = {}, []
    for line in text.splitlines():
        m = LOG_FIGURE_RE.match(line)
        if m:
            figures.setdefault(m.group(1), []).append(spice_number(m.group(2)))
        elif line.strip() and not line.startswith("trim.py:"):
            stray.append(line)
    if not figures:
        return None
    if stray:
        raise PlotInputError(f"garbled line: {stray[0]!r}")
    trimmed = figures.get("offset_mv", [])
    untrimmed = figures.get("offset_untrimmed_mv", [])
    if len(trimmed) != 2 or len(untrimmed) != 1:
        raise PlotInputError(f"expected 2 offset_mv and 1 offset_untrimmed_mv, got "
                             f"{len(trimmed)} and {len(untrimmed)}")
    return trimmed, untrimmed[0]


def describe_yield(runs):
    """Words for the runs of a yield folder named CORNER_vdd_V_sample_N: the corners, the
    supplies and the samples at each; or just their count for other names."""
    found = [YIELD_RUN_RE.match(run) for run in runs]
    if not all(found):
        return f"{len(runs)} runs"
    corners = sorted({m.group(1) for m in found})
    supplies = sorted({float(m.group(2)) for m in found})
    samples = len(runs) // (len(corners) * len(supplies))
    return (f"{samples} samples at {', '.join(corners)}, VDD "
            + ", ".join(f"{v:g}" for v in supplies) + " V")


def failure_reason(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "empty log"


def read_yield(folder):
    """The offsets of every run in a yield folder (one subfolder a run, each with its
    command.log). Returns (trimmed, untrimmed, failed, runs): two arrays in mV, a list of
    (run, reason) for the runs that gave no figures, and the names of all runs."""
    if not os.path.isdir(folder):
        raise PlotInputError(f"no yield run folder: {folder} is missing")
    runs = sorted(d for d in os.listdir(folder) if os.path.isdir(os.path.join(folder, d)))
    if not runs:
        raise PlotInputError(f"no runs in {folder}")
    trimmed, untrimmed, failed = [], [], []
    for run in runs:
        path = os.path.join(folder, run, "command.log")
        text = read_text(path, "command.log")
        try:
            figures = parse_trim_log(text)
        except PlotInputError as exc:
            raise PlotInputError(f"{path}: {exc}") from exc
        if figures is None:
            failed.append((run, failure_reason(text)))
            continue
        trimmed.extend(figures[0])
        untrimmed.append(figures[1])
    return np.array(trimmed), np.array(untrimmed), failed, runs


# --- waveform files and run logs ----------------------------------------------------------

def read_wrdata(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames:
    {name: array} for the scale and each of names."""
    text = read_text(path, "waveform file")
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise PlotInputError(f"{path}: empty")
    header = lines[0].split()
    for name in names:
        if name not in header:
            raise PlotInputError(f"{path}: no column {name} (header {header})")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as exc:
        raise PlotInputError(f"{path}: garbled data ({exc})") from exc
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise PlotInputError(f"{path}: expected rows of {len(header)} numbers")
    if not np.all(np.isfinite(data)):
        raise PlotInputError(f"{path}: a value is not finite")
    return {name: data[:, header.index(name)] for name in [header[0]] + list(names)}


def read_run_figures(path):
    """The figures a bench printed in its run.log, 'name = number': {name: value}."""
    figures = {}
    for line in read_text(path, "run log").splitlines():
        m = LOG_FIGURE_RE.match(line)
        if not m:
            continue
        try:
            figures[m.group(1)] = spice_number(m.group(2))
        except PlotInputError:
            continue
    return figures


def run_folder(root, bench, corner):
    """The folder of one run of signoff sim --out root at corner, with no setting moved."""
    path = os.path.join(root, "spec", bench, corner)
    if not os.path.isdir(path):
        raise PlotInputError(f"no {bench} run at {corner}: {path} is missing")
    return path


def crossing_time(x, y, level, rising):
    """The first x where y crosses level (linear between samples), or None."""
    above = y >= level if rising else y <= level
    index = np.nonzero(above[1:] & ~above[:-1])[0]
    if index.size == 0:
        return None
    i = index[0]
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def startup_crossing(wave, figures, where):
    """Cycles at which the start-up waveform first reaches 90% of the bench's final output,
    checked against the bench's own cycles_to_90; raises PlotInputError when they disagree
    by more than CYCLES_TOLERANCE or when either is missing."""
    for name in ("vout_final_v", "cycles_to_90"):
        if name not in figures:
            raise PlotInputError(f"{where}: the bench printed no {name}")
    level = 0.9 * figures["vout_final_v"]
    crossing = crossing_time(wave["cycles"], wave["vout_v"], level, rising=True)
    if crossing is None:
        raise PlotInputError(f"{where}: the waveform never reaches {level:.3f} V")
    if abs(crossing - figures["cycles_to_90"]) > CYCLES_TOLERANCE:
        raise PlotInputError(f"{where}: the waveform reaches 90% at {crossing:.2f} cycles, "
                             f"the bench printed {figures['cycles_to_90']:.2f}")
    return crossing


def turn_off_times(wave, where):
    """(gate off, current zero, reverse peak) of a turn-off window: the time the gate falls
    through GATE_THRESHOLD_V, the time the bridge current first falls through zero (s), and the
    largest reverse current after that zero (A, positive)."""
    time = wave["time"]
    gate_off = crossing_time(time, wave["gate_v"], GATE_THRESHOLD_V, rising=False)
    if gate_off is None or wave["gate_v"][0] < GATE_THRESHOLD_V:
        raise PlotInputError(f"{where}: the gate does not turn off in the window")
    current_zero = crossing_time(time, wave["bridge_a"], 0.0, rising=False)
    if current_zero is None or wave["bridge_a"][0] <= 0:
        raise PlotInputError(f"{where}: the bridge current does not fall through zero")
    reverse = max(0.0, -float(wave["bridge_a"][time >= current_zero].min()))
    return gate_off, current_zero, reverse


# ==========================================================================================
# Plots
# ==========================================================================================

def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = os.path.getsize(path)
    if size >= MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, above {MAX_BYTES}")
    print(f"plots: wrote {path}, {size} bytes")


def ohms(value):
    if value >= 1e6:
        return f"{value / 1e6:g} MOhm"
    if value >= 1e3:
        return f"{value / 1e3:g} kOhm"
    return f"{value:g} Ohm"


def describe(key):
    corner, rload, vpp = key
    return f"{corner} {ohms(rload)} {vpp:g} Vpp"


def missing_note(missing):
    if not missing:
        return ""
    if len(missing) <= 2:
        return "\nmissing: " + ", ".join(describe(k) for k in missing)
    return f"\n{len(missing)} points missing (listed on stdout)"


def efficiency_plots(summary, out_folder):
    points, failures = read_summary(summary)
    missing = sorted(failures) + absent_points(points, failures)
    for key in sorted(failures):
        print(f"plots: missing {describe(key)}: {failures[key]}")
    for key in absent_points(points, failures):
        print(f"plots: missing {describe(key)}: no line in {summary}")
    corners = [c for c in CORNERS if any(k[0] == c for k in points)]
    for corner in sorted({k[0] for k in points} - set(CORNERS)):
        print(f"plots: corner {corner} of {summary} is not plotted")
    subtitle = (f"model sweep {summary}\n"
                "lines model, markers transistors (extracted active diode)")

    # efficiency against load, one colour an amplitude
    figure, axes = plt.subplots(figsize=FIGSIZE_IN)
    amplitudes = sorted({k[2] for k in points})
    colours = plt.cm.viridis(np.linspace(0, 0.9, len(amplitudes)))
    for vpp, colour in zip(amplitudes, colours):
        for corner in corners:
            keys = sorted(k for k in points if k[0] == corner and k[2] == vpp)
            if not keys:
                continue
            loads = [k[1] / 1e3 for k in keys]
            style = CORNER_STYLE[corner]
            label = f"{vpp:g} Vpp" if corner == "tt" else None
            axes.plot(loads, [points[k]["efficiency_pct"] for k in keys], color=colour,
                      linestyle=style["linestyle"], label=label)
            axes.plot(loads, [points[k]["efficiency_sim_pct"] for k in keys], color=colour,
                      linestyle="none", marker=style["marker"], markersize=4)
    for corner in corners:
        style = CORNER_STYLE[corner]
        axes.plot([], [], color="grey", linestyle=style["linestyle"], marker=style["marker"],
                  label=corner)
    axes.set_xscale("log")
    axes.set_xlim(LOAD_RANGE[0] / 1.1e3, LOAD_RANGE[1] * 1.1e-3)
    axes.xaxis.set_major_locator(ticker.FixedLocator([r / 1e3 for r in LOAD_TICKS]))
    axes.xaxis.set_major_formatter(ticker.FormatStrFormatter("%g"))
    axes.xaxis.set_minor_formatter(ticker.NullFormatter())
    axes.set_xlabel("load resistance (kOhm)")
    axes.set_ylabel("conversion efficiency (%)")
    axes.set_title("Efficiency against load, 200 Hz source behind 25 nF\n" + subtitle
                   + missing_note(missing), fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    save(figure, os.path.join(out_folder, "efficiency_vs_load.png"))

    # efficiency against amplitude at the nominal load
    at_nominal = {k: v for k, v in points.items() if math.isclose(k[1], RLOAD_NOMINAL)}
    if not at_nominal:
        raise PlotInputError(f"{summary}: no point at rload={RLOAD_NOMINAL:g}")
    missing_nominal = [k for k in missing if math.isclose(k[1], RLOAD_NOMINAL)]
    figure, axes = plt.subplots(figsize=FIGSIZE_IN)
    for corner in corners:
        keys = sorted(k for k in at_nominal if k[0] == corner)
        if not keys:
            continue
        style = CORNER_STYLE[corner]
        amplitudes = [k[2] for k in keys]
        axes.plot(amplitudes, [at_nominal[k]["efficiency_pct"] for k in keys],
                  color=CORNER_COLOUR[corner], linestyle=style["linestyle"],
                  label=f"{corner} model")
        axes.plot(amplitudes, [at_nominal[k]["efficiency_sim_pct"] for k in keys],
                  color=CORNER_COLOUR[corner], linestyle="none", marker=style["marker"],
                  label=f"{corner} transistors")
    axes.set_xlim(3, 9)
    axes.set_xlabel("source amplitude (V peak-to-peak)")
    axes.set_ylabel("conversion efficiency (%)")
    axes.set_title(f"Efficiency against amplitude, {RLOAD_NOMINAL / 1e3:g} kOhm load\n"
                   + subtitle + missing_note(missing_nominal), fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.01, 0.5))
    save(figure, os.path.join(out_folder, "efficiency_vs_amplitude.png"))


def offset_histogram(folder, out_folder):
    trimmed, untrimmed, failed, runs = read_yield(folder)
    for run, reason in failed:
        print(f"plots: yield run {run} failed and gave no figures: {reason}")
    for name, values in (("trimmed", trimmed), ("untrimmed", untrimmed)):
        outside = np.sum((values < OFFSET_LIMITS_MV[0]) | (values > OFFSET_LIMITS_MV[1]))
        print(f"plots: {name} offset, {values.size} values: mean {values.mean():.2f} mV, "
              f"sigma {values.std(ddof=1):.2f} mV, {values.min():.2f} to {values.max():.2f} mV, "
              f"{outside} outside {OFFSET_LIMITS_MV[0]:g} to {OFFSET_LIMITS_MV[1]:g} mV")

    figure, axes = plt.subplots(figsize=FIGSIZE_IN)
    low = min(OFFSET_LIMITS_MV[0], trimmed.min(), untrimmed.min()) - 2
    high = max(OFFSET_LIMITS_MV[1], trimmed.max(), untrimmed.max()) + 2
    bins = np.arange(math.floor(low), math.ceil(high) + 0.25, 0.25)
    axes.hist(untrimmed, bins=bins, color="tab:orange", alpha=0.6,
              label=f"untrimmed, ACN diode at code 0 ({untrimmed.size} values)")
    axes.hist(trimmed, bins=bins, color="tab:blue", alpha=0.6,
              label=f"trimmed, both diodes ({trimmed.size} values)")
    for limit in OFFSET_LIMITS_MV:
        axes.axvline(limit, color="black", linestyle="--", linewidth=1)
    axes.plot([], [], color="black", linestyle="--", linewidth=1,
              label=f"limits {OFFSET_LIMITS_MV[0]:g} and {OFFSET_LIMITS_MV[1]:g} mV")
    axes.set_xlabel("built-in offset (mV)")
    axes.set_ylabel("count per 0.25 mV")
    failed_note = f", {len(failed)} failed with no figures" if failed else ""
    axes.set_title(f"Built-in offset, trim yield run, {describe_yield(runs)}\n"
                   f"{len(runs) - len(failed)} of {len(runs)} runs{failed_note}, "
                   "extracted active diode", fontsize=9)
    axes.legend(fontsize=7, loc="upper right")
    save(figure, os.path.join(out_folder, "offset_histogram.png"))


def startup_plot(root, out_folder):
    figure, axes = plt.subplots(figsize=FIGSIZE_IN)
    for corner in CORNERS:
        folder = run_folder(root, "startup", corner)
        wave = read_wrdata(os.path.join(folder, "startup.txt"), ["cycles", "vout_v"])
        figures = read_run_figures(os.path.join(folder, "run.log"))
        startup_crossing(wave, figures, folder)
        final, cycles = figures["vout_final_v"], figures["cycles_to_90"]
        print(f"plots: startup {corner}: final output {final:.3f} V, 90% at {cycles:.2f} cycles")

        colour = CORNER_COLOUR[corner]
        axes.plot(wave["cycles"], wave["vout_v"], color=colour, linewidth=0.8,
                  label=f"{corner}: 90% at {cycles:.1f} cycles")
        axes.axhline(0.9 * final, color=colour, linestyle="--", linewidth=0.8)
    axes.plot([], [], color="grey", linestyle="--", linewidth=0.8,
              label="90% of each corner's final output")
    axes.set_xlim(0, wave["cycles"][-1])
    axes.set_ylim(bottom=0)
    axes.set_xlabel("input cycles (200 Hz)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title("Start-up from 0 V, startup bench, 6 Vpp, 95 kOhm and 1 uF\n"
                   "extracted active diode, schematic PMOS pair and reference", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7, loc="lower right")
    save(figure, os.path.join(out_folder, "startup.png"))


def turn_off_plot(root, out_folder):
    folder = run_folder(root, "harvest", "tt")
    if "chatter_count" not in read_run_figures(os.path.join(folder, "run.log")):
        raise PlotInputError(f"{folder}/run.log: the bench printed no figures")
    path = os.path.join(folder, "turn_off.txt")
    wave = read_wrdata(path, ["gate_v", "drain_v", "bridge_a"])
    gate_off, current_zero, reverse = turn_off_times(wave, path)
    t_us = (wave["time"] - gate_off) * 1e6
    zero_us = (current_zero - gate_off) * 1e6
    print(f"plots: turn-off at tt: the current reaches zero {-zero_us:.1f} us before the gate "
          f"falls through {GATE_THRESHOLD_V:g} V; reverse current up to {reverse * 1e9:.0f} nA")

    figure, (gate, drain, current) = plt.subplots(3, 1, sharex=True, figsize=FIGSIZE_IN)
    gate.plot(t_us, wave["gate_v"], color="tab:blue")
    gate.axhline(GATE_THRESHOLD_V, color="grey", linestyle=":", linewidth=0.8)
    gate.set_ylabel("gate (V)")
    drain.plot(t_us, wave["drain_v"] * 1e3, color="tab:red")
    drain.axhline(0, color="grey", linewidth=0.6)
    drain.set_ylabel("drain (mV)")
    current.plot(t_us, wave["bridge_a"] * 1e6, color="tab:green")
    current.axhline(0, color="grey", linewidth=0.6)
    current.set_ylabel("current (uA)")
    current.set_xlabel(f"time from the gate's fall through {GATE_THRESHOLD_V:g} V (us)")
    for axes in (gate, drain, current):
        axes.axvline(zero_us, color="black", linestyle="--", linewidth=0.8)
        axes.grid(True, alpha=0.3)
    current.set_xlim(t_us[0], t_us[-1])
    gate.set_title("ACN active diode turn-off, harvest bench, tt, 6 Vpp, 95 kOhm, extracted\n"
                   "active diode; dashed: zero of the bridge current", fontsize=9)
    save(figure, os.path.join(out_folder, "turn_off.png"))


# ==========================================================================================
# Command line
# ==========================================================================================

def main():
    parser = argparse.ArgumentParser(
        description="The datasheet's plots from the model sweep, the yield run and two benches")
    parser.add_argument("--summary", default="build/model-sweep/summary.txt")
    parser.add_argument("--yield-runs", default="build/yield/runs/spec/trim")
    parser.add_argument("--startup", default="build/plots/startup")
    parser.add_argument("--harvest", default="build/plots/harvest")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()

    steps = [(efficiency_plots, arguments.summary), (offset_histogram, arguments.yield_runs),
             (startup_plot, arguments.startup), (turn_off_plot, arguments.harvest)]
    errors = []
    for step, source in steps:
        try:
            step(source, arguments.out)
        except PlotError as exc:
            errors.append(f"plots: {step.__name__}: {exc}")
            print(errors[-1], file=sys.stderr)
    if errors:
        sys.exit(f"plots: {len(errors)} of {len(steps)} plots not written")


if __name__ == "__main__":
    main()
