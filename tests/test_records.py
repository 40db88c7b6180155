import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import channel, records  # noqa: E402


def test_hysteresis_holds_between_its_trip_points():
    values = np.array([0.0, 0.6, 1.2, 0.9, 0.6, 0.3, 0.6, 1.1, 0.2])
    assert records.hysteresis(values, 1.0, 0.5).tolist() == [0, 0, 1, 1, 1, 0, 0, 1, 0]
    # Swapped trip points would switch at every sample between them
    assert records.hysteresis(values, 0.5, 1.0).tolist() != [0, 0, 1, 1, 1, 0, 0, 1, 0]


def test_the_widest_eye_is_found():
    bits = np.array([0, 1] * 30)
    # Ones ramp up through the bit and zeros down, so the last sample is widest
    ramp = np.linspace(0.1, 1.0, records.SAMPLES_PER_BIT)
    clean = np.concatenate([ramp if bit else 1 - ramp for bit in bits])
    phase, opening = records.sampling_phase(clean, bits)
    assert phase == records.SAMPLES_PER_BIT - 1
    assert opening == pytest.approx(1.0)


def test_noise_record_carries_the_density():
    conveyor = channel.Conveyor(beta=0.995, pole_hz=0.7e6, zero_hz=1.9e6, open_hz=45e3,
                                r_x=700.0, alpha=1.005, c_x=1.7e-12)
    biquad = channel.Biquad([conveyor] * 3, channel.Passives(r1=65.7e3, r2=40e3, r3=25.7e3,
                                                            r4=61.4e3, c1=10e-12, c2=10e-12))
    grid = np.logspace(0, math.log10(5e5), 80)
    noise = [(np.full(80, 1e-14), np.full(80, 1e-24))] * 3
    step = records.BIT_PERIOD_S / records.SAMPLES_PER_BIT
    record = records.output_noise(biquad, grid, noise, 27, 2 ** 18, step,
                                  np.random.default_rng(3))
    expected = math.sqrt(np.trapezoid(biquad.output_noise(grid, 27, noise), grid))
    assert np.std(record) == pytest.approx(expected, rel=0.1)


def test_missing_or_garbled_sample_runs_fail(tmp_path):
    with pytest.raises(records.RecordError):
        records.sample_figures(tmp_path, ["mid_ua"])
    for index, text in ((1, "mid_ua = -0.04\n"), (2, "mid_ua = nan\n")):
        folder = tmp_path / f"tt_sample_{index}"
        folder.mkdir()
        (folder / "post.log").write_text(text)
    with pytest.raises(records.RecordError):
        records.sample_figures(tmp_path, ["mid_ua"])
    (tmp_path / "tt_sample_2" / "post.log").write_text("mid_ua = 0.01\n")
    assert [run["mid_ua"] for run in records.sample_figures(tmp_path, ["mid_ua"])] == [-0.04, 0.01]
