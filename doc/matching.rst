Matching
========

At DC the lossless integrator at na forces Z2's current to zero, so the channel's
input-referred offset is

   I_os = e2 - e3 - v2 / R4

where e is a conveyor's Z-to-X copy error and v its X voltage offset. Conveyor 1's errors
sit inside the integrator's loop and vanish, and conveyor 3's voltage offset appears at
X3 and, inverted, at X2, where it cancels. The slicer adds its threshold mirrors' error
and the trip-point difference of its two inverter stages.

The first cut missed the offset row by a factor of five (1.89 uA at 3 sigma). Its X and Z
copies were short devices (pfet_01v8_lvt 12/1 and nfet_01v8_lvt 6/2 at 6.5 uA) whose
copies spread by about 5%, and its load mirror (16/1) put 27 mV of sigma on v.

Conveyor
--------

Every copy is now a long lvt device in strong inversion with its own res_high_po source
resistor (one 1p41 unit of l = 120 um, 28 kohm, about 0.2 V at rest):

- X and Z PMOS copies, pfet_01v8_lvt 16/4 at about 7 uA, with no cascode, because at ss
  with 2.7 uA out of X at 1.10 V the copy keeps only 150 mV above saturation.
- X and Z sinks, nfet_01v8_lvt 16/8 with NMOS cascodes, whose gate comes from a local
  degenerated diode fed from vbp. The diode's error is common to both sinks.
- The load mirror, pfet_01v8_lvt 20/5, degenerated and cascoded.
- The input pairs, nfet_01v8_lvt 20/4 (80 um2 each), with four units of res_high_po
  between the split sources and each tail a degenerated 16/8 fed from a local replica.
  Attempt 4 of the stretch row halved that degeneration; it was not kept
  (``doc/attempts/offset_stretch.rst``).

Budget against measurement
--------------------------

