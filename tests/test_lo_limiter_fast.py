"""Second LO limiter netlist"""

import dataclasses
import re

import pytest

from okelay.blocks import lo_limiter_fast as limiter
from okelay.blocks.lo_limiter_fast import Inverter, Mos, Rppd
from okelay.layout.grid import LayoutError

KIT_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")


def devices(params=limiter.DEFAULT):
    return [line.split() for line in limiter.device_lines(params)]


def size(words, key):
    text = next(word for word in words if word.startswith(f"{key}="))[len(key) + 1:]
    return float(text.rstrip("u"))


def test_one_subcircuit_of_kit_devices():
    text = limiter.netlist("lo_limiter_fast")
    print(text)
    body = text.split(".subckt lo_limiter_fast ")[1].split(".ends")[0].splitlines()
    assert body[0].split() == limiter.PORTS
    for line in body[1:]:
        words = line.split()
        assert words[0].startswith("X"), f"not a kit instance: {line}"
        assert any(model in words for model in KIT_MODELS), f"not a kit device: {line}"
    assert text.count(".subckt") == 1
    assert not re.search(r"\bm\s*=", text)


def test_fingers_within_budget():
    count = limiter.fingers()
    print(f"{count} MOS fingers, dummies included")
    # pairs 3 x 6, tails 9 + 2 + 1, inverters 2 x (3 + 3 + 3 + 6), latch 4, rest 2, row dummies 4
    assert count == 18 + 12 + 30 + 4 + 2 + 4
    assert count <= 80


def test_gain_pairs_short_and_bias_long():
    for words in devices():
        if words[0].startswith("XS") and "D" not in words[0][3:]:
            assert size(words, "l") == pytest.approx(0.13)
        if words[0].startswith(("XT", "XMREF")):
            assert size(words, "l") >= 0.5
    with pytest.raises(LayoutError, match="tail length = 350 nm is under 500 nm"):
        dataclasses.replace(limiter.DEFAULT, tail=Mos(20000, 1, 350))
    with pytest.raises(LayoutError, match="reference length"):
        dataclasses.replace(limiter.DEFAULT, reference=Mos(10000, 1, 130))


def test_phases_are_images():
    # every device of one phase has its twin in the other, with the same size
    by_name = {words[0]: words for words in devices()}
    swap = {"ip": "in", "ap": "an", "dp": "dn", "ep": "en", "LOP_D": "LON_D", "rfp_1": "rfn_1"}
    swap.update({value: key for key, value in list(swap.items())})
    for name, words in by_name.items():
        if re.fullmatch(r"X[NP][ADEO]P|XRFP_\d", name):
            twin = by_name[re.sub(r"P(_\d)?$", lambda m: "N" + (m.group(1) or ""), name)]
            assert [swap.get(word, word) for word in words[1:]] == twin[1:], name


def test_stage_polarity():
    # LOP raises s1p through side B's off state, and every inverter flips the phase once
    lines = {words[0]: words for words in devices()}
    assert lines["XS1A0"][1:3] == ["s1n", "LOP"]
    assert lines["XS1B1"][1:3] == ["s1p", "LON"]
    assert lines["XCIP"][1:3] == ["s3p", "ip"]
    chain = [lines[name][1:3] for name in ("XNAP", "XNDP", "XNEP", "XNOP")]
    assert chain == [["ap", "ip"], ["dp", "ap"], ["ep", "dp"], ["LOP_D", "ep"]]


def test_every_device_in_one_group():
    for words in devices():
        groups = [group for group, prefixes in limiter.GROUPS.items() if words[0].startswith(prefixes)]
        assert len(groups) == 1, f"{words[0]} is in {groups}"


def test_mismatch_only_in_one_group():
    text = limiter.mismatch_only(limiter.netlist("lo_limiter_fast"), "lo_limiter_fast", "decision")
    kept = [line.split()[0] for line in text.splitlines() if line.startswith("X") and "mm_ok=0" not in line]
    print(f"devices with mismatch: {kept}")
    assert kept == ["XNDP", "XPDP", "XNDN", "XPDN", "XNLP", "XPLP", "XNLN", "XPLN", "XNR1", "XNR2"]
    with pytest.raises(ValueError, match="no stage group 'nokit'"):
        limiter.mismatch_only(text, "lo_limiter_fast", "nokit")


def test_nets_are_every_inner_net():
    nets = limiter.nets()
    print(f"{len(nets)} inner nets: {nets}")
    # 24 nets of the circuit and 6 joins between resistor segments
    assert len(nets) == len(set(nets)) == 30
    assert sum(1 for net in nets if net.startswith(("rref_", "rv2_", "rf"))) == 6
    assert not set(nets) & set(limiter.PORTS)


@pytest.mark.parametrize("change, message", [
    ({"tail_units": 0}, "every stage needs a tail"),
    ({"tail_units": 2.5}, "not an integer"),
    ({"coupling_side": 1000}, "under the cmim PCell's minimum"),
    ({"driver": "strong"}, "is not a Inverter"),
])
def test_bad_parameters_are_refused(change, message):
    with pytest.raises(LayoutError, match=message):
        dataclasses.replace(limiter.DEFAULT, **change)


def test_bad_devices_are_refused():
    with pytest.raises(LayoutError, match="off the 10 nm grid"):
        Mos(4000, 1, 135)
    with pytest.raises(LayoutError, match="not a whole nm"):
        Mos(3250, 4)
    with pytest.raises(ValueError, match="under the rppd minimum"):
        Rppd(300, 20000)
    assert Inverter(Mos(1000), Mos(2000)).pmos.width == 2000
