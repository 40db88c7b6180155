Offset stretch row
==================

The stretch row bounds the channel's untrimmed offset at 0.2 uA, mean +- 3 sigma of 30
fixed-seed samples at tt_1v80_27c. The binding row (0.4 uA) is met. The design as it
stands, with the trim DAC at code 64 in the chain and every analog block extracted, reads
-0.205 to +0.234 uA (``make test`` on 2026-12-25, ``signoff run signoff/hurdl.toml``), so
the stretch is missed by 0.034 uA. With the biquad alone extracted the same row read
-0.190 to +0.290 uA, and before the DAC was added -0.170 to +0.223 uA.
``doc/matching.rst`` sets out what moved. Four attempts are recorded below,
and none was kept. The row is printed by every run and gates nothing.

By the budget in ``doc/matching.rst`` the channel's sigma was about 69 nA before attempt
4: the copy errors of conveyors 2 and 3, 34.8 nA each, conveyor 2's X offset over R4,
46.6 nA (2.86 mV), and the slicer, 12.7 nA. With the mean of +27 nA the stretch needs
under 58 nA.

Attempt 1: a larger load mirror
-------------------------------

The pairs' load mirror went from 20/5 to 24/6. ``iccii_dc`` with 30 samples at tt on the
schematic read sigma(v_os) of 2.64 mV against 2.86 mV, worth about 3 nA of channel
sigma, too little alone. It was not kept because the stability bench then showed a second
unity crossing in conveyor 2's loop; that bench excited the filter at na, a method later
found broken by conveyor 2's Z feedthrough (``doc/failures.rst``), so this reason no
longer stands, but the gain was small in any case.

Attempt 2: four times the area of the copies and of the mirror
--------------------------------------------------------------

Devices four times the area at the same overdrive (W and L both doubled) halve their
spread and keep the headroom. Runs on the schematic at tt, 30 samples, unless named:

.. list-table::
   :header-rows: 1

   * - Change
     - sigma(v_os)
     - sigma(e_os)
     - Conveyor 2 margin, ff 70 C
     - Other
   * - as landed (copies 16/4, mirror 20/5)
     - 2.86 mV
     - 34.8 nA
     - 61.1 deg
     -
   * - copies 32/8, mirror 40/10
     - 2.27 mV
     - 24.4 nA
     - 48.0 deg
     -
   * - mirror 40/10 alone
     -
     -
     - 46.8 deg
     -
   * - copies 32/8 alone
     - 2.86 mV
     - 24.4 nA
     - 54.8 deg
     - channel offset -0.152 to +0.153 uA; Q 1.00 and f0 166.6 kHz at ss (schematic),
       f0 156.3 kHz at ss extracted

The mirror's gate capacitance at a put a pole under the X loop's crossing, so it was
dropped. The larger copies met the stretch, but their gate capacitance at b slowed the
X follower and pushed Q to 1.0 at ss and f0 under its limit on the extracted biquad.

Attempt 3: copies 24/6 and the strings reset
--------------------------------------------

Copies 24/6 (2.25 times the area) read -0.153 to +0.163 uA of channel offset on the
schematic, with 56.1 deg on conveyor 2 at ff 70 C. The extracted biquad, redrawn with
them (DRC and LVS clean), read Q 0.836 to 0.878 and f0 172.3 to 266.5 kHz at ss, tt and
ff with the strings R1 46, R2 28, R3 18, R4 43. The strings were then reset (extracted,
``biquad_ac`` at the three corners):

.. list-table::
   :header-rows: 1

   * - R2, R3 (units)
     - Q, ss to ff
     - f0, ss to ff
   * - 23, 14
     - 0.773 to 0.819
     - 172.6 to 266.5 kHz
   * - 16, 12
     - 0.910 to 0.989
     - 184.7 to 286.8 kHz
   * - 16, 9
     - 0.607 to 0.756
     - 152.5 to 259.3 kHz

f0 hardly follows R2, and Q swings far more than R3's share. At f0 the conveyor's X loop
gain is only about 4 (the stability bench at ff, 316 kHz), so the follower's own error
sets f0 and Q as much as the strings do, and every picofarad added at b moves both. No
setting of the strings held Q and f0 inside their rows at all three corners, and the
attempt was dropped.

