import cmath
import math
import pathlib
import sys

import numpy as np
import pytest
from scipy import signal

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model import bench, channel, netlist  # noqa: E402

PASSIVES = dict(r1=65.7e3, r2=40.0e3, r3=25.7e3, r4=61.4e3, c1=10e-12, c2=10e-12)


def ideal(**changes):
    return channel.Biquad([channel.ideal_conveyor()] * 3,
                          channel.Passives(**{**PASSIVES, **changes}))


def real_conveyor(**changes):
    values = dict(beta=0.995, pole_hz=0.7e6, zero_hz=1.9e6, open_hz=45e3, r_x=700.0,
                  alpha=1.005, c_x=1.7e-12, c_y=0.17e-12, g_z=7e-8, c_z=0.1e-12)
    return channel.Conveyor(**{**values, **changes})


# IDEAL CONVEYORS

def test_ideal_f0_and_gain_follow_the_resistor_ratios():
    biquad = ideal()
    passives = biquad.passives
    gain, f0, q = biquad.figures()
    expected_f0 = 1 / (2 * math.pi * math.sqrt(passives.c1 * passives.c2 * passives.r1_loaded
                                               * passives.r2))
    damping = 1 / (passives.c2 * passives.r3) + passives.c_source / (passives.c1 * passives.c2
                                                                     * passives.r2)
    assert f0 == pytest.approx(expected_f0, rel=1e-7)
    assert gain == pytest.approx(passives.r1_loaded / passives.r4, rel=1e-12)
    assert q == pytest.approx(2 * math.pi * expected_f0 / damping, rel=1e-6)


def test_doubling_both_capacitors_halves_f0():
    _, f0, _ = ideal().figures()
    _, doubled, _ = ideal(c1=20e-12, c2=20e-12).figures()
    assert doubled == pytest.approx(f0 / 2, rel=1e-7)


def test_exchanging_r1_and_r4_moves_the_gain_the_right_way():
    high = ideal(r1=80e3, r4=50e3)
    low = ideal(r1=50e3, r4=80e3)
    assert high.dc_gain() > 1 > low.dc_gain()
    assert high.dc_gain() == pytest.approx(high.passives.r1_loaded / 50e3, rel=1e-12)
    assert low.dc_gain() == pytest.approx(low.passives.r1_loaded / 80e3, rel=1e-12)


def test_offset_comes_from_conveyors_2_and_3_alone():
    offsets = [(1e-3, 10e-9), (3e-3, 20e-9), (2e-3, -30e-9)]
    conveyors = [channel.Conveyor(beta=1.0, pole_hz=math.inf, r_x=0.0, alpha=1.0, v_os=v, e_os=e)
                 for v, e in offsets]
    biquad = channel.Biquad(conveyors, channel.Passives(**PASSIVES))
    r1_loaded, r4, threshold = biquad.passives.r1_loaded, PASSIVES["r4"], 1e-6

    # Z2 carries no current at DC, so the input meets -e2 and conveyor 2's offset
    # across R1', and Z3 adds e3 to the current drawn through R4
    trip = (threshold + 30e-9) * r4 / r1_loaded + 3e-3 / r1_loaded - 20e-9
    assert biquad.input_offset(threshold) == pytest.approx(trip - threshold, rel=1e-9)

    # Conveyor 1 and conveyor 3's voltage offset drop out
    others = [channel.Conveyor(beta=1.0, pole_hz=math.inf, r_x=0.0, alpha=1.0, v_os=v, e_os=e)
              for v, e in [(-5e-3, 90e-9), (3e-3, 20e-9), (-7e-3, -30e-9)]]
    moved = channel.Biquad(others, channel.Passives(**PASSIVES))
    assert moved.input_offset(threshold) == pytest.approx(trip - threshold, rel=1e-9)


# NON-IDEAL CONVEYORS

def test_lag_lowers_f0_and_the_time_domain_agrees():
    lagging = channel.Biquad([real_conveyor()] * 3, channel.Passives(**PASSIVES))
    _, f0, _ = lagging.figures()
    _, ideal_f0, _ = ideal().figures()
    assert f0 < ideal_f0
    a, b, c, d = lagging.state_space()
    for frequency in (1e3, 2e5, 1e6):
        s = 2j * math.pi * frequency
        direct = (c @ np.linalg.solve(s * np.eye(len(a)) - a, b) + d)[0, 0]
        assert direct == pytest.approx(lagging.response([frequency])[0], rel=1e-9)
    step = signal.sosfilt(lagging.discrete_sections(0.25e-6), np.ones(400))
    assert step[-1] == pytest.approx(lagging.dc_gain(), rel=1e-6)


def test_noise_grows_with_the_conveyors_x_noise():
    biquad = channel.Biquad([real_conveyor()] * 3, channel.Passives(**PASSIVES))
    grid = np.logspace(0, math.log10(5e5), 60)
    quiet = [(np.zeros(60), np.zeros(60))] * 3
    noisy = [(np.full(60, 1e-14), np.zeros(60))] * 3
    resistors, _ = biquad.input_noise_rms(grid, 27, quiet)
    total, _ = biquad.input_noise_rms(grid, 27, noisy)
    # The strings alone, about 4kT/R over 500 kHz at each of four nodes
    assert 0.3e-9 < resistors < 3e-9
    assert total > 2 * resistors


