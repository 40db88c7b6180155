"""Long records through the model: bit error rate against amplitude, and the offset spread."""
import argparse
import csv
import json
import pathlib
import sys

import numpy as np
from scipy import interpolate, signal

from model import bench, channel

BIT_PERIOD_S = 10e-6
SAMPLES_PER_BIT = 10          # Nyquist at 500 kHz, the top of the noise band
THRESHOLD_A = 1e-6
SETTLING_BITS = 20


class RecordError(Exception):
    pass


# MODEL FROM A BENCH RUN

def load_model(folder):
    path = pathlib.Path(folder) / "model.json"
    if not path.is_file():
        raise RecordError(f"{path}: no model record; run the model bench first")
    record = json.loads(path.read_text())
    coupling = {(first, second): value for first, second, value in record["coupling"]}
    passives = channel.Passives(**record["passives"], coupling=coupling)
    conveyors = [channel.Conveyor(**values) for values in record["conveyors"]]
    noise = [(np.array(x), np.array(z)) for x, z in record["noise"]]
    return (channel.Biquad(conveyors, passives), np.array(record["noise_frequencies"]), noise,
            record["temperature_c"])


# BIT ERROR RATE

def output_noise(biquad, frequencies, noise, temperature, count, step, generator):
    """A seeded record of the model's output noise, shaped from its density by FFT."""
    density = biquad.output_noise(frequencies, temperature, noise)
    bins = np.fft.rfftfreq(count, step)
    shape = interpolate.interp1d(np.log(frequencies), np.log(density), bounds_error=False,
                                 fill_value=(np.log(density[0]), np.log(density[-1])))
    level = np.exp(shape(np.log(np.maximum(bins, frequencies[0]))))
    white = np.fft.rfft(generator.standard_normal(count))
    return np.fft.irfft(white * np.sqrt(level / (2 * step)), count)


def hysteresis(values, upper, lower):
    """A comparator that rises above upper and falls below lower, starting low."""
    events = np.where(values > upper, 1, np.where(values < lower, 0, -1))
    events[0] = max(events[0], 0)
    last = np.where(events >= 0, np.arange(len(values)), 0)
    return events[np.maximum.accumulate(last)]


def sampling_phase(clean, bits):
    """The sample in each bit where the noiseless eye is widest."""
    phases = clean.reshape(-1, SAMPLES_PER_BIT)[SETTLING_BITS:]
    ones = bits[SETTLING_BITS:] == 1
    opening = phases[ones].min(axis=0) - phases[~ones].max(axis=0)
    return int(np.argmax(opening)), float(opening.max())


def bit_error_rate(sections, noise_record, bits, amplitude, offset, width):
    """Errors among the bits after SETTLING_BITS, with the filter's noise and the slicer's
    threshold, offset and hysteresis."""
    stimulus = np.repeat(bits * amplitude, SAMPLES_PER_BIT)
    clean = signal.sosfilt(sections, stimulus)
    phase, opening = sampling_phase(clean, bits)
    centre = THRESHOLD_A + offset
    decided = hysteresis(clean + noise_record, centre + width / 2, centre - width / 2)
    sampled = decided.reshape(-1, SAMPLES_PER_BIT)[:, phase]
    errors = int(np.sum(sampled[SETTLING_BITS:] != bits[SETTLING_BITS:]))
    return errors, opening


def run_figures(folder, names):
    """Figures that one bench run printed, from its post.log."""
    log = pathlib.Path(folder) / "post.log"
    if not log.is_file():
        raise RecordError(f"{log}: missing")
    try:
        return bench.echoed(log.read_text(), names)
    except bench.BenchError as error:
        raise RecordError(f"{log}: {error}") from None


def run_ber(arguments):
    biquad, frequencies, noise, temperature = load_model(arguments.corner_run)
    width = run_figures(arguments.slicer_run, ["hyst_na"])["hyst_na"] * 1e-9
    step = BIT_PERIOD_S / SAMPLES_PER_BIT
    generator = np.random.default_rng(arguments.seed)
    bits = generator.integers(0, 2, arguments.bits)
    count = arguments.bits * SAMPLES_PER_BIT
    noise_record = output_noise(biquad, frequencies, noise, temperature, count, step, generator)
    sections = biquad.discrete_sections(step)
    gain = biquad.dc_gain()

    rows = []
    for offset in arguments.offsets:
        # Around the amplitude whose settled output just reaches the upper trip point
        trip = (THRESHOLD_A + offset + width / 2) / gain
        count_steps = int(round(arguments.span / arguments.step))
        for index in range(-count_steps, count_steps + 1):
            amplitude = trip + index * arguments.step
            errors, opening = bit_error_rate(sections, noise_record, bits, amplitude, offset,
                                             width)
            counted = arguments.bits - SETTLING_BITS
            rows.append({"offset_ua": round(offset * 1e6, 6),
                         "amplitude_ua": round(amplitude * 1e6, 6), "errors": errors,
                         "bits": counted, "ber": errors / counted,
                         "eye_ua": round(opening * 1e6, 6)})
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    with open(output, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"slicer hysteresis {width * 1e9:.4g} nA, output noise {np.std(noise_record) * 1e9:.4g} nA rms")
    for offset in arguments.offsets:
        own = [row for row in rows if row["offset_ua"] == round(offset * 1e6, 6)]
        failing = [row["amplitude_ua"] for row in own if row["errors"] > 0]
        clean = [row["amplitude_ua"] for row in own if row["amplitude_ua"] > max(failing, default=0)]
        if not clean:
            raise RecordError(f"offset {offset * 1e6:+.3f} uA: errors up to the sweep's end")
        print(f"offset {offset * 1e6:+.3f} uA: error-free from {min(clean):.5g} uA peak")


