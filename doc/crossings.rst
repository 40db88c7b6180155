Crossings
=========

The specification's three corners move transistors, passives, supply and temperature
together. The crossings below pull them apart: slow transistors against fast passives and
the reverse, at both ends of supply and temperature. Each block's shortest bench ran
once at each crossing, outside CI, with

::

   make crossings

which reads ``crossings/hurdl_crossings.toml`` (kept outside ``signoff/``, where CI runs
every configuration) and ran on 2026-12-25 in 13 minutes on one core. The biquad and its
conveyors were the extracted ones (``make layout``, the biquad as drawn by
``layout/biquad.tcl`` with the strings R1 46, R2 28, R3 18 and R4 43 units); the bias,
the slicer and the kit buffers were schematics. ``iccii_dc`` probes its transistors by
instance name and ran on the schematic conveyor. Every bench ran and every row of the
configuration was met at every crossing.

Rows
----

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss, RC low, 1.71 V, 0 C
     - ff, RC high, 1.89 V, 70 C
     - ff, RC low, 1.71 V, 70 C
     - ss, RC high, 1.71 V, 70 C
   * - DC current gain (``biquad_ac``, extracted)
     - 0.97 to 1.03
     - 1.005
     - 0.988
     - 0.995
     - 0.985
   * - Q (``biquad_ac``, extracted)
     - 0.636 to 0.778
     - 0.716
     - 0.725
     - 0.745
     - 0.727
   * - f0 (``biquad_ac``, extracted)
     - 175 to 325 kHz
     - 308.1 kHz
     - 181.4 kHz
     - 298.3 kHz
     - 184.7 kHz
   * - Bit errors in the 16-bit pattern at 2 uA (``pattern``, extracted biquad)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Bias start-up (``startup``, schematic)
     - 2 us max
     - 0.49 us
     - 0.66 us
     - 0.56 us
     - 0.63 us
   * - Slicer loop phase margin (``slicer_dc``, schematic)
     - 45 deg min
     - 70.0 deg
     - 76.8 deg
     - 70.6 deg
     - 75.8 deg
   * - Sequencer, en to dvalid, first and second wake (``sequencer_tran``)
     - 10 us max
     - 8.90, 8.55 us
     - 8.90, 8.55 us
     - 8.90, 8.55 us
     - 8.90, 8.55 us

f0 at fast transistors with high passives, 181.4 kHz, is 3.6% above its limit; the
least margin at the specification's corners is 7.8% (188.7 kHz at ss, same strings).

The conveyor alone
------------------

``iccii_dc`` has no row. Its figures at the crossings, on the schematic conveyor:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss, RC low, 1.71 V, 0 C
     - ff, RC high, 1.89 V, 70 C
     - ff, RC low, 1.71 V, 70 C
     - ss, RC high, 1.71 V, 70 C
   * - Voltage transfer error over +-0.25 V of y
     - 4.1%
     - 1.5%
     - 3.9%
     - 2.9%
   * - Current transfer error over +-0.25 V of y
     - 5.5%
     - 1.6%
     - 28.8%
     - 10.5%
   * - X PMOS copy, V_DS - V_DSAT, 2.7 uA out of X at vagnd + 0.2 V
     - 118 mV
     - 198 mV
     - -25 mV
     - 39 mV
   * - X NMOS sink, V_DS - V_DSAT, same case
     - 125 mV
     - 24 mV
     - 48 mV
     - 104 mV
   * - Z sink at the slicer's summing node (0.64 V), V_DS - V_DSAT
     - 120 mV
     - 20 mV
     - 43 mV
     - 98 mV

At fast transistors with low passives, 1.71 V and 70 C, the constant-gm bias runs the
stages hotter, their source resistors drop more, and the X and Z PMOS copies leave
saturation by 25 mV in the peak-current case that the design budgets at ss. The sweep's
current error, 28.8%, is taken at its ends, where X carries 4 uA, more than the biquad
asks of it. At that crossing the biquad still meets its rows and the chain decodes the
pattern, so the finding is listed in ``signoff/pending`` (``crossing_headroom``) rather
than mended in this issue: mending it means a smaller copy resistor, which costs offset,
and a redrawn conveyor.

Tian's double injection
-----------------------

The stability row reads each conveyor's loop from the biquad's closed-loop ratio in
place. ``make tian`` checked that once on conveyor 2 at ff_1v89_70c on the schematic,
against Tian's double injection with a probe in the X feedback wire of a copy of the
conveyor that ``benches/probe_conveyor.py`` derives from ``cells/iccii.spice``. The run
of 2026-12-25, with both methods on the same run of the chain:

