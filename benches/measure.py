#!/usr/bin/env python3
"""Figures that the HURDL benches compute from the tables their decks write with wrdata."""
import cmath
import math
import os
import pathlib
import sys

# 16-bit wake-up pattern, first bit first
WAKE_PATTERN = "1011001110001011"
BIT_PERIOD_S = 10e-6


class MeasureError(Exception):
    pass


# TABLES

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such table")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two rows")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        for name, field in zip(names, fields):
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a number: {field!r}") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {name} is {field}")
            columns[name].append(value)
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name!r} (have {', '.join(table)})")
    return table[name]


# CROSSINGS

def crossings(xs, ys, level, direction):
    """x of every crossing of level, linearly interpolated; direction 'rise' or 'fall'."""
    if direction not in ("rise", "fall"):
        raise ValueError(direction)
    found = []
    for index in range(1, len(xs)):
        before, after = ys[index - 1] - level, ys[index] - level
        rising = before < 0 <= after
        falling = before > 0 >= after
        if (direction == "rise" and rising) or (direction == "fall" and falling):
            share = before / (before - after)
            found.append(xs[index - 1] + share * (xs[index] - xs[index - 1]))
    return found


def first_crossing(xs, ys, level, direction):
    found = crossings(xs, ys, level, direction)
    if not found:
        raise MeasureError(f"no {direction} through {level:g}")
    return found[0]


def from_moment(times, values, moment):
    """The part of a waveform at and after moment."""
    kept = [index for index, time in enumerate(times) if time >= moment]
    return [times[index] for index in kept], [values[index] for index in kept]


def interpolate_time(times, values, moment):
    if not times[0] <= moment <= times[-1]:
        raise MeasureError(f"{moment:g} outside the record")
    for index in range(1, len(times)):
        if times[index] >= moment:
            span = times[index] - times[index - 1]
            share = (moment - times[index - 1]) / span if span else 0.0
            return values[index - 1] + share * (values[index] - values[index - 1])
    raise MeasureError(f"{moment:g} outside the record")


# STABILITY

def phase_margin(frequencies, magnitudes, phases_deg):
    """180 deg plus the loop's phase where its gain last falls through one."""
    points = crossings(frequencies, [math.log10(max(m, 1e-30)) for m in magnitudes], 0.0, "fall")
    if not points:
        raise MeasureError("loop gain never falls through unity")
    unity = points[-1]
    return unity, 180.0 + interpolate_log(frequencies, phases_deg, unity)


def unwrapped_phase(values):
    """Phases of complex values in degrees, continuous from the first one's principal value."""
    phases = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            phase += 360.0 * round((phases[-1] - phase) / 360.0)
        phases.append(phase)
    return phases


def within_one_turn(margin):
    """A phase margin in degrees brought into (-180, 180]."""
    return 180.0 - (180.0 - margin) % 360.0


def tian_loop_gain(forward, returned, probe_current, injected=1.0):
    """Loop gain at a break from Tian's two injections.

    The probe's voltage source runs from the loop's input side (forward) to its output
    side (returned), and its current source pushes injected into the output side. In the
    voltage injection the two sides give T_v = -returned / forward; in the current
    injection the source's branch current, probe_current, gives the current into the
    input side as -probe_current and into the output side as injected + probe_current,
    so T_i is their ratio. T = (T_v T_i - 1) / (T_v + T_i + 2)."""
    if forward == 0 or probe_current == 0:
        raise MeasureError("an injection left the loop's input side at rest")
    voltage_gain = -returned / forward
    current_gain = (injected + probe_current) / -probe_current
    denominator = voltage_gain + current_gain + 2
    if denominator == 0:
        raise MeasureError("the two injections give no loop gain")
    return (voltage_gain * current_gain - 1) / denominator


def ratio_loop_gain(x, y):
    """Loop gain T = H / (1 - H) of a conveyor, with H = -x / y about vagnd."""
    if y == 0:
        raise MeasureError("y is at rest")
    closed = -x / y
    if closed == 1:
        raise MeasureError("closed-loop ratio of exactly one")
    return closed / (1 - closed)


