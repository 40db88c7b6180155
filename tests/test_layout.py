import importlib.util
import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def tcl_block(name, block="biquad"):
    """Body of `set NAME { ... }` in a block's layout script, braces balanced."""
    script = (ROOT / "layout" / f"{block}.tcl").read_text()
    start = script.index(f"set {name} {{") + len(f"set {name} {{")
    depth = 1
    for index in range(start, len(script)):
        depth += {"{": 1, "}": -1}.get(script[index], 0)
        if depth == 0:
            return script[start:index]
    raise ValueError(name)


def tcl_entries(body):
    """Top-level {...} entries of a Tcl list, each as its text."""
    entries, depth, start = [], 0, None
    for index, char in enumerate(body):
        if char == "{":
            if depth == 0:
                start = index + 1
            depth += 1
        elif char == "}":
            depth -= 1
            if depth == 0:
                entries.append(body[start:index])
    return entries


def schematic_devices(path):
    """Instance names without the leading X."""
    return {line.split()[0][1:] for line in path.read_text().splitlines() if line.startswith("X")}


def test_strings_match_the_biquad_generator():
    spec = importlib.util.spec_from_file_location("gen_biquad", ROOT / "cells" / "gen_biquad.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    drawn = [tuple(entry.split()) for entry in tcl_entries(tcl_block("strings"))]
    wanted = [(name.upper(), top, str(units)) for name, top, units, _ in generator.STRINGS]
    assert drawn == wanted


def drawn_devices(table):
    """Schematic device names that a draw_cell table draws: parts NAME_N count as NAME."""
    drawn = set()
    for entry in tcl_entries(table):
        units = re.search(r"units \{([^}]*)\}", entry)
        interleaved = re.search(r"interleave \{([^}]*)\}", entry)
        dummies = re.search(r"dummies \{([^}]*)\}", entry)
        if units:
            drawn.update(units.group(1).split())
        elif interleaved:
            drawn.update(interleaved.group(1).split())
            drawn.update(dummies.group(1).split() if dummies else [])
        else:
            drawn.add(re.sub(r"_[0-9]+$", "", entry.split()[0]))
    return drawn


@pytest.mark.parametrize("block, table, cell", [
    ("biquad", "conveyor_devices", "iccii"),
    ("bias", "bias_devices", "bias"),
    ("slicer", "slicer_devices", "slicer"),
])
def test_device_table_draws_every_schematic_device(block, table, cell):
    assert drawn_devices(tcl_block(table, block)) == schematic_devices(ROOT / "cells" / f"{cell}.spice")


# The DAC's rows are built by loops, so tclsh lists them: draw.tcl is read as it
# is, and run_layout prints the devices of dac_rows instead of drawing. A row is
# {style entries ?logic?}, the steering row carrying the decoders as its third part.
DAC_LISTING = """
rename source tcl_source
proc source {path} {
    uplevel #0 [list tcl_source $path]
    if {[file tail $path] eq "draw.tcl"} {
        proc run_layout {block body} {
            foreach row [dac_rows] {
                foreach entry [concat [lindex $row 1] [lindex $row 2]] {
                    if {$entry ne "spacer"} {puts [lindex $entry 0]}
                }
            }
        }
    }
}
source [lindex $argv 0]
"""


def test_dac_rows_draw_every_schematic_device(tmp_path):
    script = tmp_path / "listing.tcl"
    script.write_text(DAC_LISTING)
    result = subprocess.run(["tclsh", str(script), str(ROOT / "layout" / "trim_dac.tcl")],
                            capture_output=True, text=True, check=True)
    drawn = result.stdout.split()
    assert len(drawn) == len(set(drawn))
    assert set(drawn) == schematic_devices(ROOT / "cells" / "trim_dac.spice")


@pytest.mark.parametrize("fault, files", [
    ("r4_unit_in_r1", ["layout/biquad.tcl"]),
    ("trim_unit_in_next_bit", ["layout/trim_dac.tcl", "cells/gen_trim_dac.py", "cells/trim_dac.spice"]),
])
def test_layout_fault_still_applies(tmp_path, fault, files):
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
