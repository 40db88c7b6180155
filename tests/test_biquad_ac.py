import math
import pathlib
import shutil
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"

# 40 points a decade from 100 Hz to 10 MHz, as the bench's own sweep
FREQUENCIES = [10 ** (2 + index / 40) for index in range(201)]


def second_order(f, gain, f0, q):
    return gain / (1 - (f / f0) ** 2 + 1j * f / (f0 * q))


def real_pole(f, corner):
    return 1 / (1 + 1j * f / corner)


def real_zero(f, corner):
    return 1 + 1j * f / corner


def write_response(folder, responses, frequencies=FREQUENCIES):
    phases = measure.unwrapped_phase(responses)
    lines = ["frequency magnitude phase"]
    lines += [f"{f:.10e} {abs(h):.10e} {p:.10e}" for f, h, p in zip(frequencies, responses, phases)]
    (folder / "response.txt").write_text("\n".join(lines) + "\n")


def bench_figures(folder, capsys):
    measure.bench_biquad_ac(folder)
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# EXACT SECOND ORDER

@pytest.mark.parametrize("gain, f0, q", [(1.0, 250e3, 0.707), (0.98, 180e3, 0.62), (1.02, 320e3, 0.78)])
def test_both_readings_of_an_exact_biquad(tmp_path, capsys, gain, f0, q):
    write_response(tmp_path, [second_order(f, gain, f0, q) for f in FREQUENCIES])
    figures = bench_figures(tmp_path, capsys)
    assert figures["dc_gain"] == pytest.approx(gain, rel=1e-3)
    assert figures["f0_khz"] == pytest.approx(f0 / 1e3, rel=5e-3)
    assert figures["q"] == pytest.approx(q, rel=1e-2)
    assert figures["q_fit"] == pytest.approx(q, rel=1e-4)
    for megahertz in (1, 2, 5):
        exact = 20 * math.log10(abs(second_order(100, gain, f0, q))
                                / abs(second_order(megahertz * 1e6, gain, f0, q)))
        assert figures[f"atten_{megahertz}mhz_db"] == pytest.approx(exact, abs=0.02)


def test_fit_returns_gain_and_pole_frequency():
    responses = [second_order(f, 0.9, 230e3, 0.69) for f in FREQUENCIES]
    gain, f0, q = measure.second_order_fit(FREQUENCIES, responses)
    assert gain == pytest.approx(0.9, rel=1e-9)
    assert f0 == pytest.approx(230e3, rel=1e-9)
    assert q == pytest.approx(0.69, rel=1e-9)


def test_attenuation_is_positive_below_the_passband():
    magnitudes = [abs(second_order(f, 1.0, 250e3, 0.707)) for f in FREQUENCIES]
    assert measure.attenuation_db(FREQUENCIES, magnitudes, 2.5e6) == pytest.approx(40.0, abs=0.01)


# ADDED POLE OR ZERO

# A real pole lags the response near f0, which reads as a higher Q and a steeper fall;
# a real zero leads it, which reads as a lower Q and a shallower fall.
@pytest.mark.parametrize("extra, sign", [(lambda f: real_pole(f, 1.5e6), 1), (lambda f: real_zero(f, 1.5e6), -1)])
def test_added_pole_or_zero_moves_both_readings(tmp_path, capsys, extra, sign):
    write_response(tmp_path, [second_order(f, 1.0, 250e3, 0.707) for f in FREQUENCIES])
    plain = bench_figures(tmp_path, capsys)
    write_response(tmp_path, [second_order(f, 1.0, 250e3, 0.707) * extra(f) for f in FREQUENCIES])
    moved = bench_figures(tmp_path, capsys)

    assert sign * (moved["q_fit"] - plain["q_fit"]) > 0.02
    for megahertz in (1, 2, 5):
        change = -20 * math.log10(abs(extra(megahertz * 1e6)))
        measured = moved[f"atten_{megahertz}mhz_db"] - plain[f"atten_{megahertz}mhz_db"]
        assert sign * measured > 0
        assert measured == pytest.approx(change, abs=0.02)


# DAMAGED OR MISSING INPUT

def test_missing_response_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.bench_biquad_ac(tmp_path)


@pytest.mark.parametrize("name", ["biquad_response_garbled.txt", "biquad_response_short.txt",
                                  "biquad_response_low.txt"])
def test_damaged_response_fails(tmp_path, name):
    shutil.copy(CASES / name, tmp_path / "response.txt")
    with pytest.raises(measure.MeasureError):
        measure.bench_biquad_ac(tmp_path)


def test_response_without_phase_fails(tmp_path):
    write_response(tmp_path, [second_order(f, 1.0, 250e3, 0.707) for f in FREQUENCIES])
    path = tmp_path / "response.txt"
    path.write_text("".join(" ".join(line.split()[:2]) + "\n" for line in path.read_text().splitlines()))
    with pytest.raises(measure.MeasureError):
        measure.bench_biquad_ac(tmp_path)


def test_falling_frequencies_fail():
    responses = [second_order(f, 1.0, 250e3, 0.707) for f in FREQUENCIES]
    with pytest.raises(measure.MeasureError):
        measure.second_order_fit(FREQUENCIES[::-1], responses[::-1])


def test_unstable_pole_pair_has_no_fit():
    responses = [second_order(f, 1.0, 250e3, -0.707) for f in FREQUENCIES]
    with pytest.raises(measure.MeasureError):
        measure.second_order_fit(FREQUENCIES, responses)


def test_attenuation_outside_the_response_fails():
    magnitudes = [abs(second_order(f, 1.0, 250e3, 0.707)) for f in FREQUENCIES[:120]]
    with pytest.raises(measure.MeasureError):
        measure.attenuation_db(FREQUENCIES[:120], magnitudes, 2e6)


def test_zero_magnitude_fails():
    magnitudes = [abs(second_order(f, 1.0, 250e3, 0.707)) for f in FREQUENCIES]
    magnitudes[-1] = 0.0
    with pytest.raises(measure.MeasureError):
        measure.attenuation_db(FREQUENCIES, magnitudes, 1e6)
