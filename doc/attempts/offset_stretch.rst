Offset stretch row
==================

The stretch row bounds the channel's untrimmed offset at 0.2 uA, mean +- 3 sigma of 30
fixed-seed samples at tt_1v80_27c. The binding row (0.4 uA) is met. The best figure is
that of the design as it stands: -0.170 to +0.223 uA on the extracted biquad
(``signoff run signoff/hurdl.toml``, 2026-12-25), -0.188 to +0.230 uA on the schematic.
The stretch is missed by 0.023 uA. The row is printed by every run and gates nothing.

By the budget in ``doc/matching.rst`` the channel's sigma is about 68 nA: the copy
errors of conveyors 2 and 3, 34.8 nA each, conveyor 2's X offset over R4, 45.5 nA
(2.86 mV), and the slicer, 12.7 nA. The stretch needs about 60 nA.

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

Where this leaves the row
-------------------------

The stretch needs larger X and Z copies, or a larger mirror, without slowing the X
follower: a conveyor with more loop gain at f0 (more stage current, or a compensation
that does not rest on b) and then a new set of strings. That is a redesign of the
conveyor and of its layout, not done in this issue. The row stays in
``signoff/pending`` with its best figure.