Sigmas are from 30 fixed-seed mismatch samples at tt_1v80_27c. The conveyor's figures come
from ``signoff sim signoff/hurdl.toml iccii_dc --schematic --samples 30`` (run by
``make offset-split``), the slicer's from ``signoff sim signoff/hurdl.toml slicer_dc
--samples 30`` (with the bench's bias stand-in), and the channel's from the ``offset``
bench with 30 samples, with the trim DAC at code 64 where it is named.

.. list-table::
   :header-rows: 1

   * - Contribution
     - Budget (sigma)
     - Before the trim DAC
     - With the trim DAC
   * - e2, conveyor 2's copy error
     - 50 nA
     - 34.8 nA
     - 34.8 nA
   * - e3, conveyor 3's copy error
     - 50 nA
     - 34.8 nA
     - 34.8 nA
   * - v2 / R4, conveyor 2's X offset over 61.4 kohm
     - 50 nA (3.1 mV)
     - 46.6 nA (2.86 mV)
     - 46.6 nA (2.86 mV)
   * - threshold mirrors and slicer
     - 30 nA
     - 12.7 nA
     - 19.3 nA
   * - the trim DAC at code 64
     -
     -
     - 0 (no current reaches the summing node)
   * - root sum of squares
     - 92 nA
     - 68.9 nA
     - 70.8 nA
   * - whole channel, extracted biquad, the row's seeds
     -
     - 66 nA, mean +27 nA
     - 80 nA, mean +50 nA
   * - whole channel, extracted biquad, ``--seed 7``
     -
     -
     - 56 nA, mean +18 nA
   * - whole channel, every block extracted, the row's seeds
     -
     -
     - 73 nA, mean +14 nA

Before the trim DAC the sum agreed with the whole channel within 4%, and on 100 other
draws (``signoff sim signoff/hurdl.toml offset --seed 3 --samples 100``, extracted) the
channel read 67.6 nA, -0.188 to +0.218 uA. With the DAC, the row's own seeds read 80 nA
and the seventh draw 56 nA; 30 samples give sigma to about 13%, and the 90 devices added
to the netlist change which random numbers every later device draws, so the row's seeds
are now another set of draws. The nominal channel reads +22 nA (``offset --samples 0``,
extracted), against +13 nA before. With the bias, the slicer and the DAC drawn and
extracted as well, the row's seeds read 73 nA (the ``make test`` run of 2026-12-25),
within the 13% that 30 samples allow of the sum. The slicer's own spread was not
measured again on the extracted slicer.

The trim DAC and the threshold pair
-----------------------------------

The DAC is built in sign and magnitude, so at code 64 both of its paths into the summing
node carry nothing (0.008 nA at tt in ``trim_dac``), and its own mismatch does not enter
the untrimmed offset. An earlier form that balanced a 64 LSB PMOS source against four
16 LSB NMOS units at code 64 would have put about 20 nA of sigma there.

The DAC takes its ratio from the slicer's threshold diode, whose devices changed from one
nfet_01v8_lvt 1/20 a side to four 0.42/13 a side, so that each of the DAC's four 0.42/20
feed devices carries 16 LSB.
The pair has about the same area (21.8 against 20 um2) but runs at about half the
overdrive, so its current error per millivolt of threshold spread doubled. The slicer's
trip midpoint now spreads by 19.3 nA sigma against 12.7 nA (``slicer_dc``, 30 samples,
tt), which adds about 14 nA in quadrature to the channel. The untrimmed row keeps 0.11 uA
of margin, and the trim removes the offset in use. Returning the pair to strong inversion
would need the DAC's ratio from a reference of its own, which has not been tried.

Split of conveyor 2's X offset
------------------------------

``make offset-split`` divides v's spread between the conveyor's device groups on the
schematic at tt. ``benches/offset_split.py`` derives a copy of the conveyor in which every
probed MOSFET has a voltage source in series with its gate and every probed resistor a
small series resistor, and places one loaded copy (as in ``iccii_dc``) for each device and
step, so one operating point gives every slope. Each MOSFET's step is +-1 mV of gate
shift and each resistor's +50 ohm. The device's own spread comes from 100 copies of it
alone, diode-connected at the current it carries in the conveyor, at two mismatch seeds
(``offset_lone``, 200 draws a device). A MOSFET's spread is the sigma of its gate-source
voltage and a resistor's the sigma of its resistance. The kit's continuous models put the
mismatch of these devices in delvto and in the sheet resistance alone, so a gate shift
stands exactly for the model's own variable. Each device's share is its slope times its
spread, and a group's sigma the root sum of squares of its shares.

.. list-table:: Split of sigma(v), schematic, tt (``make offset-split``)
   :header-rows: 1

   * - Group
     - The conveyor
     - Attempt 4 (not kept)
   * - input pairs, M1a M1b M2a M2b and their degeneration
     - 1.22 mV
     - 1.22 mV
   * - tails, Mt1a to Mt2b with Rt1a to Rt2b, the replica Mtd, Rtd and its feed Mft
     - 1.16 mV
     - 0.59 mV
   * - load mirror, Mla Mlb, their cascodes, Rla Rlb
     - 1.86 mV
     - 1.13 mV
   * - root sum of squares
     - 2.51 mV
     - 1.77 mV
   * - every other device of the conveyor
     - 0.09 mV
     - 0.08 mV
   * - measured, ``iccii_dc``, 30 samples
     - 2.86 mV
     - 1.85 mV

The conveyor's column comes from ``make offset-split`` on 2026-12-25; the attempt's from
the same target run on its branch. The lone spreads were 0.60 to 0.63 mV for the pairs' 20/4, 0.44 to
0.49 mV for the tails' 16/8, 0.80 to 0.85 mV for the mirror's 20/5 and 41 to 50 ohm for a
28 kohm unit. The NMOS figures and the resistors' agree with the kit's coefficients
(5.456 mV um / sqrt(WL) and 2.06% um / sqrt(WL)); the PMOS gate-source spread is about
0.77 of its delvto coefficient (1.09 mV for 20/5), which we have not looked into further.

Each pair device refers to v at 0.99 V/V, as a pair should. A tail's shift refers at
1.16 V/V and a mirror device's at 1.48 V/V: both reach v as a current, which the pair's
degenerated transconductance (its own 1/gm plus half of four units, about 74 kohm a side)
turns back into a voltage, so the load mirror is the largest group. With attempt 4's two
units the same currents referred at 0.59 V/V and 0.90 V/V, while the pairs' own share
stayed. The cascodes, the
degeneration strings (no current at balance), the X and Z stages and the local biases
add under 0.1 mV together.

The root sum of squares falls 12% under the measured sigma (5% under it with attempt 4).
The sum leaves out the bias block's spread, and 30 samples give the measured
sigma to about 13%.

The mean
--------

The mean of the channel's 30 samples before the trim DAC (+27 nA, extracted) was half
systematic and half the draw. We ran the chain without mismatch at tt, with the extracted
biquad and its conveyors and with the bias, the slicer and the kit cells as schematics,
and split the nominal offset with scratch decks under ``build/mean/`` (not committed):
``chain_dc``, the chain of ``biquad_ac`` held at DC with iin swept from 0.95 to 1.05 uA
and the biquad's output current read through a probe at the slicer's input, and
``chain_tran``, the ``offset`` bench with the bias, biquad and slicer placed one by one
so that the same probe reads the output current at each trip.

.. list-table:: Nominal offset at tt, before the trim DAC
   :header-rows: 1

   * - Part
     - Offset
     - Run
   * - whole channel
     - +13.3 nA
     - ``offset --samples 0``, trips at 1.0402 and 0.9864 uA
   * - conveyor 2's X offset, v2 = -0.49 mV, over R4
     - +8.0 nA
     - ``chain_dc``
   * - DC gain of 0.9984
     - +1.6 nA
     - ``chain_dc``
   * - copy errors, e2 - e3, with Z3 at the slicer's 0.676 V
     - +2.0 nA
     - ``chain_dc``, the rest of its +11.6 nA
   * - slicer, own trip midpoint in the chain
     - +2.0 nA
     - ``chain_tran``, output current 1.0169 and 0.9870 uA at the trips
   * - sum
     - +13.6 nA
     - ``chain_tran`` read +13.8 nA whole

``iccii_dc`` without mismatch reads v = -0.375 mV and e = +0.03 nA, with Y at analog
ground and no current in X. In the chain conveyor 2's Y sits 58 mV under analog ground
and v2 reads -0.49 mV at every level of the ramp's slow part, so v2's systematic part is
a fixed offset of the conveyor rather than a gain error.

The other +14 nA of the 30-sample mean is the mean of this set of draws, one standard
error (66 nA / sqrt(30) = 12 nA) from zero. The 100-sample run above read a mean of
+15.2 nA, within about one standard error (6.7 nA) of the nominal offset. The same seeds in ``iccii_dc`` put the
conveyor's mean copy error at -9.8 nA, against +0.03 nA nominal.

The slicer does not trip early in the chain. ``slicer_dc`` reads its trip midpoint at
-31.7, -38.0 and -24.0 nA at tt, ss and ff, and a scratch copy of that bench with the
bias block in place of its 2 uA stand-ins reads -31.9, -37.5 and -24.9 nA, so the bias
block is not the cause. The bench's own 20 Mohm (Rz, from iin to ground, which carries the
small-signal analyses' DC path) sinks V(iin) / 20 Mohm from the summing node, 34 nA at
the node's 0.676 V at tt, and the ramp counts it as part of the sink. The same scratch
copy with Rz raised to 20 Gohm reads +1.9, -2.9 and +8.0 nA, and in the chain, where
nothing loads the summing node, the slicer trips at +2 nA. Any use of ``slicer_dc``'s
mid_ua carried this error of about -34 nA. The bench now counts Rz's current in the
sink that it ramps, so mid_ua is the slicer's own trip midpoint (+10.9, +2.5 and +20.1 nA at tt, ss
and ff); raising Rz instead would move the loop's phase margin reading, which the same
bench takes (74 to 83 deg at tt with 20 Gohm).

With attempt 4 the nominal channel read +11.5 nA (extracted, ``offset --samples 0``) and
``iccii_dc`` without mismatch v = -0.370 mV, so halving the pairs' degeneration left v's
systematic part where it was. Our reading, not yet checked by a run, is that it is the level b must take
to balance the X stage (0.835 V, against 0.872 V at a, in the nominal copy of
``offset_sensitivity`` before attempt 4) divided by the first
stage's gain of about 100. That gain is gm times the pairs' degenerated output
resistance, which does not depend on the degeneration. Matching b's rest level to a's
(the copies' source drop and current density against the mirror's) would attack the
8 nA of the mean that v2 gives.
