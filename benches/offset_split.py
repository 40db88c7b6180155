#!/usr/bin/env python3
"""The conveyor's X offset spread split between its device groups, from sensitivities and lone-device spreads."""
import argparse
import math
import os
import pathlib
import re
import sys

from probe_conveyor import ProbeError, logical_lines, subcircuit

GROUPS = {
    "input pairs": ["XM1a", "XM1b", "XM2a", "XM2b",
                    "XRd1a", "XRd1b", "XRd1c", "XRd1d", "XRd2a", "XRd2b", "XRd2c", "XRd2d"],
    "tails": ["XMt1a", "XMt1b", "XMt2a", "XMt2b", "XRt1a", "XRt1b", "XRt2a", "XRt2b",
              "XMtd", "XRtd", "XMft"],
    "load mirror": ["XMla", "XMlb", "XMlac", "XMlbc", "XRla", "XRlb"],
}
# Outside the three groups, printed apart so that the remainder is seen
OTHERS = ["XMpx", "XRpx", "XMnx", "XMnxc", "XRnx", "XMfn", "XMnd", "XRnd1", "XRnd2",
          "XMbn1", "XMbn2", "XMbp1", "XMbp2"]

GATE_SHIFT_V = 1e-3
RESISTOR_SHIFT_OHM = 50.0
LONE_COPIES = 100
LEAST_CURRENT_A = 0.1e-6   # floor for a lone device whose own current is near zero
X_LOAD_UNITS = 14          # conveyor 2's load in the iccii_dc bench


class SplitError(Exception):
    pass


# DEVICE TABLE

def device_kind(model):
    model = model.lower()
    if "nfet" in model:
        return "nmos"
    if "pfet" in model:
        return "pmos"
    if "res_" in model:
        return "resistor"
    if "cap_" in model:
        return "capacitor"
    raise SplitError(f"unknown device model {model}")


def devices(text, name="iccii"):
    """Ports and a table of the conveyor's kit devices: nodes, model and parameters, by instance."""
    try:
        ports, body = subcircuit(logical_lines(text), name)
    except ProbeError as error:
        raise SplitError(str(error)) from None
    table = {}
    for line in body:
        fields = line.split("$")[0].split()
        if not fields or fields[0][0] not in "Xx":
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        parameters = [field for field in fields[1:] if "=" in field]
        kind = device_kind(nodes[-1])
        count = {"nmos": 4, "pmos": 4, "resistor": 3, "capacitor": 2}[kind]
        if len(nodes) != count + 1:
            raise SplitError(f"{fields[0]}: {len(nodes) - 1} nodes for a {kind}")
        table[fields[0]] = {"kind": kind, "nodes": nodes[:-1], "model": nodes[-1],
                            "parameters": parameters}
    return ports, table


def probed(table):
    wanted = [device for group in GROUPS.values() for device in group] + OTHERS
    missing = [device for device in wanted if device not in table]
    if missing:
        raise SplitError(f"not in the conveyor: {', '.join(missing)}")
    return wanted


def tag(device):
    return device[1:].lower()


# DERIVED CONVEYOR

def split_conveyor(text, name="iccii"):
    """The conveyor with a gate shift source on every probed MOSFET, a series shift resistor on
    every probed resistor, and a zero-volt sense source at each one's first terminal."""
    ports, table = devices(text, name)
    wanted = probed(table)
    lines = []
    for device in wanted:
        entry = table[device]
        nodes = list(entry["nodes"])
        label = tag(device)
        sensed = f"{label}__sense"
        lines.append(f"Vsense_{label} {nodes[0]} {sensed} 0")
        if entry["kind"] == "resistor":
            shifted = f"{label}__shift"
            lines.append(f"Rshift_{label} {sensed} {shifted} {{1e-3 + shift_{label}}}")
            nodes[0] = shifted
        else:
            gate = f"{label}__gate"
            lines.append(f"Vshift_{label} {gate} {nodes[1]} {{shift_{label}}}")
            nodes[0], nodes[1] = sensed, gate
        lines.append(" ".join([device] + nodes + [entry["model"]] + entry["parameters"]))

    kept = [line for line in subcircuit(logical_lines(text), name)[1]
            if (line.split("$")[0].split() or [""])[0] not in wanted]
    parameters = " ".join(f"shift_{tag(device)}=0" for device in wanted)
    header = f".subckt {name}_split {' '.join(ports)} {parameters}"
    return "\n".join([header] + kept + lines + [f".ends {name}_split"]) + "\n", ports, wanted, table