Attempt 4: half the pairs' degeneration, a larger Cc and the strings reset
---------------------------------------------------------------------------

This attempt ran on the design before the trim DAC and the stopband repair were merged,
on a branch of its own.

The attempt aimed at the largest term, v2, and through v2's systematic part (-0.49 mV,
8 nA of the nominal +13 nA) at the mean. ``make offset-split`` showed that the load
mirror (1.86 mV) and the tails (1.16 mV) gave more of v's 2.86 mV than the pairs
themselves (1.22 mV). Their errors are currents, which the pairs' degenerated
transconductance, about 1 / 74 kohm a side with four units between the sources, turns
into a large voltage, and none of them loads b. We halved the degeneration (the four
resistors between each pair's sources from l = 120 to l = 60 um), which raises the
pairs' gm by about 1.6 and cuts the tails' and the mirror's share by that much. The
pairs' own share stays.

The X loop's gain rose with gm, which cost phase margin and took away most of the lag that
the strings had been set around. We enlarged Cc and set R2 and R3 again.

.. list-table:: Trials on the schematic, ``biquad_ac`` and ``stability`` at ss, tt and ff
   :header-rows: 1

   * - Change
     - Q
     - f0
     - Least margin
   * - as it stood (pairs 4 units, Cc 25 x 25, R2 28, R3 18)
     - 0.708 to 0.715
     - 201.8 to 322.8 kHz
     - 61.1 deg
   * - pairs 3 units
     - 0.623 to 0.629
     - 218.0 to 351.1 kHz
     - 53.7 deg
   * - pairs 2 units
     - 0.537 to 0.549
     - 238.6 to 388.9 kHz
     - 43.3 deg
   * - pairs 2 units, Cc 30 x 30
     - 0.564 to 0.577
     - 234.9 to 386.0 kHz
     - 54.6 deg
   * - as above, R2 52, R3 34
     - 0.653 to 0.679
     - 195.2 to 320.4 kHz
     -
   * - as above, R2 48, R3 36
     - 0.731 to 0.762
     - 200.3 to 327.9 kHz
     -
   * - pairs 2 units, Cc 28 x 30, R2 48, R3 34 (the attempt's final form)
     - 0.688 to 0.716
     - 200.0 to 327.3 kHz
     - 52.5 deg

The least margin is conveyor 2's at ff 70 C in every trial. Other string trials (R2 and
R3 of 38 and 26, 40 and 28, 48 and 38, 50 and 38, 60 and 36, 70 and 40 units) bracketed
these. R2 and R3 now sit near their ideal values (244 kHz and Q 0.75 by the textbook
formulas with 1.43 kohm units and 10 pF), where before they sat well under them to make
up for the follower's lag.

Cc is 28 x 30 um (1.68 pF, from 1.25 pF), not 30 x 30: a 30 um wide plate widened its
row of the conveyor's layout, and the router then drew two metal1 tracks 0.14 um apart
(Magic and KLayout both flagged met1.2 at one place in each conveyor). The pairs'
resistors are drawn as four 15 um segments each, so the array's two dummies (Rdum1,
Rdum2) are 15 um long in the schematic too. The drawn biquad measures 303.5 x 351.9 um.
The fault ``tests/faults/r2_string_short.patch`` now types R2 as 38 units against the
drawn 48, and the tests of the generated strings read 48 and 34.

.. list-table:: Rows of the attempt's final form, extracted biquad
   :header-rows: 1

   * - Row
     - tt 1.80 V 27 C
     - ss 1.71 V 0 C
     - ff 1.89 V 70 C
   * - dc_gain (0.97 to 1.03)
     - 1.0011
     - 0.9959
     - 1.0045
   * - q (0.6363 to 0.7777)
     - 0.700
     - 0.718
     - 0.689
   * - f0 (175 to 325 kHz)
     - 236.5 kHz
     - 188.1 kHz
     - 303.9 kHz
   * - stability, least margin (45 deg)
     - 56.6 deg
     - 62.6 deg
     - 54.9 deg
   * - pattern, bit errors (0)
     - 0
     - 0
     - 0
   * - wakeup (10 us)
     - 9.0 us
     - 9.0 us
     - 9.0 us
   * - wakeup_settled (0 us)
     - 2.07 us
     - 1.07 us
     - 3.03 us
   * - offset, 30 samples (stretch +-0.2 uA)
     - -0.128 to +0.182 uA
     -
     -

