import cmath
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402

CASES = pathlib.Path(__file__).resolve().parent / "cases"


def printed_figures(capsys):
    """The figures that a bench printed as name = value lines, by name."""
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


# TABLES

def test_reads_a_wrdata_table():
    table = measure.read_table(CASES / "table_good.txt")
    assert list(table) == ["time", "en", "idd"]
    assert table["idd"] == [0.0, -1e-7, -2e-7]


@pytest.mark.parametrize("name", ["table_garbled.txt", "table_short_row.txt", "table_nan.txt",
                                  "table_header_only.txt"])
def test_rejects_a_damaged_table(name):
    with pytest.raises(measure.MeasureError):
        measure.read_table(CASES / name)


def test_rejects_a_missing_table(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt")


def test_missing_column_fails():
    table = measure.read_table(CASES / "table_good.txt")
    with pytest.raises(measure.MeasureError):
        measure.column(table, "dvalid")


# CROSSINGS

def test_crossing_direction_matters():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert measure.crossings(times, values, 1.0, "rise") == [0.5, 2.5]
    assert measure.crossings(times, values, 1.0, "fall") == [1.5, 3.5]


def test_no_crossing_fails():
    with pytest.raises(measure.MeasureError):
        measure.first_crossing([0.0, 1.0], [0.0, 0.5], 1.0, "rise")


# STABILITY

def two_pole_loop(gain, pole1, pole2, frequencies):
    loop = [gain / ((1 + 1j * f / pole1) * (1 + 1j * f / pole2)) for f in frequencies]
    return [abs(t) for t in loop], [math.degrees(cmath.phase(t)) for t in loop]


def exact_margin(gain, pole1, pole2):
    low, high = pole1, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        value = gain / abs((1 + 1j * middle / pole1) * (1 + 1j * middle / pole2))
        low, high = (middle, high) if value > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / pole1)) - math.degrees(math.atan(low / pole2))


@pytest.mark.parametrize("pole2", [1e6, 3e6, 10e6])
def test_phase_margin_of_a_two_pole_loop(pole2):
    frequencies = [10 ** (2 + index / 100) for index in range(700)]
    magnitudes, phases = two_pole_loop(1000.0, 1e3, pole2, frequencies)
    _, margin = measure.phase_margin(frequencies, magnitudes, phases)
    assert margin == pytest.approx(exact_margin(1000.0, 1e3, pole2), abs=0.3)


def test_phase_margin_takes_the_last_unity_crossing():
    frequencies = [1e3, 1e4, 1e5, 1e6, 1e7]
    magnitudes = [10.0, 0.5, 2.0, 0.5, 0.1]
    phases = [0.0, -30.0, -60.0, -120.0, -170.0]
    unity, margin = measure.phase_margin(frequencies, magnitudes, phases)
    assert 1e5 < unity < 1e6
    assert margin < 120


def test_phase_margin_without_unity_crossing_fails():
    with pytest.raises(measure.MeasureError):
        measure.phase_margin([1.0, 10.0], [5.0, 2.0], [0.0, -10.0])


@pytest.mark.parametrize("values", [{"a": 60.0, "b": 45.0}, {"b": 45.0, "a": 60.0}])
def test_worst_is_the_smallest_in_either_order(values):
    assert measure.worst(values) == ("b", 45.0)


def test_worst_of_nothing_fails():
    with pytest.raises(measure.MeasureError):
        measure.worst({})


# SETTLING

def test_last_entry_of_an_exponential():
    tau = 1e-6
    times = [index * 1e-9 for index in range(20001)]
    values = [1 - math.exp(-t / tau) for t in times]
    assert measure.last_entry(times, values, 1.0, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_last_entry_sees_a_late_excursion():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 1.0, 1.0, 1.2, 1.0, 1.0]
    assert measure.last_entry(times, values, 1.0, 0.01) == 4.0


def test_signal_ending_outside_its_band_fails():
    with pytest.raises(measure.MeasureError):
        measure.last_entry([0.0, 1.0, 2.0], [0.0, 1.0, 1.5], 1.0, 0.01)


# SUPPLY

def test_average_of_a_ramp():
    assert measure.average([0.0, 2.0], [0.0, 4.0], 0.5, 1.5) == pytest.approx(2.0)


def test_average_outside_the_record_fails():
    with pytest.raises(measure.MeasureError):
        measure.average([0.0, 1.0], [1.0, 1.0], 0.5, 2.0)


def test_current_returned_to_vagnd_is_not_subtracted():
    # iin still driving 1.87 uA out through vagnd while vdd leaks 2 uA
    times = [0.0, 1.0]
    total = measure.powerdown_current(times, [2e-6, 2e-6], [-1.87e-6, -1.87e-6], 0.0, 1.0)
    assert total == pytest.approx(2e-6)


def test_current_delivered_by_vagnd_is_added():
    times = [0.0, 1.0]
    total = measure.powerdown_current(times, [0.1e-6, 0.1e-6], [0.3e-6, 0.3e-6], 0.0, 1.0)
    assert total == pytest.approx(0.4e-6)


# PATTERN

