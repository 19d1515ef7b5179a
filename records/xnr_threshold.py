#!/usr/bin/env python3
# ==========================================================================================
# xnr_threshold.py: extracted diode with the kick replica's threshold moved
# ==========================================================================================

import sys

REPLICA_GATE   = "g"
REPLICA_PAIR   = {"D", "xoa_wr"}      # the replica's terminals: the switch's drain and WR
SHIFTED_GATE   = "xnr_gate"
SHIFT_PARAM    = "xnr_shift"          # volts added to the replica's threshold


def shifted(text):
    """The extracted netlist with a source in series with the replica's gate; raises
    ValueError unless exactly one device is the replica."""
    lines = text.splitlines()
    found = []
    for k, line in enumerate(lines):
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X"):
            continue
        if "nfet" not in fields[5]:
            continue
        drain, gate, source = fields[1:4]
        if gate == REPLICA_GATE and {drain, source} == REPLICA_PAIR:
            found.append(k)
    if len(found) != 1:
        raise ValueError(f"{len(found)} devices with gate {REPLICA_GATE} between "
                         f"{sorted(REPLICA_PAIR)}, not one")
    k = found[0]
    fields = lines[k].split()
    fields[2] = SHIFTED_GATE
    # A positive shift lowers the replica's gate-source voltage, as a higher threshold does.
    lines[k:k + 1] = [" ".join(fields),
                      f"VXNR {REPLICA_GATE} {SHIFTED_GATE} {{{SHIFT_PARAM}}}"]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print("usage: xnr_threshold.py EXTRACTED.spice OUT.spice", file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as f:
            text = shifted(f.read())
        with open(argv[2], "w") as f:
            f.write(text)
    except (OSError, ValueError) as exc:
        print(f"xnr_threshold.py: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
