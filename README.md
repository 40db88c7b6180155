# HURDL

HURDL is the baseband channel filter and data slicer of a 100 kb/s on-off-keyed wake-up
receiver for a wearable patch monitor. It is a SKY130 analog macro for a 1.71 to 1.89 V
supply and 0 to 70 C. The envelope detector's current enters a current-mode Butterworth
low-pass (250 kHz, Q of 0.707, unity current gain) built from three identical ICCII+
conveyors, a current slicer decides each bit against a 1 uA threshold, and a small
sequencer powers the macro down to leakage and raises data-valid once the filter has
settled.

```
                 +------------------------- biquad ---------------------------+
 iin  ---------->| x2   ICCII+ #2 --z2--> na (C1) --y1--> ICCII+ #1 --z1--> nb  |
 (1 Mohm||2 pF)  |  ^        ^ y2                                  (C2, R3)   |
                 |  R1       +----------- x3 <-- ICCII+ #3 <--y3------ nb     |
                 |                        R4        | z3                      |
                 +-----------------------------------|-------------------------+
                        hold (na, nb to vagnd)       v iout
 ithr (1 uA) ------------------------------------> slicer -------------> data
 en ----> bias (beta multiplier) --- vbn, vbp ---> conveyors, slicer
 en, clk, rst_n ----> sequencer ----> hold, dvalid
```

The filter is the three-ICCII+ low-pass of *New Current Mode Low-Pass Filter Using
Identical Single Output Current Conveyors* (A. M. Soliman), section 2. The input enters
at X2, where R1 absorbs the source's 1 Mohm, and R3 is sized for the source's 2 pF. Gain
and Q are set by ratios of one res_high_po unit, and the strings are set on the
extracted biquad for about equal margins on f0 at ss and ff.

## Blocks

| Block | File | Ports |
|---|---|---|
| bias | `cells/bias.spice` | vdd vss en vbn vbp |
| iccii | `cells/iccii.spice` | vdd vss vagnd en y x z vbn vbp |
| biquad | `cells/biquad.spice` (written by `cells/gen_biquad.py`) | vdd vss vagnd en iin iout hold vbn vbp |
| slicer | `cells/slicer.spice` | vdd vss en iin ithr data vbn vbp |
| hurdl_afe | `cells/hurdl_afe.spice` | vdd vss vagnd iin ithr en hold data |
| sequencer | `rtl/sequencer.sv` | clk rst_n en hold dvalid |

| Pin | Direction | Range | Meaning |
|---|---|---|---|
| vdd | supply | 1.71 to 1.89 V | analog and logic supply |
| vagnd | input | 0.9 V | analog ground, return of every filter passive |
| iin | input | 0 to 2 uA, pushed in | envelope detector current |
| ithr | input | 1 uA, pushed in | slicing threshold |
| en | input | CMOS | enable, asynchronous |
| rst_n | input | CMOS | asynchronous reset, active low |
| clk | input | 2 MHz | sequencer clock, runs in power-down too |
| data | output | CMOS | high while the filtered input exceeds ithr, low in power-down |
| dvalid | output | CMOS | high once the filter output has settled |

In ngspice the sequencer runs in Icarus through `d_cosim` (`cells/sequencer_io.spice`),
and its outputs reach the analog blocks through kit standard cells simulated as
transistors. The benches drive en, clk and rst_n through kit buffers as well, from
sources with real edges and on the bench's own supply, so that no bench driver's
current counts in the macro's supply current. The sequencer counts 16 clock cycles from the synchronised enable to
dvalid and releases hold after 3.

The supply bench simulates the sequencer as the kit's transistor cells instead, so that
its flip-flops, clock gate and buffers count in both supply rows. `make sequencer-cells`
synthesises `rtl/sequencer.sv` with yosys on the kit's typical Liberty and writes
`build/logic/sequencer.spice` with `write_spice`, whose instances call the kit's SPICE
cells in their own port order, supply pins included. `cells/sequencer_cells.spice`
wraps it with the same kit buffers on hold and dvalid as `cells/sequencer_io.spice`.
The synthesised netlist has 23 cells:

| Cells | Count |
|---|---|
| dfrtp_1 (synchroniser, counter, dvalid) | 7 |
| dfstp_1 (hold) | 1 |
| dlclkp_1 (counter clock gate) | 1 |
| conb_1 (tie-high) | 1 |
| a21oi_1, and2_0, clkinv_1, nand2_1, nand3_1, nand4_1, nor3_1, o21ai_0, or4_1, xor2_1 | 1 each |
| xnor2_1 | 3 |

