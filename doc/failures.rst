Design failures
===============

Each failure met while building the first cut, with its cause and fix. Figures are from
the schematic at tt_1v80_27c unless a corner is named, taken from single ``signoff sim``
runs of the bench named in the note or, for the conveyor's operating points, of
throw-away operating-point decks that were not kept.

Conveyor mirror and output PMOS in triode
   The first mirror and X-stage PMOS (pfet_01v8_lvt w=4 to 8, l=1 to 4, at 5 to 6 uA)
   had a saturation voltage of 0.21 to 0.24 V and sat at 0.15 V, so the X loop gain
   was near 40. Fix: W/L of 12 to 16 at l=1, which brings the saturation voltage to
   about 0.12 V.

Cascode bias too low
   The PMOS cascode gate came from a pfet_01v8_lvt diode of W/L 1/8 at 2 uA, which
   drops 1.2 V and put every PMOS cascode in triode. Fix: a diode of W/L 1/2, giving
   vbpc near 0.95 V at tt.

Mirror output resistance too low at l=0.5
   A cascoded mirror of l=0.5 devices gave only about 2 Mohm at the first-stage
   output. Fix: l=1 for the mirror and all PMOS cascodes.

Conveyor 2 near instability
   Conveyor 2 drives R1 and the source's 2 pF, whose pole came close to the loop's
   unity gain. Its phase margin was 35 to 43 deg against 70 deg or more for the other
   two. Fix: a 100 kohm res_high_po zero resistor in series with the Miller capacitor,
   which gives about 62 deg.

Q enhanced by conveyor lag
   With 0.2 pF Miller capacitors and 4 uA output stages, the three conveyors' phase
   lag at f0 raised Q to 0.90 with R3 at 12 units. Fix: faster conveyors (6.5 uA output
   stages, zero resistor) and R3 trimmed to 10 units on ``biquad_ac``, giving 0.70.

Conveyor DC bench read the wrong current
   The first ``iccii_dc`` deck had the 1 Mohm source resistor outside the X probe, so
   it reported a 7% current transfer error that was only the source's share. Fix: the
   resistor sits behind the probe.

Offset bench on .dc never converged
   Sweeping the whole chain with .dc through the slicer's hysteresis needed gmin
   stepping at every point, took 3 minutes a sample and found no trip point. Fix: a
   slow transient ramp up and down, where the filter's delay cancels in the midpoint.