def worst(values):
    """Name and value of the smallest figure."""
    if not values:
        raise MeasureError("nothing to compare")
    name = min(values, key=values.get)
    return name, values[name]


# SETTLING

def last_entry(times, values, final, tolerance):
    """Time at which values last enter final +- tolerance * |final| and stay there."""
    band = tolerance * abs(final)
    if band <= 0:
        raise MeasureError("final value is zero, so there is no band")
    if abs(values[-1] - final) > band:
        raise MeasureError("the signal ends outside its band")
    for index in range(len(values) - 1, -1, -1):
        if abs(values[index] - final) > band:
            if index == len(values) - 1:
                raise MeasureError("the signal ends outside its band")
            return times[index + 1]
    return times[0]


# SUPPLY

def average(times, values, start, stop):
    """Time average of a piecewise-linear waveform between start and stop."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} outside the record")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / span
        total += 0.5 * (at_left + at_right) * (right - left)
    return total / (stop - start)


def powerdown_current(times, vdd_current, vagnd_current, start, stop):
    """vdd current plus vagnd current only where vagnd delivers it, averaged.

    Both currents are counted positive when delivered by the supply into the macro, so
    current that the macro returns to vagnd never cancels what vdd draws."""
    delivered = [a + max(b, 0.0) for a, b in zip(vdd_current, vagnd_current)]
    return average(times, delivered, start, stop)


# PATTERN

def decode(times, data, start, bits, period, threshold, delay):
    """Bits read at the middle of each period after start, delayed by the channel's delay."""
    decoded = []
    for index in range(bits):
        moment = start + (index + 0.5) * period + delay
        if moment > times[-1]:
            decoded.append(None)
        else:
            decoded.append(1 if interpolate_time(times, data, moment) > threshold else 0)
    return decoded


def bit_errors(expected, decoded):
    """Bits that differ, a missing bit counting as an error."""
    if len(decoded) > len(expected):
        raise MeasureError("more bits decoded than sent")
    errors = len(expected) - len(decoded)
    for sent, read in zip(expected, decoded):
        if read is None or int(sent) != read:
            errors += 1
    return errors


# AC RESPONSE

def interpolate_log(frequencies, values, frequency):
    """values at frequency, linear in log frequency."""
    return interpolate_time([math.log10(f) for f in frequencies], values, math.log10(frequency))


def lowpass_figures(frequencies, magnitudes, phases_deg):
    """Low-frequency gain, pole frequency at -90 deg of phase, and Q as |H(f0)| / |H(0)|."""
    gain = magnitudes[0]
    logs = [math.log10(f) for f in frequencies]
    f0 = 10 ** first_crossing(logs, phases_deg, -90.0, "fall")
    return gain, f0, interpolate_log(frequencies, magnitudes, f0) / gain


# Top of the band fitted for Q's second reading, and the attenuation points
FIT_TOP_HZ = 600e3
ATTENUATION_HZ = (1e6, 2e6, 5e6)


def check_response(frequencies, magnitudes):
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])):
        raise MeasureError("frequencies do not rise")
    if frequencies[0] <= 0 or min(magnitudes) <= 0:
        raise MeasureError("a frequency or magnitude is not positive")


def attenuation_db(frequencies, magnitudes, frequency):
    """dB below the lowest frequency's gain, interpolated in log magnitude and log frequency."""
    check_response(frequencies, magnitudes)
    level = interpolate_log(frequencies, [math.log10(m) for m in magnitudes], frequency)
    return 20 * (math.log10(magnitudes[0]) - level)


def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column_index in range(size):
        pivot = max(range(column_index, size), key=lambda index: abs(rows[index][column_index]))
        if rows[pivot][column_index] == 0:
            raise MeasureError("singular fit")
        rows[column_index], rows[pivot] = rows[pivot], rows[column_index]
        for index in range(column_index + 1, size):
            share = rows[index][column_index] / rows[column_index][column_index]
            rows[index] = [a - share * b for a, b in zip(rows[index], rows[column_index])]
    solution = [0.0] * size
    for index in range(size - 1, -1, -1):
        known = sum(rows[index][k] * solution[k] for k in range(index + 1, size))
        solution[index] = (rows[index][size] - known) / rows[index][index]
    return solution


