import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import trim  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


class FakeSample:
    """A channel with a fixed offset and a DAC of its own LSB, optionally with one code's
    level moved; residual() reads exactly that, and records the codes it was asked for."""

    def __init__(self, offset_ua, lsb_ua=0.01, moved=None):
        self.offset_ua, self.lsb_ua, self.moved = offset_ua, lsb_ua, moved or {}
        self.codes = []
        self.runs = 0

    def residual(self, code, ramp, temperature=None, supply=None):
        trim.checked_code(code)
        self.codes.append(code)
        self.runs += 1
        return self.offset_ua + (code - trim.NO_TRIM) * self.lsb_ua + self.moved.get(code, 0.0)


# NEXT CODE

@pytest.mark.parametrize("code, residual, expected", [
    (64, 0.1287, 51),
    (64, -0.0351, 68),
    (51, -0.0141, 52),
    (64, 0.015, 62),
    (64, -0.015, 66),
    (64, 0.004, 64),
])
def test_next_code_nulls_the_residual(code, residual, expected):
    assert trim.next_code(code, residual) == expected


def test_next_code_uses_the_lsb_given():
    assert trim.next_code(64, 0.1, lsb_ua=0.02) == 59


@pytest.mark.parametrize("code", [-1, 128])
def test_code_outside_the_dac_fails(code):
    with pytest.raises(trim.TrimError):
        trim.checked_code(code)


@pytest.mark.parametrize("code", [0, 127])
def test_end_codes_are_kept(code):
    assert trim.checked_code(code) == code


# STOP RULE

def test_smaller_residual_in_both_orders():
    assert trim.smaller_residual((52, 0.006), (53, -0.009)) == (52, 0.006)
    assert trim.smaller_residual((52, 0.009), (53, -0.006)) == (53, -0.006)


def test_stops_within_half_an_lsb():
    assert trim.kept_code([(64, 0.1287), (51, 0.005)]) == (51, 0.005)
    assert trim.kept_code([(64, -0.004)]) == (64, -0.004)


def test_steps_again_beyond_half_an_lsb():
    assert trim.kept_code([(64, 0.0051)]) is None
    assert trim.kept_code([(64, 0.1287), (51, -0.0141)]) is None


def test_sign_change_between_adjacent_codes_keeps_the_smaller():
    assert trim.kept_code([(64, 0.07), (57, 0.006), (56, -0.009)]) == (57, 0.006)
    assert trim.kept_code([(64, 0.07), (57, 0.009), (56, -0.006)]) == (56, -0.006)


def test_sign_change_between_distant_codes_steps_again():
    assert trim.kept_code([(64, 0.07), (57, -0.012)]) is None


def test_same_sign_at_adjacent_codes_steps_again():
    assert trim.kept_code([(64, 0.07), (58, 0.008), (57, 0.006)]) is None


def test_no_run_fails():
    with pytest.raises(trim.TrimError):
        trim.kept_code([])


def test_step_count_fails_beyond_its_limit():
    assert trim.checked_steps(trim.STEP_LIMIT) == trim.STEP_LIMIT
    with pytest.raises(trim.TrimError):
        trim.checked_steps(trim.STEP_LIMIT + 1)


# SEARCH

def test_search_on_an_ideal_dac():
    sample = FakeSample(0.1287)
    code, residual, untrimmed, steps = trim.search(sample)
    assert (code, steps, untrimmed) == (51, 1, 0.1287)
    assert residual == pytest.approx(-0.0013)
    assert sample.codes == [64, 51]


def test_search_on_a_long_lsb_steps_back():
    # 11 nA a code: 64 reads +128.7 nA, 51 reads -14.3 nA, 52 reads -3.3 nA.
    sample = FakeSample(0.1287, lsb_ua=0.011)
    code, residual, _, steps = trim.search(sample)
    assert (code, steps) == (52, 2)
    assert residual == pytest.approx(-0.0033)


def test_search_that_straddles_a_wide_step_keeps_the_smaller_residual():
    # Code 56 reads -9 nA and 57 reads +6 nA: neither is within half an LSB.
    sample = FakeSample(0.076, lsb_ua=0.01, moved={56: -0.005})
    code, residual, _, steps = trim.search(sample)
    assert (code, steps) == (57, 2)
    assert residual == pytest.approx(0.006)
    assert sample.codes == [64, 56, 57]


def test_search_of_a_negative_offset_takes_a_higher_code():
    sample = FakeSample(-0.2)
    code, residual, _, _ = trim.search(sample)
    assert code == 84
    assert residual == pytest.approx(0.0)


def test_search_that_never_settles_fails():
    # A DAC that does nothing leaves the residual where it was.
    sample = FakeSample(0.05, lsb_ua=0.0)
    with pytest.raises(trim.TrimError, match="steps"):
        trim.search(sample)
    assert sample.runs == trim.STEP_LIMIT + 1