def square_wave(bits, period, delay, high):
    times, levels = [], []
    for index, bit in enumerate(bits):
        start = index * period + delay
        times += [start + 1e-9, start + period]
        levels += [high * int(bit)] * 2
    return [0.0] + times, [0.0] + levels


def test_decodes_the_pattern():
    times, data = square_wave(measure.WAKE_PATTERN, 10e-6, 1.5e-6, 1.8)
    decoded = measure.decode(times, data, 0.0, 16, 10e-6, 0.9, 1.5e-6)
    assert "".join(map(str, decoded)) == measure.WAKE_PATTERN
    assert measure.bit_errors(measure.WAKE_PATTERN, decoded) == 0


def test_inverted_data_makes_every_bit_wrong():
    times, data = square_wave(measure.WAKE_PATTERN, 10e-6, 1.5e-6, 1.8)
    inverted = [1.8 - level for level in data]
    decoded = measure.decode(times, inverted, 0.0, 16, 10e-6, 0.9, 1.5e-6)
    assert measure.bit_errors(measure.WAKE_PATTERN, decoded) == 16


@pytest.mark.parametrize("expected, decoded, errors", [
    ("1100", [1, 1, 0, 1], 1),
    ("1101", [1, 1, 0, 0], 1),
    ("1010", [1, 0, None, None], 2),
    ("1010", [1, 0], 2),
])
def test_bit_errors_count_missing_bits(expected, decoded, errors):
    assert measure.bit_errors(expected, decoded) == errors


def test_short_record_leaves_bits_missing():
    times, data = square_wave(measure.WAKE_PATTERN[:8], 10e-6, 1.5e-6, 1.8)
    decoded = measure.decode(times, data, 0.0, 16, 10e-6, 0.9, 1.5e-6)
    assert decoded[8:] == [None] * 8
    assert measure.bit_errors(measure.WAKE_PATTERN, decoded) >= 8


# COMMAND

def test_bench_without_its_table_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["pattern"]) == 1
    assert "no such table" in capsys.readouterr().err


def test_unknown_bench_is_refused():
    assert measure.main(["nothing"]) == 2


def test_marked_spans_are_told_apart():
    times = [0.0, 1.0, 1.001, 3.0, 3.001, 5.0, 5.001, 8.0, 8.001, 9.0]
    marker = [0.0, 0.0, 1.0, 1.0, 0.0, 0.0, 2.0, 2.0, 0.0, 0.0]
    active = measure.marked_span(times, marker, 1)
    off = measure.marked_span(times, marker, 2)
    assert active == (1.001, 3.0)
    assert off == (5.001, 8.0)


def test_unmarked_span_fails():
    with pytest.raises(measure.MeasureError):
        measure.marked_span([0.0, 1.0, 2.0], [0.0, 0.0, 0.0], 1)


# AC RESPONSE

def second_order(gain, f0, q, frequencies):
    response = [gain / (1 - (f / f0) ** 2 + 1j * f / (f0 * q)) for f in frequencies]
    return [abs(h) for h in response], [math.degrees(cmath.phase(h)) for h in response]


@pytest.mark.parametrize("gain, f0, q", [(1.0, 245e3, 0.707), (0.5, 120e3, 1.4), (2.0, 400e3, 0.5)])
def test_lowpass_figures_of_a_known_biquad(gain, f0, q):
    frequencies = [10 ** (2 + index / 40) for index in range(201)]
    magnitudes, phases = second_order(gain, f0, q, frequencies)
    measured = measure.lowpass_figures(frequencies, magnitudes, phases)
    assert measured[0] == pytest.approx(gain, rel=1e-3)
    assert measured[1] == pytest.approx(f0, rel=5e-3)
    assert measured[2] == pytest.approx(q, rel=1e-2)


def test_lowpass_without_quadrature_fails():
    frequencies = [1e2, 1e3, 1e4]
    with pytest.raises(measure.MeasureError):
        measure.lowpass_figures(frequencies, [1.0, 1.0, 0.9], [0.0, -5.0, -30.0])


# BIAS START-UP

def test_start_time_of_an_exponential():
    tau = 0.2e-6
    times = [5e-6 + index * 1e-9 for index in range(5001)]
    current = [60e-6 * (1 - math.exp(-(t - 5e-6) / tau)) for t in times]
    assert measure.start_time(times, current, 5e-6) == pytest.approx(tau * math.log(20), rel=1e-2)


def test_start_time_already_settled_is_zero():
    times = [100e-6, 101e-6, 102e-6]
    assert measure.start_time(times, [60e-6, 60e-6, 60e-6], 100e-6) == 0.0


def test_core_that_never_started_reports_the_whole_record():
    times = [5e-6, 50e-6, 110e-6]
    assert measure.start_time(times, [0.0, 1e-9, 2e-9], 5e-6) == pytest.approx(105e-6)


# CONVEYOR TRANSFER

def test_transfer_errors_with_known_gain_and_offset():
    vin = [index * 0.01 - 0.25 for index in range(51)]
    vout = [-0.99 * v + 0.002 for v in vin]
    ix = [v / 65e3 for v in vin]
    iz = [1.02 * i + 10e-9 for i in ix]
    voltage, current, voltage_offset, current_offset = measure.transfer_errors(vin, vout, ix, iz)
    assert voltage == pytest.approx(0.01, rel=1e-6)
    assert current == pytest.approx(0.02, rel=1e-6)
    assert voltage_offset == pytest.approx(0.002)
    assert current_offset == pytest.approx(10e-9)