def least_squares(rows, targets):
    """Real least-squares solution of rows . p = targets by the normal equations."""
    count = len(rows[0])
    normal = [[sum(row[i] * row[j] for row in rows) for j in range(count)] for i in range(count)]
    right = [sum(row[i] * target for row, target in zip(rows, targets)) for i in range(count)]
    return solve(normal, right)


def second_order_fit(frequencies, responses, top=FIT_TOP_HZ):
    """Gain, f0 and Q of K w0^2 / (s^2 + s w0 / Q + w0^2) fitted to the complex responses up to top.

    Frequencies are scaled to top, so the model is b0 / (x^2 + a1 x + a0) with x = jf / top.
    Levy's linear fit of H (x^2 + a1 x + a0) = b0 starts Gauss-Newton steps on the sum of
    |H - model|^2, which is the fit's own criterion."""
    check_response(frequencies, [abs(h) for h in responses])
    if frequencies[-1] < top:
        raise MeasureError(f"the response ends below {top:g} Hz")
    band = [(1j * f / top, h) for f, h in zip(frequencies, responses) if f <= top]
    if len(band) < 4:
        raise MeasureError(f"{len(band)} points up to {top:g} Hz, too few to fit")

    rows, targets = [], []
    for x, h in band:
        rows += [[1.0, -h.real, -(x * h).real], [0.0, -h.imag, -(x * h).imag]]
        targets += [(x * x * h).real, (x * x * h).imag]
    parameters = least_squares(rows, targets)

    def cost(values):
        b0, a0, a1 = values
        return sum(abs(h - b0 / (x * x + a1 * x + a0)) ** 2 for x, h in band)

    current = cost(parameters)
    for _ in range(100):
        b0, a0, a1 = parameters
        rows, targets = [], []
        for x, h in band:
            denominator = x * x + a1 * x + a0
            derivatives = [1 / denominator, -b0 / denominator ** 2, -b0 * x / denominator ** 2]
            error = h - b0 / denominator
            rows += [[d.real for d in derivatives], [d.imag for d in derivatives]]
            targets += [error.real, error.imag]
        step = least_squares(rows, targets)
        scale = 1.0
        while scale > 1e-6:
            trial = [p + scale * d for p, d in zip(parameters, step)]
            trial_cost = cost(trial)
            if trial_cost <= current:
                break
            scale /= 2
        else:
            break
        converged = all(abs(d * scale) <= 1e-12 * abs(p) for p, d in zip(parameters, step))
        parameters, current = trial, trial_cost
        if converged:
            break

    b0, a0, a1 = parameters
    if a0 <= 0 or a1 <= 0 or b0 == 0:
        raise MeasureError("no stable second-order low-pass fits the response")
    natural = math.sqrt(a0)
    return b0 / a0, natural * top, natural / a1


# BIAS START-UP

# A tenth of the load mirror's nominal 60 uA: below it the core never came up.
NEVER_STARTED_A = 6e-6


def start_time(times, current, start, tolerance=0.05):
    """From start until current stays within tolerance of its final value; 0 if already there."""
    final = current[-1]
    if abs(final) < NEVER_STARTED_A:
        return times[-1] - start
    settled = last_entry(times, current, final, tolerance)
    return max(0.0, settled - start)


# CONVEYOR TRANSFER

def transfer_errors(vin, vout, ix, iz, exclude=0.05):
    """Worst voltage and current transfer errors, offsets removed, away from the centre.

    Vx - Vagnd = -(Vy - Vagnd) and Iz = Ix are the ideal relations; the errors are
    relative to the input, so points within exclude volts of the centre are skipped."""
    centre = min(range(len(vin)), key=lambda index: abs(vin[index]))
    voltage_offset = vout[centre] + vin[centre]
    current_offset = iz[centre] - ix[centre]
    voltage, current = [], []
    for index in range(len(vin)):
        if abs(vin[index]) < exclude:
            continue
        voltage.append(abs(vout[index] + vin[index] - voltage_offset) / abs(vin[index]))
        current.append(abs(iz[index] - ix[index] - current_offset) / abs(ix[index]))
    if not voltage:
        raise MeasureError("no point outside the centre")
    return max(voltage), max(current), voltage_offset, current_offset


