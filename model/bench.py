"""The model bench: block runs at one corner, the model built from them, and its figures."""
import collections
import json
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from model import channel, netlist

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

REFERENCE_HZ = 250e3
BENCH_INPUT_A = 1e-6
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")

# Conveyor k's ports in the biquad, and the drawn nets that carry them
PLACES = {1: {"y": "na", "x": "x1", "z": "nb"},
          2: {"y": "x3", "x": "iin", "z": "na"},
          3: {"y": "nb", "x": "x3", "z": "iout"}}


# Each string runs from its top node to vagnd
STRING_TOPS = ("iin", "x1", "nb", "x3")


class BenchError(Exception):
    pass


# RUNS

def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def run_deck(folder, name, template, parameters, env):
    """Run a committed deck with the corner's header, the netlist and the given .params."""
    body = (ROOT / template).read_text().splitlines()
    lines = [body[0], f".include {env['SIGNOFF_HEADER']}", f".include {env['SIGNOFF_NETLIST']}"]
    if parameters:
        lines.append(".param " + " ".join(f"{key}={value:.9g}" for key, value in parameters.items()))
    lines += body[1:]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE):
        raise BenchError(f"{deck}: ngspice failed, see {log}")
    return text


def echoed(text, names):
    """Values printed as 'name = value'; every name must be there once, and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} echoed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"not echoed: {', '.join(missing)}")
    unfinite = [name for name, value in found.items() if not math.isfinite(value)]
    if unfinite:
        raise BenchError(f"not a finite value: {', '.join(unfinite)}")
    return found


# DESIGN AND PARASITICS

def design():
    """Unit counts and sizes of the strings and capacitors, from the biquad's schematic."""
    cards = netlist.subcircuit((ROOT / "cells/biquad.spice").read_text(), "biquad")
    strings = netlist.strings(cards, list(STRING_TOPS))
    capacitors = {node: netlist.capacitor_units(cards, node) for node in ("na", "nb")}
    sizes = {size["l"] for _, size, _ in strings.values()}
    if len(sizes) != 1:
        raise BenchError(f"the strings use different units: {sorted(sizes)}")
    shapes = {(size["w"], size["l"]) for _, size in capacitors.values()}
    if len(shapes) != 1:
        raise BenchError(f"the capacitors use different units: {sorted(shapes)}")
    (width, length), = shapes
    return ({top: count for top, (count, _, _) in strings.items()},
            {node: count for node, (count, _) in capacitors.items()},
            {"resistor_l": netlist.number(sizes.pop()), "capacitor_w": netlist.number(width),
             "capacitor_l": netlist.number(length)})


def wiring(extracted_text):
    """Drawn capacitance of the biquad's nodes to ground and between them, less what the
    conveyor cell carries on its own ports, which the conveyor's runs already count.

    iout is held by the slicer, so capacitance to it counts as to ground. A string's inner
    nets count at its top node, each weighted by the square of its share of the string's
    voltage, which is the string's input admittance to first order in s R C."""
    cards = netlist.subcircuit(extracted_text, "biquad")
    biquad = netlist.capacitance_pairs(cards)
    cell = netlist.capacitance_pairs(netlist.subcircuit(extracted_text, "iccii"))
    for place in PLACES.values():
        for (first, second), capacitance in cell.items():
            pair = tuple(sorted(place.get(net, f"cell {net}") for net in (first, second)))
            if pair in biquad:
                biquad[pair] -= capacitance
            elif any(net in channel.NODES for net in pair):
                grounded = [net for net in pair if net in channel.NODES]
                biquad[(grounded[0], "cell")] -= capacitance
    ground = {node: 0.0 for node in channel.NODES}
    coupling = {}
    for (first, second), capacitance in biquad.items():
        inside = [net for net in (first, second) if net in channel.NODES]
        if len(inside) == 2:
            coupling[(first, second)] = capacitance
        elif len(inside) == 1:
            ground[inside[0]] += capacitance
    for node in channel.NODES:
        if not any(node in pair for pair in biquad):
            raise BenchError(f"no extracted capacitance on {node}")

    per_net = collections.defaultdict(float)
    for (first, second), capacitance in netlist.capacitance_pairs(cards).items():
        per_net[first] += capacitance
        per_net[second] += capacitance
    for top, (count, _, inner) in netlist.strings(cards, list(STRING_TOPS)).items():
        ground[top] += sum(per_net[net] * (1 - position / count) ** 2
                           for position, net in enumerate(inner, start=1))
    return ground, coupling


# CONVEYOR FIGURES