def test_transfer_errors_need_points_away_from_the_centre():
    with pytest.raises(measure.MeasureError):
        measure.transfer_errors([0.0, 0.01], [0.0, -0.01], [0.0, 1e-7], [0.0, 1e-7])


@pytest.mark.parametrize("vds, vdsat", [(0.35, 0.2), (-0.35, -0.2), (0.35, -0.2)])
def test_saturation_margin_reads_pmos_like_nmos(vds, vdsat):
    assert measure.saturation_margin(vds, vdsat) == pytest.approx(0.15)


def conveyor_tables(folder, headroom=True):
    vin = [index * 0.05 - 0.25 for index in range(11)]
    rows = [(v, v, -v, v / 65e3, v / 65e3) for v in vin]
    write_table(folder / "transfer.txt", ["v-sweep", "vin", "vout", "ix", "iz"], rows)
    if headroom:
        names = ["i-sweep", "x_level", "b_level"]
        for device in measure.HEADROOM_DEVICES:
            names += [f"{device}_vds", f"{device}_vdsat"]
        first = [2.6e-6, 0.2, 0.6] + [0.3, 0.2] * len(measure.HEADROOM_DEVICES)
        last = [2.7e-6, 0.199, 0.55] + [0.3, 0.25] * len(measure.HEADROOM_DEVICES)
        last[-2:] = [0.1, 0.15]
        write_table(folder / "headroom.txt", names, [first, last])


def test_conveyor_bench_prints_margins_at_the_forced_current(tmp_path, monkeypatch, capsys):
    conveyor_tables(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["iccii_dc"]) == 0
    figures = printed_figures(capsys)
    assert figures["headroom_x_mv"] == pytest.approx(199)
    assert figures["headroom_b_v"] == pytest.approx(0.55)
    assert figures["margin_px_mv"] == pytest.approx(50)
    assert figures["margin_low_nz_mv"] == pytest.approx(-50)
    assert figures["voltage_offset_mv"] == pytest.approx(0, abs=1e-6)


def test_conveyor_bench_without_its_headroom_table_fails(tmp_path, monkeypatch, capsys):
    conveyor_tables(tmp_path, headroom=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["iccii_dc"]) == 1
    assert "headroom.txt" in capsys.readouterr().err


# OFFSET BENCH

def write_table(path, names, rows):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("rise, fall", [(1.2, 0.9), (0.9, 0.85)])
def test_offset_bench_reads_both_trip_points(tmp_path, monkeypatch, capsys, rise, fall):
    rows = []
    for index in range(2001):
        time = index * 1e-6
        ramp = -1.5 + 5 * time / 1000e-6 if time <= 1000e-6 else 3.5 - 5 * (time - 1000e-6) / 1000e-6
        rising = time <= 1000e-6
        high = ramp > rise if rising else ramp > fall
        rows.append((time, ramp, 1.8 if high else 0.0, 1.8))
    write_table(tmp_path / "ramp.txt", ["time", "ramp_ua", "data", "vdd"], rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["offset"]) == 0
    figures = printed_figures(capsys)
    assert figures["offset_ua"] == pytest.approx((rise + fall) / 2 - 1, abs=0.01)
    assert figures["hysteresis_na"] == pytest.approx(1e3 * (rise - fall), abs=10)


def ramp_record(rise, fall, chatter_up=0, chatter_down=0, pulse=True):
    """Ramp up over 1 ms and down over 1 ms, data trips at rise and fall, then drops back
    for a moment chatter times on each way, and pulses once at enable before the ramp."""
    rows = []
    for index in range(2101):
        time = index * 1e-6
        ramp = -1.5 if time < 100e-6 else (-1.5 + 5 * (time - 100e-6) / 1000e-6 if time <= 1100e-6
                                           else 3.5 - 5 * (time - 1100e-6) / 1000e-6)
        high = ramp > rise if time <= 1100e-6 else ramp > fall
        past = (ramp - rise) if time <= 1100e-6 else (fall - ramp)
        chatter = chatter_up if time <= 1100e-6 else chatter_down
        if 0 < past < 0.01 * 2 * chatter and int(past / 0.01) % 2 == 1:
            high = not high
        if pulse and 10e-6 <= time < 20e-6:
            high = True
        rows.append((time, ramp, 1.8 if high else 0.0, 1.8))
    return rows


@pytest.mark.parametrize("up, down, repeats", [(0, 0, 0), (3, 0, 3), (0, 2, 2), (1, 4, 5)])
def test_offset_bench_counts_repeated_trips(tmp_path, monkeypatch, capsys, up, down, repeats):
    write_table(tmp_path / "ramp.txt", ["time", "ramp_ua", "data", "vdd"],
                ramp_record(1.05, 0.99, up, down))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["offset"]) == 0
    figures = printed_figures(capsys)
    assert figures["trip_repeats"] == repeats
    assert figures["trip_fall_ua"] == pytest.approx(0.99, abs=0.01)


