"""LO limiter netlist"""

import re
from collections import Counter

import pytest

from okelay.blocks import lo_limiter

TEXT = lo_limiter.netlist("lo_limiter")


def top_lines():
    body = TEXT[TEXT.index(".subckt lo_limiter LOP"):]
    return [line.split() for line in body.splitlines() if line.startswith("X")]


def test_netlist_uses_primitives():
    subcircuits = re.findall(r"^\.subckt (\S+)", TEXT, re.M)
    print(f"subcircuits: {subcircuits}")
    assert subcircuits[-1] == "lo_limiter"
    assert f".subckt lo_limiter {' '.join(lo_limiter.PORTS)}" in TEXT
    assert len(re.findall(r"^XS\d ", TEXT, re.M)) == len(lo_limiter.DEFAULT.stages)
    assert len(re.findall(r"^XT\d ", TEXT, re.M)) == len(lo_limiter.DEFAULT.stages) + 2


def test_offset_critical_devices_are_long():
    # every pair and mirror load ahead of the CMOS inverters, and the input stage's area
    params = lo_limiter.DEFAULT
    pairs = [params.pair(stage) for stage in params.stages] + [params.converter("nmos"), params.converter("pmos")]
    lengths = [pair.length for pair in pairs]
    area = params.stages[0].width_um * params.stages[0].length_um
    print(f"lengths {lengths} nm, input stage W L {area:g} um2 per side")
    assert min(lengths) >= 350
    assert area >= 8.4


def test_stages_are_coupled_through_capacitors():
    # each pair input after the first is reached only by a coupling cap, its bias resistor and the pair
    lines = top_lines()
    inputs = [net for words in lines if re.match(r"XS\d|XC[pn]$", words[0]) for net in words[3:5]]
    inputs = [net for net in inputs if net not in ("LOP", "LON")]
    print(f"coupled inputs {sorted(set(inputs))}")
    assert len(set(inputs)) == 2 * len(lo_limiter.DEFAULT.stages)
    for net in set(inputs):
        users = [words for words in lines if net in words[1:]]
        kinds = Counter(next(word for word in words if word in lo_limiter.DEVICES or word.startswith("lo_limiter_"))
                        for words in users)
        assert kinds["cap_cmim"] == 1 and kinds["rppd"] == 1, (net, kinds)
        assert set(kinds) <= {"cap_cmim", "rppd", "lo_limiter_pair2", "lo_limiter_pair3", "lo_limiter_converter"}


def test_phases_are_alike():
    # The two output chains differ only in the nets they drive
    for stage in ("1", "2", "3", "L", "O"):
        p = re.search(rf"^XP{stage}P \S+ \S+ \S+ \S+ (.*)$", TEXT, re.M).group(1)
        n = re.search(rf"^XP{stage}N \S+ \S+ \S+ \S+ (.*)$", TEXT, re.M).group(1)
        assert p == n
    print("both phases drawn from the same sizes")


def test_tails_are_single_devices():
    tail = re.search(r"^\.subckt lo_limiter_tail .*?^\.ends", TEXT, re.M | re.S).group(0)
    devices = [line for line in tail.splitlines() if line.startswith("XM")]
    print(f"{len(devices)} tail units, no cascode and no bias resistor")
    assert all(line.startswith(("XM1", "XM2")) for line in devices)
    assert "rppd" not in tail


# Monte Carlo by stage
def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X") and any(
        device in line.split() for device in lo_limiter.DEVICES)]


def test_every_device_belongs_to_one_group():
    # a device keeps its mismatch in exactly one variant
    variants = {group: device_lines(lo_limiter.mismatch_only(TEXT, "lo_limiter", group))
                for group in lo_limiter.GROUPS}
    count = len(device_lines(TEXT))
    kept = [sum(1 for variant in variants.values() if not variant[index].endswith("mm_ok=0"))
            for index in range(count)]
    print(f"{count} devices, kept per group "
          f"{ {group: sum(1 for line in lines if not line.endswith('mm_ok=0')) for group, lines in variants.items()} }")
    assert kept == [1] * count


def test_unknown_group_fails():
    with pytest.raises(ValueError, match="no stage group 'nogroup'"):
        lo_limiter.mismatch_only(TEXT, "lo_limiter", "nogroup")
    with pytest.raises(ValueError, match="holds no device"):
        lo_limiter.mismatch_only(TEXT, "other_limiter", "inverters")
    print("refused an unknown group and a netlist without the group's devices")