The rows come from ``signoff sim signoff/hurdl.toml biquad_ac stability pattern wakeup
--corner tt_1v80_27c,ss_1v71_0c,ff_1v89_70c`` and ``signoff sim signoff/hurdl.toml offset
--samples 30 --corner tt_1v80_27c``, both on the drawn biquad, and ``signoff run
signoff/biquad.toml`` ended SIGNOFF PASS (DRC clean in Magic and KLayout, LVS match of
the biquad and the conveyor, f0 188.1 to 303.9 kHz, the planted layout fault caught).
``signoff run signoff/hurdl.toml -j 2`` then ended SIGNOFF PASS with every row met, its
three planted faults caught (the R2 fault above included), the model's f0 within 2.1 to
2.5% of the transistors', 124.9 uA of active current at tt and 3.3 to 4.5 nA of noise.

The channel's sigma fell from 66 to 51.7 nA (extracted). The mean stayed at +27 nA: its
nominal part fell only from +13.3 to +11.5 nA (``offset --samples 0``), and the rest is
the draw (``doc/matching.rst``).
``iccii_dc`` (30 samples, schematic) reads sigma(v) of 1.85 mV against 2.86 mV and the same
34.8 nA of copy error, and the split reads 1.22, 0.59 and 1.13 mV for the pairs, tails and
mirror. The costs are a settling margin at ss down from 3.42 to 1.07 us, f0 margins of
7.5% at ss and 6.5% at ff (7.8% and 8.2% before), and a least phase margin of 54.9 deg
(conveyor 3 at ff) against 62.7 deg. The crossings still meet every row (f0 182.0 to
314.4 kHz), and Tian's double injection on conveyor 2 at ff reads 51.3 deg on the
schematic, 1.2 deg under the stability bench's ratio, which before read 8.9 deg under
Tian's (``doc/crossings.rst``).

The row is met with 18 nA to spare on its own 30 draws, but the gain does not hold on
other draws. With ``--seed 2`` (30 samples, extracted) the channel reads 86.9 nA,
-0.257 to +0.265 uA, against 75.0 nA, -0.205 to +0.244 uA before the change, and with
``--seed 3`` (100 samples) 65.4 nA, -0.177 to +0.215 uA, against 67.6 nA, -0.188 to
+0.218 uA before. The conveyor's v fell by a third on paired draws, but the channel's
sigma moved by 3%, inside the 7% to which 100 samples give it, and a term of about 28 nA
that the budget does not hold appeared (``doc/matching.rst``).

Every row held with the change, but it was not kept. The 100-sample runs show no real
gain on the channel's offset, and the change spends margins that the next work needs:
the settling margin at ss (3.42 to 1.07 us), the least phase margin (62.7 to 54.9 deg),
f0's margin at ff (8.2 to 6.5%), and the agreement of the stability bench with Tian's
check, which moved from 8.9 deg on the safe side to 1.2 deg on the other. A pass of the
stretch row on its own 30 draws alone does not pay for those. The conveyor, the strings
and the drawn biquad stay as they were.

Where this leaves the row
-------------------------

The stretch row stays missed. On 100 draws of the landed design mean + 3 sigma is
0.218 uA (before the trim DAC), and the trim DAC's changes to the slicer's threshold pair
added about 14 nA of sigma in quadrature (``doc/matching.rst``). The copy errors of
conveyors 2 and 3 (34.8 nA each) and the load mirror's share of v2 are the largest known
terms. The trim now removes the untrimmed offset in use (``trimmed_offset``, -0.008 to
+0.009 uA). The next step for the untrimmed row is to find the 28 nA that attempt 4's
budget left unplaced, and to return the slicer's threshold pair to strong inversion,
for example with the DAC's unit ratio taken from a separate reference; neither has been
tried.
