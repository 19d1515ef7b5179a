#!/usr/bin/env python3
# ==========================================================================================
# sweep_report.py: model against transistors over the sweep
# ==========================================================================================

import argparse
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

from plots import PlotInputError, absent_points, read_summary  # noqa: E402

LIMIT_PTS = 3.0
TRIM_SETTINGS = ("rload", "vpp", "trim")


def disagreement(figures):
    """Model efficiency less the transistors', in points (signed)."""
    return figures["efficiency_pct"] - figures["efficiency_sim_pct"]


def worst_point(points):
    """The point whose model and transistor efficiencies differ most: (key, points)."""
    if not points:
        raise ValueError("no point of the sweep has figures")
    key = max(sorted(points), key=lambda k: abs(disagreement(points[k])))
    return key, disagreement(points[key])


def misses(points, failures, limit=LIMIT_PTS):
    """Points outside the limit, and runs that gave no figures: [(key, reason)]."""
    out = [(key, f"{disagreement(fig):+.2f} points")
           for key, fig in sorted(points.items()) if abs(disagreement(fig)) > limit]
    out += [(key, f"no figures: {text}") for key, text in sorted(failures.items())]
    return sorted(out)


def label(key):
    corner, rload, vpp, *code = key
    text = f"{corner}, {rload / 1e3:g} kOhm, {vpp:g} Vpp"
    return text + (f", s = {code[0]:+g}" if code else "")


def pair(figures, model, sim, digits):
    """'model / transistors' of two figures, blank where the run did not print them."""
    if model not in figures or sim not in figures:
        return ""
    return f"{figures[model]:.{digits}f} / {figures[sim]:.{digits}f}"


def table(points, failures):
    """Markdown table of the sweep, one row a point."""
    lines = ["| Corner | Load (kOhm) | Source (Vpp) | Model (%) | Transistors (%) | "
             "Difference (points) | VOUT model / transistors (V) |",
             "|---|---|---|---|---|---|---|"]
    for key in sorted(set(points) | set(failures)):
        corner, rload, vpp = key
        if key in failures:
            lines.append(f"| {corner} | {rload / 1e3:g} | {vpp:g} | | | no figures | |")
            continue
        fig = points[key]
        vout = f"{fig['vout_v']:.3f} / {fig['vout_sim_v']:.3f}" if "vout_v" in fig else ""
        lines.append(f"| {corner} | {rload / 1e3:g} | {vpp:g} | {fig['efficiency_pct']:.2f} | "
                     f"{fig['efficiency_sim_pct']:.2f} | {disagreement(fig):+.2f} | {vout} |")
    return "\n".join(lines)


def trim_table(points, failures):
    """Markdown table of the runs at other trim codes, one row a point, with the load power
    and the charge back, which the efficiency hides."""
    lines = ["| Corner | Load (kOhm) | Source (Vpp) | Trim code | Model (%) | "
             "Transistors (%) | Difference (points) | VOUT model / transistors (V) | "
             "Load power model / transistors (uW) | Charge back model / transistors (nC) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for key in sorted(set(points) | set(failures)):
        corner, rload, vpp, code = key
        where = f"| {corner} | {rload / 1e3:g} | {vpp:g} | {code:+g} |"
        if key in failures:
            lines.append(f"{where} | | no figures | | | |")
            continue
        fig = points[key]
        lines.append(f"{where} {fig['efficiency_pct']:.2f} | {fig['efficiency_sim_pct']:.2f} | "
                     f"{disagreement(fig):+.2f} | {pair(fig, 'vout_v', 'vout_sim_v', 3)} | "
                     f"{pair(fig, 'pload_uw', 'pload_sim_uw', 2)} | "
                     f"{pair(fig, 'qback_nc', 'qback_sim_nc', 3)} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="The model sweep against its limit")
    parser.add_argument("summary")
    parser.add_argument("--trim", help="summary of the runs at other trim codes")
    args = parser.parse_args(argv)
    try:
        points, failures = read_summary(args.summary)
        key, worst = worst_point(points)
        if args.trim:
            trim_points, trim_failures = read_summary(args.trim, by=TRIM_SETTINGS)
            trim_key, trim_worst = worst_point(trim_points)
    except (PlotInputError, ValueError) as exc:
        raise SystemExit(f"sweep_report.py: {exc}")

    print(table(points, failures))
    print()
    print(f"worst disagreement: {worst:+.2f} points at {label(key)} "
          f"({len(points)} points with figures, {len(failures)} without)")
    for absent in absent_points(points, failures):
        print(f"absent: {label(absent)} has no line")
    listed = misses(points, failures)
    if args.trim:
        print()
        print(trim_table(trim_points, trim_failures))
        print()
        print(f"worst disagreement at the trim codes: {trim_worst:+.2f} points at "
              f"{label(trim_key)} ({len(trim_points)} points with figures, "
              f"{len(trim_failures)} without)")
        listed += misses(trim_points, trim_failures)
    for miss_key, reason in listed:
        print(f"miss: {label(miss_key)}: {reason}")
    if not listed:
        print(f"every point within {LIMIT_PTS:g} points")


if __name__ == "__main__":
    main()
