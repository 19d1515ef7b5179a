# ==========================================================================================
# test_harvest_deck.py: the harvest deck's settling cycles
# ==========================================================================================

import os
import re
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def deck_cycles(**settings):
    """Settling cycles and measured window start that ngspice computes from the harvest
    deck's own parameter lines, with some parameters set: (ncycle, tmeas in s)."""
    with open(os.path.join(ROOT, "benches", "harvest.spice")) as f:
        params = [line for line in f.read().splitlines() if line.startswith(".param")]
    params += [f".param {name}={value}" for name, value in settings.items()]
    lines = ["* harvest deck's parameters"] + params + [
        "VN n 0 {ncycle}", "RN n 0 1k", "VT t 0 {tmeas}", "RT t 0 1k",
        ".control", "op", "print v(n) v(t)", ".endc", ".end", ""]
    proc = subprocess.run(["ngspice", "-b", "-n"], input="\n".join(lines), capture_output=True,
                          text=True, timeout=60)
    found = dict(re.findall(r"^v\((\w)\)\s*=\s*(\S+)", proc.stdout, re.MULTILINE))
    assert set(found) == {"n", "t"}, proc.stdout + proc.stderr
    return float(found["n"]), float(found["t"])


@pytest.mark.parametrize("fsig, rload, cycles", [
    (200, "95k", 20),     # 33 ms is 6.6 cycles: 20 cycles, three time constants
    (400, "95k", 24),     # 19.8 ms is 7.9 cycles: three of them are 23.8
    (200, "1meg", 29),    # 47.6 ms at 1 MOhm, as the model bench settles
    (200, "50k", 20),
])
def test_settling_is_20_cycles_or_three_time_constants(fsig, rload, cycles):
    ncycle, tmeas = deck_cycles(fsig=fsig, rload=rload)
    assert ncycle == cycles
    assert tmeas == pytest.approx(cycles / fsig)


def test_settling_floor_follows_nsettle():
    assert deck_cycles(fsig=400, nsettle=30)[0] == 30
