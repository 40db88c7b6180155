import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "rtl"))
import kit_blackboxes  # noqa: E402

SPICE = """* cells
.subckt sky130_fd_sc_hd__a21oi_1 A1 A2 B1 VGND VNB VPB VPWR Y
X0 Y A1 VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__tapvgnd_1 VGND VPB VPWR
.ends
.subckt sky130_fd_sc_hd__half_1 A VGND VNB VPB VPWR
.ends
"""

VERILOG = """
module sky130_fd_sc_hd__a21oi_1 (
    Y   ,
    A1  ,
    A2  ,
    B1  ,
    VPWR,
    VGND,
    VPB ,
    VNB
);
    output Y   ;
    input  A1  ;
    input  A2  ;
    input  B1  ;
    input  VPWR;
    input  VGND;
    input  VPB ;
    input  VNB ;
endmodule

module sky130_fd_sc_hd__tapvgnd_1 (VPWR, VGND, VPB, VNB);
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
endmodule

module sky130_fd_sc_hd__half_1 (X, A, VPWR, VGND, VPB, VNB);
    output X;
    input A;
    input VPWR;
    input VGND;
    input VPB;
    input VNB;
endmodule
"""


def test_ports_follow_the_spice_order_with_verilog_directions():
    modules, _ = kit_blackboxes.blackboxes(kit_blackboxes.spice_ports(SPICE),
                                           kit_blackboxes.verilog_directions(VERILOG))
    assert modules == [
        "(* blackbox *)\n"
        "module sky130_fd_sc_hd__a21oi_1 (A1, A2, B1, VGND, VNB, VPB, VPWR, Y);\n"
        "  input A1;\n  input A2;\n  input B1;\n  input VGND;\n  input VNB;\n"
        "  input VPB;\n  input VPWR;\n  output Y;\n"
        "endmodule"
    ]


def test_cells_whose_views_differ_are_left_out():
    _, skipped = kit_blackboxes.blackboxes(kit_blackboxes.spice_ports(SPICE),
                                           kit_blackboxes.verilog_directions(VERILOG))
    assert skipped == ["sky130_fd_sc_hd__tapvgnd_1", "sky130_fd_sc_hd__half_1"]


def test_undeclared_verilog_port_fails():
    with pytest.raises(ValueError):
        kit_blackboxes.verilog_directions("module cell (A, Y);\n input A;\nendmodule\n")


def test_no_common_cell_fails(tmp_path):
    spice = tmp_path / "cells.spice"
    verilog = tmp_path / "cells.v"
    spice.write_text(SPICE)
    verilog.write_text("module other (A);\n input A;\nendmodule\n")
    with pytest.raises(SystemExit):
        kit_blackboxes.main([str(spice), str(verilog), str(tmp_path / "out.v")])
    assert not (tmp_path / "out.v").exists()
