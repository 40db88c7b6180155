Design review
=============

The plan was reviewed once before any circuit was drawn up, and a second list of cases
was later worked through against the first-cut circuits. Each case that held is kept
here with the run that would fail without its fix. Row names are those of
``signoff/hurdl.limits.toml``; bench names are files under ``benches/``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The source's 2 pF at X2 adds Cs/(C1 C2 R2) to w0/Q, so Q falls to 0.61 to 0.63
       at every corner.
     - serious
     - R3 sized from w0/Q = 1/(C2 R3) + Cs/(C1 C2 R2), with the pin's parasitics and
       the conveyors' lag; trimmed to 10 units on ``biquad_ac``.
     - q row at every corner
   * - Undegenerated input pairs saturate at the 0.2 V node swing of a '1', and a tail
       mismatch leaves conveyor 1 with no balance point.
     - serious
     - Split-tail pairs with a 175 kohm res_high_po between the sources.
     - ``iccii_dc`` over +-0.25 V at each corner; wakeup and pattern rows at 2 uA
   * - A plain pfet_01v8 diode drops 1.15 V at ss, 1.71 V, 0 C and leaves no headroom.
     - serious
     - Every PMOS in a signal or bias stack is pfet_01v8_lvt.
     - every row at ss_1v71_0c
   * - Uncascoded Z outputs (about 3 Mohm) lower K by 2.3 to 2.7% and shift Q.
     - serious
     - X and Z stages cascoded alike; the threshold source cascoded too.
     - dc_gain row at every corner, taken at 1 uA DC input
   * - The slicer's polarity is inverted, so data is low for a '1'.
     - serious
     - One more inversion after the hysteresis stage (a NOR with the inverted enable).
     - pattern_tt and pattern rows
   * - The sequencer is never cleared in power-down, and an en pulse shorter than a
       clock is missed.
     - serious
     - Raw en low clears the synchroniser, counter and dvalid and sets hold
       asynchronously; the clock gate is enabled by the synchronised en.
     - ``sequencer_tran`` (short pulse, second wake); wakeup row on the second wake;
       the logic bench (en pulses shorter than a clock, en falling at every count,
       back-to-back wakes)
   * - Power-down clamps only the bias lines, so the start-up injector fights them and
       the X and Z output gates float.
     - serious
     - en holds the start-up branch in its running state and clamps the first-stage
       output of every conveyor to vdd; the power-down figure counts vdd and vagnd.
     - powerdown_current row
   * - Conveyor 2 must drive the source's 2 pF fast enough while its output pair is sized
       for matching.
     - serious
     - Miller compensation on a MIM capacitor with a res_high_po zero resistor, so the
       loop tracks f0 through the constant-gm bias.
     - q, stability and offset rows
   * - f0 sits 1% from the fast corner's limit when centred at 250 kHz.
     - minor
     - Centred at 245 kHz.
     - f0 row
   * - hold can open before the bias is up with two hold cycles.
     - minor
     - HOLD_CYCLES = 3.
     - wakeup rows at ss
   * - dvalid has no margin against the 10 us limit.
     - minor
     - dvalid set by WAKE_CYCLES from the synchronised en; see the note below.
     - wakeup and wakeup_settled rows
   * - The offset sweep counts half the hysteresis.
     - minor
     - ``offset`` sweeps up and down and reports the midpoint and the width apart.
     - offset row
   * - Bench references spoil the supply readings.
     - minor
     - The source impedance returns to vagnd, iin and ithr have their own bench supply,
       and supply current is read in the macro's own pins.
     - the benches' own decks
   * - A supply step is not a ramp.
     - minor
     - ``startup`` ramps the supply over 100 us and times from the end of the ramp.
     - startup row