def test_offset_bench_without_a_switch_fails(tmp_path, monkeypatch):
    rows = [(index * 1e-6, index * 0.01, 0.0, 1.8) for index in range(100)]
    write_table(tmp_path / "ramp.txt", ["time", "ramp_ua", "data", "vdd"], rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["offset"]) == 1


# WAKE-UP BENCH

WAKE_COLUMNS = ["time", "en", "dvalid", "output", "hold", "data"]


def wake_record(dvalid_at, tau, pulses=()):
    """Two wakes at 1 and 10 us, hold released 2 us after each, data high over pulses."""
    rows = []
    for index in range(4001):
        time = index * 10e-9
        en = 1.8 if 1e-6 <= time < 5e-6 or time >= 10e-6 else 0.0
        output = -0.13 * (1 - math.exp(-(time - 12e-6) / tau)) if time >= 12e-6 else 0.0
        dvalid = 1.8 if dvalid_at is not None and time >= 10e-6 + dvalid_at else 0.0
        hold = 0.0 if 3e-6 <= time < 5e-6 or time >= 12e-6 else 1.8
        data = 1.8 if any(start <= time < stop for start, stop in pulses) else 0.0
        rows.append((time, en, dvalid, output, hold, data))
    return rows


@pytest.mark.parametrize("dvalid_at, tau", [(9e-6, 0.8e-6), (5e-6, 1.5e-6)])
def test_wakeup_bench_times_the_second_wake(tmp_path, monkeypatch, capsys, dvalid_at, tau):
    write_table(tmp_path / "wakeup.txt", WAKE_COLUMNS, wake_record(dvalid_at, tau))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["wakeup"]) == 0
    figures = printed_figures(capsys)
    settle = 2 + tau * 1e6 * math.log(100)
    assert figures["wakeup_us"] == pytest.approx(dvalid_at * 1e6, abs=0.02)
    assert figures["settle_us"] == pytest.approx(settle, abs=0.05)
    assert figures["settle_margin_us"] == pytest.approx(dvalid_at * 1e6 - settle, abs=0.05)


def test_wakeup_without_dvalid_fails_its_rows(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "wakeup.txt", WAKE_COLUMNS, wake_record(None, 0.8e-6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["wakeup"]) == 0
    figures = printed_figures(capsys)
    # the record ends 30 us after the second wake, far past the 10 us limit
    assert figures["wakeup_us"] == pytest.approx(30.0, abs=0.02)


def test_wakeup_needs_two_wakes(tmp_path, monkeypatch):
    rows = [(index * 1e-6, 1.8 if index > 2 else 0.0, 0.0, 0.0, 0.0, 0.0) for index in range(10)]
    write_table(tmp_path / "wakeup.txt", WAKE_COLUMNS, rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["wakeup"]) == 1


@pytest.mark.parametrize("pulses, edges", [
    ((), 0),
    (((1.2e-6, 1.3e-6),), 2),                     # the pulse after the first enable
    (((10.2e-6, 10.3e-6), (11.0e-6, 11.1e-6)), 4),  # two inside the second wake's hold
    (((3.5e-6, 3.6e-6), (13e-6, 14e-6)), 0),       # after hold falls, as iin at 2 uA makes it
])
def test_wakeup_counts_data_edges_inside_hold(tmp_path, monkeypatch, capsys, pulses, edges):
    write_table(tmp_path / "wakeup.txt", WAKE_COLUMNS, wake_record(9e-6, 0.8e-6, pulses))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["wakeup"]) == 0
    assert printed_figures(capsys)["data_edges_in_hold"] == edges


def test_wakeup_without_its_data_column_fails(tmp_path, monkeypatch):
    rows = [row[:5] for row in wake_record(9e-6, 0.8e-6)]
    write_table(tmp_path / "wakeup.txt", WAKE_COLUMNS[:5], rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["wakeup"]) == 1


# TRIM DAC BENCH

def dac_codes(step=10e-9, offset=0.0, bad_step=None, error=0.0):
    """Output current for each code: code - 64 steps, one step off by error if asked."""
    levels, level = [], -64 * step + offset
    for code in range(128):
        if code:
            level += step + (error if code == bad_step else 0.0)
        levels.append(level)
    return levels


def dac_table(path, levels, supply=1.8, order=None, idd=None):
    codes = order if order is not None else list(range(len(levels)))
    idd = idd if idd is not None else [1.5e-6] * len(levels)
    rows = [(code, level, current) + tuple(supply if code >> bit & 1 else 0.0 for bit in range(7))
            for code, level, current in zip(codes, levels, idd)]
    write_table(path, ["v-sweep", "dac", "idd"] + [f"bit{bit}" for bit in range(7)], rows)


def settle_table(path, final, tau, start=2e-6, supply=1.8, idd_pd=0.2e-9, idd_on=1.5e-6, falling=False):
    """A power-down record: en rises at start and the current settles exponentially."""
    rows = []
    for index in range(2001):
        time = index * 10e-9
        high = time >= start + 1e-9
        enable = supply if high != falling else 0.0
        current = final * (1 - math.exp(-(time - start) / tau)) if high else 0.0
        rows.append((time, current, idd_on if high else idd_pd, enable))
    write_table(path, ["time", "dac", "idd", "enable"], rows)


