"""LO limiter netlist"""

import re

from okelay.blocks import lo_limiter


def test_netlist_uses_primitives():
    text = lo_limiter.netlist("lo_limiter")
    subcircuits = re.findall(r"^\.subckt (\S+)", text, re.M)
    print(f"subcircuits: {subcircuits}")
    assert subcircuits[-1] == "lo_limiter"
    assert f".subckt lo_limiter {' '.join(lo_limiter.PORTS)}" in text
    assert len(re.findall(r"^XS\d ", text, re.M)) == len(lo_limiter.DEFAULT.stages)
    assert len(re.findall(r"^XT\d ", text, re.M)) == len(lo_limiter.DEFAULT.stages) + 2

    # The input stage is the offset-critical one, at 0.35 um or more
    pair = lo_limiter.DEFAULT.pair(lo_limiter.DEFAULT.stages[0])
    assert pair.length >= 350


def test_phases_are_alike():
    # The two output chains differ only in the nets they drive
    text = lo_limiter.netlist("lo_limiter")
    for stage in ("1", "2", "3"):
        p = re.search(rf"^XP{stage}P \S+ \S+ \S+ \S+ (.*)$", text, re.M).group(1)
        n = re.search(rf"^XP{stage}N \S+ \S+ \S+ \S+ (.*)$", text, re.M).group(1)
        assert p == n
    print("both phases drawn from the same sizes")