Its inner nets carry no estimated wire load, since the cells are not placed.

Note that data can pulse high for about 70 ns just after en rises, while the slicer's
summing node charges from 0 V (seen in `slicer_dc` at every corner). dvalid is low
then, so the receiver must ignore data until dvalid is asserted.

## Results

The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), gives the macro's pins, operating conditions and
characteristics over corners and mismatch, with plots; its figures and plots predate
attempt 4 of the offset stretch. Every figure in the table below comes from one run of
`signoff run signoff/hurdl.toml -j 2` and one of `signoff run signoff/biquad.toml` on
2026-12-25, after attempt 4, which both ended SIGNOFF PASS. The
rows judge the **extracted** biquad with its three conveyors (drawn by
`layout/biquad.tcl`, extracted by Magic); the bias, the slicer and the kit buffers are
schematics, since they are not drawn. signoff's report labels these rows "met on the
schematic", while each run's `cells.spice` under `build/signoff/hurdl/spec/` opens with
"biquad, extracted by Magic" and its notes name only the bias, the slicer and the kit
cells as simulated from SPICE. The wake-up and pattern benches run the whole chain with
the sequencer in Icarus, and the supply bench with the sequencer as kit cells.

| Row | Limit | tt 1.80 V 27 C | ss 1.71 V 0 C | ff 1.89 V 70 C |
|---|---|---|---|---|
| DC current gain | 0.97 to 1.03 | 1.001 | 0.996 | 1.005 |
| Q | 0.636 to 0.778 | 0.700 | 0.718 | 0.689 |
| f0 | 175 to 325 kHz | 236.5 kHz | 188.1 kHz | 303.9 kHz |
| Offset, mean +- 3 sigma of 30 samples | +-0.4 uA | -0.128 to +0.182 uA | | |
| Offset, stretch | +-0.2 uA | -0.128 to +0.182 uA | | |
| Wake-up, en to dvalid | 10 us max | 9.0 us | 9.0 us | 9.0 us |
| dvalid after settling to 1% | 0 us min | 2.07 us | 1.07 us | 3.03 us |
| Active supply current, the larger of iin at 0 and at 2 uA | 280 uA max | 124.9 uA | | |
| Power-down current, vdd and vagnd | 0.5 uA max | | | 0.113 uA |
| Bit errors in the 16-bit pattern at 2 uA | 0 | 0 | 0 | 0 |
| Least loop phase margin | 45 deg min | 56.6 deg | 62.6 deg | 54.9 deg |
| Bias start-up | 2 us max | 0.56 us | 0.59 us | 0.56 us |
| Input-referred noise, 1 Hz to 500 kHz (stretch, .noise estimate) | 10 nA max | 3.8 nA | 4.5 nA | 3.3 nA |
| Model f0 against the extracted transistors | 5% max | 2.23% | 2.53% | 2.10% |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | |
| Sequencer flow: violations, worst setup and hold slack | 0, 0 ns min | 0, 4.313 ns, 0.193 ns | | |

At tt the active supply current is 120.7 uA with iin at zero and 124.9 uA at 2 uA.
Before attempt 4, the same bench with the sequencer in Icarus showed that the kit cells
add about 0.2 uA active and 0.08 uA in power-down, where the clock still runs the
synchroniser and the clock gate. The least phase margin is conveyor 3's at every
corner. f0 has 7.5% of margin at ss and 6.5% at ff; on the schematic the same strings
give higher f0, because the drawn parasitics at na and nb lower it. The offset stretch
reads met with 0.018 uA to spare since attempt 4, which halved the input pairs'
degeneration, but only on the row's own 30 draws: on 100 other draws mean + 3 sigma is
0.215 uA, against 0.218 uA before the change. The four attempts are recorded in
`doc/attempts/offset_stretch.rst`, and the offset's split, these draws and its mean in
`doc/matching.rst`. The noise stretch row is an estimate from `.noise`,
since ngspice's devices are silent in transient; the model's own estimate from the
conveyor's `.noise` spectra agrees within 5% (`doc/model.rst`).

The planted faults are caught in the same run: the start-up injector's drain moved to
vbn (startup row), R2's string typed short in the schematic only (model_f0 row), the
sequencer's synchroniser cleared by rst_n alone (logic_bench row), and one unit of R4
wired into R1's string in the layout (LVS, in `signoff/biquad.toml`).

`signoff run signoff/biquad.toml` judges the drawn biquad on its own: zero DRC errors in
Magic's and KLayout's rules, an LVS match of the biquad and of the conveyor, its f0 row
extracted (188.1, 236.5 and 303.9 kHz at ss, tt and ff), and the planted layout fault
caught by LVS.

