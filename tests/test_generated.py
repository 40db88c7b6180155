import importlib.util
import pathlib

CELLS = pathlib.Path(__file__).resolve().parents[1] / "cells"


def test_committed_biquad_matches_its_generator():
    spec = importlib.util.spec_from_file_location("gen_biquad", CELLS / "gen_biquad.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (CELLS / "biquad.spice").read_text() == generator.netlist()


def test_committed_trim_dac_matches_its_generator():
    spec = importlib.util.spec_from_file_location("gen_trim_dac", CELLS / "gen_trim_dac.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    assert (CELLS / "trim_dac.spice").read_text() == generator.netlist()


def test_biquad_strings_have_their_unit_counts():
    text = (CELLS / "biquad.spice").read_text()
    counts = {name: text.count(f"\nX{name}_") for name in ("R1", "R2", "R3", "R4")}
    assert counts == {"R1": 46, "R2": 28, "R3": 18, "R4": 43}
