Threshold trim search
=====================

The trim DAC adds (code - 64) x 10 nA to the slicer's threshold at ithr = 1 uA, so a
part is trimmed by finding the code that nulls its input-referred offset. The command
bench ``trim`` (``benches/trim.py`` around the deck ``benches/trim.sp``) does that for
each mismatch sample at tt and then keeps the code at the ends of the temperature and
supply ranges. Its two rows are the project's own: ``trimmed_offset`` (within 20 nA,
mean +- 3 sigma of 30 samples) and ``trimmed_drift`` (within 0.1 uA, same statistic).

Each ngspice run of the search is one ramp of iin up and down through the trip points
at one code, in the chain of the offset bench: the source's 1 Mohm || 2 pF to vagnd, hold
held low, en raised at 1 us and the code pins driven from the bench's supply through
``sky130_fd_sc_hd__buf_2``. The offset is the midpoint of the rising and falling trips
less 1 uA, read by ``measure.ramp_trips``.

Ramps
-----

.. list-table::
   :header-rows: 1

   * - Ramp
     - Span
     - Used for
     - Trips found for offsets up to
   * - wide
     - 0.55 to 1.45 uA
     - code 64
     - +-0.42 uA
   * - narrow
     - 0.80 to 1.20 uA
     - every later code and the drift runs
     - +-0.17 uA

Both ramps rise and fall at 10 nA/us after 15 us at their low end, close to the offset
bench's 10.4 nA/us. The filter's 1.3 us delay puts each trip about 10 nA late, in opposite directions
on the two edges, so it cancels in the midpoint. On seed 1 the midpoint read 128.69,
129.39 and 128.77 nA at 10, 20 and 40 nA/us (wide span, scratch runs). At one code the
two spans agree within 0.13 nA (seeds 1 and 2, scratch runs). A wide run simulates
195 us and a narrow one 95 us, against the offset bench's 965 us.

A table that misses a trip, comes from a run that reported an error, or shows another
temperature or supply than the run asked for fails the sample. The deck writes the
simulator's temperature (a B source on ``temper``) and vdd into every table for that check.

Mismatch across runs
--------------------