### Model

The Python model in `model/` solves the biquad's nodal equations with three measured
conveyors. The bench `model` builds it at each corner from runs of one resistor and
one capacitor unit, of the extracted conveyor in each of its places and of its
`.noise`, and from the extracted biquad's drawn capacitance, and compares its f0 with
the extracted transistors' `biquad_ac` response in the same run. Its f0 is within 1.6%
of the transistors' at every corner. Two long records run through the model outside
CI: bit error rate against peak input (10^5 bits a point, `make ber`), which is zero
from 1.03 to 1.04 uA up at the mean offset and from 1.22 to 1.23 uA up at mean +
3 sigma, and the offset spread from 200 conveyor and slicer samples
(`make offset-spread`), whose sigma of 0.070 uA agrees with the whole chain's 0.066 uA.
Both are recorded in `doc/model.rst`.

### Sequencer

The sequencer's testbench (`benches/sequencer_tb.sv`, run by `benches/logic.py`)
simulates the RTL in Icarus with the kit's model of the clock gate. It compares hold and
dvalid with a cycle model of its own just before every clock edge and 1 ns after every
change of en or rst_n, and it counts any x or z on them after the first reset as a reset
unknown. The run starts from power-up with every input unknown. Directed cases follow:

- en low for less than a clock period inside either clock phase and across a rising edge,
  at every count
- en high for less than a clock period from power-down
- en dropped and reset asserted at every count
- back-to-back wakes, with en dropped as dvalid rises
- the clock stopped high and low at every count, and a wake with no clock at all
- a wake long enough to pass the point where the counter's register would wrap

Then come 20,000 seeded random steps of en, rst_n and a clock that stops and starts.
`signoff sim signoff/hurdl.toml logic` printed failures = 0 and reset_unknowns = 0 over
478,760 checks, and the random steps reached dvalid 4,305 times. With the planted logic
fault (the synchroniser cleared by rst_n alone) applied to a copy, the same bench
printed failures = 31,868.

The sequencer goes through the stock OpenROAD flow on sky130hd with the kit's
ss 100 C 1.60 V and ff -40 C 1.95 V Liberty, a 2 MHz clock and a 5% derate. Run as the
bench `flow` by `signoff sim signoff/hurdl.toml flow`, it reported no routing, antenna or
KLayout DRC violation, a worst setup slack of 4.313 ns and a worst hold slack of 0.193 ns,
in about 80 s on one core. The setup figure is the 5 ns bound on the clear from en and
rst_n, and the hold figure is sync[0] to sync[1] at the fast corner.

### Crossings

`make crossings` ran each block's shortest bench once at four crossings of transistor,
passive, supply and temperature corners, on the extracted biquad; every row was met.
`make tian` checked the stability bench's closed-loop ratio against Tian's double
injection: since attempt 4 the ratio reads 1.2 deg over it (51.3 deg by Tian's method on
the schematic at ff), where before it read 8.9 deg under it. Both are recorded with their runs in
`doc/crossings.rst`, and the offset budget in `doc/matching.rst`.

Every row of the specification that is not met stands in `signoff/pending` with its
figure and reason: the conveyor's headroom at one crossing.

## Use

The project needs `signoff`, the project's sign-off command, which judges every bench
and figure against the locked specification table in `signoff/hurdl.limits.toml`. Only
a run whose last line reads SIGNOFF PASS is signed off. It also needs ngspice 45 with
XSPICE `d_cosim`, Icarus Verilog, Yosys with `read_slang` built in, Magic, Netgen, the
OpenROAD flow scripts in `FLOW_HOME` with OpenROAD and KLayout on the path, Python 3
with NumPy and SciPy, a Python with KLayout's module in `PYTHON_EXE` (for the layout's
scripts) and the SKY130 kit under `PDK_ROOT`.

Run the whole chain at the typical corner, printing the decoded pattern and the main
figures:

    make chain

