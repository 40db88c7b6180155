import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import offset_split  # noqa: E402

CASES = ROOT / "tests" / "cases"
CONVEYOR = (ROOT / "cells" / "iccii.spice").read_text()


# DERIVED COPY

def test_every_probed_device_gets_its_shift():
    text, ports, wanted, table = offset_split.split_conveyor(CONVEYOR)
    assert ports == ["vdd", "vss", "vagnd", "en", "y", "x", "z", "vbn", "vbp"]
    assert "Vshift_m1a m1a__gate y {shift_m1a}" in text
    assert "Vsense_m1a a m1a__sense 0" in text
    assert "XM1a m1a__sense m1a__gate s1a vss sky130_fd_pr__nfet_01v8_lvt w=20 l=4" in text
    assert "Rshift_rla rla__sense rla__shift {1e-3 + shift_rla}" in text
    assert "XRla rla__shift la vss sky130_fd_pr__res_high_po_1p41 l=120" in text
    assert [line for line in text.splitlines() if line.startswith("XCc ")] == [
        line for line in CONVEYOR.splitlines() if line.startswith("XCc ")]
    calls = [line.split()[0] for line in text.splitlines() if line.startswith("XM1a ")]
    assert calls == ["XM1a"]
    assert len(wanted) == len(set(wanted))


def test_a_missing_device_fails():
    with pytest.raises(offset_split.SplitError, match="XMlb"):
        offset_split.split_conveyor(CONVEYOR.replace("XMlb ", "XMlq "))


def test_a_copy_holds_y_and_z_at_analog_ground():
    lines = offset_split.copy_lines("m1a_p", ["vdd", "vss", "vagnd", "en", "y", "x", "z", "vbn", "vbp"],
                                    "iccii_split", ("m1a", 1e-3))
    assert lines[0] == "Xs_m1a_p vdd 0 vagnd en vagnd xo_m1a_p vagnd vbn vbp iccii_split shift_m1a=0.001"
    assert len(lines) == 1 + offset_split.X_LOAD_UNITS + 1
    assert lines[-2].split()[2] == "vagnd"


# RAW FILES

def test_reads_a_raw_file():
    values = offset_split.read_raw(CASES / "split_raw_good.txt")
    assert values["vdd"] == 1.8
    assert values["xo_m1a_p"] == pytest.approx(0.9008)
    assert offset_split.branch(values, "v.xs_nominal.vsense_m1a") == pytest.approx(-3e-6)


@pytest.mark.parametrize("name", ["split_raw_nan.txt", "split_raw_truncated.txt", "split_raw_garbled.txt",
                                  "split_raw_two_points.txt", "split_raw_no_values.txt", "no_such_file.txt"])
def test_rejects_a_damaged_raw_file(name):
    with pytest.raises(offset_split.SplitError):
        offset_split.read_raw(CASES / name)


# SLOPES

TABLE = {"XM1a": {"kind": "nmos"}, "XRla": {"kind": "resistor"}}


def slope_values(plus, minus, resistor):
    return {"xo_nominal": 0.9, "xo_m1a_p": 0.9 + plus, "xo_m1a_n": 0.9 + minus, "xo_rla_p": 0.9 + resistor,
            "i(v.xs_nominal.vsense_m1a)": 3e-6, "i(v.xs_nominal.vsense_rla)": -6e-6}


def test_slopes_from_a_known_shift():
    found = offset_split.sensitivities(slope_values(2e-3, -2e-3, -100e-6), TABLE, ["XM1a", "XRla"])
    assert found["XM1a"]["slope"] == pytest.approx(2.0)
    assert found["XRla"]["slope"] == pytest.approx(-2e-6)
    assert found["XRla"]["current"] == pytest.approx(6e-6)


def test_swapped_copies_swap_the_sign():
    found = offset_split.sensitivities(slope_values(-2e-3, 2e-3, 100e-6), TABLE, ["XM1a", "XRla"])
    assert found["XM1a"]["slope"] == pytest.approx(-2.0)
    assert found["XRla"]["slope"] == pytest.approx(2e-6)


def test_a_missing_copy_fails():
    values = slope_values(2e-3, -2e-3, 0)
    del values["xo_m1a_n"]
    with pytest.raises(offset_split.SplitError):
        offset_split.sensitivities(values, TABLE, ["XM1a", "XRla"])


