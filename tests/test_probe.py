import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import probe_conveyor  # noqa: E402

CONVEYOR = """.subckt iccii vdd vss vagnd en y x z vbn vbp
XM1a a y s1a vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
XM2a a x s2a vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2
+ ad=2.9 as=2.9
XMnx x vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=2
Cw_x x vss 5f
.ends iccii
"""

BIQUAD = """.subckt biquad vdd vss vagnd en iin iout hold vbn vbp
XI1 vdd vss vagnd en na x1 nb vbn vbp iccii
XI2 vdd vss vagnd en x3 iin na vbn vbp iccii
XI3 vdd vss vagnd en nb x3 iout vbn vbp iccii
.ends biquad
"""


def test_gates_on_x_move_to_the_probe_port():
    text, renamed, ports = probe_conveyor.conveyor_probe(CONVEYOR)
    assert renamed == ["XM2a"]
    assert ".subckt iccii_probe vdd vss vagnd en y x xfb z vbn vbp" in text
    assert "XM2a a xfb s2a vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9" in text
    assert "XMnx x vbn vss vss" in text
    assert "Cw_x x vss 5f" in text


def test_conveyor_without_a_gate_on_x_fails():
    text = CONVEYOR.replace("XM2a a x s2a", "XM2a a vagnd s2a")
    with pytest.raises(probe_conveyor.ProbeError):
        probe_conveyor.conveyor_probe(text)


def test_only_the_conveyor_driving_iin_is_probed():
    _, _, ports = probe_conveyor.conveyor_probe(CONVEYOR)
    text, instance = probe_conveyor.biquad_probe(BIQUAD, ports)
    assert instance == "XI2"
    assert "XI2 vdd vss vagnd en x3 iin xfb na vbn vbp iccii_probe" in text
    assert "XI1 vdd vss vagnd en na x1 nb vbn vbp iccii\n" in text
    assert ".subckt biquad_probe vdd vss vagnd en iin iout hold vbn vbp xfb" in text


def test_biquad_without_a_conveyor_on_iin_fails():
    _, _, ports = probe_conveyor.conveyor_probe(CONVEYOR)
    with pytest.raises(probe_conveyor.ProbeError):
        probe_conveyor.biquad_probe(BIQUAD.replace(" iin na ", " x2 na "), ports)


def test_the_real_cells_give_a_probe(tmp_path):
    output = tmp_path / "probe.spice"
    assert probe_conveyor.main([str(ROOT / "cells/iccii.spice"), str(ROOT / "cells/biquad.spice"),
                                str(output)]) == 0
    text = output.read_text()
    calls = [line for line in text.splitlines() if line.startswith("X") and line.endswith(" iccii_probe")]
    assert len(calls) == 1
    conveyor = text.split(".ends iccii_probe")[0]
    gates = [line.split()[2] for line in conveyor.splitlines()[1:]
             if line.startswith("X") and "fet" in line]
    assert "xfb" in gates and "x" not in gates