The plan gave WAKE_CYCLES = 14 and dvalid 8.5 to 9.0 us after en. In the RTL as built,
counting starts at the first gated clock edge, and 14 cycles put dvalid at 7.5 to
8.0 us. The ``wakeup`` run at ss_1v71_0c, on the schematic, gave a settle margin of 0.75 us with 14 cycles
and 1.75 us with 16. We use WAKE_CYCLES = 16, which keeps the reviewed schedule.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Power-down current summed over vdd and vagnd lets current that leaves through
       vagnd (iin still at 2 uA, or a leak from vdd through an X output and its
       resistor) cancel current drawn from vdd; a negative sum would pass.
     - serious
     - ``supply`` holds iin at zero, and the vagnd current is added only where vagnd
       delivers it, point by point, before averaging.
     - powerdown_current row; ``tests/test_measure.py`` (the 2 uA against -1.87 uA case)

Third review
------------

After the first whole chain landed, the revised plan was read against the landed cells,
benches and figures, hunting faults that the redesign for matching, the layout and the
model bring.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ss, 1.71 V, 0 C with 2 uA in, conveyor 1 drives about 2.6 uA out of X1 at
       1.10 V. A degenerated PMOS copy sized for 0.2 V at rest then drops 0.37 to 0.41 V,
       leaves its cascode in triode and opens X1's loop on every '1'.
     - serious
     - Each source resistor's drop is budgeted at the stage's peak current.
     - headroom case of ``iccii_dc`` at ss_1v71_0c (2.7 uA out of X at vagnd + 0.2 V,
       V_DS - V_DSAT of each copy and cascode); wakeup and pattern rows at ss
   * - Degeneration cuts the output stage's transconductance, and the pole of X2 with
       R1' and 2.1 pF falls under the loop's unity-gain frequency: about 25 deg at
       ff 70 C.
     - serious
     - The pole is kept at least twice the unity-gain frequency at ff 70 C by the stage
       current, the Miller capacitor and the zero resistor; R3 absorbs the larger lag.
     - stability row at every corner; ``make tian`` once at ff_1v89_70c
   * - The offset budget left out the pairs' PMOS load mirror, whose 3 to 5% error
       reaches X as 15 to 28 mV, 0.25 to 0.4 uA sigma over R4.
     - serious
     - The load mirror is sized and degenerated like the copies.
     - ``iccii_dc`` with 30 samples, which prints the spread of v_os and e_os apart;
       offset row
   * - The model took C from the extracted netlist, but the MIM corner (about 11%)
       lives in the kit's models, so its f0 would read 11% off at ss and ff.
     - serious
     - R and C from one-unit runs at the corner plus the extracted parasitics, f0 at
       the model's own -90 deg crossing, each conveyor's lag under its own load.
     - model_f0 row at every corner (``model`` bench, 1.5% at tt, ss and ff), and the
       planted fault ``r2_string_short``, which the row catches
   * - The planned 35.2 um MIM unit is over the generator's 30 um limit, which only
       warns in batch and clamps: each capacitor would come out near 7.3 pF.
     - serious
     - 24.8 x 24.8 um units (1.25 pF), eight a capacitor in a 4 x 4 common-centroid
       array, the same units in the schematic; the layout script stops on any generator
       warning.
     - LVS of the biquad in ``signoff/biquad.toml`` and its f0 row
   * - No probe can break the X wire in the extracted biquad.
     - minor
     - The in-place row keeps the closed-loop ratio, exact for identical pairs, and is
       checked once against Tian's double injection on a schematic conveyor.
     - ``make tian`` at ff_1v89_70c, recorded in ``doc/crossings.rst``: the ratio reads
       8.9 deg under Tian's method. Exciting na, conveyor 2's own Z node, broke the
       ratio on the extracted biquad; the bench now excites nb for conveyors 2 and 3.
   * - One unit of R3's ten moved Q by 10% against a 10% window.
     - minor
     - A 1.43 kohm unit (res_high_po_1p41, l = 5 um): one unit of R3's 18 moves Q by
       about 5%. R2 and R3 are then set on the extracted biquad, below their ideal
       values, because the conveyors' lag and the drawn parasitics lower f0 and raise Q
       (``doc/failures.rst``, f0 lower on the extracted biquad).
     - q and f0 rows at every corner, extracted
   * - The plan's wake table said 14 cycles; the sequencer counts 16.
     - minor
     - The table follows the RTL.
     - wakeup rows; the logic bench, whose cycle model counts 16
   * - The supply bench cannot read the flow's netlist, because benches share no
       results.
     - minor
     - ``make sequencer-cells`` synthesises the sequencer with yosys on the kit's
       Liberty and writes it as kit SPICE cells under ``build/`` before signoff runs.
     - active_current and powerdown_current rows, with the logic as kit cells
       (129.4 uA at tt, 0.114 uA at ff, ``make test``)
   * - Dummies add devices to the extracted netlist.
     - minor
     - Every dummy terminal is tied to one rail, and the dummies stand in the schematic.
     - LVS of the biquad

