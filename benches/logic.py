#!/usr/bin/env python3
import os
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ("rtl/sequencer.sv", "benches/sequencer_tb.sv")
KIT_FILES = ("primitives.v", "sky130_fd_sc_hd.v")
TOP = "sequencer_tb"
FIGURES = ("failures", "reset_unknowns")
SUMMARY = ("checks",) + FIGURES


class LogicError(Exception):
    pass


# SUMMARY

def read_summary(text):
    """The testbench's summary lines as numbers by name, each name exactly once."""
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.startswith("summary"):
            continue
        fields = line.split()
        if len(fields) != 4 or fields[0] != "summary" or fields[2] != "=":
            raise LogicError(f"line {number}: unreadable summary: {line!r}")
        name, value = fields[1], fields[3]
        if name not in SUMMARY:
            raise LogicError(f"line {number}: unknown summary figure {name!r}")
        if name in found:
            raise LogicError(f"line {number}: {name} given twice")
        if not value.isdigit():
            raise LogicError(f"line {number}: {name} is not a count: {value!r}")
        found[name] = int(value)

    missing = [name for name in SUMMARY if name not in found]
    if missing:
        raise LogicError(f"no summary of {', '.join(missing)}")
    if found["checks"] == 0:
        raise LogicError("the testbench made no checks")
    return found


# SIMULATION

def kit_files():
    folder = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "sky130A/libs.ref/sky130_fd_sc_hd/verilog")
    paths = [folder / name for name in KIT_FILES]
    for path in paths:
        if not path.is_file():
            raise LogicError(f"{path}: no such kit file")
    return paths


def run_tool(command, log):
    try:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True)
    except OSError as error:
        raise LogicError(f"{command[0]}: {error}") from None
    log.write_text(result.stdout)
    if result.returncode != 0:
        sys.stderr.write(result.stdout[-4000:])
        raise LogicError(f"{command[0]} exited with {result.returncode}, log in {log}")
    return result.stdout


def simulate(folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{TOP}.vvp"
    sources = [str(path) for path in kit_files()] + [str(ROOT / name) for name in SOURCES]

    # The kit's cell file is compiled whole for the clock gate's model, so the root is
    # named to keep every other cell out.
    run_tool(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=", "-s", TOP,
              "-o", str(image)] + sources, folder / "iverilog.log")
    return run_tool(["vvp", "-n", str(image)], folder / f"{TOP}.log")


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench")
    try:
        log = simulate(folder)
        summary = read_summary(log)
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {summary[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
