#!/usr/bin/env python3
"""Write the datasheet's plots from the runs that make test and make records leave in build/."""
import csv
import json
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
from model import bench, records  # noqa: E402

CORNERS = {"tt_1v80_27c": "tt 1.80 V 27 C", "ss_1v71_0c": "ss 1.71 V 0 C",
           "ff_1v89_70c": "ff 1.89 V 70 C"}
RECORDS = ROOT / "build/records"
SIGNOFF = ROOT / "build/signoff/hurdl/spec"
SIZE = (6.0, 3.4)


def model_run(corner):
    return RECORDS / f"model_{corner}/spec/model/{corner}"


def save(figure, name):
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / name, dpi=90)
    plt.close(figure)


# AC RESPONSE

def ac_response():
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, label in CORNERS.items():
        table = measure.read_table(model_run(corner) / "response.txt")
        frequencies = np.array(measure.column(table, "frequency"))
        magnitude = 20 * np.log10(measure.column(table, "magnitude"))
        line, = axis.semilogx(frequencies, magnitude, label=f"{label}, extracted")
        biquad, _, _, _ = records.load_model(model_run(corner))
        axis.semilogx(frequencies, 20 * np.log10(np.abs(biquad.response(frequencies))), "--",
                      color=line.get_color(), linewidth=1)
    axis.set_xlim(1e3, 1e7)
    axis.set_ylim(-60, 5)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|Iout / Iin| (dB)")
    axis.set_title("Current gain, extracted biquad (solid) and model (dashed)")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "ac_response.png")


# PATTERN

def pattern():
    table = measure.read_table(SIGNOFF / "pattern/tt_1v80_27c/pattern.txt")
    times = np.array(measure.column(table, "time")) * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(6.0, 3.8), sharex=True)
    for axis, name in zip(axes, ("frame", "dvalid", "data")):
        axis.plot(times, measure.column(table, name), linewidth=0.8)
        axis.set_ylabel(f"{name} (V)")
        axis.grid(True, alpha=0.3)
    axes[-1].set_xlabel("time (us)")
    axes[0].set_title(f"Pattern {measure.WAKE_PATTERN}, 2 uA peak, tt, extracted biquad",
                      fontsize=10)
    save(figure, "pattern.png")


# OFFSET

def offset_histogram():
    spread = json.loads((RECORDS / "offset_spread.json").read_text())
    figure, axis = plt.subplots(figsize=SIZE)
    bins = np.linspace(-0.3, 0.3, 31)
    axis.hist(spread["model_offsets_ua"], bins=bins, alpha=0.6,
              label=f"model, {len(spread['model_offsets_ua'])} channels from "
                    f"{spread['conveyor_samples']} conveyor samples")
    axis.hist(spread["transistor_offsets_ua"], bins=bins, alpha=0.6,
              label=f"whole chain, {len(spread['transistor_offsets_ua'])} samples")
    for limit in (-0.4, 0.4):
        axis.axvline(limit, color="k", linestyle=":")
    axis.set_xlabel("input-referred offset (uA)")
    axis.set_ylabel("samples")
    axis.set_title("Offset at tt, fixed-seed mismatch")
    axis.legend(fontsize=8)
    save(figure, "offset_histogram.png")


# BIT ERROR RATE

def bit_error_rate():
    figure, axis = plt.subplots(figsize=SIZE)
    colours = dict(zip(CORNERS, ("C0", "C1", "C2")))
    for corner, label in CORNERS.items():
        with open(RECORDS / f"ber_{corner}.csv") as handle:
            rows = list(csv.DictReader(handle))
        for offset in sorted({float(row["offset_ua"]) for row in rows}):
            own = [row for row in rows if float(row["offset_ua"]) == offset]
            amplitude = [float(row["amplitude_ua"]) for row in own]
            rate = [max(float(row["ber"]), 1e-6) for row in own]
            first = offset == min(float(row["offset_ua"]) for row in rows)
            axis.semilogy(amplitude, rate, color=colours[corner], linewidth=1,
                          label=label if first else None)
            if corner == "tt_1v80_27c":
                axis.annotate(f"{offset:+.3f} uA", (amplitude[-1], 2e-6), fontsize=7,
                              ha="right")
    axis.set_ylim(1e-6, 1)
    axis.set_xlabel("peak input (uA)")
    axis.set_ylabel("bit error rate")
    axis.set_title("Model, 10^5 bits a point, slicer offset as marked", fontsize=10)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8, loc="center right")
    save(figure, "ber.png")


# NOISE

def noise_spectrum():
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, label in CORNERS.items():
        biquad, frequencies, noise, temperature = records.load_model(model_run(corner))
        rms, density = biquad.input_noise_rms(frequencies, temperature, noise)
        axis.loglog(frequencies, np.sqrt(density) * 1e12,
                    label=f"{label}, {rms * 1e9:.2f} nA rms to 500 kHz")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.set_title("Input-referred noise, model from the conveyor's .noise")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    save(figure, "noise.png")


# TRIM

TRIM_FIGURES = ["untrimmed_offset_ua", "trimmed_offset_ua", "drift_cold_ua", "drift_hot_ua",
                "drift_low_ua", "drift_high_ua"]