Fourth review: the work beyond the specification
------------------------------------------------

The plan for the trimmed threshold and the second channel was reviewed against the
landed cells. The trim's findings are covered now; the second channel's wait for the
channel itself, which is not built yet, and each is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A band change treated as en falling and rising puts dvalid at 10.0 us when the
       change comes at the latest clock phase.
     - serious
     - The change clears the counter, hold and dvalid at once from raw band against its
       registered copy, while the synchroniser and the clock gate keep running.
     - not yet covered: the second channel and band are not built (pending
       ``band_switch``)
   * - One trim code cannot null two channels, whose offsets come from different
       conveyors, and a 6-bit range of 0.32 uA misses the wide channel's mean + 4 sigma.
     - serious
     - A 7-bit word per band, -0.64 to +0.63 uA at 10 nA; the logic selects the word of
       the active band.
     - the narrow word: trim_range_remove, trim_range_add and trimmed_offset rows. The
       second word is not yet covered (pending ``trim_w``)
   * - A smaller Miller capacitor does not make a faster conveyor, because conveyor 2's
       X node pole stays near 3 MHz.
     - serious
     - iccii_wide gets its speed from stage current, with its copies grown for offset.
     - not yet covered: iccii_wide is not built (pending ``wide_stability``,
       ``wide_offset``)
   * - A 27 kohm input switch takes the locked DC gain at ss under 0.97.
     - serious
     - An lvt transmission gate of at most 2 kohm at ss over vagnd +- 0.25 V, in every
       chain bench and in the model's source branch.
     - not yet covered: the input steering is not built (pending ``input_switch``)
   * - The idle channel's conveyors draw about 11 uA each into their clamps while the
       shared bias runs.
     - serious
     - Each biquad has its own bias lines, switched from the shared ones and clamped to
       the rails while idle.
     - not yet covered: pending ``idle_channel_current``
   * - The trim's zero, its LSB range and its range were inconsistent in the plan.
     - minor
     - Code 64 is no trim; LSB 9.6 to 10.4 nA; range -0.64 to +0.63 uA.
     - trim_lsb, trim_range_remove and trim_range_add at every corner

