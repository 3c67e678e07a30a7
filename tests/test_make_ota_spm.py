# Reference OTA generator

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("make_ota_spm", ROOT / "circuits" / "make_ota_spm.py")
generator = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(generator)

MOS = "sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58"
OTA = f"""* small ota
.subckt ota vdd vss inp inn out ib
* mirror a
xmira_inup da da xa da {MOS}
xmira_in xa da vss vss {MOS}
xmira_out1 ya da vss vss {MOS}
xmira_outup out da ya da {MOS}
* mirror b
xmirb_inup db db xb db {MOS}
xmirb_in xb db vss vss {MOS}
xmirb_out1 yb db vss vss {MOS}
xmirb_outup fold db yb db {MOS}
.ends ota
"""


def nodes(text):
    return {line.split()[0]: line.split()[1:5] for line in text.splitlines() if line.startswith("x")}


def test_plain_mirrors_drop_the_tops_and_join_their_nets():
    devices = nodes(generator.plain_mirrors(generator.circuit_lines(OTA)))
    assert sorted(devices) == ["xmira_in", "xmira_out1", "xmirb_in", "xmirb_out1"]
    assert devices["xmira_in"] == ["da", "da", "vss", "vss"]
    assert devices["xmira_out1"] == ["out", "da", "vss", "vss"]
    assert devices["xmirb_out1"] == ["fold", "db", "vss", "vss"]


def test_self_cascode_keeps_every_device_with_bodies_on_vss():
    text = generator.self_cascode(generator.circuit_lines(OTA))
    devices = nodes(text)
    assert len(devices) == 8
    assert devices["xmira_outup"] == ["out", "da", "ya", "vss"]
    assert ".subckt ota_scm " in text and ".ends ota_scm" in text


def test_missing_top_fails():
    with pytest.raises(SystemExit, match="lacks xmirb_outup"):
        generator.plain_mirrors(generator.circuit_lines(OTA.replace("xmirb_outup", "xmirb_other")))


def test_top_without_forward_bias_fails():
    with pytest.raises(SystemExit, match="xmira_outup is not an NMOS with its body on its gate"):
        generator.plain_mirrors(generator.circuit_lines(OTA.replace("out da ya da", "out da ya vss")))