def slope(xs, ys):
    if len(xs) != 3 or xs[0] == xs[2]:
        raise BenchError("a three-point sweep is expected")
    return (ys[2] - ys[0]) / (xs[2] - xs[0])


def loop_pole(beta, transfer):
    """Pole and zero of beta (1 + s / wz) / (1 + s / wp) that give transfer at the reference.

    With a = omega / wz and b = omega / wp, G = beta / transfer obeys G (1 + j a) = 1 + j b."""
    ratio = beta / transfer
    if ratio.imag <= 0:
        raise BenchError(f"the X follower leads at the reference ({transfer:.4g})")
    a = (ratio.real - 1) / ratio.imag
    b = ratio.imag + a * ratio.real
    if a <= 0 or b <= 0:
        raise BenchError(f"no left-half-plane zero and pole give the transfer {transfer:.4g}")
    return REFERENCE_HZ / b, REFERENCE_HZ / a


def conveyors(folder):
    """Each conveyor's figures: offsets at DC, the rest in its place in the biquad."""
    dc = measure.read_table(folder / "conveyor_dc.txt")
    vy, vx, ix, iz = (measure.column(dc, name) for name in ("vy", "vx", "ix", "iz"))
    rx_table = measure.read_table(folder / "conveyor_rx.txt")
    r_x = slope(measure.column(rx_table, "i-sweep"), measure.column(rx_table, "vx"))
    dc_alpha = slope(ix, iz)
    v_os = vx[1] - r_x * ix[1]
    e_os = iz[1] - dc_alpha * ix[1]

    ac = measure.read_table(folder / "conveyor_ac.txt")
    frequencies = measure.column(ac, "frequency")
    if frequencies[0] != 100.0 or frequencies[-1] != REFERENCE_HZ:
        raise BenchError("conveyor_ac.txt: expected the first row at 100 Hz, the last at the reference")
    omega = 2 * math.pi * REFERENCE_HZ
    z = measure.complex_column(ac, "z")
    g_z, c_z = z[0].real, z[-1].imag / omega

    impedance = measure.read_table(folder / "conveyor_zx.txt")
    if measure.column(impedance, "frequency") != frequencies:
        raise BenchError("conveyor_zx.txt: not on the grid of conveyor_ac.txt")

    result, details = [], {}
    for place in (1, 2, 3):
        x, i_x, i_z, i_y = (measure.complex_column(ac, f"{name}{place}")
                            for name in ("x", "ix", "iz", "iy"))
        pushed_x, pushed_z = (measure.complex_column(impedance, f"{name}{place}")
                              for name in ("x", "iz"))
        # Y is driven with 1 V. The stage current is the part of X's current that Z
        # copies, and the rest goes into c_x.
        alpha = (i_z[0] / i_x[0]).real
        resistance = [v / (i / alpha) for v, i in zip(pushed_x, pushed_z)]
        r_place = resistance[0].real
        beta = -(x[0] - r_place * i_z[0] / alpha).real
        stage = i_z[-1] / alpha
        c_x = ((i_x[-1] - stage) / x[-1]).imag / omega
        # The voltage transfer and the X resistance share the closed-loop pole. The
        # resistance's rise sets the open-loop pole; its real part is not matched.
        follower = -(x[-1] - resistance[-1] * stage)
        pole, zero = loop_pole(beta, follower)
        rising = (resistance[-1] * (1 + 1j * REFERENCE_HZ / pole)).imag
        if rising <= 0:
            raise BenchError(f"conveyor {place}: X resistance does not rise with frequency")
        open_loop = REFERENCE_HZ * r_place / rising
        c_y = i_y[-1].imag / omega
        result.append(channel.Conveyor(beta=beta, pole_hz=pole, r_x=r_place, alpha=alpha,
                                       zero_hz=zero, open_hz=open_loop, c_x=c_x, c_y=c_y,
                                       g_z=g_z, c_z=c_z, v_os=v_os, e_os=e_os))
        details[place] = {"beta": beta, "alpha": alpha, "pole_mhz": pole / 1e6,
                          "zero_mhz": zero / 1e6, "open_khz": open_loop / 1e3,
                          "r_x_ohm": r_place, "c_x_ff": c_x * 1e15,
                          "c_y_ff": c_y * 1e15}
    return result, details