# SPREADS

def lone_values(label, levels):
    return {f"lone_{label}_{index}": level for index, level in enumerate(levels, start=1)}


def test_sample_sigma_of_a_known_set():
    assert offset_split.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3))
    with pytest.raises(offset_split.SplitError):
        offset_split.sample_sigma([1.0])


def test_lone_spreads_pool_the_runs_and_scale_resistors():
    first = {**lone_values("m1a", [0.5, 0.502]), **lone_values("rla", [0.2, 0.2002])}
    second = {**lone_values("m1a", [0.504, 0.506]), **lone_values("rla", [0.2004, 0.2006])}
    spreads = offset_split.lone_spreads([first, second], TABLE, {"XM1a": 3e-6, "XRla": 2e-6}, copies=2)
    assert spreads["XM1a"] == pytest.approx(offset_split.sample_sigma([0.5, 0.502, 0.504, 0.506]))
    assert spreads["XRla"] == pytest.approx(offset_split.sample_sigma([0.2, 0.2002, 0.2004, 0.2006]) / 2e-6)


def test_a_resistor_without_current_is_forced_at_the_floor():
    values = lone_values("rla", [0.1e-3, 0.3e-3])
    spreads = offset_split.lone_spreads([values], TABLE, {"XRla": 0.0}, copies=2)
    assert spreads["XRla"] == pytest.approx(offset_split.sample_sigma([0.1e-3, 0.3e-3])
                                            / offset_split.LEAST_CURRENT_A)


def test_a_missing_lone_copy_fails():
    with pytest.raises(offset_split.SplitError):
        offset_split.lone_spreads([lone_values("m1a", [0.5])], TABLE, {"XM1a": 3e-6}, copies=2)


# SPLIT

def test_shares_and_groups():
    shares = offset_split.contributions({"a": -2.0, "b": 0.5, "c": 1e-6}, {"a": 1e-3, "b": 4e-3, "c": 1000.0})
    assert shares == pytest.approx({"a": 2e-3, "b": 2e-3, "c": 1e-3})
    groups = offset_split.group_sigmas(shares, {"one": ["a", "b"], "two": ["c"]})
    assert groups["one"] == pytest.approx(math.sqrt(8) * 1e-3)
    assert groups["two"] == pytest.approx(1e-3)
    assert offset_split.root_sum_square(groups.values()) == pytest.approx(3e-3)


def test_a_device_without_a_spread_fails():
    with pytest.raises(offset_split.SplitError):
        offset_split.contributions({"a": 1.0, "b": 1.0}, {"a": 1e-3})


# MEASURED SIGMA

def write_runs(folder, offsets):
    for index, offset in enumerate(offsets, start=1):
        run = folder / f"tt_1v80_27c_sample_{index}"
        run.mkdir(parents=True)
        (run / "post.log").write_text(f"voltage_error_pct = 1.9\nvoltage_offset_mv = {offset}\n")


def test_measured_sigma_of_known_runs(tmp_path):
    write_runs(tmp_path, [1.0, -1.0, 3.0])
    assert offset_split.measured_sigma(tmp_path, 3) == pytest.approx(2.0)


def test_too_few_runs_fail(tmp_path):
    write_runs(tmp_path, [1.0, -1.0])
    with pytest.raises(offset_split.SplitError):
        offset_split.measured_sigma(tmp_path, 3)


@pytest.mark.parametrize("text", ["voltage_error_pct = 1.9\n", "voltage_offset_mv = nan\n",
                                  "voltage_offset_mv = 1.O\n"])
def test_a_damaged_log_fails(tmp_path, text):
    write_runs(tmp_path, [1.0, 2.0])
    (tmp_path / "tt_1v80_27c_sample_2" / "post.log").write_text(text)
    with pytest.raises(offset_split.SplitError):
        offset_split.measured_sigma(tmp_path, 2)


def test_the_command_fails_on_a_missing_raw_file(tmp_path, capsys):
    assert offset_split.main(["report", str(ROOT / "cells" / "iccii.spice"), str(tmp_path / "none.raw"),
                              str(tmp_path), str(tmp_path / "lone.raw")]) == 1
    assert "no such raw file" in capsys.readouterr().err