def trim_samples():
    """The trim bench's printed figures for each sample of the signoff run, in sample order."""
    folders = sorted((SIGNOFF / "trim").glob("tt_1v80_27c_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise OSError(f"{SIGNOFF / 'trim'}: no sample runs")
    samples = []
    for folder in folders:
        try:
            samples.append(bench.echoed((folder / "command.log").read_text(), TRIM_FIGURES))
        except bench.BenchError as error:
            raise OSError(f"{folder}: {error}") from None
    return samples


def trim_offset():
    samples = trim_samples()
    figure, axis = plt.subplots(figsize=SIZE)
    bins = np.linspace(-0.3, 0.3, 61)
    for name, label in (("untrimmed_offset_ua", "untrimmed, code 64"),
                        ("trimmed_offset_ua", "trimmed at tt")):
        values = np.array([sample[name] for sample in samples])
        axis.hist(values, bins=bins, alpha=0.6,
                  label=f"{label}: mean {values.mean() * 1e3:+.1f} nA, sigma {values.std(ddof=1) * 1e3:.1f} nA")
    axis.set_xlabel("input-referred offset (uA)")
    axis.set_ylabel("samples")
    axis.set_title(f"Offset at tt, {len(samples)} fixed-seed samples, whole chain", fontsize=10)
    axis.legend(fontsize=8)
    save(figure, "trim_offset.png")


def dac_steps(folder):
    """The DAC's steps less one LSB, in LSB, and its LSB, from one trim_dac run."""
    table = measure.read_table(folder / "codes.txt")
    bits = [measure.column(table, f"bit{index}") for index in range(7)]
    supply = max(max(bit) for bit in bits)
    levels = measure.code_levels(measure.pin_codes(bits, supply / 2), measure.column(table, "dac"))
    lsb = measure.dac_figures(levels)["lsb"]
    return np.diff(levels) / lsb - 1, lsb


def trim_dnl():
    figure, axis = plt.subplots(figsize=SIZE)
    samples = sorted((SIGNOFF / "trim_dac").glob("tt_1v80_27c_sample_*"))
    if not samples:
        raise OSError(f"{SIGNOFF / 'trim_dac'}: no sample runs")
    for index, folder in enumerate(samples):
        steps, _ = dac_steps(folder)
        axis.plot(np.arange(1, len(steps) + 1), steps, color="0.75", linewidth=0.6,
                  label=f"{len(samples)} samples at tt" if index == 0 else None)
    for corner, label in CORNERS.items():
        steps, lsb = dac_steps(SIGNOFF / f"trim_dac/{corner}")
        axis.plot(np.arange(1, len(steps) + 1), steps, linewidth=1, label=f"{label}, LSB {lsb * 1e9:.2f} nA")
    for limit in (-0.5, 0.5):
        axis.axhline(limit, color="k", linestyle=":")
    axis.set_xlim(0, 128)
    axis.set_ylim(-0.6, 0.6)
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_title("Trim DAC into the slicer's summing node, extracted DAC", fontsize=10)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7, ncol=2)
    save(figure, "trim_dnl.png")


def trim_drift():
    samples = trim_samples()
    conditions = (("trimmed_offset_ua", "tt, 1.80 V, 27 C"), ("drift_cold_ua", "0 C"),
                  ("drift_hot_ua", "70 C"), ("drift_low_ua", "1.71 V"), ("drift_high_ua", "1.89 V"))
    figure, axis = plt.subplots(figsize=SIZE)
    for place, (name, label) in enumerate(conditions):
        values = np.array([sample[name] for sample in samples]) * 1e3
        axis.plot(np.full(len(values), place) + np.linspace(-0.15, 0.15, len(values)), values, ".",
                  markersize=4)
        axis.errorbar(place + 0.3, values.mean(), yerr=3 * values.std(ddof=1), fmt="o", color="k",
                      markersize=3, capsize=3)
    for limit in (-100, 100):
        axis.axhline(limit, color="k", linestyle=":")
    axis.set_xticks(range(len(conditions)), [label for _, label in conditions], fontsize=8)
    axis.set_ylabel("residual offset (nA)")
    axis.set_title("Trimmed at tt, code kept: samples and mean +- 3 sigma", fontsize=10)
    axis.grid(True, axis="y", alpha=0.3)
    save(figure, "trim_drift.png")


PLOTS = {
    "ac_response": ac_response,
    "pattern": pattern,
    "offset_histogram": offset_histogram,
    "ber": bit_error_rate,
    "noise": noise_spectrum,
    "trim_offset": trim_offset,
    "trim_dnl": trim_dnl,
    "trim_drift": trim_drift,
}


if __name__ == "__main__":
    names = sys.argv[1:] or list(PLOTS)
    unknown = [name for name in names if name not in PLOTS]
    if unknown:
        print(f"plots: no plot {', '.join(unknown)} (have {', '.join(PLOTS)})", file=sys.stderr)
        sys.exit(2)
    try:
        for name in names:
            PLOTS[name]()
    except (OSError, KeyError, measure.MeasureError, records.RecordError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
    print("plots written to doc/: " + ", ".join(f"{name}.png" for name in names))