def test_loop_pole_and_zero_are_recovered():
    pole, zero, beta = 0.7e6, 1.9e6, 0.995
    s = 2j * math.pi * bench.REFERENCE_HZ
    transfer = beta * (1 + s / (2 * math.pi * zero)) / (1 + s / (2 * math.pi * pole))
    assert bench.loop_pole(beta, transfer) == pytest.approx((pole, zero), rel=1e-9)
    with pytest.raises(bench.BenchError):
        bench.loop_pole(beta, beta * (1 + 0.1j))


# MISSING OR GARBLED FIGURES

@pytest.mark.parametrize("field, value", [("beta", math.nan), ("pole_hz", -1.0),
                                          ("alpha", 3.0), ("r_x", math.inf)])
def test_a_garbled_conveyor_figure_fails(field, value):
    with pytest.raises(channel.ModelError):
        real_conveyor(**{field: value})


def test_a_missing_passive_fails():
    with pytest.raises(channel.ModelError):
        channel.Passives(**{**PASSIVES, "c2": 0.0})
    with pytest.raises(channel.ModelError):
        channel.Passives(**PASSIVES, parasitic={"nowhere": 1e-15})


def test_an_echoed_unit_must_be_there_once():
    text = "unit_resistance = 1429.4\nunit_capacitance = 1.245e-12\n"
    assert bench.echoed(text, ["unit_resistance"]) == {"unit_resistance": 1429.4}
    with pytest.raises(bench.BenchError):
        bench.echoed("unit_resistance = 1429.4\n", ["unit_resistance", "unit_capacitance"])
    with pytest.raises(bench.BenchError):
        bench.echoed(text + text, ["unit_resistance"])
    with pytest.raises(ValueError):
        bench.echoed("unit_resistance = lots\n", ["unit_resistance"])
    with pytest.raises(bench.BenchError):
        bench.echoed("unit_resistance = nan\n", ["unit_resistance"])


def test_conveyor_runs_that_are_missing_or_garbled_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.conveyors(tmp_path)
    (tmp_path / "conveyor_dc.txt").write_text(" v-sweep vy vx ix iz\n-0.01 -0.01 0.01 1e-7 nan\n"
                                              "0 0 0 0 0\n0.01 0.01 -0.01 -1e-7 -1e-7\n")
    (tmp_path / "conveyor_rx.txt").write_text(" i-sweep vx\n-1e-6 -1e-3\n0 0\n1e-6 1e-3\n")
    with pytest.raises(measure.MeasureError):
        bench.conveyors(tmp_path)


# NETLISTS

STRING_CELL = """.subckt biquad top vagnd
XR1 top n1 vss sky130_fd_pr__res_high_po_1p41 l=5
XR2 n1 n2 vss sky130_fd_pr__res_high_po_1p41 l=5
XR3 n2 vagnd vss sky130_fd_pr__res_high_po_1p41 l=5
C1 n1 vss 9f
C2 n2 vss 9f
C3 top vss 1f
.ends biquad
"""


def test_a_string_is_counted_from_its_top():
    cards = netlist.subcircuit(STRING_CELL, "biquad")
    count, size, inner = netlist.strings(cards, ["top"])["top"]
    assert (count, size, inner) == (3, {"l": "5"}, ["n1", "n2"])
    pairs = netlist.capacitance_pairs(cards)
    assert pairs[("n1", "vss")] == pytest.approx(9e-15)


def test_a_branching_or_mixed_string_fails():
    branched = STRING_CELL.replace("XR3 n2 vagnd", "XR3 n1 vagnd")
    with pytest.raises(netlist.NetlistError):
        netlist.strings(netlist.subcircuit(branched, "biquad"), ["top"])
    mixed = STRING_CELL.replace("XR2 n1 n2 vss sky130_fd_pr__res_high_po_1p41 l=5",
                                "XR2 n1 n2 vss sky130_fd_pr__res_high_po_1p41 l=7")
    with pytest.raises(netlist.NetlistError):
        netlist.strings(netlist.subcircuit(mixed, "biquad"), ["top"])
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuit(STRING_CELL, "iccii")


def test_the_schematic_gives_the_drawn_unit_counts():
    units, capacitors, sizes = bench.design()
    assert units == {"iin": 46, "x1": 48, "nb": 34, "x3": 43}
    assert capacitors == {"na": 8, "nb": 8}
    assert sizes == {"resistor_l": 5.0, "capacitor_w": 24.8, "capacitor_l": 24.8}


def test_values_carry_their_scale():
    assert netlist.number("1.5p") == pytest.approx(1.5e-12)
    assert netlist.number("2meg") == pytest.approx(2e6)
    assert netlist.number("3.1e-15") == pytest.approx(3.1e-15)
    with pytest.raises(netlist.NetlistError):
        netlist.number("3x")


def test_phase_reading_matches_cmath():
    biquad = ideal()
    _, f0, _ = biquad.figures()
    assert math.degrees(cmath.phase(biquad.response([f0])[0])) == pytest.approx(-90, abs=1e-6)