def dac_folder(folder, levels=None, tau_0=1e-6, tau_127=1e-6, idd=None, idd_pd=(0.2e-9, 0.2e-9)):
    levels = levels if levels is not None else dac_codes()
    dac_table(folder / "codes.txt", levels, idd=idd)
    settle_table(folder / "settle_0.txt", levels[0], tau_0, idd_pd=idd_pd[0])
    settle_table(folder / "settle_127.txt", levels[127], tau_127, idd_pd=idd_pd[1])


def test_dac_figures_of_an_ideal_dac():
    figures = measure.dac_figures(dac_codes())
    assert figures["lsb"] == pytest.approx(10e-9)
    assert figures["removed"] == pytest.approx(0.64e-6)
    assert figures["added"] == pytest.approx(0.63e-6)
    assert figures["dnl"] == pytest.approx(0.0, abs=1e-9)
    assert figures["monotonic"]


@pytest.mark.parametrize("bad_step, error, worst", [(64, -15e-9, -1.5), (32, 4e-9, 0.4), (5, -6e-9, -0.6)])
def test_dac_figures_find_the_worst_step_with_its_sign(bad_step, error, worst):
    levels = dac_codes(bad_step=bad_step, error=error)
    figures = measure.dac_figures(levels)
    lsb = (levels[-1] - levels[0]) / 127
    assert figures["dnl_code"] == bad_step
    assert figures["dnl"] == pytest.approx((10e-9 + error) / lsb - 1)
    assert figures["dnl"] == pytest.approx(worst, abs=0.02)
    assert figures["monotonic"] == (error > -10e-9)


def test_dac_figures_keep_the_larger_of_two_errors_in_either_order():
    first = dac_codes(bad_step=10, error=3e-9)
    first[90:] = [level - 5e-9 for level in first[90:]]
    second = dac_codes(bad_step=10, error=-8e-9)
    second[90:] = [level + 5e-9 for level in second[90:]]
    assert measure.dac_figures(first)["dnl_code"] == 90
    assert measure.dac_figures(second)["dnl_code"] == 10


def test_dac_bench_prints_its_figures(tmp_path, monkeypatch, capsys):
    dac_folder(tmp_path, levels=dac_codes(step=9.8e-9, offset=2e-9))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["trim_dac"]) == 0
    figures = printed_figures(capsys)
    assert figures["lsb_na"] == pytest.approx(9.8, abs=1e-3)
    assert figures["range_remove_ua"] == pytest.approx(0.6252, abs=1e-4)
    assert figures["range_add_ua"] == pytest.approx(0.6194, abs=1e-4)
    assert figures["code64_na"] == pytest.approx(2.0, abs=1e-3)
    assert figures["monotonic"] == 1


@pytest.mark.parametrize("order", [list(range(127)) + [63], [1, 0] + list(range(2, 128))])
def test_dac_bench_refuses_codes_out_of_order(tmp_path, monkeypatch, order):
    dac_folder(tmp_path)
    dac_table(tmp_path / "codes.txt", dac_codes(), order=order)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["trim_dac"]) == 1


def test_dac_that_falls_fails():
    with pytest.raises(measure.MeasureError):
        measure.dac_figures(list(reversed(dac_codes())))


def test_dac_bench_with_too_few_codes_fails(tmp_path, monkeypatch):
    dac_folder(tmp_path)
    dac_table(tmp_path / "codes.txt", dac_codes()[:100])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["trim_dac"]) == 1


# TRIM DAC SETTLING AND SUPPLY

@pytest.mark.parametrize("final, tau", [(-0.64e-6, 1e-6), (0.63e-6, 0.5e-6), (0.63e-6, 2e-6)])
def test_dac_settling_of_an_exponential(tmp_path, final, tau):
    settle_table(tmp_path / "settle.txt", final, tau)
    band = 5e-9
    settled = measure.dac_settling(measure.read_table(tmp_path / "settle.txt"), final, band)
    assert settled == pytest.approx(tau * math.log(abs(final) / band), abs=20e-9)


def test_dac_settling_counts_from_the_rise_of_en(tmp_path):
    settle_table(tmp_path / "early.txt", 0.63e-6, 1e-6, start=2e-6)
    settle_table(tmp_path / "late.txt", 0.63e-6, 1e-6, start=5e-6)
    early = measure.dac_settling(measure.read_table(tmp_path / "early.txt"), 0.63e-6, 5e-9)
    late = measure.dac_settling(measure.read_table(tmp_path / "late.txt"), 0.63e-6, 5e-9)
    assert early == pytest.approx(late, abs=20e-9)
    assert early == pytest.approx(4.836e-6, abs=20e-9)


def test_dac_settling_without_a_rise_of_en_fails(tmp_path):
    settle_table(tmp_path / "settle.txt", 0.63e-6, 1e-6, falling=True)
    with pytest.raises(measure.MeasureError):
        measure.dac_settling(measure.read_table(tmp_path / "settle.txt"), 0.63e-6, 5e-9)