Build everything from source (the sequencer's simulation image, its netlist of kit
cells and the biquad's layout), run the unit tests, the block benches at every corner,
`signoff run` on `signoff/hurdl.toml` and on `signoff/biquad.toml`, each whole, and
print `signoff/pending`. This is the test command that CI runs, about 11 minutes on
8 cores:

    make test

Run the sequencer's testbench in Icarus outside signoff, printing its two figures
(the files go to `build/logic_bench/`):

    make logic

A single bench at one corner, while designing:

    signoff sim signoff/hurdl.toml biquad_ac --corner tt_1v80_27c

Run each block's shortest bench once at the four crossings that the specification's
corners leave out, with the extracted biquad, and print each row as met or missed at
each crossing. The
configuration, `crossings/hurdl_crossings.toml`, sits outside `signoff/` so that CI
does not run it. The target fails if any bench cannot run or misses a row:

    make crossings

Check the stability bench's closed-loop ratio against Tian's double injection on
conveyor 2 at ff 70 C, on the schematic. The target derives a copy of the conveyor
with its x-pair gate brought out to a port, and of the biquad around it, from the
current cells into `build/tian/`:

    make tian

Split conveyor 2's X offset between its input pairs, their tails and the load mirror on
the schematic at tt, each group's sigma beside the measured one of `iccii_dc`'s 30
samples (about 4 minutes on two cores, into `build/offset_split/`):

    make offset-split

Run the sequencer through the OpenROAD flow into `build/flow/` and print its violations
and worst slack:

    make flow

Run the model's long records into `build/records/` (about 45 minutes on four cores):
bit error rate against peak input at tt, ss and ff, and the offset spread from 200
conveyor and slicer samples beside the whole chain's 30. Then draw the datasheet's
plots into `doc/` from those records and from the runs of `make test`:

    make records
    make plots

## Layout

The biquad is drawn by `layout/biquad.tcl`, a Magic script that places the kit's own
devices through Magic's device generators and paints every wire and via. The conveyor
is drawn once from a table of its devices and a table of its nets, and placed three
times; the resistor strings are one interdigitated array, the capacitors a 4 x 4
common-centroid MIM array of 1.25 pF units. The script stops on any warning from a
generator. The drawn biquad measures 303.5 x 351.9 um, against the plan's 200 x 200 um:
the conveyors' long copies and their source resistors set its width.

    make layout                          # build/layout/biquad.gds and iccii.gds
    signoff run signoff/biquad.toml      # DRC, LVS, extraction and f0 on the drawn biquad
    make layout-picture                  # doc/biquad_layout.png, committed

`signoff extract signoff/biquad.toml biquad` matches the layout in seconds while
drawing.

![Biquad layout](doc/biquad_layout.png)

## Files

- `cells/`: the analog blocks, one subcircuit a file. The undrawn blocks carry
  estimated wire loads at their end under `WIRE LOADS`; the drawn conveyor and biquad
  have none, since the chain judges them extracted.
- `rtl/`: the sequencer, its co-simulation shell, and the yosys script and blackbox
  writer that turn it into kit cells; `mk/rtl.mk` builds the Icarus image and
  `mk/logic.mk` the netlist of kit cells.
- `flow/`: the OpenROAD flow's configuration and constraints for the sequencer, and
  `run.py`, which runs the flow and reads its figures; `mk/flow.mk` holds `make flow`.
- `benches/`: plain ngspice decks, one a figure group, `measure.py`, which turns the
  tables they write into figures, `probe_conveyor.py`, which writes the probe copy
  for `make tian`, `offset_split.py`, which derives the conveyor's copies for the offset
  split and reads its runs, the sequencer's testbench with `logic.py`, its command
  bench, and the model's own decks of one conveyor and of one unit of each passive.
- `model/`: the channel's model (`channel.py`), what it reads from the netlists
  (`netlist.py`), the command bench `model` (`bench.py`) and the long records
  (`records.py`); `mk/records.mk` holds `make records`.
- `signoff/`: the sign-off configuration, the locked limits and the pending list.
- `crossings/`: configurations run once outside CI, for the crossings, for Tian's
  check and for the offset split; `mk/crossings.mk` holds the first two targets and
  `mk/offset.mk` the split.
- `layout/`: the biquad's Magic script, and the Python scripts that cut the conveyor's
  GDS out of the biquad's and draw its picture; `mk/layout.mk` runs them.
- `tests/`: unit tests of `measure.py`, of `logic.py`, of the flow's figures, of the
  model and its records, of the kit blackboxes, of the probe copy, of the offset split
  and of the layout's tables, their cases, and the planted faults.
- `doc/datasheet.rst`: the macro's datasheet, with plots drawn by `doc/plots.py`.
- `doc/model.rst`: the model, its agreement with the transistors and its long records.
- `doc/design_review.rst`: the review of the plan and the runs that cover it.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/matching.rst`: the offset budget against the mismatch runs.
- `doc/crossings.rst`: the crossings and Tian's check, with their runs.
- `doc/attempts/`: attempts at rows still missed.
