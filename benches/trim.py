#!/usr/bin/env python3
import math
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402

DECK = ROOT / "benches/trim.sp"

THRESHOLD_UA = 1.0
LSB_UA = 0.01
NO_TRIM = 64
CODES = range(128)
STEP_LIMIT = 6  # code changes after the code-64 run; two or three are usual

# Ramp spans in uA. The wide one finds the untrimmed trips of offsets up to 0.42 uA
# either way, beyond the offset row's 0.4 uA; the narrow one finds residuals up to 0.17 uA.
WIDE_RAMP = (0.55, 1.45)
NARROW_RAMP = (0.80, 1.20)

# Where the tt code is kept: temperature in C or supply in V, the other at the corner's
DRIFT_TEMPERATURES = {"cold": 0.0, "hot": 70.0}
DRIFT_SUPPLIES = {"low": 1.71, "high": 1.89}

TEMPERATURE_TOLERANCE_C = 0.01
SUPPLY_TOLERANCE_V = 0.001

SEED_CHECK_CODE = 48
SEED_CHECK_TEMPERATURE = 70.0
SEED_CHECK_TOLERANCE_UA = 0.001

# Deck benches run with ngbehavior=hsa, and the kit's mismatch draw differs without it.
# The same setting here makes the search's code-64 run the offset bench's sample.
SPICEINIT = "set ngbehavior=hsa\nset num_threads=1\n"

ERROR_LINE = re.compile(r"^\s*(error|.*\berror:)", re.IGNORECASE | re.MULTILINE)


class TrimError(Exception):
    pass


# DECISIONS

def next_code(code, residual_ua, lsb_ua=LSB_UA):
    """The code that nulls residual_ua, rounded half away from zero; a positive residual
    takes a lower code."""
    steps = math.floor(abs(residual_ua) / lsb_ua + 0.5)
    return code - int(math.copysign(steps, residual_ua))


def checked_code(code):
    if code not in CODES:
        raise TrimError(f"code {code} is outside {CODES.start} to {CODES.stop - 1}")
    return code


def smaller_residual(first, second):
    """Of two (code, residual) pairs, the one with the smaller residual in magnitude;
    the first on a tie."""
    return second if abs(second[1]) < abs(first[1]) else first


def kept_code(history, lsb_ua=LSB_UA):
    """The (code, residual) that the search keeps, or None while it must step again.

    history holds (code, residual) in the order measured. The search stops on a residual
    within half an LSB, or on a change of sign between the last code and an adjacent one
    measured before it, where the smaller residual is kept."""
    if not history:
        raise TrimError("no run to judge")
    last = history[-1]
    if abs(last[1]) <= lsb_ua / 2:
        return last
    for earlier in history[:-1]:
        if abs(earlier[0] - last[0]) == 1 and earlier[1] * last[1] < 0:
            return smaller_residual(earlier, last)
    return None


def checked_steps(steps, limit=STEP_LIMIT):
    if steps > limit:
        raise TrimError(f"the search did not stop within {limit} steps")
    return steps


def worst_drift(residuals):
    """Name and signed value of the largest residual in magnitude; the first on a tie."""
    if not residuals:
        raise TrimError("no drift run")
    name = max(residuals, key=lambda key: abs(residuals[key]))
    return name, residuals[name]


def code_bits(code):
    return {f"trim_bit{bit}": (code >> bit) & 1 for bit in range(7)}


def ramp_offset(path, temperature, supply):
    """Midpoint of the rising and falling trips of a ramp table, less the threshold, in uA.

    The table must show the temperature and supply that the run was asked for."""
    table = measure.read_table(path)
    read_temperatures = measure.column(table, "temperature")
    read_supply = max(measure.column(table, "vdd"))
    if max(abs(value - temperature) for value in read_temperatures) > TEMPERATURE_TOLERANCE_C:
        raise measure.MeasureError(f"{path}: run at {read_temperatures[-1]:g} C, not {temperature:g} C")
    if abs(read_supply - supply) > SUPPLY_TOLERANCE_V:
        raise measure.MeasureError(f"{path}: run at {read_supply:g} V, not {supply:g} V")
    rise, fall = measure.ramp_trips(measure.column(table, "time"), measure.column(table, "ramp_ua"),
                                    measure.column(table, "data"), read_supply / 2)
    return (rise + fall) / 2 - THRESHOLD_UA


# RUNS