@pytest.mark.parametrize("final", [-0.63e-6, 0.6e-6, 0.0])
def test_dac_ending_outside_its_band_fails(tmp_path, final):
    settle_table(tmp_path / "settle.txt", 0.63e-6, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.dac_settling(measure.read_table(tmp_path / "settle.txt"), final, 5e-9)


def test_dac_settling_needs_a_positive_band(tmp_path):
    settle_table(tmp_path / "settle.txt", 0.63e-6, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.dac_settling(measure.read_table(tmp_path / "settle.txt"), 0.63e-6, 0.0)


def test_dac_settling_sees_a_late_excursion():
    times = [0.0, 1e-6, 2e-6, 3e-6, 4e-6, 5e-6, 6e-6]
    values = [0.0, 0.0, 1.0, 1.0, 1.2, 1.0, 1.0]
    table = {"time": times, "dac": values, "enable": [0.0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8]}
    assert measure.dac_settling(table, 1.0, 0.01) == pytest.approx(4.5e-6)


@pytest.mark.parametrize("tau_0, tau_127", [(0.6e-6, 1.2e-6), (1.2e-6, 0.6e-6)])
def test_dac_bench_prints_the_slower_settling(tmp_path, monkeypatch, capsys, tau_0, tau_127):
    dac_folder(tmp_path, tau_0=tau_0, tau_127=tau_127)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["trim_dac"]) == 0
    slower = 1.2 * math.log(0.64e-6 / 5e-9) if tau_0 > tau_127 else 1.2 * math.log(0.63e-6 / 5e-9)
    assert printed_figures(capsys)["settle_us"] == pytest.approx(slower, abs=0.02)


@pytest.mark.parametrize("peak_code", [3, 120])
def test_dac_bench_prints_the_largest_supply_current(tmp_path, monkeypatch, capsys, peak_code):
    idd = [1.5e-6 + 0.1e-6 * (code == peak_code) - 0.2e-6 * (code == 127 - peak_code) for code in range(128)]
    dac_folder(tmp_path, idd=idd)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["trim_dac"]) == 0
    assert printed_figures(capsys)["idd_ua"] == pytest.approx(1.6, abs=1e-4)


@pytest.mark.parametrize("idd_pd", [(0.2e-9, 3e-9), (3e-9, 0.2e-9)])
def test_dac_bench_prints_the_larger_powerdown_current(tmp_path, monkeypatch, capsys, idd_pd):
    dac_folder(tmp_path, idd_pd=idd_pd)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["trim_dac"]) == 0
    assert printed_figures(capsys)["idd_pd_na"] == pytest.approx(3.0, abs=1e-3)


def test_dac_bench_with_settling_swapped_fails(tmp_path, monkeypatch):
    dac_folder(tmp_path)
    for name in ("settle_0.txt", "settle_127.txt"):
        (tmp_path / name).rename(tmp_path / f"{name}.old")
    (tmp_path / "settle_0.txt.old").rename(tmp_path / "settle_127.txt")
    (tmp_path / "settle_127.txt.old").rename(tmp_path / "settle_0.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["trim_dac"]) == 1


@pytest.mark.parametrize("name", ["settle_0.txt", "settle_127.txt"])
def test_dac_bench_without_a_settling_record_fails(tmp_path, monkeypatch, name):
    dac_folder(tmp_path)
    (tmp_path / name).unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["trim_dac"]) == 1


@pytest.mark.parametrize("case", ["trim_settle_garbled.txt", "trim_settle_no_enable.txt",
                                  "trim_settle_no_idd.txt"])
def test_dac_bench_with_a_damaged_settling_record_fails(tmp_path, monkeypatch, case):
    dac_folder(tmp_path)
    (tmp_path / "settle_127.txt").write_text((CASES / case).read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["trim_dac"]) == 1