Reading of the landed specification
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The extracted biquad reads -33 dB at 2 MHz at tt and flattens near -35 to
       -42 dB from 3 to 10 MHz, short of a second-order response.
     - minor
     - Two paths were found. From 3 to 10 MHz the drawn iin and iout ports ran side by
       side (20 fF) and conveyor 2's x beside its y (6.7 fF): the port orders in
       ``layout/biquad.tcl`` now put vagnd between iin and iout and quiet spines between
       y, x and z, which leaves 0.1 and 0.2 fF, and the response falls to -59 to -62 dB
       at 10 MHz. From 1 to 3 MHz each conveyor's X loop runs out of gain and Z copies
       its stage's own Miller current. Shunt compensation removed that path on the
       schematic (-48.9 dB at 2 MHz), but needs new strings, so it is left and the
       model's note says what the model lacks.
     - ``biquad_ac`` prints atten_1mhz_db, atten_2mhz_db and atten_5mhz_db at every
       corner; the datasheet gives them
   * - data pulses high for about 70 ns after en rises, while the summing node charges.
     - minor
     - The slicer's decision is a NOR of hys, the inverted enable and hold, so data is
       held low until hold falls.
     - data_edges_in_hold row at every corner. With the mask removed in a scratch copy,
       the wakeup bench counted 8 edges at tt over its two wakes; with it, 0.
   * - Conveyor 2's X offset, the largest term of the offset, had not been split between
       the input pairs, their tails and the load mirror.
     - minor
     - ``make offset-split`` divides it by sensitivity times each group's own spread.
     - ``make offset-split`` on the schematic at tt: pairs 1.22 mV, tails 1.16 mV, load
       mirror 1.86 mV, 2.51 mV together against 2.86 mV measured (``doc/matching.rst``).
       The mean's nominal +13 nA is mostly v2's fixed part (+8 nA); the slicer's apparent
       early trip was the bench's own 20 Mohm, which ``slicer_dc`` now counts. Attempt 4
       at the stretch, aimed at the tails and the mirror, was recorded and not kept.
   * - Q has two readings, -90 deg and a second-order fit to 600 kHz, which differ by
       up to 5%.
     - minor
     - The rows use |H(f0)|/|H(0)| at the -90 deg crossing; ``biquad_ac`` prints the
       fit as q_fit beside it, and the datasheet names both.
     - ``biquad_ac`` at every corner
   * - The layout script is 1,304 lines with a track finder of its own.
     - minor
     - Its drawing procedures move into one shared file.
     - ``layout/draw.tcl`` holds them; ``layout/biquad.tcl`` is its tables and placement
       (465 lines), and the biquad's GDS came out of the move with no differing shape
       (KLayout XOR), with the same f0 at every corner in ``signoff/biquad.toml``. The
       bias, the slicer and the DAC are drawn on it.

Fifth review: the work items
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A row of data edges before dvalid reads at least 1 with the mask working, since
       iin at 2 uA makes data rise after hold falls.
     - serious
     - The row counts data edges between the rise of en and the fall of hold.
     - data_edges_in_hold row at every corner (0 with the mask, 8 without it at tt)
   * - Drawing a block disarms its planted fault, because a patch of its schematic no
       longer changes what the chain simulates.
     - serious
     - Each fault moves into its block's drawing script with the schematic as the same
       slip.
     - startup_stuck patches ``layout/bias.tcl`` and ``cells/bias.spice`` alike and is
       caught by the startup row with LVS clean; trim_unit_in_next_bit patches
       ``layout/trim_dac.tcl``, the DAC's generator and its netlist alike and is caught by
       trim_dnl. Both build with ``make layout``.
   * - The trim search can oscillate between two adjacent codes on a mismatched DAC,
       neither within half an LSB.
     - serious
     - The search stops at a change of sign between adjacent codes and keeps the
       smaller residual; a sample that has not stopped within a fixed count fails.
     - the ``trim`` bench's step count, 30 samples at tt (``doc/trim.rst``)
   * - slicer_dc's own row would rest on ideal 2 uA bias sources, while the bias block
       gives 2.3 to 3.1 uA.
     - serious
     - slicer_dc takes the bias block.
     - the trip_midpoint row of ``signoff/slicer.toml`` on the extracted slicer at every
       corner
   * - "At most -0.60 uA" cannot pass, since signoff fails a figure that meets a lone
       max only by being negative.
     - serious
     - Two rows on magnitudes, each at least 0.60 uA.
     - trim_range_remove and trim_range_add at every corner