class Sample:
    """Runs of one sample, each in a folder of its own under SIGNOFF_DIR."""

    def __init__(self, environment):
        names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP", "SIGNOFF_VDD")
        missing = [name for name in names if not environment.get(name)]
        if missing:
            raise TrimError(f"not set: {', '.join(missing)}")
        self.folder = pathlib.Path(environment["SIGNOFF_DIR"])
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.temperature = float(environment["SIGNOFF_TEMP"])
        self.supply = float(environment["SIGNOFF_VDD"])
        self.seed = environment.get("SIGNOFF_SEED") or None
        self.runs = 0

    def deck(self, code, ramp, temperature, supply):
        body = DECK.read_text().splitlines()
        parameters = {"run_temp": temperature, "run_vdd": supply,
                      "ramp_low": ramp[0], "ramp_high": ramp[1], **code_bits(code)}
        lines = [body[0], f".include {self.header}", f".include {self.netlist}",
                 ".param " + " ".join(f"{key}={value:.9g}" for key, value in parameters.items())]
        for line in body[1:]:
            words = line.split()
            if len(words) == 2 and words[0].lower() == ".include":
                line = f".include {(DECK.parent / words[1]).resolve()}"
            lines.append(line)
        return "\n".join(lines) + "\n"

    def residual(self, code, ramp, temperature=None, supply=None):
        """Offset in uA that one ramp reads at code, at the corner's temperature and
        supply unless given."""
        checked_code(code)
        temperature = self.temperature if temperature is None else temperature
        supply = self.supply if supply is None else supply
        self.runs += 1
        folder = self.folder / f"run{self.runs:02d}_code{code}_{temperature:g}c_{supply:g}v"
        folder.mkdir(parents=True, exist_ok=False)
        (folder / ".spiceinit").write_text(SPICEINIT)
        (folder / "trim.sp").write_text(self.deck(code, ramp, temperature, supply))
        with open(folder / "trim.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "trim.sp"], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT)
        text = (folder / "trim.log").read_text()
        if result.returncode != 0 or ERROR_LINE.search(text):
            raise TrimError(f"{folder}: ngspice failed, see trim.log")
        try:
            return ramp_offset(folder / "ramp.txt", temperature, supply)
        except measure.MeasureError as error:
            raise TrimError(f"{folder}: {error}") from None


# SEARCH

def search(sample):
    """Code kept for the sample, its residual, the untrimmed offset and the steps taken."""
    untrimmed = sample.residual(NO_TRIM, WIDE_RAMP)
    history = [(NO_TRIM, untrimmed)]
    steps = 0
    while (kept := kept_code(history)) is None:
        steps = checked_steps(steps + 1)
        code = checked_code(next_code(*history[-1]))
        history.append((code, sample.residual(code, NARROW_RAMP)))
    return kept[0], kept[1], untrimmed, steps


def drift(sample, code):
    residuals = {}
    for name, temperature in DRIFT_TEMPERATURES.items():
        residuals[name] = sample.residual(code, NARROW_RAMP, temperature=temperature)
    for name, supply in DRIFT_SUPPLIES.items():
        residuals[name] = sample.residual(code, NARROW_RAMP, supply=supply)
    return residuals


def trim(sample):
    code, trimmed, untrimmed, steps = search(sample)
    residuals = drift(sample, code)
    _, worst = worst_drift(residuals)
    print(f"untrimmed_offset_ua = {untrimmed:.6f}")
    print(f"code = {code}")
    print(f"steps = {steps}")
    print(f"trimmed_offset_ua = {trimmed:.6f}")
    for name, value in residuals.items():
        print(f"drift_{name}_ua = {value:.6f}")
    print(f"drift_ua = {worst:.6f}")
    print(f"runs = {sample.runs}")


def seed_check(sample):
    """Code 64, another code at 70 C, then code 64 again: one mismatch draw throughout."""
    if sample.seed is None:
        raise TrimError("SIGNOFF_SEED is not set, so there is no mismatch to check")
    first = sample.residual(NO_TRIM, WIDE_RAMP)
    other = sample.residual(SEED_CHECK_CODE, WIDE_RAMP, temperature=SEED_CHECK_TEMPERATURE)
    again = sample.residual(NO_TRIM, WIDE_RAMP)
    print(f"seed = {sample.seed}")
    print(f"offset_code64_first_ua = {first:.6f}")
    print(f"offset_code{SEED_CHECK_CODE}_hot_ua = {other:.6f}")
    print(f"offset_code64_again_ua = {again:.6f}")
    print(f"seed_check_difference_na = {1e3 * (again - first):.4f}")
    if abs(again - first) > SEED_CHECK_TOLERANCE_UA:
        raise TrimError(f"code 64 read {first:.6f} and then {again:.6f} uA: the draw moved")


def main(arguments):
    procedures = {"search": trim, "seed-check": seed_check}
    name = arguments[0] if arguments else "search"
    if len(arguments) > 1 or name not in procedures:
        print(f"usage: trim.py [{'|'.join(procedures)}]", file=sys.stderr)
        return 2
    try:
        procedures[name](Sample(os.environ))
    except TrimError as error:
        print(f"trim.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