# HEADROOM

# Copies and cascodes of the X and Z stages with 2.7 uA out of X, then Z's sink and
# cascode with Z held at the slicer's summing node
HEADROOM_DEVICES = ("px", "nxc", "nx", "pz", "nzc", "nz", "low_nzc", "low_nz")


def saturation_margin(vds, vdsat):
    """V_DS - V_DSAT, both as magnitudes so that a PMOS reads like an NMOS."""
    return abs(vds) - abs(vdsat)


# BENCHES

def bench_stability(folder):
    table = read_table(folder / "loops.txt")
    frequencies = column(table, "frequency")
    margins = {}
    for loop in ("conveyor1", "conveyor2", "conveyor3", "slicer"):
        _, margins[loop] = phase_margin(frequencies, column(table, f"{loop}_mag"),
                                        column(table, f"{loop}_phase"))
        print(f"pm_{loop}_deg = {margins[loop]:.4g}")
    print(f"pm_deg = {worst(margins)[1]:.4g}")


def complex_column(table, name):
    return [complex(real, imaginary) for real, imaginary in
            zip(column(table, f"{name}_re"), column(table, f"{name}_im"))]


def bench_tian(folder):
    table = read_table(folder / "tian.txt")
    frequencies = column(table, "frequency")
    tian = [tian_loop_gain(forward, returned, probe) for forward, returned, probe in
            zip(complex_column(table, "forward"), complex_column(table, "return"),
                complex_column(table, "probe"))]
    ratio = [ratio_loop_gain(x, y) for x, y in
             zip(complex_column(table, "x"), complex_column(table, "y"))]
    unity_tian, margin_tian = phase_margin(frequencies, [abs(t) for t in tian], unwrapped_phase(tian))
    unity_ratio, margin_ratio = phase_margin(frequencies, [abs(t) for t in ratio], unwrapped_phase(ratio))

    # At this break the filter's integrator loop adds a zero at DC, so the phase starts
    # near +90 deg and not at 0. Both margins are therefore read within one turn of -1.
    margin_tian, margin_ratio = within_one_turn(margin_tian), within_one_turn(margin_ratio)
    print(f"unity_tian_mhz = {unity_tian / 1e6:.4g}")
    print(f"unity_ratio_mhz = {unity_ratio / 1e6:.4g}")
    print(f"pm_tian_deg = {margin_tian:.4g}")
    print(f"pm_ratio_deg = {margin_ratio:.4g}")
    print(f"pm_difference_deg = {margin_ratio - margin_tian:.4g}")


def bench_wakeup(folder):
    table = read_table(folder / "wakeup.txt")
    times = column(table, "time")
    enable = column(table, "en")
    supply = max(enable)
    wakes = crossings(times, enable, supply / 2, "rise")
    if len(wakes) < 2:
        raise MeasureError("fewer than two wakes in the record")
    start = wakes[-1]
    window, output = from_moment(times, column(table, "output"), start)
    settled = last_entry(window, output, output[-1], 0.01)
    valid = crossings(*from_moment(times, column(table, "dvalid"), start), supply / 2, "rise")
    # A dvalid that never comes counts as coming at the end of the record.
    raised = valid[0] if valid else times[-1]
    print(f"wakeup_us = {1e6 * (raised - start):.4g}")
    print(f"settle_us = {1e6 * (settled - start):.4g}")
    print(f"settle_margin_us = {1e6 * (raised - settled):.4g}")
    edges = edges_in_hold(times, enable, column(table, "hold"), column(table, "data"), supply / 2)
    print(f"data_edges_in_hold = {edges}")


def edges_in_hold(times, enable, hold, data, level):
    """Data edges from each rise of en to the next fall of hold, over every wake.

    A wake whose hold never falls counts to the end of the record."""
    wakes = crossings(times, enable, level, "rise")
    if not wakes:
        raise MeasureError("en never rises")
    releases = crossings(times, hold, level, "fall")
    edges = crossings(times, data, level, "rise") + crossings(times, data, level, "fall")
    total = 0
    for wake in wakes:
        release = first_after(releases, wake, times[-1])
        total += sum(1 for edge in edges if wake <= edge <= release)
    return total