.. list-table::
   :header-rows: 1

   * - Method
     - Unity gain
     - Phase margin
   * - Tian's double injection
     - 1.70 MHz
     - 70.0 deg
   * - Closed-loop ratio, excitation at nb (the stability bench's method)
     - 1.78 MHz
     - 61.1 deg

The ratio reads 8.9 deg under Tian's method, on the safe side. The stability bench read
conveyor 2 at 62.7 deg at ff_1v89_70c on the extracted biquad (``signoff sim
signoff/hurdl.toml stability --corner ff_1v89_70c``, same day).

Trim DAC and the slicer with its mask
-------------------------------------

The trim DAC is a new block, and the slicer's threshold diode and decision changed with
it, so ``trim_dac``, ``slicer_dc``, ``biquad_ac`` (which loads the biquad with the
slicer and the DAC) and ``pattern`` (the whole chain) ran once more at each crossing, by ``signoff sim
crossings/hurdl_crossings.toml BENCH --corner CROSSING``, on 2026-12-25. The biquad was
the extracted one with the port order of the stopband repair. The other benches were
not run again: the bias, the conveyor and the sequencer did not change. Every row was
met.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss, RC low, 1.71 V, 0 C
     - ff, RC high, 1.89 V, 70 C
     - ff, RC low, 1.71 V, 70 C
     - ss, RC high, 1.71 V, 70 C
   * - Bit errors in the 16-bit pattern at 2 uA (``pattern``, extracted biquad)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Trim LSB (``trim_dac``, schematic)
     - 9.6 to 10.4 nA
     - 10.01 nA
     - 10.09 nA
     - 10.15 nA
     - 10.03 nA
   * - Taken away at code 0, added at code 127
     - 0.60 uA min each
     - 0.641, 0.631 uA
     - 0.646, 0.636 uA
     - 0.649, 0.639 uA
     - 0.642, 0.632 uA
   * - Worst DNL, monotonic
     - +-0.5 LSB, yes
     - +0.01 LSB, yes
     - -0.12 LSB, yes
     - -0.12 LSB, yes
     - -0.04 LSB, yes
   * - Slicer loop phase margin (``slicer_dc``, schematic)
     - 45 deg min
     - 70.0 deg
     - 77.4 deg
     - 70.8 deg
     - 75.9 deg
   * - DC current gain (``biquad_ac``, extracted)
     - 0.97 to 1.03
     - 1.005
     - 0.988
     - 0.995
     - 0.985
   * - Q (``biquad_ac``, extracted)
     - 0.636 to 0.778
     - 0.721
     - 0.730
     - 0.750
     - 0.731
   * - f0 (``biquad_ac``, extracted)
     - 175 to 325 kHz
     - 307.8 kHz
     - 181.2 kHz
     - 298.0 kHz
     - 184.5 kHz

``make crossings`` now runs ``trim_dac`` at every crossing as well.

Drawn bias, slicer and trim DAC
-------------------------------

The bias, the slicer and the rebuilt trim DAC were drawn, so their shortest benches ran
once more at each crossing with every analog block extracted, by ``signoff sim
crossings/hurdl_crossings.toml BENCH --corner CROSSING`` on 2026-12-25: ``startup``,
``slicer_dc`` (which now takes its bias lines from the bias block) and ``trim_dac``.
Every row was met. The conveyor, the biquad and the sequencer did not change and were
not run again. The DAC was then drawn again within its area budget, and ``trim_dac``
ran once more at each crossing on that drawing (``signoff sim
crossings/hurdl_crossings.toml trim_dac --corner CROSSING``, 2026-12-25). Its rows
below are from that run, and every one was met.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss, RC low, 1.71 V, 0 C
     - ff, RC high, 1.89 V, 70 C
     - ff, RC low, 1.71 V, 70 C
     - ss, RC high, 1.71 V, 70 C
   * - Bias start-up (``startup``, extracted bias)
     - 2 us max
     - 0.53 us
     - 0.69 us
     - 0.59 us
     - 0.67 us
   * - Slicer trip midpoint less 1 uA (``slicer_dc``, extracted slicer)
     - +-0.05 uA
     - +0.002 uA
     - +0.018 uA
     - +0.012 uA
     - +0.004 uA
   * - Slicer loop phase margin
     - 45 deg min
     - 67.4 deg
     - 74.3 deg
     - 68.1 deg
     - 74.0 deg
   * - Trim LSB (``trim_dac``, extracted DAC)
     - 9.6 to 10.4 nA
     - 9.98 nA
     - 10.04 nA
     - 10.15 nA
     - 9.97 nA
   * - Taken away at code 0, added at code 127
     - 0.60 uA min each
     - 0.639, 0.629 uA
     - 0.643, 0.632 uA
     - 0.650, 0.639 uA
     - 0.638, 0.628 uA
   * - Worst DNL, monotonic
     - +-0.5 LSB, yes
     - +0.02 LSB, yes
     - +0.04 LSB, yes
     - +0.05 LSB, yes
     - +0.04 LSB, yes
   * - DAC settling from enable, codes 0 and 127
     - 8 us max
     - 4.59 us
     - 3.56 us
     - 3.52 us
     - 4.36 us
   * - DAC supply current, the most over the codes
     - 4 uA max at tt
     - 1.69 uA
     - 1.66 uA
     - 1.80 uA
     - 1.60 uA