def conveyor_noise(folder, conveyor_list, passives):
    """Each conveyor's X voltage noise and the Z noise that its X noise does not explain."""
    frequencies, noise = None, []
    loads = {1: (1 / passives.r2, passives.at("x1")),
             2: (1 / passives.r1 + 1 / passives.r_source, passives.c_source + passives.at("iin")),
             3: (1 / passives.r4, passives.at("x3") + conveyor_list[1].c_y)}
    for place, conveyor in zip((1, 2, 3), conveyor_list):
        x_table = measure.read_table(folder / f"noise_x{place}.txt")
        z_table = measure.read_table(folder / f"noise_z{place}.txt")
        grid = np.array(measure.column(x_table, "frequency"))
        if frequencies is None:
            frequencies = grid
        elif len(grid) != len(frequencies) or np.any(grid != frequencies):
            raise BenchError("noise spectra on different grids")
        x_density = np.array(measure.column(x_table, "onoise_spectrum")) ** 2
        z_density = np.array(measure.column(z_table, "onoise_spectrum")) ** 2
        conductance, capacitance = loads[place]
        admittance = conductance + 2j * math.pi * grid * (capacitance + conveyor.c_x)
        # The X stage copies its own noise into Z; only the rest is Z's own. Where the
        # copy estimate exceeds the total, the two are taken as fully correlated.
        own = np.maximum(z_density - np.abs(conveyor.alpha * admittance) ** 2 * x_density, 0.0)
        noise.append((x_density, own))
    return frequencies, noise


# MAIN

def main():
    env = environment()
    folder = pathlib.Path(env["SIGNOFF_DIR"])
    temperature = float(env["SIGNOFF_TEMP"])
    extracted = pathlib.Path(env["SIGNOFF_NETLIST"]).read_text()

    units, capacitor_units, sizes = design()
    drawn, coupling = wiring(extracted)

    # ONE UNIT OF EACH PASSIVE
    text = run_deck(folder, "passives", "benches/model_passives.sp", sizes, env)
    unit = echoed(text, ["unit_resistance", "unit_capacitance"])
    passives = channel.Passives(
        r1=units["iin"] * unit["unit_resistance"], r2=units["x1"] * unit["unit_resistance"],
        r3=units["nb"] * unit["unit_resistance"], r4=units["x3"] * unit["unit_resistance"],
        c1=capacitor_units["na"] * unit["unit_capacitance"],
        c2=capacitor_units["nb"] * unit["unit_capacitance"],
        parasitic=drawn, coupling=coupling)

    # CONVEYOR
    # Y levels of an ideal biquad with the biquad_ac bench's 1 uA in
    nb_level = BENCH_INPUT_A * passives.r1_loaded
    loads = {"r1": passives.r1, "r2": passives.r2, "r4": passives.r4,
             "wiring_x1": drawn["x1"], "wiring_iin": drawn["iin"], "wiring_x3": drawn["x3"],
             "y1_level": -nb_level * passives.r2 / passives.r3, "y2_level": -nb_level,
             "y3_level": nb_level}
    run_deck(folder, "conveyor", "benches/model_conveyor.sp", loads, env)
    conveyor_list, details = conveyors(folder)
    frequencies, noise = conveyor_noise(folder, conveyor_list, passives)

    # TRANSISTORS
    run_deck(folder, "biquad", "benches/biquad_ac.sp", {}, env)
    response = measure.read_table(folder / "response.txt")
    _, transistor_f0, _ = measure.lowpass_figures(measure.column(response, "frequency"),
                                                  measure.column(response, "magnitude"),
                                                  measure.column(response, "phase"))

    # MODEL
    biquad = channel.Biquad(conveyor_list, passives)
    gain, f0, q = biquad.figures()
    noise_rms, _ = biquad.input_noise_rms(frequencies, temperature, noise)

    figures = {"f0_error_pct": 100 * abs(f0 - transistor_f0) / transistor_f0,
               "f0_khz": f0 / 1e3, "q": q, "dc_gain": gain, "in_rms_na": noise_rms * 1e9,
               "offset_na": biquad.input_offset() * 1e9,
               "transistor_f0_khz": transistor_f0 / 1e3}
    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temperature_c": temperature,
              "passives": {key: value for key, value in vars(passives).items() if key != "coupling"},
              "coupling": [[first, second, value] for (first, second), value in coupling.items()],
              "conveyors": [vars(conveyor) for conveyor in conveyor_list],
              "noise_frequencies": frequencies.tolist(),
              "noise": [[x.tolist(), z.tolist()] for x, z in noise],
              "figures": figures}
    (folder / "model.json").write_text(json.dumps(record, indent=1))

    for place, values in details.items():
        for key, value in values.items():
            print(f"conveyor{place}_{key} = {value:.4g}")
    for key, value in figures.items():
        print(f"{key} = {value:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, channel.ModelError, netlist.NetlistError, measure.MeasureError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