Reading of the landed trim
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Over 30 fixed-seed samples at tt the binary DAC's worst step spans -1.21 to
       +1.35 LSB at the 16-code carries, and samples under -1 LSB are not monotonic.
     - serious
     - A thermometer-coded magnitude of 64 equal units, so every step is one unit's.
     - trim_dnl_mismatch, every one of 30 samples within +-0.5 LSB on the extracted
       DAC in the chain's configuration; trim_dnl at every corner
   * - The offset row's seeds read a wider spread once the DAC was added (sigma 65 to
       80 nA), since added devices reshuffle the draw.
     - minor
     - None: the row is met, and the trim removes the rest.
     - offset row, 30 samples at tt
   * - The trim bench runs with hold low, so data pulses in its first microseconds.
     - minor
     - None: the search reads its trips on the ramp, after 15 us.
     - ``trim`` bench's ramps

Sixth review: the DAC rebuilt and the blocks drawn
--------------------------------------------------

Figures named here come from the ``make test`` run of 2026-12-25, with every analog
block extracted in the chain, unless a row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 30 8 34 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A binary DAC whose every carry stays inside 0.5 LSB at 4 sigma needs units
       within about 1.5%, near 20,000 um2 of gate or several uA, past the budget.
     - serious
     - Thermometer coding: each step is one 1/10 unit, about 5% at 1 sigma, 0.2 LSB at
       4 sigma, monotonic by construction.
     - trim_dnl_mismatch, -0.159 to +0.167 LSB over the 30 samples on the extracted
       DAC; trim_dac_supply, 1.66 uA at tt against 4 uA; trim_dac_area, 11,958 um2
       against 12,000 um2
   * - A slow DAC passes every other row while a trimmed part's threshold still moves
       after dvalid.
     - serious
     - The unit gates are driven by a diode of 64 units, so they leave their power-down
       clamp in about 4 us.
     - trim_settle at every corner, codes 0 and 127, at most 8 us: 4.11, 4.69 and
       3.50 us at tt, ss and ff on the extracted DAC
   * - A 3 sigma design fails one draw set in twenty, and the draw changes whenever a
       device is added or the DAC is extracted.
     - serious
     - The worst step is designed for 4 sigma, and trim_dnl_mismatch is judged in the
       chain's configuration alone.
     - trim_dnl_mismatch in ``signoff/hurdl.toml``; ``signoff/trim_dac.toml`` judges
       trim_dnl at its corners (+0.03, +0.01 and +0.05 LSB)
   * - A drawn slicer can couple its decision into its own input or the bias lines.
     - serious
     - Found in the chain after the slicer's first drawing (``doc/failures.rst``): the
       logic sits away from vbn, vbp and iin.
     - trip_repeats, 0 in every one of the offset row's 30 samples
   * - A drawn bias whose reference sits in another width bin than its copies moves
       every conveyor's current.
     - serious
     - Found in the chain after the bias's first drawing (``doc/failures.rst``): M3 and
       M4 are drawn whole.
     - active_current, 130.9 uA at tt, as on the schematic
   * - The planted faults of the bias and the DAC catch nothing once those blocks are
       extracted in the chain.
     - serious
     - Each fault is made alike in its block's net table and schematic, with
       build = "make layout", so LVS matches and the extracted block carries it.
     - the faults check of ``signoff/hurdl.toml``: startup_stuck caught by startup,
       trim_unit_in_next_bit by trim_dnl
   * - CI's list of configurations named two files.
     - minor
     - ``make signoff`` runs every configuration in ``signoff/`` but the locked limits
       files.
     - ``make test``, five configurations, each SIGNOFF PASS
   * - The rebuilt DAC's shortest bench must run again at the four crossings.
     - minor
     - Run once on the drawn DAC.
     - ``doc/crossings.rst``, Drawn bias, slicer and trim DAC
   * - The documents omitted the source's return to vagnd, ithr flowing in power-down
       and the power-down figure's unplaced logic, and called the -90 deg readings poles.
     - minor
     - Each stated where its pin or figure is given.
     - no run; documents only
