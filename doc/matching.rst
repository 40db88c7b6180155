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
- The input pairs, nfet_01v8_lvt 20/4 (80 um2 each), with four units between the split
  sources and each tail a degenerated 16/8 fed from a local replica.

Budget against measurement
--------------------------

Sigmas are from 30 fixed-seed mismatch samples at tt_1v80_27c on the schematic. The
conveyor's figures come from ``signoff sim signoff/hurdl.toml iccii_dc --samples 30``,
the slicer's from ``signoff sim signoff/hurdl.toml slicer_dc --samples 30`` (with the
bench's bias stand-in), and the channel's from the ``offset`` bench with 30 samples.

.. list-table::
   :header-rows: 1

   * - Contribution
     - Budget (sigma)
     - Measured (sigma)
   * - e2, conveyor 2's copy error
     - 50 nA
     - 34.8 nA
   * - e3, conveyor 3's copy error
     - 50 nA
     - 34.8 nA
   * - v2 / R4, conveyor 2's X offset over 62.8 kohm
     - 50 nA (3.3 mV)
     - 45.5 nA (2.86 mV)
   * - threshold mirrors and slicer
     - 30 nA
     - 12.7 nA
   * - root sum of squares
     - 92 nA
     - 68.2 nA
   * - whole channel, ``offset`` bench
     -
     - 69.6 nA, mean +21 nA

The channel's 30 samples span -0.188 to +0.230 uA at mean +- 3 sigma on the schematic,
and -0.170 to +0.223 uA with the extracted biquad (``signoff run signoff/hurdl.toml``,
2026-12-25), against the specification's 0.4 uA. The stretch goal of 0.2 uA is missed by
0.023 uA. It needs a total sigma near 60 nA, and v2 is now the largest term. Three
attempts at it are recorded in ``doc/attempts/offset_stretch.rst``: larger copies meet
it on the schematic, but their gate capacitance slows the X follower, and Q and f0 then
leave their rows on the extracted biquad.

The sum agrees with the whole channel within 2%, so the terms that the budget leaves out
(the tails, conveyor 1, the bias) are small.