def window_averages(times, values, marker, levels):
    """Time average over the window that the marker sets at each of levels, by level."""
    if not levels:
        raise MeasureError("no window to average")
    return {level: average(times, values, *marked_span(times, marker, level)) for level in levels}


def largest_average(times, values, marker, levels):
    """Largest time average over the windows that the marker sets at each of levels."""
    return max(window_averages(times, values, marker, levels).values())


def marked_span(times, marker, level):
    """First and last time at which the bench's marker sits at level (1, 2, -1, ...), in one run."""
    inside = [index for index, value in enumerate(marker) if abs(value - level) < 0.25]
    if not inside:
        raise MeasureError(f"marker never at {level}")
    if inside[-1] - inside[0] + 1 != len(inside):
        raise MeasureError(f"marker at {level} in more than one span")
    return times[inside[0]], times[inside[-1]]


def bench_supply(folder):
    table = read_table(folder / "supply.txt")
    times = column(table, "time")
    vdd_current = column(table, "idd")
    vagnd_current = column(table, "iagnd")
    marker = column(table, "window")

    # Marker 1 is enabled with iin at zero, -1 enabled with iin at 2 uA, 2 power-down.
    active = window_averages(times, vdd_current, marker, (1, -1))
    off = marked_span(times, marker, 2)
    idd_pd = powerdown_current(times, vdd_current, vagnd_current, *off)
    print(f"idd_active_ua = {1e6 * max(active.values()):.4g}")
    print(f"idd_active_zero_ua = {1e6 * active[1]:.4g}")
    print(f"idd_active_full_scale_ua = {1e6 * active[-1]:.4g}")
    print(f"idd_pd_ua = {1e6 * idd_pd:.4g}")
    print(f"idd_pd_vdd_ua = {1e6 * average(times, vdd_current, *off):.4g}")
    print(f"idd_pd_vagnd_ua = {1e6 * average(times, vagnd_current, *off):.4g}")


def bench_pattern(folder):
    table = read_table(folder / "pattern.txt")
    times = column(table, "time")
    data = column(table, "data")
    start = first_crossing(times, column(table, "frame"), 0.5, "rise")
    supply = max(column(table, "vdd"))
    # The filter's group delay near 1.3 us and the slicer's delay stay far inside half a bit.
    decoded = decode(times, data, start, len(WAKE_PATTERN), BIT_PERIOD_S, supply / 2, 1.5e-6)
    text = "".join("-" if bit is None else str(bit) for bit in decoded)
    print(f"pattern_sent = {int(WAKE_PATTERN, 2)}")
    print(f"pattern_read = {int(text, 2) if '-' not in text else -1}")
    print(f"bit_errors = {bit_errors(WAKE_PATTERN, decoded)}")


def ramp_trips(times, ramp, data, level):
    """Ramp values where data last rises before the ramp's peak and first falls after it."""
    peak = times[max(range(len(ramp)), key=ramp.__getitem__)]
    rises = [t for t in crossings(times, data, level, "rise") if t < peak]
    falls = [t for t in crossings(times, data, level, "fall") if t > peak]
    if not rises or not falls:
        raise MeasureError("data did not switch both ways around the ramp's peak")
    return interpolate_time(times, ramp, rises[-1]), interpolate_time(times, ramp, falls[0])


def ramp_repeats(times, ramp, data, level):
    """Switchings of data beyond one rise on the way up and one fall on the way down;
    the way up starts where the ramp first leaves its starting value."""
    peak = times[max(range(len(ramp)), key=ramp.__getitem__)]
    start = next((t for t, value in zip(times, ramp) if value > ramp[0]), None)
    if start is None or start >= peak:
        raise MeasureError("the ramp never rises")
    rises = [t for t in crossings(times, data, level, "rise") if start <= t < peak]
    falls = [t for t in crossings(times, data, level, "fall") if t > peak]
    if not rises or not falls:
        raise MeasureError("data did not switch both ways around the ramp's peak")
    return len(rises) - 1 + len(falls) - 1


