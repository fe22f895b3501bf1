"""LO limiter tails in saturation at every corner"""

import dataclasses
import re
import tomllib
from pathlib import Path

import pytest

import kitsim
from okelay.blocks import lo_limiter

ROOT = Path(__file__).resolve().parent.parent
MARGIN_V = 0.05
CORNERS = tomllib.loads((ROOT / "signoff" / "rx_mixer.limits.toml").read_text())["corner"]


def tail_devices(text, name="lo_limiter"):
    """Paths of every device of every tail, as ngspice names the kit's inner device."""
    body = re.search(rf"^\.subckt {name}_tail .*?^\.ends", text, re.M | re.S).group(0)
    devices = [line.split()[0].lower() for line in body.splitlines()
               if "sg13_lv_nmos" in line and not line.startswith("XD")]
    tails = re.findall(rf"^(XT\d+) .* {name}_tail$", text, re.M)
    return [f"xlim.{tail.lower()}.{device}.nsg13_lv_nmos" for tail in tails for device in devices]


def operating_point(folder, corner, text):
    (folder / "cells.spice").write_text(text)
    devices = tail_devices(text)
    lets, echoes = [], []
    for index, path in enumerate(devices):
        lets.append(f"let vds{index} = @n.{path}[vds]\nlet vdss{index} = @n.{path}[vdss]")
        echoes.append(f'echo "{index} $&vds{index} $&vdss{index}" >> tails.txt')
    deck = f"""* limiter tails at {corner['name']}
.lib $KIT/models/cornerMOSlv.lib mos_{corner['process']}
.lib $KIT/models/cornerRES.lib res_{corner.get('res', 'typ')}
.lib $KIT/models/cornerCAP.lib cap_{corner.get('cap', 'typ')}
.temp {corner['temp']}
.include cells.spice
xlim lop lon lop_d lon_d vdd 0 lo_limiter
vdd vdd 0 {corner['vdd']}
clop lop 0 10p
clon lon 0 10p
cgp lop_d 0 110f
cgn lon_d 0 110f
.control
op
{chr(10).join(lets)}
{chr(10).join(echoes)}
.endc
.end
"""
    text = kitsim.run(folder, deck, "tails.txt")
    margins = {}
    for line in text.splitlines():
        index, vds, vdss = line.split()
        margins[devices[int(index)]] = float(vds) - float(vdss)
    if len(margins) != len(devices):
        pytest.fail(f"{len(margins)} of {len(devices)} tail devices reported at {corner['name']}")
    return margins


def test_tail_devices_are_listed():
    devices = tail_devices(lo_limiter.netlist("lo_limiter"))
    print(f"{len(devices)} tail devices, for example {devices[0]}")
    assert len(devices) == (len(lo_limiter.DEFAULT.stages) + 2) * 8


@pytest.mark.parametrize("corner", CORNERS, ids=[corner["name"] for corner in CORNERS])
def test_tails_in_saturation(tmp_path, corner):
    margins = operating_point(tmp_path, corner, lo_limiter.netlist("lo_limiter"))
    worst = min(margins, key=margins.get)
    print(f"{corner['name']}: {len(margins)} tail devices, least Vds - Vdsat {margins[worst] * 1e3:.0f} mV"
          f" in {worst}")
    assert margins[worst] >= MARGIN_V


def test_starved_tail_is_caught(tmp_path):
    # Narrow tail units need more overdrive, so their drains at ss_hot fall into triode
    narrow = dataclasses.replace(lo_limiter.DEFAULT, tail_width_um=0.5)
    corner = next(corner for corner in CORNERS if corner["name"] == "ss_hot")
    margins = operating_point(tmp_path, corner, lo_limiter.netlist("lo_limiter", narrow))
    worst = min(margins, key=margins.get)
    print(f"0.5 um tail units at ss_hot: least Vds - Vdsat {margins[worst] * 1e3:.0f} mV in {worst}")
    assert margins[worst] < MARGIN_V