# OFFSET SPREAD

def sample_figures(folder, names):
    """Figures printed by each sample run of a bench, in sample order."""
    folders = sorted(pathlib.Path(folder).glob("*_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise RecordError(f"{folder}: no sample runs")
    return [run_figures(path, names) for path in folders]


def channel_offsets(biquad, conveyor_samples, slicer_samples):
    """Input-referred offset of channels built from independent conveyor samples.

    Channel k takes conveyor samples k and k + n/2 (n samples) as conveyors 2 and 3, so
    that each sample serves once, and slicer sample k. Conveyor 1's offsets drop out."""
    half = len(conveyor_samples) // 2
    if half == 0 or len(slicer_samples) < half:
        raise RecordError("too few samples")
    offsets = []
    for index in range(half):
        conveyors = [biquad.conveyors[0]]
        for position, nominal in ((0, biquad.conveyors[1]), (1, biquad.conveyors[2])):
            sample = conveyor_samples[index + position * half]
            conveyors.append(channel.Conveyor(**{**vars(nominal),
                                                 "v_os": sample["voltage_offset_mv"] * 1e-3,
                                                 "e_os": sample["current_offset_na"] * 1e-9}))
        channel_offset = channel.Biquad(conveyors, biquad.passives).input_offset(THRESHOLD_A)
        offsets.append(channel_offset + slicer_samples[index]["mid_ua"] * 1e-6)
    return np.array(offsets)


def run_offset(arguments):
    biquad, _, _, _ = load_model(arguments.corner_run)
    conveyor_samples = sample_figures(arguments.conveyor,
                                      ["voltage_offset_mv", "current_offset_na"])
    slicer_samples = sample_figures(arguments.slicer, ["mid_ua"])
    transistor = np.array([sample["offset_ua"] for sample in
                           sample_figures(arguments.transistors, ["offset_ua"])])
    model = channel_offsets(biquad, conveyor_samples, slicer_samples) * 1e6
    summary = {"conveyor_samples": len(conveyor_samples), "slicer_samples": len(slicer_samples),
               "model_offsets_ua": model.tolist(), "transistor_offsets_ua": transistor.tolist()}
    output = pathlib.Path(arguments.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(json.dumps(summary, indent=1))
    for name, values in (("model", model), ("transistors", transistor)):
        mean, sigma = values.mean(), values.std(ddof=1)
        print(f"{name}_samples = {len(values)}")
        print(f"{name}_mean_ua = {mean:.4g}")
        print(f"{name}_sigma_ua = {sigma:.4g}")
        print(f"{name}_low_ua = {mean - 3 * sigma:.4g}")
        print(f"{name}_high_ua = {mean + 3 * sigma:.4g}")


# MAIN

def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m model.records")
    commands = parser.add_subparsers(dest="command", required=True)

    ber = commands.add_parser("ber")
    ber.add_argument("--corner-run", required=True, help="a model bench's run folder")
    ber.add_argument("--slicer-run", required=True, help="a slicer_dc run folder")
    ber.add_argument("--output", required=True)
    ber.add_argument("--bits", type=int, default=100000)
    ber.add_argument("--seed", type=int, default=1)
    ber.add_argument("--span", type=float, default=20e-9)
    ber.add_argument("--step", type=float, default=1e-9)
    ber.add_argument("--offsets", required=True, help="comma-separated, in amperes",
                     type=lambda text: [float(value) for value in text.split(",")])
    ber.set_defaults(run=run_ber)

    offset = commands.add_parser("offset")
    offset.add_argument("--corner-run", required=True, help="a model bench's run folder")
    offset.add_argument("--conveyor", required=True)
    offset.add_argument("--slicer", required=True)
    offset.add_argument("--transistors", required=True)
    offset.add_argument("--output", required=True)
    offset.set_defaults(run=run_offset)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (RecordError, channel.ModelError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
