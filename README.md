# HURDL

HURDL is the baseband channel filter and data slicer of a 100 kb/s on-off-keyed wake-up
receiver for a wearable patch monitor. It is a SKY130 analog macro for a 1.71 to 1.89 V
supply and 0 to 70 C. The envelope detector's current enters a current-mode Butterworth
low-pass (250 kHz, Q of 0.707, unity current gain) built from three identical ICCII+
conveyors, a current slicer decides each bit against a 1 uA threshold, which a 7-bit
DAC trims in 10 nA steps, and a small sequencer powers the macro down to leakage and
raises data-valid once the filter has settled.

```
                 +------------------------- biquad ---------------------------+
 iin  ---------->| x2   ICCII+ #2 --z2--> na (C1) --y1--> ICCII+ #1 --z1--> nb  |
 (1 Mohm||2 pF)  |  ^        ^ y2                                  (C2, R3)   |
                 |  R1       +----------- x3 <-- ICCII+ #3 <--y3------ nb     |
                 |                        R4        | z3                      |
                 +-----------------------------------|-------------------------+
                        hold (na, nb to vagnd)       v iout
 ithr (1 uA) ------------------------------------> slicer -------------> data
                                                     ^ (summing node)
 trim_n[6:0] ----------------------------------> trim DAC (code - 64) x 10 nA
 en ----> bias (beta multiplier) --- vbn, vbp ---> conveyors, slicer, trim DAC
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
| slicer | `cells/slicer.spice` | vdd vss en hold iin ithr data vbn vbp |
| trim_dac | `cells/trim_dac.spice` | vdd vss en ithr out trim6 ... trim0 vbn vbp |
| hurdl_afe | `cells/hurdl_afe.spice` | vdd vss vagnd iin ithr en hold data trim6 ... trim0 |
| sequencer | `rtl/sequencer.sv` | clk rst_n en hold dvalid |

| Pin | Direction | Range | Meaning |
|---|---|---|---|
| vdd | supply | 1.71 to 1.89 V | analog and logic supply |
| vagnd | input | 0.9 V | analog ground, return of every filter passive |
| iin | input | 0 to 2 uA, pushed in | envelope detector current, from a source of 1 Mohm in parallel with 2 pF, both returned to vagnd |
| ithr | input | 1 uA, pushed in | slicing threshold; it still flows through the macro to vss while en is low, so the reference is switched off with en |
| trim_n[6:0] | input | CMOS, static | threshold trim, offset binary: the threshold is ithr (1 + (code - 64)/100), so code 64 is no trim and a step is 10 nA at 1 uA |
| en | input | CMOS | enable, asynchronous |
| rst_n | input | CMOS | asynchronous reset, active low |
| clk | input | 2 MHz | sequencer clock, runs in power-down too |
| data | output | CMOS | high while the filtered input exceeds the trimmed threshold, low in power-down and while hold is high |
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

The slicer's decision is held low while hold is high. Without that mask, data pulsed
high for about 70 ns after en rose, while the slicer's summing node charged from 0 V.
data can still follow the input between the fall of hold and the rise of dvalid, so
the receiver reads data only while dvalid is high.

The trim DAC (`cells/trim_dac.spice`, written by `cells/gen_trim_dac.py`) is mirrored
from the slicer's threshold diode, so its step is a ratio of ithr. Its magnitude is
thermometer-coded: 64 equal 1/10 PMOS units of 10 nA in an 8 x 8 array, of which the
code's low six bits send c to a high line and the rest to a low line through two
static 3-to-7 line decoders. Every step adds or removes exactly one unit, so a step's
error is one unit's (about 5% at 1 sigma), where a binary carry compared 32 units with
31 others. Bit 6 chooses whether the high line's c LSB are sourced into the summing
node or the low line's 64 - c LSB, one always-low unit included, are sunk from it
through an NMOS mirror. At code 64 nothing reaches the summing node, so the DAC's own
mismatch does not enter the untrimmed offset. The units' gates are driven by a diode of
64 more units, so that they leave their power-down clamp and settle within about 4 us
of enable. In this build the macro's trim_n[6:0] pins reach the DAC's code pins trim6
to trim0 directly, and every bench without the sequencer drives them through kit
buffers like en. Every row of the specification runs at code 64.

## Results

The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), gives the macro's pins,
operating conditions and characteristics over corners and mismatch, with plots. Every
figure in the tables below comes from one run of `make test` on 2026-12-25, in which
every configuration in `signoff/` (`hurdl.toml`, `biquad.toml`, `bias.toml`,
`slicer.toml` and `trim_dac.toml`) ended SIGNOFF PASS.

In `signoff/hurdl.toml` every analog block of the 250 kHz channel is **extracted** in
every row that simulates it: the biquad with its three conveyors, the bias, the slicer
and the trim DAC, each drawn by its script under `layout/` and extracted by Magic. The
kit buffers that drive en, clk, rst_n and the code pins are the kit's transistor
schematics. The wake-up and pattern benches run the sequencer's RTL in Icarus, and the
supply bench runs it as kit cells. The logic rows come from Icarus and from the
OpenROAD flow, and model_f0 compares the model with the extracted chain. signoff's
report labels the chain's rows "met on the schematic", while each run's `cells.spice`
under `build/signoff/hurdl/spec/` holds the bias, the biquad, the slicer and the trim
DAC as "extracted by Magic". Every row of the specification runs with the trim at code
64, which is no trim.

| Row | Limit | tt 1.80 V 27 C | ss 1.71 V 0 C | ff 1.89 V 70 C | From |
|---|---|---|---|---|---|
| DC current gain | 0.97 to 1.03 | 0.998 | 0.994 | 1.000 | extracted chain |
| Q (-90 deg reading) | 0.636 to 0.778 | 0.720 | 0.723 | 0.727 | extracted chain |
| f0 | 175 to 325 kHz | 234.8 kHz | 188.4 kHz | 297.6 kHz | extracted chain |
| Offset, untrimmed, mean +- 3 sigma of 30 samples | +-0.4 uA | -0.205 to +0.234 uA | | | extracted chain |
| Offset, stretch | +-0.2 uA | -0.205 to +0.234 uA (missed) | | | extracted chain |
| Wake-up, en to dvalid | 10 us max | 9.0 us | 9.0 us | 9.0 us | extracted chain, RTL in Icarus |
| dvalid after settling to 1% | 0 us min | 2.95 us | 2.27 us | 3.84 us | extracted chain, RTL in Icarus |
| Active supply current, the larger of iin at 0 and at 2 uA | 280 uA max | 130.9 uA | | | extracted chain, sequencer as kit cells |
| Power-down current, vdd and vagnd | 0.5 uA max | | | 0.116 uA | extracted chain, sequencer as the kit cells' schematics without their layout capacitance, which the clock charges, so the figure is lower than the placed logic will draw |
| Bit errors in the 16-bit pattern at 2 uA | 0 | 0 | 0 | 0 | extracted chain, RTL in Icarus |
| Least loop phase margin | 45 deg min | 66.2 deg | 72.5 deg | 59.8 deg | extracted chain |
| Bias start-up | 2 us max | 0.60 us | 0.63 us | 0.59 us | extracted chain |
| Input-referred noise, 1 Hz to 500 kHz (stretch, .noise estimate) | 10 nA max | 4.6 nA | 5.5 nA | 4.1 nA | extracted chain |
| Model f0 against the extracted transistors | 5% max | 1.46% | 1.47% | 1.53% | model and extracted chain |
| Sequencer bench failures, unknown outputs after reset | 0, 0 | 0, 0 | | | RTL in Icarus |
| Sequencer flow: violations, worst setup and hold slack | 0, 0 ns min | 0, 4.313 ns, 0.193 ns | | | OpenROAD flow |

The project's own rows beyond the specification, in the same run:

| Row | Limit | tt 1.80 V 27 C | ss 1.71 V 0 C | ff 1.89 V 70 C | From |
|---|---|---|---|---|---|
| Data edges from the rise of en to the fall of hold | 0 | 0 | 0 | 0 | extracted chain, RTL in Icarus |
| Trip repeats on the offset bench's ramps, each of 30 samples | 0 | 0 in every sample | | | extracted chain |
| Trim step, LSB | 9.6 to 10.4 nA | 9.98 nA | 9.85 nA | 10.16 nA | extracted DAC |
| Trim range, taken away at code 0 | 0.60 uA min | 0.639 uA | 0.631 uA | 0.650 uA | extracted DAC |
| Trim range, added at code 127 | 0.60 uA min | 0.629 uA | 0.621 uA | 0.640 uA | extracted DAC |
| Trim worst DNL, monotonic | +-0.5 LSB, yes | +0.03 LSB, yes | +0.01 LSB, yes | +0.05 LSB, yes | extracted DAC |
| Trim worst DNL in each of 30 samples | +-0.5 LSB | -0.159 to +0.167 LSB, every sample monotonic | | | extracted DAC |
| Trim settling from the rise of en, codes 0 and 127 | 8 us max | 4.11 us | 4.69 us | 3.50 us | extracted DAC |
| Trimmed offset, mean +- 3 sigma of 30 samples | +-0.02 uA | -0.010 to +0.009 uA | | | extracted chain |
| Drift of the tt code at 0 and 70 C, 1.71 and 1.89 V, mean +- 3 sigma | +-0.1 uA | -0.019 to +0.026 uA | | | extracted chain |

`signoff/trim_dac.toml`, `signoff/bias.toml` and `signoff/slicer.toml` judge each drawn
block on its own at the three corners, with zero DRC errors and an LVS match:

| Configuration, row | Limit | tt 1.80 V 27 C | ss 1.71 V 0 C | ff 1.89 V 70 C | From |
|---|---|---|---|---|---|
| `bias.toml`, start-up | 2 us max | 0.60 us | 0.63 us | 0.59 us | extracted bias |
| `slicer.toml`, trip midpoint | +-0.05 uA | +0.011 uA | +0.002 uA | +0.020 uA | extracted slicer, bias schematic |
| `trim_dac.toml`, worst DNL | +-0.5 LSB | +0.03 LSB | +0.01 LSB | +0.05 LSB | extracted DAC |
| `trim_dac.toml`, DAC supply current | 4 uA max | 1.66 uA | | | extracted DAC |
| `trim_dac.toml`, drawn area | 12,000 um2 max | 11,958 um2 (139.7 x 85.3 um) | | | layout |
| `biquad.toml`, f0 | 175 to 325 kHz | 234.9 kHz | 188.5 kHz | 297.8 kHz | extracted biquad |

`biquad_ac` also prints Q from a second-order fit up to 600 kHz (0.688, 0.695 and 0.688
at tt, ss and ff) and the attenuation at 1, 2 and 5 MHz (22.5, 32.0 and 48.3 dB at tt;
the datasheet gives every corner). Between 1 and 3 MHz the response falls short of a
second-order one, because each conveyor's X loop runs out of gain there
(`doc/model.rst`).

At tt the active supply current is 122.4 uA with iin at zero and 130.9 uA at 2 uA, with
the bias drawn so that its reference shares its copies' width bin (`doc/failures.rst`).
The trim DAC draws 1.66 uA of it at tt, the most over its 128 codes (`trim_dac` bench),
against its budget of 4 uA. The least phase margin is conveyor 2's at every corner.
The slicer's loop reads 77.0, 79.5 and 61.2 deg at tt, ss and ff with the slicer and the
DAC extracted on its summing node. f0 has 7.7% of margin at ss and 8.4% at ff. The
untrimmed offset reads sigma 73 nA and mean +14 nA over the 30 samples. The offset
stretch stays missed, with four attempts recorded in `doc/attempts/offset_stretch.rst`.
The noise stretch row is an estimate from `.noise`, since ngspice's devices are silent in
transient. The model's own estimate from the conveyor's `.noise` spectra agrees within
5% (`doc/model.rst`).

Over the 30 samples the DAC's worst step stays within -0.159 to +0.167 LSB, where the
landed binary DAC read -1.21 to +1.35 LSB at its carries on the schematic. Every step of
the thermometer-coded magnitude is one unit, and the array spreads the order in which
units switch on along both of its axes.

The planted faults are caught in the same run:

| Fault | Where it is planted | Caught by |
|---|---|---|
| the start-up injector's drain on vbn | the bias's net table and its schematic alike, so LVS matches | startup, on the extracted bias |
| R2's string typed short | the biquad's schematic only | model_f0 |
| the synchroniser cleared by rst_n alone | the sequencer's RTL | logic_bench |
| unit (3, 2) of the DAC's array switched by column 3's decode lines | the DAC's net table, its generator and its netlist alike, so LVS matches | trim_dnl, on the extracted DAC |
| one unit of R4 wired into R1's string | the biquad's drawing | LVS, in `signoff/biquad.toml` |

With the DAC's fault applied, Magic's DRC also reports a spacing error at the wire that
takes the unit's switch gates to the other column's lines. That was checked once on a
copy while the DAC was redrawn, not in CI. The fault is judged by the row that it names,
and the chain's configuration runs no DRC.

`signoff run signoff/biquad.toml` judges the drawn biquad on its own: zero DRC errors in
Magic's and KLayout's rules, an LVS match of the biquad and of the conveyor, its f0 row
extracted, and the planted layout fault caught by LVS.

### Trim

The trim search (`benches/trim.py`, the command bench `trim`) finds each sample's code at
tt with short up-and-down ramps through the trip points, steps the code by the measured
offset until the residual is within half an LSB or changes sign between adjacent codes,
and then keeps that code at 0 and 70 C and at 1.71 and 1.89 V. Every run of a sample
includes the same header, so its mismatch draw is the same throughout; `make
trim-seed-check` shows it (two code-64 offsets of one seed, with a run at another code
and 70 C between them, agree to 0.0 nA). The search and its figures are in
`doc/trim.rst`.

### Model

The Python model in `model/` solves the biquad's nodal equations with three measured
conveyors. The bench `model` builds it at each corner from runs of one resistor and
one capacitor unit, of the extracted conveyor in each of its places and of its
`.noise`, and from the extracted biquad's drawn capacitance, and compares its f0 with
the extracted chain's `biquad_ac` response in the same run. Its f0 is within 1.53% of
the transistors' at every corner. Two long records run through the model outside
CI: bit error rate against peak input (10^5 bits a point, `make ber`), which is zero
from 1.03 to 1.04 uA up at the mean offset and from 1.22 to 1.23 uA up at mean +
3 sigma, and the offset spread from 200 conveyor and slicer samples
(`make offset-spread`), whose sigma of 0.070 uA agrees with the whole chain's 0.066 uA.
Both are recorded in `doc/model.rst`; both ran before the trim DAC was added and have not
been run since.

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
passive, supply and temperature corners, on the extracted biquad, and every row was met.
The benches of the bias, the slicer and the trim DAC ran again at each crossing once
those blocks were drawn, the DAC's on its final drawing, and every row was met.
`make tian` checked the stability bench's closed-loop ratio against Tian's double
injection: the ratio reads 8.9 deg under it. Both are recorded with their runs in
`doc/crossings.rst`, and the offset budget in `doc/matching.rst`.

Every row of the specification that is not met stands in `signoff/pending` with its
figure and reason: the offset stretch, whose four attempts are recorded, and the
conveyor's headroom at one crossing. The rows and blocks of the 500 kHz channel and of
the macro drawn whole stand there as not built.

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
cells and every block's layout), run the unit tests, the block benches at every corner,
`signoff run` on every configuration in `signoff/` (each whole, the locked limits files
aside), and print `signoff/pending`. This is the test command that CI runs:

    make test

It took 48 minutes on 8 cores on 2026-12-25, past the 30 minutes that the plan aims
at. With every analog block extracted, the spec group of `signoff/hurdl.toml` took
2,225 s, against 586 s when the biquad alone was extracted. The longest runs are the
whole chain's transients (`pattern`, `supply` and `wakeup`) and the trim DAC's 33 runs.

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

Run the sequencer through the OpenROAD flow into `build/flow/` and print its violations
and worst slack:

    make flow

Run the model's long records into `build/records/` (about 45 minutes on four cores):
bit error rate against peak input at tt, ss and ff, and the offset spread from 200
conveyor and slicer samples beside the whole chain's 30. Then draw the datasheet's
plots into `doc/` from those records and from the runs of `make test`:

    make records
    make plots

Draw the trim section's three plots alone, from the runs of `make test`, and run the
trim search's seed check (two samples, each code 64, another code at 70 C, then code 64
again):

    make trim-plots
    make trim-seed-check

Split conveyor 2's X offset between its input pairs, their tails and its load mirror
(each device's slope from a derived copy of the conveyor, times its own spread from lone
copies, beside `iccii_dc`'s 30 samples; about 4 minutes, files in `build/offset_split/`,
configuration `crossings/hurdl_split.toml`):

    make offset-split

## Layout

Every analog block is drawn by a short Magic script under `layout/`: its table of
devices, its table of nets and its placement. The drawing procedures that the scripts
share are in `layout/draw.tcl`: rectangles and vias, taps and rings, the call of the
kit's device generators (which stops on any warning from a generator), rows of devices
with their routing channels, devices placed by hand, rows whose guard rings share walls,
and placed blocks. There is no router beyond those
channels and no schematic writer. Each block is its own Magic run and writes
`build/layout/BLOCK.gds`.

| Block | Script | Size | Area | Matching |
|---|---|---|---|---|
| biquad | `layout/biquad.tcl` | 291.8 x 365.9 um | 106,878 um2 | the conveyor drawn once and placed three times, its input pairs in common centroid; the four resistor strings interdigitated in one array; C1 and C2 in a 4 x 4 common-centroid MIM array |
| bias | `layout/bias.tcl` | 50.1 x 78.5 um | 3,960 um2 | the K = 6 core devices in one row with their reference diode at the centroid, dummies at both ends; the PMOS pair side by side between dummies, each drawn whole to share its copies' width bin |
| slicer | `layout/slicer.tcl` | 82.6 x 94.6 um | 7,840 um2 | the threshold mirror's eight units in a checkerboard with dummies; the transimpedance stage and its replica placed alike; the feedback string's units side by side |
| trim_dac | `layout/trim_dac.tcl` | 139.7 x 85.3 um | 11,958 um2 | the 64 units and the diode's 64 units alternating in one array with dummies at every edge, rows and columns in the spread order 0 4 2 6 1 5 3 7 |

Sizes are those that `make layout` prints, and areas are the bounding boxes of the GDS as
KLayout reads them (for the DAC, the same as signoff's area figure). The drawn biquad is
larger than the plan's 200 x 200 um, because the conveyors' long copies and their source
resistors set its width. The trim DAC is 11,958 um2 against its budget of 12,000 um2,
and it draws 1.66 uA at tt. Each decoder PMOS sits over the NMOS that shares its gate,
so the two decoder rows need no channel between them, and the steering devices and row
switches fill the space that this frees. The array's width and the four routing
channels under it set the size. The four attempts that brought it from 34,600 um2 are
in `doc/attempts/trim_dac_area.rst`.

    make layout                          # build/layout/BLOCK.gds, and iccii.gds cut from the biquad's
    make layout-picture                  # doc/BLOCK_layout.png, committed
    signoff extract signoff/bias.toml bias   # the match of one block, in seconds

![Biquad layout](doc/biquad_layout.png)
![Bias layout](doc/bias_layout.png)
![Slicer layout](doc/slicer_layout.png)
![Trim DAC layout](doc/trim_dac_layout.png)

## Files

- `cells/`: the analog blocks, one subcircuit a file. The top level and the
  sequencer's shells carry estimated loads of the wires between blocks under
  `WIRE LOADS`, since the macro is not drawn whole yet. The drawn blocks carry none,
  since the chain judges them extracted.
- `rtl/`: the sequencer, its co-simulation shell, and the yosys script and blackbox
  writer that turn it into kit cells; `mk/rtl.mk` builds the Icarus image and
  `mk/logic.mk` the netlist of kit cells.
- `flow/`: the OpenROAD flow's configuration and constraints for the sequencer, and
  `run.py`, which runs the flow and reads its figures; `mk/flow.mk` holds `make flow`.
- `benches/`: plain ngspice decks, one a figure group, `measure.py`, which turns the
  tables they write into figures, `probe_conveyor.py`, which writes the probe copy
  for `make tian`, the sequencer's testbench with `logic.py`, its command bench, the
  trim search `trim.py` with its deck `trim.sp` (`mk/trim.mk` holds its seed check),
  the offset split `offset_split.py` with its two decks (`mk/offset.mk`),
  and the model's own decks of one conveyor and of one unit of each passive.
- `model/`: the channel's model (`channel.py`), what it reads from the netlists
  (`netlist.py`), the command bench `model` (`bench.py`) and the long records
  (`records.py`); `mk/records.mk` holds `make records`.
- `signoff/`: the sign-off configuration, the locked limits and the pending list.
- `crossings/`: configurations run once outside CI, for the crossings and for Tian's
  check; `mk/crossings.mk` holds both targets.
- `layout/`: the shared drawing procedures (`draw.tcl`), each block's Magic script, and
  the Python scripts that cut the conveyor's GDS out of the biquad's and draw the
  pictures; `mk/layout.mk` runs them.
- `tests/`: unit tests of `measure.py`, of the trim search's decisions, of the offset
  split's arithmetic, of `logic.py`,
  of the flow's figures, of the model and its records, of the kit blackboxes, of the
  probe copy and of the layout's tables, their cases, and the planted faults.
- `doc/datasheet.rst`: the macro's datasheet, with plots drawn by `doc/plots.py`.
- `doc/model.rst`: the model, its agreement with the transistors and its long records.
- `doc/design_review.rst`: the review of the plan and the runs that cover it.
- `doc/failures.rst`: design failures met so far, with cause and fix.
- `doc/matching.rst`: the offset budget against the mismatch runs, the split of conveyor
  2's X offset, the source of the mean, and what the trim DAC changed.
- `doc/crossings.rst`: the crossings and Tian's check, with their runs.
- `doc/trim.rst`: the threshold trim search, its rule, its figures over 30 samples and
  its seed check (`make trim-seed-check`).
- `doc/attempts/`: attempts at rows still missed.
