Crossings
=========

The specification's three corners move transistors, passives, supply and temperature
together. The crossings below pull them apart: slow transistors against fast passives and
the reverse, at both ends of supply and temperature. Each block's shortest bench ran
once at each crossing, outside CI, with

::

   make crossings

which reads ``crossings/hurdl_crossings.toml`` (kept outside ``signoff/``, where CI runs
every configuration). The figures below are from 2026-12-25, after attempt 4 of the offset
stretch, from the target's own ``signoff sim`` commands run bench by bench with ``-j 2``.
The biquad and its conveyors were the extracted ones (``make layout``, the biquad as drawn
by ``layout/biquad.tcl`` with the strings R1 46, R2 48, R3 34 and R4 43 units); the bias,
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
     - 1.009
     - 0.991
     - 0.999
     - 0.989
   * - Q (``biquad_ac``, extracted)
     - 0.636 to 0.778
     - 0.690
     - 0.714
     - 0.704
     - 0.714
   * - f0 (``biquad_ac``, extracted)
     - 175 to 325 kHz
     - 314.4 kHz
     - 182.0 kHz
     - 305.4 kHz
     - 185.4 kHz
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

f0 at fast transistors with high passives, 182.0 kHz, is 4.0% above its limit, and at
slow transistors with low passives, 314.4 kHz, 3.3% under it; the least margin at the
specification's corners is 6.5% (303.9 kHz at ff, same strings).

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
     - 4.4%
     - 2.1%
     - 2.5%
     - 3.0%
   * - Current transfer error over +-0.25 V of y
     - 4.3%
     - 1.6%
     - 24.9%
     - 8.9%
   * - X PMOS copy, V_DS - V_DSAT, 2.7 uA out of X at vagnd + 0.2 V
     - 123 mV
     - 199 mV
     - -21 mV
     - 42 mV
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
saturation by 21 mV in the peak-current case that the design budgets at ss. The sweep's
current error, 24.9%, is taken at its ends, where X carries 4 uA, more than the biquad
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
of 2026-12-25 after attempt 4, with both methods on the same run of the chain:

.. list-table::
   :header-rows: 1

   * - Method
     - Unity gain
     - Phase margin
   * - Tian's double injection
     - 3.05 MHz
     - 51.3 deg
   * - Closed-loop ratio, excitation at nb (the stability bench's method)
     - 2.65 MHz
     - 52.5 deg

The ratio now reads 1.2 deg over Tian's method, on the unsafe side. Before attempt 4 it
read 8.9 deg under it (61.1 against 70.0 deg, unity near 1.7 MHz). The stability bench
read conveyor 2 at 55.2 deg at ff_1v89_70c on the extracted biquad (``signoff run
signoff/hurdl.toml``, same day), so by Tian's method we expect about 54 deg there; that
estimate was not run on the extracted biquad.
