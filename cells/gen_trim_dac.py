#!/usr/bin/env python3
"""Write cells/trim_dac.spice: a thermometer-coded magnitude of 64 units with sign steering."""
import pathlib

ROWS = COLUMNS = 8

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"

UNIT = (PFET_LVT, 1, 10)        # 10 nA, the LSB
DIODE_UNITS = 64
FEED = (NFET_LVT, 0.42, 20)     # 0.16 ithr each, the ratio the threshold diode's l=13 was set for
SINK = (NFET_LVT, 4, 20)
SINK_PARTS = 2
SWITCH = (PFET, 0.42, 0.15)     # carries 10 to 80 nA with its gate at a rail
LOGIC_N = (NFET, 0.42, 0.5)
LOGIC_P = (PFET, 0.42, 0.5)

# The drawn array is eight bands, each a row of eight units under a row of eight diode
# units, with a dummy at each end of those sixteen rows and a dummy row of ten above
# and below
DUMMIES = 2 * 2 * ROWS + 2 * (COLUMNS + 2)


def mos(name, drain, gate, source, body, device, comment=None):
    model, width, length = device
    area = round(0.29 * width, 4)
    perimeter = round(2 * width + 0.58, 4)
    line = (f"XM{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    return line + (f" $ {comment}" if comment else "")


def inverter(name, output, data):
    return [mos(f"{name}_p", output, data, "vdd", "vdd", LOGIC_P),
            mos(f"{name}_n", output, data, "vss", "vss", LOGIC_N)]


def series(name, output, inputs, rail, device):
    """A stack of devices from output to rail, first input at the output."""
    nodes = [output] + [f"{name}_{index}" for index in range(1, len(inputs))] + [rail]
    body = "vdd" if "pfet" in device[0] else "vss"
    return [mos(f"{name}{index}", nodes[index], data, nodes[index + 1], body, device)
            for index, data in enumerate(inputs)]


def parallel(name, output, inputs, rail, device):
    body = "vdd" if "pfet" in device[0] else "vss"
    return [mos(f"{name}{index}", output, data, rail, body, device)
            for index, data in enumerate(inputs)]


def thermometer(prefix, bits):
    """Static CMOS decode of a 3-bit code (msb first) into lines k = 1..7 that are high
    when the code is at least k, with their complements."""
    high, middle, low = bits
    gates = {
        1: ("nor3", [high, middle, low]),
        2: ("nor2", [high, middle]),
        3: ("aoi21", [high, middle, low]),
        4: ("inv", [high]),
        5: ("oai21", [high, middle, low]),
        6: ("nand2", [high, middle]),
        7: ("nand3", [high, middle, low]),
    }
    lines = []
    for level, (kind, inputs) in gates.items():
        name, complement, true = f"{prefix}{level}", f"{prefix}b{level}", f"{prefix}{level}"
        if kind == "inv":
            lines += inverter(f"{name}_g", complement, inputs[0])
        elif kind.startswith("nor"):
            lines += series(f"{name}_p", complement, inputs, "vdd", LOGIC_P)
            lines += parallel(f"{name}_n", complement, inputs, "vss", LOGIC_N)
        elif kind.startswith("nand"):
            lines += parallel(f"{name}_p", complement, inputs, "vdd", LOGIC_P)
            lines += series(f"{name}_n", complement, inputs, "vss", LOGIC_N)
        elif kind == "aoi21":
            # not (a or b and c)
            lines += [mos(f"{name}_pa", f"{name}_x", high, "vdd", "vdd", LOGIC_P)]
            lines += parallel(f"{name}_pb", complement, [middle, low], f"{name}_x", LOGIC_P)
            lines += [mos(f"{name}_na", complement, high, "vss", "vss", LOGIC_N)]
            lines += series(f"{name}_nb", complement, [middle, low], "vss", LOGIC_N)
        elif kind == "oai21":
            # not (a and (b or c))
            lines += [mos(f"{name}_pa", complement, high, "vdd", "vdd", LOGIC_P)]
            lines += series(f"{name}_pb", complement, [middle, low], "vdd", LOGIC_P)
            lines += [mos(f"{name}_na", complement, high, f"{name}_x", "vss", LOGIC_N)]
            lines += parallel(f"{name}_nb", f"{name}_x", [middle, low], "vss", LOGIC_N)
        lines += inverter(f"{name}_i", true, complement)
    return lines


def row_line(level, true=True):
    """R(level) for levels 0 to 8, R(0) = 1 and R(8) = 0 tied to the rails."""
    if level == 0:
        return "vdd" if true else "vss"
    if level == ROWS:
        return "vss" if true else "vdd"
    return f"r{level}" if true else f"rb{level}"


def column_line(level, true=True):
    """L(level) for levels 1 to 8, L(8) = 0 tied to the rails."""
    if level == COLUMNS:
        return "vss" if true else "vdd"
    return f"c{level}" if true else f"cb{level}"


def unit(row, column):
    """Unit (row, column) joins its row's upper line when L(column + 1), else its lower line."""
    name = f"u{row}{column}"
    select = column + 1
    return [
        mos(name, f"{name}_d", "pg", "vdd", "vdd", UNIT),
        mos(f"{name}_a", f"upper{row}", column_line(select, False), f"{name}_d", "vdd", SWITCH),
        mos(f"{name}_b", f"lower{row}", column_line(select), f"{name}_d", "vdd", SWITCH),
    ]


def row_switches(row):
    """The upper line goes high with R(row), the lower line with R(row + 1)."""
    return [
        mos(f"s{row}_uh", "hi", row_line(row, False), f"upper{row}", "vdd", SWITCH),
        mos(f"s{row}_ul", "lo", row_line(row), f"upper{row}", "vdd", SWITCH),
        mos(f"s{row}_lh", "hi", row_line(row + 1, False), f"lower{row}", "vdd", SWITCH),
        mos(f"s{row}_ll", "lo", row_line(row + 1), f"lower{row}", "vdd", SWITCH),
    ]


def netlist():
    lines = ["* Generated by cells/gen_trim_dac.py; edit that script, not this file.",
             ".subckt trim_dac vdd vss en ithr out trim6 trim5 trim4 trim3 trim2 trim1 trim0 vbn vbp",
             "",
             "* ENABLE AND SIGN INVERTERS"]
    lines += [mos("en_p", "enb", "en", "vdd", "vdd", (PFET, 1, 0.15)),
              mos("en_n", "enb", "en", "vss", "vss", (NFET, 0.5, 0.15))]
    lines += inverter("sign", "tb6", "trim6")
    lines += ["",
              "* ROW DECODER",
              "* r1 to r7 are high while trim[5:3] is at least their number, and rb1 to rb7 are",
              "* their complements. Every input is static and leaks all the time, so the gates are long."]
    lines += thermometer("r", ["trim5", "trim4", "trim3"])
    lines += ["",
              "* COLUMN DECODER",
              "* c1 to c7 and cb1 to cb7, the same for trim[2:0]"]
    lines += thermometer("c", ["trim2", "trim1", "trim0"])
    lines += ["",
              "* FEED",
              "* Four 0.42/20 on the threshold diode's gate carry 0.64 ithr, the diode's 64 LSB. The cut",
              "* sits in the drain, so the gates never move and its drop does not touch the ratio."]
    lines += [mos(f"f{index}", "fa", "ithr", "vss", "vss", FEED) for index in range(1, 5)]
    lines += [mos("f_c", "fb", "vcas", "fa", "vss", (NFET_LVT, 4, 1)),
              mos("f_cut", "pg", "en", "fb", "vss", (NFET, 1, 0.5))]
    lines += ["",
              "* PMOS DIODE",
              "* Every unit gate leaves its clamp at vdd on enable and moves about 0.45 V, and only the",
              "* feed's current moves them, so settling goes as (64 + N)/N for a diode of N units. With",
              "* N = 64 the output is within 0.5 LSB 3.7 us after en at tt and 4.2 us at ss."]
    lines += [mos(f"d{index}", "pa", "pg", "vdd", "vdd", UNIT) for index in range(1, DIODE_UNITS + 1)]
    lines += [mos("d_c", "pg", "pc", "pa", "vdd", (PFET_LVT, 4, 1), "a line cascode at full scale, so pa sits near the lines"),
              mos("d_off", "pg", "en", "vdd", "vdd", (PFET, 0.42, 0.5))]
    lines += ["",
              "* UNIT ARRAY",
              "* Unit (m, j) joins the high line when the magnitude c = trim[5:0] exceeds 8m + j, that is",
              "* R(m + 1) or R(m) and L(j + 1), with R(k) = (trim[5:3] >= k) and L(k) = (trim[2:0] >= k).",
              "* Its column lines send it to its row's upper line with L(j + 1) and to the lower line",
              "* otherwise. The upper line goes high with R(m) and the lower line with R(m + 1), and each",
              "* goes low otherwise. R(0) = 1 and R(8) = L(8) = 0 are the rails, so unit (7, 7) always",
              "* goes low and is the sink's extra LSB.",
              "* Each step adds or removes exactly one unit, so a step's error is one unit's. A 1/10 unit",
              "* at 10 nA sits in moderate inversion, about 5% from the mean at 1 sigma, so the worst",
              "* step is near 0.2 LSB at 4 sigma, where a binary carry compares 32 units with 31."]
    for row in range(ROWS):
        for column in range(COLUMNS):
            lines += unit(row, column)
        lines += row_switches(row)
    lines += ["",
              "* LINE CASCODES",
              "* alike, so the units' drains do not move with the sign",
              mos("c_h", "hc", "pc", "hi", "vdd", (PFET_LVT, 4, 1)),
              mos("c_l", "lc", "pc", "lo", "vdd", (PFET_LVT, 4, 1)),
              "",
              "* SIGN",
              "* With trim6 at 1 the high line's c LSB are sourced into the summing node, and with trim6",
              "* at 0 the low line's 64 - c LSB are sunk from it through the sink mirror. The other line",
              "* is dumped. At code 64 neither path into the summing node carries anything, so the",
              "* DAC's mismatch does not reach the untrimmed offset.",
              mos("sg_ho", "out", "tb6", "hc", "vdd", (PFET_LVT, 0.42, 0.5)),
              mos("sg_hd", "vss", "trim6", "hc", "vdd", (PFET_LVT, 0.42, 0.5)),
              mos("sg_lo", "nd", "trim6", "lc", "vdd", (PFET_LVT, 0.42, 0.5)),
              mos("sg_ld", "vss", "tb6", "lc", "vdd", (PFET_LVT, 0.42, 0.5)),
              "",
              "* SINK MIRROR",
              "* At code 63 the sink carries unit (7, 7) alone, 10 nA in weak inversion, so its gain",
              "* there sets the step at the sign crossing. Two 4/20 a side hold that gain within about",
              "* 1.5% at 1 sigma. Both sides are cascoded, so both see one drain voltage."]
    lines += [mos(f"nd{index}", "na", "nd", "vss", "vss", SINK) for index in range(1, SINK_PARTS + 1)]
    lines += [mos(f"no{index}", "nb", "nd", "vss", "vss", SINK) for index in range(1, SINK_PARTS + 1)]
    lines += [mos("ndc", "nd", "vcas", "na", "vss", (NFET_LVT, 4, 1)),
              mos("noc", "out", "vcas", "nb", "vss", (NFET_LVT, 4, 1)),
              mos("noff", "nd", "enb", "vss", "vss", (NFET, 0.42, 0.5)),
              "",
              "* CASCODE BIASES",
              "* vbn and vbp sit at the rails in power-down, so neither branch draws then.",
              mos("pc_n", "pc", "vbn", "vss", "vss", (NFET_LVT, 0.42, 8)),
              mos("pc_d", "pc", "pc", "vdd", "vdd", (PFET, 0.42, 8), "standard Vt, so pc sits about 0.7 V under the unit gates"),
              mos("vc_p", "vcas", "vbp", "vdd", "vdd", (PFET_LVT, 1, 4)),
              mos("vc_d", "vcas", "vcas", "vss", "vss", (NFET_LVT, 0.42, 20)),
              "",
              "* DUMMIES",
              "* the edge of the unit array, every terminal on vdd"]
    lines += [mos(f"dummy{index}", "vdd", "vdd", "vdd", "vdd", UNIT) for index in range(1, DUMMIES + 1)]
    lines.append(".ends trim_dac")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    pathlib.Path(__file__).with_name("trim_dac.spice").write_text(netlist())