def test_dac_bench_without_its_supply_column_fails(tmp_path, monkeypatch):
    dac_folder(tmp_path)
    (tmp_path / "codes.txt").write_text((CASES / "trim_codes_no_idd.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["trim_dac"]) == 1


# SEQUENCER BENCH

def sequencer_record(clears):
    """Two wakes at 2 and 20 us, a short en pulse at 31.4 us, with known output times."""
    def level(time, edges):
        state = 0.0
        for moment, value in edges:
            if time >= moment:
                state = value
        return state
    en_edges = [(2e-6, 1.8), (14e-6, 0.0), (20e-6, 1.8), (31.4e-6, 0.0), (31.5e-6, 1.8)]
    sync_edges = [(2.9e-6, 1.8), (14e-6, 0.0), (20.6e-6, 1.8)]
    hold_edges = [(0.0, 1.8), (4.4e-6, 0.0), (14e-6, 1.8), (22.1e-6, 0.0)]
    dvalid_edges = [(10.9e-6, 1.8), (14e-6, 0.0), (28.6e-6, 1.8)]
    if clears:
        hold_edges.append((31.401e-6, 1.8))
        dvalid_edges.append((31.401e-6, 0.0))
    rows = []
    for index in range(3201):
        time = index * 10e-9
        rows.append((time, 1.8, level(time, en_edges), level(time, hold_edges),
                     level(time, dvalid_edges), level(time, sync_edges), 20e-12))
    return rows


@pytest.mark.parametrize("clears", [True, False])
def test_sequencer_bench_reads_its_schedule(tmp_path, monkeypatch, capsys, clears):
    names = ["time", "vdd", "en", "hold", "dvalid", "sync", "ibuf"]
    write_table(tmp_path / "sequencer.txt", names, sequencer_record(clears))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["sequencer_tran"]) == 0
    figures = printed_figures(capsys)
    assert figures["sync_us"] == pytest.approx(0.9, abs=0.02)
    assert figures["hold_release_us"] == pytest.approx(2.4, abs=0.02)
    assert figures["dvalid_us"] == pytest.approx(8.9, abs=0.02)
    assert figures["dvalid2_us"] == pytest.approx(8.6, abs=0.02)
    assert figures["short_pulse_cleared"] == (1 if clears else 0)
    assert figures["idd_buf_na"] == pytest.approx(0.02, rel=1e-3)


# SLICER BENCH

def slicer_tables(folder, up, down):
    rows = []
    high = False
    for index in range(4701):
        time = index * 0.1e-6
        if time < 10e-6:
            sink = 0.0
        elif time < 40e-6:
            sink = 0.5
        elif time < 60e-6:
            sink = 1.5
        elif time < 70e-6:
            sink = 0.0
        elif time < 270e-6:
            sink = 2 * (time - 70e-6) / 200e-6
        else:
            sink = 2 - 2 * (time - 270e-6) / 200e-6
        # data follows one sample after the sink; 8 uA enabled, 50 pA off
        rows.append((time, 1.8 if high else 0.0, 1.8, 1.8 if index >= 100 else 0.0, sink,
                     8e-6 if index >= 102 else 50e-12))
        if time >= 10e-6:
            high = sink > (down if high else up)
    write_table(folder / "slicer_tran.txt", ["time", "data", "vdd", "en", "sink_ua", "idd"], rows)
    frequencies = [10 ** (3 + index / 20) for index in range(121)]
    magnitudes, phases = two_pole_loop(100.0, 1e5, 30e6, frequencies)
    write_table(folder / "slicer_loop.txt", ["frequency", "slicer_mag", "slicer_phase"],
                list(zip(frequencies, magnitudes, phases)))
    write_table(folder / "slicer_rin.txt", ["frequency", "rin"], [(1e3, 20e3), (1e4, 20e3)])


@pytest.mark.parametrize("up, down", [(1.02, 0.98), (0.97, 0.95)])
def test_slicer_bench_reads_trips_and_margin(tmp_path, monkeypatch, capsys, up, down):
    slicer_tables(tmp_path, up, down)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["slicer_dc"]) == 0
    figures = printed_figures(capsys)
    assert figures["trip_up_ua"] == pytest.approx(up, abs=0.002)
    assert figures["trip_down_ua"] == pytest.approx(down, abs=0.002)
    assert figures["hyst_na"] == pytest.approx(1e3 * (up - down), abs=3)
    assert figures["rin_kohm"] == pytest.approx(20.0)
    assert figures["slicer_pm_deg"] == pytest.approx(exact_margin(100.0, 1e5, 30e6), abs=0.5)
    assert figures["idd_ua"] == pytest.approx(8.0)
    assert figures["idd_pd_na"] == pytest.approx(0.05, rel=0.05)


def test_slicer_bench_without_its_loop_table_fails(tmp_path, monkeypatch):
    slicer_tables(tmp_path, 1.02, 0.98)
    (tmp_path / "slicer_loop.txt").unlink()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["slicer_dc"]) == 1


# START-UP BENCH

@pytest.mark.parametrize("starts", [True, False])
def test_startup_bench_takes_the_later_case(tmp_path, monkeypatch, capsys, starts):
    rows = []
    for index in range(1101):
        time = index * 0.1e-6
        en = 1.8 if time >= 5e-6 else 0.0
        ramp = min(1.8, 1.8 * time / 100e-6)
        step = 79e-6 * (1 - math.exp(-(time - 5e-6) / 0.2e-6)) if starts and time >= 5e-6 else 0.0
        late = 79e-6 * (1 - math.exp(-(time - 100e-6) / 0.3e-6)) if starts and time >= 100e-6 else 0.0
        rows.append((time, en, ramp, step, late, 4e-6 if time >= 5e-6 else 40e-12))
    write_table(tmp_path / "startup.txt", ["time", "en_step", "vdd_ramp", "load_step", "load_ramp", "idd"], rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["startup"]) == 0
    figures = printed_figures(capsys)
    if starts:
        assert figures["start_en_us"] == pytest.approx(0.2 * math.log(20), abs=0.1)
        assert figures["start_us"] == pytest.approx(0.3 * math.log(20), abs=0.1)
    else:
        assert figures["start_us"] == pytest.approx(105.0, abs=0.1)


# SUPPLY BENCH

def three_windows(zero_input, full_scale):
    """Enabled at zero input (marker 1), at full scale (-1), then power-down (2)."""
    times = [0.0, 1.0, 1.001, 3.0, 3.001, 4.0, 4.001, 6.0, 6.001, 7.0, 7.001, 9.0, 9.001, 10.0]
    marker = [0, 0, 1, 1, 0, 0, -1, -1, 0, 0, 2, 2, 0, 0]
    current = {0: 50e-6, 1: zero_input, -1: full_scale, 2: 2e-9}
    return times, marker, [current[level] for level in marker]