A sample's runs are separate ngspice processes, and each one includes the sample's
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` unchanged. Temperature and supply are moved in
the control section: ``alterparam vdd`` and ``reset``, then ``option temp``, because
``reset`` takes the temperature back to the header's value. Every run therefore parses the
same netlist with the same seed and draws the same mismatch. Each run folder gets a
``.spiceinit`` with ``ngbehavior=hsa``, as the deck benches run, since the kit's draw
differs without it (seed 1 read 110.8 nA without it and 128.7 nA with it, scratch runs).

Search rule
-----------

- The first run is at code 64. Its offset is the sample's ``untrimmed_offset_ua``.
- The next code is the last code less the last residual in LSBs (10 nA), rounded half
  away from zero. A positive residual therefore takes a lower code.
- The search stops when the last residual is within half an LSB (5 nA), or when it has
  the opposite sign to the residual of an adjacent code already run. In the second case
  the code with the smaller residual is kept, since a mismatched DAC's step can leave
  neither code within half an LSB.
- More than 6 code changes fail the sample, and so does a code outside 0 to 127.
- The kept code then runs at 0 C and 70 C (corner supply) and at 1.71 V and 1.89 V
  (corner temperature). ``drift_ua`` is the largest of the four residuals in magnitude,
  with its sign.

The bench prints ``untrimmed_offset_ua``, ``code``, ``steps``, ``trimmed_offset_ua``,
``drift_cold_ua``, ``drift_hot_ua``, ``drift_low_ua``, ``drift_high_ua``, ``drift_ua``
and ``runs``. The decisions are small functions tested in ``tests/test_trim.py``.

Results
-------

The figures below come from the ``signoff run signoff/hurdl.toml`` of ``make test`` on
2026-12-25, extracted biquad, with the bias, the slicer, the DAC (in its sign and
magnitude form) and the kit buffers as schematics.

.. list-table::
   :header-rows: 1

   * - Figure, 30 samples at tt_1v80_27c
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Limit
   * - ``trimmed_offset_ua``
     - +0.04 nA
     - 2.82 nA
     - -8.4 nA
     - +8.5 nA
     - +-20 nA, met
   * - ``drift_ua``
     - +3.5 nA
     - 7.5 nA
     - -19.1 nA
     - +26.0 nA
     - +-100 nA, met
   * - ``drift_cold_ua`` (0 C)
     - -2.2 nA
     - 4.9 nA
     - -17.0 nA
     - +12.5 nA
     -
   * - ``drift_hot_ua`` (70 C)
     - +5.6 nA
     - 5.2 nA
     - -9.9 nA
     - +21.2 nA
     -
   * - ``drift_low_ua`` (1.71 V)
     - -1.4 nA
     - 3.1 nA
     - -10.6 nA
     - +7.8 nA
     -
   * - ``drift_high_ua`` (1.89 V)
     - +2.8 nA
     - 2.9 nA
     - -5.8 nA
     - +11.4 nA
     -
   * - ``untrimmed_offset_ua``
     - +50.2 nA
     - 80.1 nA
     - -190.0 nA
     - +290.3 nA
     -

The kept codes run from 40 to 74. Three samples were already within half an LSB at
code 64, the search stopped after one step in 20 samples, two in 6 and three in 1, so a
sample took 5 to 8 runs. Every kept residual lies within half an LSB, from -4.55 to
+4.76 nA, and no sample stopped on the change of sign. The worst drift figure was at
70 C in 19 samples, at 0 C in 5, at 1.71 V in 3 and at 1.89 V in 3.

A first run of the search, on an earlier form of the DAC whose code 64 balanced a
64 LSB source against a 64 LSB sink, read +0.19 +- 3 x 3.32 nA trimmed and
+3.8 +- 3 x 9.6 nA of drift. Its code-64 offsets agreed with the offset bench's own 30
samples from the same tree within 1.6 nA per sample (mean -0.07 nA, sigma 0.67 nA).
That DAC's step from code 64 to 63 spread under mismatch (16.2, 4.0, -3.9 and -7.8 nA
in the four samples that ran both codes), which the sign and magnitude form removes:
code 63 there is one LSB through the sink mirror, and code 64 drives nothing.

Time
----

The first run's 30 samples took 9 min 41 s on two cores, on a machine shared with other
jobs. One sample took 31.7 to 47.6 s on one core, 37.7 s on average. About 2.5 s of each
run is the netlist's parse (a scratch run of 2 us took 2.6 s). That is 19 core-minutes
for the bench, about 3 minutes of CI on 8 cores in four waves of samples. In ``make test`` the whole spec group, this
bench included, took 586 s on 8 cores; the bench alone was not timed there.

Seed check
----------

``make trim-seed-check`` runs the bench ``trim_seed`` (``benches/trim.py seed-check``),
which no row reads, for seeds 1 and 2. Each sample runs code 64, then code 48 at 70 C,
then code 64 again at tt, all with the wide ramp, and fails if the two code-64 offsets
differ by more than 1 nA. On the DAC as it stands it printed, on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Seed
     - Code 64
     - Code 48 at 70 C
     - Code 64 again
     - Difference
   * - 1
     - 0.096001 uA
     - -0.069119 uA
     - 0.096001 uA
     - 0.0000 nA
   * - 2
     - 0.064918 uA
     - -0.092999 uA
     - 0.064918 uA
     - 0.0000 nA

The first run of the check, on the earlier form of the DAC, read 0.128709 and
0.050634 uA at code 64 for seeds 1 and 2, again with no difference between the two
code-64 runs.

In two scratch runs without ``ngbehavior=hsa``, seed 1 at code 64 read 110.821 nA both
with and without the ``alterparam`` and ``reset`` lines.

Observations
------------

- With the DAC at code 64 in the chain, the untrimmed offset over the signoff run's 30
  samples reads mean +50 nA and sigma 80 nA (mean - 3 sigma -0.190, mean + 3 sigma
  +0.290 uA). The DAC itself adds nothing at code 64. The slicer's threshold pair,
  changed to four narrow devices a side for the DAC's ratio, spreads more than before,
  and the 90 devices added to the netlist move every later device's mismatch draw; both
  are set out in ``doc/matching.rst``.

Not run
-------

The bench has run only at tt_1v80_27c, its rows' corner, and only the 250 kHz channel's
code is searched. The second channel's word and its rows come with that channel.