def copy_lines(label, ports, subckt, shift=None):
    """One loaded copy, y and z held at analog ground as in the iccii_dc bench."""
    output = f"xo_{label}"
    nodes = {"vdd": "vdd", "vss": "0", "vagnd": "vagnd", "en": "en", "y": "vagnd",
             "x": output, "z": "vagnd", "vbn": "vbn", "vbp": "vbp"}
    missing = [port for port in ports if port not in nodes]
    if missing:
        raise SplitError(f"no bench node for port {', '.join(missing)}")
    call = f"Xs_{label} " + " ".join(nodes[port] for port in ports) + f" {subckt}"
    if shift:
        call += f" shift_{shift[0]}={shift[1]:g}"
    lines = [call]
    previous = output
    for unit in range(1, X_LOAD_UNITS + 1):
        following = "vagnd" if unit == X_LOAD_UNITS else f"xl_{label}_{unit}"
        lines.append(f"XRl_{label}_{unit} {previous} {following} 0 sky130_fd_pr__res_high_po_1p41 l=19")
        previous = following
    lines.append(f"Rsrc_{label} {output} vagnd 1meg")
    return lines


def sensitivity_netlist(text, name="iccii"):
    conveyor, ports, wanted, table = split_conveyor(text, name)
    lines = copy_lines("nominal", ports, f"{name}_split")
    for device in wanted:
        label = tag(device)
        if table[device]["kind"] == "resistor":
            lines += copy_lines(f"{label}_p", ports, f"{name}_split", (label, RESISTOR_SHIFT_OHM))
        else:
            lines += copy_lines(f"{label}_p", ports, f"{name}_split", (label, GATE_SHIFT_V))
            lines += copy_lines(f"{label}_n", ports, f"{name}_split", (label, -GATE_SHIFT_V))
    return conveyor + "\n".join(lines) + "\n"


# RAW FILES

def bare(name):
    """v(node) as node; currents keep their i(...)."""
    name = name.lower()
    if name.startswith("v(") and name.endswith(")"):
        return name[2:-1]
    return name


def read_raw(path):
    """Values of an ascii ngspice raw file of one point, by lower-case vector name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise SplitError(f"{path}: no such raw file")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [bare(line.split()[1]) for line in lines[start:start + count]]
    except (StopIteration, ValueError, IndexError):
        raise SplitError(f"{path}: not an ascii raw file") from None
    if points != 1:
        raise SplitError(f"{path}: {points} points, not one operating point")
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != count + 1:
        raise SplitError(f"{path}: {len(fields) - 1} values for {count} vectors")
    values = {}
    for name, field in zip(names, fields[1:]):
        try:
            value = float(field)
        except ValueError:
            raise SplitError(f"{path}: not a number for {name}: {field!r}") from None
        if not math.isfinite(value):
            raise SplitError(f"{path}: {name} is {field}")
        values[name] = value
    return values


def vector(values, name):
    if name not in values:
        raise SplitError(f"no vector {name} in the raw file")
    return values[name]


def branch(values, source):
    for name in (f"i({source})", f"{source}#branch"):
        if name in values:
            return values[name]
    raise SplitError(f"no branch current of {source} in the raw file")


# SENSITIVITIES AND CURRENTS

def sensitivities(values, table, wanted):
    """dv_os per volt of gate shift or per ohm of series resistance, and each device's current."""
    found = {}
    for device in wanted:
        label = tag(device)
        if table[device]["kind"] == "resistor":
            slope = (vector(values, f"xo_{label}_p") - vector(values, "xo_nominal")) / RESISTOR_SHIFT_OHM
        else:
            slope = (vector(values, f"xo_{label}_p") - vector(values, f"xo_{label}_n")) / (2 * GATE_SHIFT_V)
        current = abs(branch(values, f"v.xs_nominal.vsense_{label}"))
        found[device] = {"slope": slope, "current": current}
    return found