def test_search_beyond_the_dac_range_fails():
    sample = FakeSample(0.7)
    with pytest.raises(trim.TrimError, match="outside"):
        trim.search(sample)


# DRIFT

def test_worst_drift_keeps_the_sign_in_both_orders():
    assert trim.worst_drift({"cold": -0.03, "hot": 0.02}) == ("cold", -0.03)
    assert trim.worst_drift({"cold": 0.02, "hot": -0.03}) == ("hot", -0.03)
    assert trim.worst_drift({"low": 0.001, "high": 0.04, "cold": -0.002}) == ("high", 0.04)


def test_worst_drift_of_nothing_fails():
    with pytest.raises(trim.TrimError):
        trim.worst_drift({})


def test_drift_runs_the_kept_code_at_each_end():
    sample = FakeSample(0.0)
    trim.drift(sample, 53)
    assert sample.codes == [53, 53, 53, 53]


# RAMP TABLES

def test_ramp_offset_known_answer():
    # The rise is at 1.05 uA and the fall at 0.99 uA.
    assert trim.ramp_offset(CASES / "trim_ramp_good.txt", 27.0, 1.8) == pytest.approx(0.02, abs=1e-9)


@pytest.mark.parametrize("temperature, supply", [(70.0, 1.8), (27.0, 1.71)])
def test_ramp_at_other_conditions_fails(temperature, supply):
    with pytest.raises(measure.MeasureError):
        trim.ramp_offset(CASES / "trim_ramp_good.txt", temperature, supply)


@pytest.mark.parametrize("name", ["trim_ramp_garbled.txt", "trim_ramp_no_temperature.txt",
                                  "trim_ramp_cut_at_peak.txt", "absent.txt"])
def test_damaged_ramp_table_fails(name):
    with pytest.raises(measure.MeasureError):
        trim.ramp_offset(CASES / name, 27.0, 1.8)


# DECK

def test_code_bits():
    assert trim.code_bits(64) == {"trim_bit0": 0, "trim_bit1": 0, "trim_bit2": 0, "trim_bit3": 0,
                                  "trim_bit4": 0, "trim_bit5": 0, "trim_bit6": 1}
    assert [trim.code_bits(53)[f"trim_bit{bit}"] for bit in range(7)] == [1, 0, 1, 0, 1, 1, 0]


def environment(tmp_path):
    return {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "/runs/header.spice",
            "SIGNOFF_NETLIST": "/runs/cells.spice", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "1.8"}


def test_deck_carries_the_header_the_cells_and_the_run(tmp_path):
    lines = trim.Sample(environment(tmp_path)).deck(53, trim.NARROW_RAMP, 70.0, 1.71).splitlines()
    assert lines[0].startswith("HURDL trim search")
    assert lines[1:3] == [".include /runs/header.spice", ".include /runs/cells.spice"]
    for word in ("run_temp=70", "run_vdd=1.71", "ramp_low=0.8", "ramp_high=1.2",
                 "trim_bit0=1", "trim_bit1=0", "trim_bit6=0"):
        assert word in lines[3].split()
    included = [line.split()[1] for line in lines[4:] if line.startswith(".include")]
    assert included == [str(trim.ROOT / "cells/hurdl_afe.spice")]


def test_missing_environment_fails(tmp_path):
    partial = environment(tmp_path)
    del partial["SIGNOFF_HEADER"]
    with pytest.raises(trim.TrimError):
        trim.Sample(partial)


# SEED CHECK

class DriftingSample(FakeSample):
    """A sample whose draw moves by moved_ua after its first run."""

    def __init__(self, moved_ua):
        super().__init__(0.05)
        self.seed, self.moved_ua = "1", moved_ua

    def residual(self, code, ramp, temperature=None, supply=None):
        value = super().residual(code, ramp, temperature, supply)
        return value if self.runs == 1 else value + self.moved_ua


def test_seed_check_passes_on_one_draw(capsys):
    trim.seed_check(DriftingSample(0.0005))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["seed_check_difference_na"]) == pytest.approx(0.5)
    assert float(printed["offset_code48_hot_ua"]) == pytest.approx(0.05 - 0.16 + 0.0005)


def test_seed_check_fails_when_the_draw_moves():
    with pytest.raises(trim.TrimError):
        trim.seed_check(DriftingSample(0.0015))


def test_seed_check_without_a_seed_fails(tmp_path):
    unseeded = environment(tmp_path)
    unseeded["SIGNOFF_SEED"] = ""
    with pytest.raises(trim.TrimError, match="SIGNOFF_SEED"):
        trim.seed_check(trim.Sample(unseeded))
