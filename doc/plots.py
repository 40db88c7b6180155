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
from model import records  # noqa: E402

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


if __name__ == "__main__":
    try:
        for plot in (ac_response, pattern, offset_histogram, bit_error_rate, noise_spectrum):
            plot()
    except (OSError, KeyError, measure.MeasureError, records.RecordError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)
    print("plots written to doc/: " + ", ".join(
        ("ac_response.png", "pattern.png", "offset_histogram.png", "ber.png", "noise.png")))