def bench_biquad_ac(folder):
    table = read_table(folder / "response.txt")
    frequencies = column(table, "frequency")
    magnitudes = column(table, "magnitude")
    phases = column(table, "phase")
    gain, f0, q = lowpass_figures(frequencies, magnitudes, phases)
    responses = [m * cmath.exp(1j * math.radians(p)) for m, p in zip(magnitudes, phases)]
    _, _, q_fit = second_order_fit(frequencies, responses)
    attenuations = [attenuation_db(frequencies, magnitudes, f) for f in ATTENUATION_HZ]
    print(f"dc_gain = {gain:.5g}")
    print(f"q = {q:.5g}")
    print(f"f0_khz = {f0 / 1e3:.5g}")
    print(f"q_fit = {q_fit:.5g}")
    for frequency, attenuation in zip(ATTENUATION_HZ, attenuations):
        print(f"atten_{frequency / 1e6:g}mhz_db = {attenuation:.4g}")


def bench_offset(folder):
    table = read_table(folder / "ramp.txt")
    times = column(table, "time")
    ramp = column(table, "ramp_ua")
    data = column(table, "data")
    supply = max(column(table, "vdd"))
    rise_ua, fall_ua = ramp_trips(times, ramp, data, supply / 2)
    print(f"trip_rise_ua = {rise_ua:.5g}")
    print(f"trip_fall_ua = {fall_ua:.5g}")
    print(f"offset_ua = {(rise_ua + fall_ua) / 2 - 1:.5g}")
    print(f"hysteresis_na = {1e3 * (rise_ua - fall_ua):.4g}")
    print(f"trip_repeats = {ramp_repeats(times, ramp, data, supply / 2)}")


def bench_startup(folder):
    table = read_table(folder / "startup.txt")
    times = column(table, "time")
    supply = max(column(table, "vdd_ramp"))
    enable = first_crossing(times, column(table, "en_step"), supply / 2, "rise")
    ramp_end = next(t for t, v in zip(times, column(table, "vdd_ramp")) if v >= supply * (1 - 1e-6))
    step = start_time(*from_moment(times, column(table, "load_step"), enable), enable)
    ramp = start_time(*from_moment(times, column(table, "load_ramp"), ramp_end), ramp_end)
    print(f"start_en_us = {1e6 * step:.4g}")
    print(f"start_ramp_us = {1e6 * ramp:.4g}")
    print(f"start_us = {1e6 * max(step, ramp):.4g}")
    print(f"ib_ua = {1e6 * column(table, 'load_step')[-1] / 30:.4g}")
    supply_current = column(table, "idd")
    print(f"idd_ua = {1e6 * average(times, supply_current, times[-1] - 5e-6, times[-1]):.4g}")
    print(f"idd_pd_na = {1e9 * average(times, supply_current, enable - 2e-6, enable - 0.1e-6):.4g}")


def bench_iccii_dc(folder):
    table = read_table(folder / "transfer.txt")
    voltage, current, voltage_offset, current_offset = transfer_errors(
        column(table, "vin"), column(table, "vout"), column(table, "ix"), column(table, "iz"))
    print(f"voltage_error_pct = {100 * voltage:.4g}")
    print(f"current_error_pct = {100 * current:.4g}")
    print(f"voltage_offset_mv = {1e3 * voltage_offset:.4g}")
    print(f"current_offset_na = {1e9 * current_offset:.4g}")

    headroom = read_table(folder / "headroom.txt")
    print(f"headroom_x_mv = {1e3 * column(headroom, 'x_level')[-1]:.4g}")
    print(f"headroom_b_v = {column(headroom, 'b_level')[-1]:.4g}")
    for device in HEADROOM_DEVICES:
        margin = saturation_margin(column(headroom, f"{device}_vds")[-1],
                                   column(headroom, f"{device}_vdsat")[-1])
        print(f"margin_{device}_mv = {1e3 * margin:.4g}")


def first_after(events, moment, end):
    """First event after moment; the record's end where there is none."""
    later = [event for event in events if event > moment]
    return later[0] if later else end