# LONE DEVICES

def lone_netlist(table, currents, copies=LONE_COPIES):
    """Each probed device alone at its own size and current, copies times, diode-connected."""
    lines = []
    for device, current in currents.items():
        entry = table[device]
        label = tag(device)
        forced = max(current, LEAST_CURRENT_A)
        for index in range(1, copies + 1):
            node = f"lone_{label}_{index}"
            parameters = " ".join(entry["parameters"])
            if entry["kind"] == "nmos":
                lines.append(f"I{label}_{index} vdd {node} {forced:.6g}")
                lines.append(f"X{label}_{index} {node} {node} 0 0 {entry['model']} {parameters}")
            elif entry["kind"] == "pmos":
                lines.append(f"I{label}_{index} {node} 0 {forced:.6g}")
                lines.append(f"X{label}_{index} {node} {node} vdd vdd {entry['model']} {parameters}")
            else:
                lines.append(f"I{label}_{index} vdd {node} {forced:.6g}")
                lines.append(f"X{label}_{index} {node} 0 0 {entry['model']} {parameters}")
    return "\n".join(lines) + "\n"


def sample_sigma(values):
    if len(values) < 2:
        raise SplitError("a spread needs two samples or more")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def lone_levels(values, label, copies=LONE_COPIES):
    return [vector(values, f"lone_{label}_{index}") for index in range(1, copies + 1)]


def lone_spreads(runs, table, currents, copies=LONE_COPIES):
    """Sigma of each device's gate-source voltage (V) or resistance (ohm) over its lone copies,
    pooled over the runs given (one seed each)."""
    spreads = {}
    for device, current in currents.items():
        spread = sample_sigma([level for values in runs for level in lone_levels(values, tag(device), copies)])
        if table[device]["kind"] == "resistor":
            spread /= max(current, LEAST_CURRENT_A)
        spreads[device] = spread
    return spreads


# SPLIT

def root_sum_square(values):
    return math.sqrt(sum(value * value for value in values))


def contributions(slopes, spreads):
    """Each device's share of sigma(v_os) in volts: its slope times its own spread."""
    missing = [device for device in slopes if device not in spreads]
    if missing:
        raise SplitError(f"no lone spread for {', '.join(missing)}")
    return {device: abs(slopes[device]) * spreads[device] for device in slopes}


def group_sigmas(shares, groups):
    return {group: root_sum_square([shares[device] for device in members])
            for group, members in groups.items()}


def measured_sigma(folder, samples):
    """Sigma of voltage_offset_mv over the iccii_dc bench's mismatch runs, in mV."""
    folder = pathlib.Path(folder)
    runs = sorted(folder.glob("*_sample_*"))
    if len(runs) != samples:
        raise SplitError(f"{folder}: {len(runs)} sample runs, expected {samples}")
    found = []
    for run in runs:
        log = run / "post.log"
        if not log.is_file():
            raise SplitError(f"{log}: missing")
        match = re.search(r"^voltage_offset_mv = (\S+)$", log.read_text(), re.MULTILINE)
        if not match:
            raise SplitError(f"{log}: no voltage_offset_mv")
        try:
            value = float(match.group(1))
        except ValueError:
            raise SplitError(f"{log}: not a number: {match.group(1)!r}") from None
        if not math.isfinite(value):
            raise SplitError(f"{log}: voltage_offset_mv is {match.group(1)}")
        found.append(value)
    return sample_sigma(found)


# COMMANDS

def read_conveyor(path):
    _, table = devices(pathlib.Path(path).read_text())
    return table, probed(table)


def run_folder():
    return pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))


def command_derive(arguments):
    text = pathlib.Path(arguments.conveyor).read_text()
    output = pathlib.Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    (output / "sensitivity.spice").write_text(
        f"* Written by benches/offset_split.py from {arguments.conveyor}\n" + sensitivity_netlist(text))
    print(f"offset_split.py: wrote {output / 'sensitivity.spice'}")