@pytest.mark.parametrize("zero_input, full_scale", [(93e-6, 97e-6), (97e-6, 93e-6)])
def test_active_current_is_the_larger_window_in_either_order(zero_input, full_scale):
    times, marker, current = three_windows(zero_input, full_scale)
    assert measure.largest_average(times, current, marker, (1, -1)) == pytest.approx(97e-6)


def test_active_current_with_a_window_missing_fails():
    times, marker, current = three_windows(93e-6, 97e-6)
    marker = [0 if level == -1 else level for level in marker]
    with pytest.raises(measure.MeasureError):
        measure.largest_average(times, current, marker, (1, -1))


def test_supply_bench_prints_the_larger_active_current(tmp_path, monkeypatch, capsys):
    times, marker, current = three_windows(93e-6, 97e-6)
    rows = [(time, idd, 0.0, level) for time, idd, level in zip(times, current, marker)]
    write_table(tmp_path / "supply.txt", ["time", "idd", "iagnd", "window"], rows)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["supply"]) == 0
    figures = printed_figures(capsys)
    assert figures["idd_active_ua"] == pytest.approx(97.0)
    assert figures["idd_active_zero_ua"] == pytest.approx(93.0)
    assert figures["idd_pd_ua"] == pytest.approx(0.002)


# TIAN'S DOUBLE INJECTION

# A driver of gain -A(s) behind an output resistance, feeding a load resistance back
# to its own input, has the single-pole loop gain A Zl / (Zl + Zo).
GAIN, POLE, OUTPUT_OHM, LOAD_OHM = 100.0, 1e6, 50e3, 100e3


def driver_gain(frequency):
    return GAIN / (1 + 1j * frequency / POLE)


def known_loop_gain(frequency):
    return driver_gain(frequency) * LOAD_OHM / (LOAD_OHM + OUTPUT_OHM)


def injections(frequency):
    """Input-side and output-side voltages for 1 V injected, and the probe's branch current
    for 1 A injected into the output side."""
    gain = driver_gain(frequency)
    forward = 1 / (1 + gain + OUTPUT_OHM / LOAD_OHM)
    returned = forward - 1
    node = 1 / (1 / LOAD_OHM + (1 + gain) / OUTPUT_OHM)
    return forward, returned, -node / LOAD_OHM


@pytest.mark.parametrize("frequency", [1e3, 1e6, 50e6, 500e6])
def test_tian_gives_the_known_loop_gain(frequency):
    loop = measure.tian_loop_gain(*injections(frequency))
    assert loop == pytest.approx(known_loop_gain(frequency), rel=1e-9)


def test_tian_needs_a_moving_input_side():
    with pytest.raises(measure.MeasureError):
        measure.tian_loop_gain(0.0, -1.0, -1e-6)
    with pytest.raises(measure.MeasureError):
        measure.tian_loop_gain(0.01, -0.99, 0.0)


def test_ratio_loop_gain_inverts_the_closed_loop():
    loop = 20 - 15j
    closed = loop / (1 + loop)
    assert measure.ratio_loop_gain(-closed, 1.0) == pytest.approx(loop)


@pytest.mark.parametrize("margin, within", [(55.0, 55.0), (414.8, 54.8), (-20.0, -20.0), (-300.0, 60.0)])
def test_margin_within_one_turn(margin, within):
    assert measure.within_one_turn(margin) == pytest.approx(within)


def test_unwrapped_phase_passes_minus_180():
    values = [cmath.rect(1.0, math.radians(-170 - 5 * index)) for index in range(5)]
    assert measure.unwrapped_phase(values) == pytest.approx([-170, -175, -180, -185, -190])


def tian_table(path):
    rows = []
    for index in range(281):
        frequency = 10 ** (3 + index / 40)
        forward, returned, probe = injections(frequency)
        loop = known_loop_gain(frequency)
        x = -loop / (1 + loop)
        rows.append((frequency, forward.real, forward.imag, returned.real, returned.imag,
                     probe.real, probe.imag, x.real, x.imag, 1.0, 0.0))
    names = ["frequency", "forward_re", "forward_im", "return_re", "return_im", "probe_re",
             "probe_im", "x_re", "x_im", "y_re", "y_im"]
    write_table(path, names, rows)


def test_tian_bench_prints_both_margins(tmp_path, monkeypatch, capsys):
    tian_table(tmp_path / "tian.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["tian"]) == 0
    figures = printed_figures(capsys)
    low = GAIN * LOAD_OHM / (LOAD_OHM + OUTPUT_OHM)
    unity = POLE * math.sqrt(low ** 2 - 1)
    margin = 180 - math.degrees(math.atan(unity / POLE))
    assert figures["unity_tian_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["pm_tian_deg"] == pytest.approx(margin, abs=0.1)
    assert figures["pm_ratio_deg"] == pytest.approx(margin, abs=0.1)
    assert abs(figures["pm_difference_deg"]) < 0.01


def test_tian_bench_with_a_garbled_table_fails(tmp_path, monkeypatch, capsys):
    (tmp_path / "tian.txt").write_text((CASES / "table_garbled.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["tian"]) == 1
    assert "measure.py tian" in capsys.readouterr().err