def bench_sequencer_tran(folder):
    table = read_table(folder / "sequencer.txt")
    times = column(table, "time")
    supply = max(column(table, "vdd"))
    half = supply / 2
    enable = column(table, "en")
    hold = column(table, "hold")
    dvalid = column(table, "dvalid")
    wakes = crossings(times, enable, half, "rise")
    sleeps = crossings(times, enable, half, "fall")
    if len(wakes) < 3 or len(sleeps) < 2:
        raise MeasureError("the record lacks two wakes and a short en pulse")
    end = times[-1]
    first, second, pulse_end = wakes[0], wakes[1], wakes[2]
    pulse_start = sleeps[-1]
    sync = first_after(crossings(times, column(table, "sync"), half, "rise"), first, end)
    release = first_after(crossings(times, hold, half, "fall"), first, end)
    valid = first_after(crossings(times, dvalid, half, "rise"), first, end)
    valid2 = first_after(crossings(times, dvalid, half, "rise"), second, end)

    # Levels just before en falls and just after it returns: the pulse lies inside one
    # clock low phase, so only the asynchronous clear can set hold and clear dvalid.
    before, after = pulse_start - 80e-9, pulse_end + 50e-9
    cleared = (interpolate_time(times, hold, before) < 0.1 * supply
               and interpolate_time(times, dvalid, before) > 0.9 * supply
               and interpolate_time(times, hold, after) > 0.9 * supply
               and interpolate_time(times, dvalid, after) < 0.1 * supply)
    idle = average(times, column(table, "ibuf"), sleeps[0] + 1e-6, second - 0.1e-6)
    print(f"sync_us = {1e6 * (sync - first):.4g}")
    print(f"hold_release_us = {1e6 * (release - first):.4g}")
    print(f"dvalid_us = {1e6 * (valid - first):.4g}")
    print(f"dvalid2_us = {1e6 * (valid2 - second):.4g}")
    print(f"short_pulse_cleared = {1 if cleared else 0}")
    print(f"idd_buf_na = {1e9 * idle:.4g}")


def bench_slicer_dc(folder):
    table = read_table(folder / "slicer_tran.txt")
    times = column(table, "time")
    supply = max(column(table, "vdd"))
    data = column(table, "data")
    sink = column(table, "sink_ua")
    supply_current = column(table, "idd")
    enable = first_crossing(times, column(table, "en"), supply / 2, "rise")
    step = first_crossing(times, sink, 1.0, "rise")
    response = first_crossing(*from_moment(times, data, step), supply / 2, "rise")
    trip_up, trip_down = ramp_trips(times, sink, data, supply / 2)
    rin = read_table(folder / "slicer_rin.txt")
    loop = read_table(folder / "slicer_loop.txt")
    _, margin = phase_margin(column(loop, "frequency"), column(loop, "slicer_mag"),
                             column(loop, "slicer_phase"))
    print(f"trip_up_ua = {trip_up:.5g}")
    print(f"trip_down_ua = {trip_down:.5g}")
    print(f"hyst_na = {1e3 * (trip_up - trip_down):.4g}")
    print(f"mid_ua = {(trip_up + trip_down) / 2 - 1:.4g}")
    print(f"rin_kohm = {column(rin, 'rin')[0] / 1e3:.4g}")
    print(f"slicer_pm_deg = {margin:.4g}")
    print(f"idd_ua = {1e6 * average(times, supply_current, step - 5e-6, step):.4g}")
    print(f"idd_pd_na = {1e9 * average(times, supply_current, enable - 2e-6, enable - 0.01e-6):.4g}")
    print(f"data_pd_v = {interpolate_time(times, data, enable - 0.01e-6):.4g}")
    print(f"delay_ns = {1e9 * (response - step):.4g}")


# TRIM DAC

TRIM_CODES = 128


def pin_codes(bits, level):
    """The code that the pins carry at each point of the sweep, bit 0 first in bits."""
    return [sum(1 << index for index, column in enumerate(bits) if column[point] > level)
            for point in range(len(bits[0]))]


def code_levels(codes, values):
    """values by code; the sweep must carry each code once, 0 to 127 in order."""
    if codes != list(range(TRIM_CODES)):
        raise MeasureError(f"the pins carried {codes[:4]}... ({len(codes)} points), not 0 to {TRIM_CODES - 1} once each")
    return list(values)