def command_slopes(arguments):
    table, wanted = read_conveyor(arguments.conveyor)
    found = sensitivities(read_raw(run_folder() / "sensitivity.raw"), table, wanted)
    for device in wanted:
        label = tag(device)
        if table[device]["kind"] == "resistor":
            print(f"slope_{label}_uv_per_ohm = {1e6 * found[device]['slope']:.5g}")
        else:
            print(f"slope_{label} = {found[device]['slope']:.5g}")
        print(f"current_{label}_ua = {1e6 * found[device]['current']:.5g}")


def command_lone(arguments):
    table, wanted = read_conveyor(arguments.conveyor)
    found = sensitivities(read_raw(arguments.sensitivity), table, wanted)
    currents = {device: found[device]["current"] for device in wanted}
    output = pathlib.Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    (output / "lone.spice").write_text(
        f"* Written by benches/offset_split.py from {arguments.sensitivity}\n" + lone_netlist(table, currents))
    print(f"offset_split.py: wrote {output / 'lone.spice'}")


def command_spreads(arguments):
    table, wanted = read_conveyor(arguments.conveyor)
    values = read_raw(run_folder() / "lone.raw")
    for device in wanted:
        print(f"sigma_{tag(device)}_mv = {1e3 * sample_sigma(lone_levels(values, tag(device))):.5g}")


def command_report(arguments):
    table, wanted = read_conveyor(arguments.conveyor)
    found = sensitivities(read_raw(arguments.sensitivity), table, wanted)
    currents = {device: found[device]["current"] for device in wanted}
    spreads = lone_spreads([read_raw(path) for path in arguments.lone], table, currents)
    shares = contributions({device: found[device]["slope"] for device in wanted}, spreads)
    groups = group_sigmas(shares, GROUPS)
    others = root_sum_square([shares[device] for device in OTHERS])
    measured = measured_sigma(arguments.measured, arguments.samples)

    print(f"{'device':8} {'current':>10} {'slope':>16} {'own spread':>12} {'share':>9}")
    for device in wanted:
        if table[device]["kind"] == "resistor":
            slope = f"{1e6 * found[device]['slope']:.4g} uV/ohm"
            spread = f"{spreads[device]:.4g} ohm"
        else:
            slope = f"{found[device]['slope']:.4g} V/V"
            spread = f"{1e3 * spreads[device]:.4g} mV"
        print(f"{device:8} {1e6 * currents[device]:7.3f} uA {slope:>16} {spread:>12} "
              f"{1e3 * shares[device]:6.3f} mV")
    print()
    for group, sigma in groups.items():
        print(f"sigma_{group.replace(' ', '_')}_mv = {1e3 * sigma:.4g}")
    print(f"sigma_groups_rss_mv = {1e3 * root_sum_square(groups.values()):.4g}")
    print(f"sigma_others_mv = {1e3 * others:.4g}")
    print(f"sigma_all_rss_mv = {1e3 * root_sum_square(list(groups.values()) + [others]):.4g}")
    print(f"sigma_measured_mv = {measured:.4g}")


def main(arguments):
    parser = argparse.ArgumentParser(prog="offset_split.py")
    commands = parser.add_subparsers(dest="command", required=True)
    derive = commands.add_parser("derive")
    derive.add_argument("conveyor")
    derive.add_argument("output")
    slopes = commands.add_parser("slopes")
    slopes.add_argument("conveyor")
    lone = commands.add_parser("lone")
    lone.add_argument("conveyor")
    lone.add_argument("sensitivity")
    lone.add_argument("output")
    spreads = commands.add_parser("spreads")
    spreads.add_argument("conveyor")
    report = commands.add_parser("report")
    report.add_argument("conveyor")
    report.add_argument("sensitivity")
    report.add_argument("measured")
    report.add_argument("lone", nargs="+")
    report.add_argument("--samples", type=int, default=30)
    parsed = parser.parse_args(arguments)
    handlers = {"derive": command_derive, "slopes": command_slopes, "lone": command_lone,
                "spreads": command_spreads, "report": command_report}
    try:
        handlers[parsed.command](parsed)
    except (OSError, SplitError) as error:
        print(f"offset_split.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