Bias start-up (block designer's notes)
   On a slow supply ramp, mirror leakage lifted the start-up sense node before the
   core ran and left the core at zero current. Fix: a keeper, an lvt NMOS in the enable
   inverter and MIM capacitors on the sense node. With a keeper of l=10 the latch
   never tripped at ss and the injector stayed on (14.5 uA). Fix: two l=20 devices in
   series. A short lvt PMOS in the start-up NOR leaked 29 nA in power-down at ff 70 C.
   Fix: a long device.

Sequencer wake count
   WAKE_CYCLES = 14, counted from the first gated clock edge, put dvalid 1 us ahead of
   the reviewed schedule, with 0.75 us of settling margin left at ss_1v71_0c on the
   schematic. Fix: WAKE_CYCLES = 16.

Slicer leakage in power-down
   With minimum-length output inverters, the slicer leaked 48 nA at ff_1v89_70c, most
   of it through a w=2 PMOS held off. Fix: l=0.5 output devices, 3.4 nA in all.

Slicer switch with no model
   pfet_01v8_lvt has no model at l=0.15 (the shortest is 0.35), so the first hysteresis
   switch would not simulate. Fix: l=0.35.

Slicer hysteresis lost in .dc
   A .dc sweep of the slicer jumped between states and showed no hysteresis. Fix: every
   trip point comes from a slow transient ramp.

Conveyor redesign for matching
------------------------------

Figures are from ``signoff sim`` runs of ``iccii_dc``, ``biquad_ac``, ``stability`` and
``supply`` on the schematic, at the corner named.

Conveyor loop gain too low
   With the input pairs at l = 2, their 1.7 Mohm output resistance left a loop gain near
   45 and a 2.4% voltage transfer error at ss_1v71_0c. Fix: l = 4, which gives a gain of
   96 to 124.

Load mirror in triode
   The degenerated load mirror sat at V_DS 0.20 V against V_DSAT 0.23 V at tt, because
   its cascode gate was too high. Fix: a weaker cascode-bias diode (w=1 l=8), which
   leaves about 160 mV at ss.

Miller compensation failed with degenerated stages
   With the capacitor into b, the degenerated output stage's gain into R1' is about one,
   so the poles never split. The X loops crossed at 650 kHz and Q rose to 1.16. Fix: the
   capacitor returns into the load cascode's source.

False unity crossing in the stability estimate
   The in-place estimate T = H/(1 - H) of conveyor 2's loop crossed unity again at 40 to
   55 MHz and read -0.7 deg, while double injection in place gave 63 deg at ff_1v89_70c.
   The compensation capacitor loads x3, which collapses at high frequency while X2 still
   picks up feedthrough. Fix: two resistor units in series with the capacitor. The
   estimate's high-frequency peak still reaches 0.998, so it is watched after
   extraction.

Pairs conducting in power-down
   The tail replica's gate discharged slowly through its own diode and kept 0.13 uA
   flowing through the pairs at tt. Fix: that gate is clamped by the inverted enable,
   leaving 0.006 uA at tt and 0.029 uA at ff_1v89_70c.

Z sink without headroom at the slicer's input
   With Z held at 0.64 V at ff_1v89_70c the Z sink and its cascode had no margin left.
   Fix: wider sinks (16/8 from 8/8) and a cascode-bias diode of l = 7.

Q raised by the conveyors' lag
   The redesigned conveyors cross at 1.3 to 1.8 MHz, and the compensation capacitor's
   current is part of I_X but is not copied to Z. Q rose to 0.89 to 0.905 and f0 fell to
   223 kHz at tt. Both are fixed ratios that track over corners. Fix: a 1.43 kohm unit
   and strings of 47, 35, 22 and 44 units, giving Q 0.712 to 0.717 and f0 190, 238 and
   305 kHz at ss, tt and ff on the schematic.

Benches
-------

Supply windows mixed up
   The bench marks its windows with levels of one PWL source. A rise from 0 to 3 passed
   through the levels of the other windows at time points inside the edge, and the
   measurement found two spans. Fix: the full-scale window's level is -1.

Layout
------

Each failure met while drawing the biquad with ``layout/biquad.tcl``, with its cause and
fix. Figures are from ``signoff run signoff/biquad.toml``.

Generated cell placed on its own copy
   Magic refused a second generated device with the same parameters at the same spot
   ("Can't place a cell on an exact copy of itself"). Fix: each device is generated at
   a spot of its own, away from the drawing, and then moved into place.

Stale device views
   A generator whose parameters hash to a cell name already on disk reads that view
   instead of drawing one. Fix: each block's script works in a folder of its own,
   ``build/layout/generated/BLOCK``, emptied at every run.

Ideal wire loads in the schematics
   LVS refuses the ``Cw_`` capacitors of the schematics' wire-load sections, which
   cannot be drawn. Fix: the drawn biquad has none, and the conveyor's were taken out
   once the chain judged the extracted conveyor and biquad.

Conveyor resistors read as poly
   Judged alone, the conveyor's res_high_po_0p35 resistors extracted as
   res_generic_po: a second ``gds write`` in one Magic session left out the RPM marker
   of every cell already written. Fix: one ``gds write`` of the biquad, and
   ``layout/cell_gds.py`` cuts the conveyor's GDS out of it.

MIM landing too close to its plate
   The metal3 landing of the conveyor's Miller capacitor top plate sat 0.8 um above the
   plate and broke capm.11 (1.34 um to the capacitor) and capm.2b_a (1.2 um to the
   bottom plate). Fix: 1.8 um.

Undrawn cells in the analog configuration
   With bias and slicer listed as cells without layout, the f0 row was judged on the
   schematic only. Fix: their schematics come in through ``spice.include``.

f0 lower on the extracted biquad
   With the redesigned conveyor the first drawing read f0 of 175.6, 218.5 and 277.3 kHz
   extracted at ss, tt and ff, against 190, 238 and 305 kHz on the schematic. Magic
   extracts about 54 fF between the plates of each MIM unit outside the device, 435 fF
   on each of na and nb, and every net that crossed channels ran to a spine at the
   left edge and back. A wider pitch between blocks moved ss by 0.1% only. Fix: nets
   other than ports are joined by short jumpers between their tracks, at the free x
   nearest their terminals, and the strings sit beside the capacitors, which gives
   178.5, 222.5 and 282.9 kHz, still 2.0% from the ss limit. The strings were then
   set on the extracted biquad (R1 46, R2 28, R3 18, R4 43 units), which gives 188.7,
   235.1 and 298.2 kHz with Q of 0.715 to 0.722 (biquad_ac bench, extracted, three
   corners).

Via cut left out
   With the string block moved beside the capacitors, LVS found the capacitors' nb
   plates cut off from nb. The rows are centred, so the capacitor array sat off the
   5 nm grid; the via2 of its nb landing rounded to 0.275 um, under the 0.28 um that
   Magic needs to write a cut, and Magic wrote none without a word. Fix: every item
   is placed on the grid.

Stability estimate broken by feedthrough
   On the extracted chain the stability bench read conveyor 2 at -36 deg of phase
   margin at ff 70 C, with a unity crossing near 10 MHz. The bench excited the filter
   at na, which is conveyor 2's own Z node: the excitation reached conveyor 2's X node
   through the Z stage's drain-gate capacitance while its y, two integrators away, had
   fallen, so the closed-loop ratio no longer measured its loop. A solve that took the
   feedthrough out from two runs with different excitations was tried and was
   ill-conditioned: in both runs nb followed na, so conveyor 1's system was singular
   and conveyor 2's curve had a bump. Fix: conveyors 2 and 3 are read from a run
   excited at nb, which reaches conveyor 2's y through conveyor 3's buffer; conveyor 1
   keeps the run excited at na. Conveyor 2 then reads 62.7 deg at ff 70 C extracted,
   and 61.1 deg on the schematic, where Tian's double injection gives 70 deg
   (``make tian``).

Copy out of saturation at a crossing
   ``make crossings`` found the conveyor's X and Z PMOS copies 25 mV below saturation in
   the 2.7 uA peak case of ``iccii_dc`` at ff, RC low, 1.71 V, 70 C: the constant-gm
   bias runs the stages hotter there and each source resistor drops more. The biquad's
   rows and the pattern are still met at that crossing. Open: a smaller copy resistor
   costs offset and a redrawn conveyor; listed in ``signoff/pending``
   (``crossing_headroom``) and in ``doc/crossings.rst``.

Model f0 high with a plain pole
   The first model gave each conveyor one pole, set from the phase of its X follower
   in place at 250 kHz, and a fixed X resistance from a DC sweep. Its f0 read 2.8 to
   3.4% above the extracted transistors' at every corner and its Q 4% low. The
   follower's magnitude falls faster than that pole's phase implies, and conveyor 2's
   X carries the input current, where the X resistance, rising with frequency as the
   loop's gain falls (about 0.7 + j3.4 kohm at 250 kHz), drops a voltage that no load
   run sees. Fix: the follower gets the closed-loop pole and the Miller network's zero,
   both from its complex transfer at 250 kHz, and the X resistance rises from the
   open-loop pole, taken from a second run that pushes a current into X. The three
   conveyors then read alike (pole near 0.7 MHz, zero near 1.9 MHz at ss), and the
   model's f0 is within 1.6% of the transistors' at tt, ss and ff (model bench).
Kit flip-flops miscounted in the supply bench
   With the sequencer as kit cells, the first ``supply`` run at tt_1v80_27c raised dvalid
   at 25.1 us instead of 9.6 us and set hold again at 32.6 and 41.1 us. The cells' inner
   nodes hold a few fC, under ngspice's default charge tolerance of 10 fC, so the solver
   took each clock edge in one step of about 1 ns, and a flip-flop could pass new data
   on the same edge or on the falling one. A throw-away deck of the sequencer alone,
   run to 4 us with steps of at most 10 ps, counted correctly and left the slave latch
   undisturbed on the falling edge. Fix: the supply bench sets chgtol=1e-15 and
   trtol=1, which in a deck of the sequencer alone kept steps under 30 ps while a clock
   or latch node swung. In the supply bench hold then falls at 3.10 us and dvalid rises
   at 9.60 us at tt, ss and ff, and both return as en falls at 46 us. A run takes 5.3 to 6.6 minutes a
   corner, against 1.1 minutes at tt before.

Drawn blocks
------------

Each failure met while drawing the bias, the slicer and the trim DAC on the shared
procedures of ``layout/draw.tcl``, with its cause and fix.

Two MIM capacitors side by side
   The bias's first drawing put its two start-up capacitors next to each other in one
   row, 0.8 um apart, and Magic's DRC found 28 errors of capm.11, which keeps 1.34 um
   from a capacitor to other metal3. Fix: the degeneration resistors sit between them.

Bias reference drawn in narrower fingers
   The bias's first drawing split M3 and M4 into two 2 um fingers each, in ABBA. The
   kit's models bin by finger width, and at I_B a 2 um finger needs 11 mV less gate
   drive than a whole 4 um device, so vbp sat 11 mV higher while I_B held at 2.65 uA.
   Every conveyor copy (whole 4, 7 and 8 um devices) then carried about 10% less, and
   the active supply current at tt fell from 131 uA on the schematic to 120 uA with
   the drawn bias (``supply``, and a DC operating point of each block on its own
   supply: the biquad's 108.8 uA against 98.4 uA). Fix: M3 and M4 are drawn whole,
   side by side between the dummies, so the reference and its copies share a bin. The
   extracted bias now gives the schematic's vbp, and the biquad draws 108.7 uA.

Enable beside the bias line
   The bias's en spine ran beside vbn's and coupled 9 fF into it. Fix: the port order
   puts other spines between them, which leaves 0.1 fF.

Slicer's loop margin taken by its own decision
   hys follows iin through two inversions, so any coupling from hys back into iin or
   into the threshold mirror's nodes is positive feedback around the input stage. The
   first slicer drawing had about 4.5 fF of it (3.4 fF from hys to thr_b), and the
   slicer's loop margin in the chain fell to 48.7 deg at tt and 38.5 deg at ff
   (``stability``, extracted slicer). Stripping the parasitics of the hys nodes from a
   copy of the extracted netlist gave back 74 deg. Fix: the stages line up between
   their rows and the PMOS mirror has a row of its own, so hys passes no quiet node.

Slicer chattering at the threshold
   With that repair the slicer passed its own configuration, but in the whole chain data
   toggled 133 times around the threshold on the offset bench's slow ramp (every 0.27 us
   from 1.048 to 1.205 uA on the way up), so the bench read 213 nA of hysteresis and an
   offset of +0.098 uA at tt without mismatch, against 54 nA and +0.021 uA with the
   schematic slicer in the same chain. data coupled 8.05 fF into vbn and 2.28 fF into
   vbp, which feed the conveyors whose Z3 current is the slicer's input, so a decision
   moved the input that made it. slicer_dc, with no biquad on the bias lines, did not
   show it. Fix: the port spines are ordered so that data and the logic sit away from
   vbn and vbp, and the switches have rows and channels of their own. Every coupling of
   data, dec and decb into a bias line or the input is now under 0.1 fF, and the offset
   bench prints trip_repeats, which the row of that name holds at 0 in every sample.

Trim DAC past its area budget
   The DAC's first drawing, its array and core as rows of devices with the shared
   routing channels between them, measured about 34,600 um2 against its budget of
   12,000 um2. Each array row's own lines and the device gates ran in channels up to
   14 tracks wide between rows of 1.8 um tall devices, and the core and decoders took
   full-width rows. Fix: the array is one hand-wired cell whose lines run on metal2 and
   metal3 straps over the devices, and the decoders are drawn as PMOS over NMOS pairs,
   so the DAC is 11,958 um2 (``doc/attempts/trim_dac_area.rst``).

Trim DAC
--------

Each failure met while designing ``cells/trim_dac.spice``, with its cause and fix.
Figures are from ``signoff sim signoff/hurdl.toml trim_dac`` at the three corners, and
from throw-away operating-point decks of the DAC and a few lone devices that were not
kept.

Divider unit with no model
   The first divider's units were nfet_01v8_lvt w=1 l=31.25, for a plain ratio to the
   slicer's 1/20 diode. The kit's combined models used by signoff stop at l=20.2 um, and
   ngspice found no model. Fix: the ratio moved into the diode, which is now the shorter
   device.

Transient DAC bench read nA noise
   A transient that stepped the code every 2 us read steps that scattered by 3 nA,
   though each plateau had settled, while operating points of the same codes stepped
   evenly. The transient's default tolerance on the microampere currents around the DAC
   is about 1 nA. Fix: the bench sweeps the code as a DC source, which bench sources
   split into the seven bits ahead of the kit buffers.

Divider drains in triode
   The divider's lines sat at 0.25 V behind cascodes whose gate was the threshold
   diode's gate, while its last node sat at 0.24 V, so the smallest shunts ran in
   triode. Code 2 to 3 stepped 13 nA and code 3 to 4 fell. Fix, for that design: a
   separate cascode gate near 0.9 V.

Series divider split unevenly in the kit's model
   A series-parallel divider of equal devices on one gate (the usual MOS current
   divider) gave each shunt 1 to 6% more than the rest of the divider below it, worst
   for the deep nodes, which run in weak inversion. A lone test of one shunt against a
   pair behind two parallel series devices read 3.6% at 0.6 V of gate, 1.2% at 0.78 V
   and 0.16% at 0.9 V for nfet_01v8_lvt 1/20, and about 3% for pfet_01v8_lvt at any
   gate. Code 63 to 64 stepped 1.4 to 2.3 LSB at the corners, and neither a shorter
   terminator, narrower units, higher drains nor series devices of 19.6 um brought the
   worst step under 0.5 LSB at all three corners. Fix: no divider. The first DAC was 16 LSB
   NMOS units with their sources on vss, mirrored once to PMOS copies for bits 5 and 4
   and once into a fine PMOS mirror of sixteen units for bits 3 to 0, with bit 6 as the
   sign. Its worst step was 0.12 LSB without mismatch, and its carries failed under
   mismatch (below).

DAC mismatch at code 64
   The first mirror form sourced bit 6 from four 16 LSB PMOS copies and took 64 LSB back
   with four NMOS units, so at code 64 two large currents cancelled. Their mismatch put
   about 20 nA of sigma (estimated from the units' lone spreads) into the untrimmed
   offset, which every row of the specification reads at code 64. Fix: sign and
   magnitude, in which code 64 drives nothing into the summing node (0.008 nA at tt).

Mirror cascodes off their level
   In the folded designs, a PMOS cascode gate from a weak lvt diode sat above the
   mirror's gate at ff, 70 C, and the NMOS cascode gate left the mirror's output at
   0.2 V against 0.57 V at its diode. The fold then had a gain error of about 10%,
   which read as a 4 LSB step at code 64. Fix: a standard-Vt PMOS diode for the PMOS
   cascode gate, and cascodes on both sides of every mirror.

LSB 2% low
   The units sit with their drains 0.3 to 0.4 V under the threshold diode's, and the
   LSB read 9.70 to 9.93 nA at l=12.8. Fix: the diode's four devices are l=13, which
   gives 9.92 to 10.13 nA.

Binary carries under mismatch
   The landed DAC met every nominal row, but over 30 fixed-seed samples at tt its worst
   step spanned -1.21 to +1.35 LSB, 23 samples fell outside +-0.5 LSB, and those under
   -1 LSB were not monotonic. The worst steps sat at the 16-code carries, where bits 5
   and 4 came from one 0.42/20 NMOS unit and bits 3 to 0 from another, so the two units'
   mismatch landed whole on each carry. Every bit taken from one array of 1/10 PMOS
   units still read -1.00 to +1.46 LSB over 21 samples, because a binary carry at code
   32 compares 32 units with 31 others and such a unit spreads by about 5%. Fix: a
   thermometer-coded magnitude of 64 equal units, in which every step adds or removes
   exactly one unit (``cells/gen_trim_dac.py``).

Settling read through trapezoidal ringing
   The first settling transient of the landed DAC seemed to need nearly 8 us at code
   127, because trapezoidal integration rang from point to point at the summing node
   (+-75 nA). Fix: the trim_dac bench integrates with Gear, and the landed DAC then
   settled in about 3.3 us at tt.

Sink stand-in on in power-down
   The trim_dac bench's stand-in for Z3's sink drew its current in power-down too and
   pulled the summing node below vss through junction diodes, so the settling runs
   started from a state that the chain never has. Fix: the stand-in follows en.

Trim search
-----------

Drift runs at the wrong temperature
   The search's first deck set the run's temperature with ``option temp`` and then
   changed vdd with ``alterparam`` and ``reset``. reset puts the temperature back to the
   header's 27 C, so its 0 C and 70 C runs both ran at 27 C. Fix: the temperature is
   set after the reset, and every ramp table carries the simulator's temperature
   (a B source on ``temper``) and vdd, so that a run at any other condition than the one
   asked for fails.

Another mismatch draw than the deck benches
   Runs started by the search without ``ngbehavior=hsa`` drew another mismatch from the
   same seed than the deck benches do (seed 1 read 110.8 nA at code 64 against the
   offset bench's 128.7 nA). Fix: each run folder gets a ``.spiceinit`` with that
   setting, and the search's code-64 offsets then match the offset bench's samples
   within 1.6 nA.

Stopband
--------

Input coupled into the output above 3 MHz
   The extracted biquad's response flattened near -35 to -42 dB from 3 to 10 MHz. The
   drawn iin and iout port spines ran side by side (20 fF), and conveyor 2's x port
   beside its y (6.7 fF), where iin's voltage is large above the X loops' crossing.
   Fix: the port orders in ``layout/biquad.tcl`` put vagnd between iin and iout and quiet
   spines between y, x and z, which leaves 0.1 and 0.2 fF. The response now reads -59
   to -62 dB at 10 MHz (``biquad_ac``, extracted, the three corners).