def dac_figures(levels):
    """LSB from the end points, the current taken away at code 0 and added at code 127,
    worst DNL and monotonicity. levels are the DAC's output currents, sourced positive."""
    if len(levels) != TRIM_CODES:
        raise MeasureError(f"{len(levels)} codes, not {TRIM_CODES}")
    lsb = (levels[-1] - levels[0]) / (TRIM_CODES - 1)
    if lsb <= 0:
        raise MeasureError("the DAC's output falls from code 0 to code 127")
    steps = [(after - before) / lsb - 1 for before, after in zip(levels, levels[1:])]
    worst_step = max(steps, key=abs)
    middle = levels[TRIM_CODES // 2]
    return {
        "lsb": lsb,
        "removed": -levels[0],
        "added": levels[-1],
        "dnl": worst_step,
        "dnl_code": 1 + steps.index(worst_step),
        "monotonic": all(after > before for before, after in zip(levels, levels[1:])),
        "at_64": middle,
    }


def settled_from(times, values, final, band):
    """Time after which values stay within final +- band (an absolute band)."""
    if band <= 0:
        raise MeasureError("the settling band is not positive")
    if abs(values[-1] - final) > band:
        raise MeasureError(f"the signal ends {values[-1] - final:+.3g} from its final value, outside +-{band:.3g}")
    for index in range(len(values) - 1, -1, -1):
        if abs(values[index] - final) > band:
            return times[index + 1]
    return times[0]


def dac_settling(table, final, band):
    """Time from the rise of en until the DAC's current stays within band of final."""
    times = column(table, "time")
    enable = column(table, "enable")
    rise = first_crossing(times, enable, max(enable) / 2, "rise")
    return settled_from(*from_moment(times, column(table, "dac"), rise), final, band) - rise


def powerdown_before_enable(table):
    """The DAC's supply current averaged over the microsecond before en rises."""
    times = column(table, "time")
    enable = column(table, "enable")
    rise = first_crossing(times, enable, max(enable) / 2, "rise")
    return average(times, column(table, "idd"), rise - 1e-6, rise - 0.05e-6)


def bench_trim_dac(folder):
    table = read_table(folder / "codes.txt")
    bits = [column(table, f"bit{index}") for index in range(7)]
    supply = max(max(bit) for bit in bits)
    levels = code_levels(pin_codes(bits, supply / 2), column(table, "dac"))
    figures = dac_figures(levels)
    band = figures["lsb"] / 2
    settling, powerdown = [], []
    for code in (0, TRIM_CODES - 1):
        record = read_table(folder / f"settle_{code}.txt")
        settling.append(dac_settling(record, levels[code], band))
        powerdown.append(powerdown_before_enable(record))
    supply_current = max(column(table, "idd"))
    print(f"lsb_na = {1e9 * figures['lsb']:.5g}")
    print(f"range_remove_ua = {1e6 * figures['removed']:.5g}")
    print(f"range_add_ua = {1e6 * figures['added']:.5g}")
    print(f"dnl_lsb = {figures['dnl']:.4g}")
    print(f"dnl_code = {figures['dnl_code']}")
    print(f"monotonic = {1 if figures['monotonic'] else 0}")
    print(f"code64_na = {1e9 * figures['at_64']:.4g}")
    print(f"settle_us = {1e6 * max(settling):.4g}")
    print(f"idd_ua = {1e6 * supply_current:.4g}")
    print(f"idd_pd_na = {1e9 * max(powerdown):.4g}")


BENCHES = {
    "biquad_ac": bench_biquad_ac,
    "offset": bench_offset,
    "startup": bench_startup,
    "iccii_dc": bench_iccii_dc,
    "sequencer_tran": bench_sequencer_tran,
    "slicer_dc": bench_slicer_dc,
    "stability": bench_stability,
    "wakeup": bench_wakeup,
    "supply": bench_supply,
    "pattern": bench_pattern,
    "tian": bench_tian,
    "trim_dac": bench_trim_dac,
}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in BENCHES:
        print(f"usage: measure.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[arguments[0]](folder)
    except MeasureError as error:
        print(f"measure.py {arguments[0]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
