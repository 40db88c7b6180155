#!/usr/bin/env python3
"""Copies of the conveyor and the biquad with a probe port in conveyor 2's X feedback wire.

The conveyor's x pair takes its gate from the X output itself, so the copy moves every
gate on x to a new port that a bench can join to x through Tian's probe."""
import pathlib
import sys

PROBE_NET = "xfb"
DRIVEN_NODE = "iin"


class ProbeError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with their '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuit(lines, name):
    """Port names and body lines of one .subckt."""
    for start, line in enumerate(lines):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == name:
            break
    else:
        raise ProbeError(f"no .subckt {name}")
    for stop in range(start + 1, len(lines)):
        if lines[stop].split()[:1] and lines[stop].split()[0].lower() == ".ends":
            return fields[2:], lines[start + 1:stop]
    raise ProbeError(f".subckt {name} has no .ends")


def nets(body):
    found = set()
    for line in body:
        fields = line.split("$")[0].split()
        if fields and fields[0][0] in "XxMmRrCc":
            found.update(fields[1:])
    return found


def is_transistor(fields):
    return len(fields) > 5 and fields[0][0] in "XxMm" and "fet" in fields[5].lower()


def conveyor_probe(text, name="iccii"):
    """The conveyor with the gates on x moved to a new port after x."""
    ports, body = subcircuit(logical_lines(text), name)
    if "x" not in ports:
        raise ProbeError(f"{name} has no port x")
    if PROBE_NET in ports or PROBE_NET in nets(body):
        raise ProbeError(f"{name} already uses the net {PROBE_NET}")

    renamed, out = [], []
    for line in body:
        fields = line.split("$")[0].split()
        if is_transistor(fields) and fields[2] == "x":
            fields[2] = PROBE_NET
            renamed.append(fields[0])
            line = " ".join(fields)
        out.append(line)
    if not renamed:
        raise ProbeError(f"{name}: no transistor has its gate on x, so there is no x pair to probe")

    index = ports.index("x") + 1
    probe_ports = ports[:index] + [PROBE_NET] + ports[index:]
    header = f".subckt {name}_probe {' '.join(probe_ports)}"
    return "\n".join([header] + out + [f".ends {name}_probe"]) + "\n", renamed, ports


def biquad_probe(text, conveyor_ports, conveyor="iccii", name="biquad"):
    """The biquad with the conveyor that drives iin from its X replaced by the probe copy."""
    ports, body = subcircuit(logical_lines(text), name)
    if PROBE_NET in ports or PROBE_NET in nets(body):
        raise ProbeError(f"{name} already uses the net {PROBE_NET}")

    x_position = conveyor_ports.index("x") + 1
    found, out = [], []
    for line in body:
        fields = line.split("$")[0].split()
        calls = (fields and fields[0][0] in "Xx" and fields[-1] == conveyor
                 and len(fields) == len(conveyor_ports) + 2)
        if calls and fields[x_position] == DRIVEN_NODE:
            nodes = fields[1:-1]
            nodes.insert(x_position, PROBE_NET)
            line = " ".join([fields[0]] + nodes + [f"{conveyor}_probe"])
            found.append(fields[0])
        out.append(line)
    if len(found) != 1:
        raise ProbeError(f"{name}: {len(found)} conveyors drive {DRIVEN_NODE} from X, not one")

    header = f".subckt {name}_probe {' '.join(ports + [PROBE_NET])}"
    return "\n".join([header] + out + [f".ends {name}_probe"]) + "\n", found[0]


def main(arguments):
    if len(arguments) != 3:
        print("usage: probe_conveyor.py ICCII_SPICE BIQUAD_SPICE OUTPUT", file=sys.stderr)
        return 2
    conveyor_file, biquad_file, output = map(pathlib.Path, arguments)
    try:
        conveyor, renamed, conveyor_ports = conveyor_probe(conveyor_file.read_text())
        biquad, instance = biquad_probe(biquad_file.read_text(), conveyor_ports)
    except (OSError, ProbeError) as error:
        print(f"probe_conveyor.py: {error}", file=sys.stderr)
        return 1
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(f"* Written by benches/probe_conveyor.py from {conveyor_file} and {biquad_file}\n"
                      + conveyor + biquad)
    print(f"probe_conveyor.py: gates moved from x to {PROBE_NET} in {instance}: {', '.join(renamed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
