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
2026-12-25, with every analog block extracted (the biquad and its conveyors, the bias,
the slicer and the thermometer-coded DAC) and the kit buffers as schematics.

.. list-table::
   :header-rows: 1

   * - Figure, 30 samples at tt_1v80_27c
     - Mean
     - Sigma
     - Mean - 3 sigma
     - Mean + 3 sigma
     - Limit
   * - ``trimmed_offset_ua``
     - -0.19 nA
     - 3.11 nA
     - -9.5 nA
     - +9.2 nA
     - +-20 nA, met
   * - ``drift_ua``
     - +3.4 nA
     - 7.4 nA
     - -18.7 nA
     - +25.5 nA
     - +-100 nA, met
   * - ``drift_cold_ua`` (0 C)
     - -2.7 nA
     - 4.0 nA
     - -14.7 nA
     - +9.4 nA
     -
   * - ``drift_hot_ua`` (70 C)
     - +5.4 nA
     - 4.8 nA
     - -9.1 nA
     - +19.9 nA
     -
   * - ``drift_low_ua`` (1.71 V)
     - -1.7 nA
     - 3.3 nA
     - -11.6 nA
     - +8.3 nA
     -
   * - ``drift_high_ua`` (1.89 V)
     - +2.3 nA
     - 3.0 nA
     - -6.6 nA
     - +11.1 nA
     -
   * - ``untrimmed_offset_ua``
     - +14.4 nA
     - 73.1 nA
     - -204.9 nA
     - +233.6 nA
     -

The kept codes run from 49 to 81. Three samples were already within half an LSB at
code 64, the search stopped after one step in 25 samples and after two in 2, so a sample
took 5 to 7 runs. Every kept residual lies within half an LSB, from -4.81 to +4.73 nA,
and no sample stopped on the change of sign. The worst drift figure was at 70 C in 15
samples, at 0 C in 6, at 1.71 V in 5 and at 1.89 V in 4.

The same search on the chain with the biquad alone extracted, and with the landed
binary DAC in its sign and magnitude form as a schematic, read +0.04 +- 3 x 2.82 nA
trimmed and +3.5 +- 3 x 7.5 nA of drift, on another set of draws (mean +50 nA, sigma
80 nA untrimmed).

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
for the bench, about 3 minutes of CI on 8 cores in four waves of samples. With the
biquad alone extracted, the whole spec group of ``make test``, this bench included, took
586 s on 8 cores. With every block extracted it took 2,225 s (2026-12-25). The bench
alone was not timed in either run.

Seed check
----------

``make trim-seed-check`` runs the bench ``trim_seed`` (``benches/trim.py seed-check``),
which no row reads, for seeds 1 and 2. Each sample runs code 64, then code 48 at 70 C,
then code 64 again at tt, all with the wide ramp, and fails if the two code-64 offsets
differ by more than 1 nA. With every analog block extracted and the thermometer-coded
DAC, it printed, on 2026-12-25:

.. list-table::
   :header-rows: 1

   * - Seed
     - Code 64
     - Code 48 at 70 C
     - Code 64 again
     - Difference
   * - 1
     - 0.002015 uA
     - -0.158107 uA
     - 0.002015 uA
     - 0.0000 nA
   * - 2
     - 0.088205 uA
     - -0.068312 uA
     - 0.088205 uA
     - 0.0000 nA

Seed 1's code-64 offset equals the ``trim`` bench's own for its first sample in the
same run of ``make test``. Earlier
runs of the check, on the binary DAC (0.096001 and 0.064918 uA at code 64) and on its
first form (0.128709 and 0.050634 uA), also read no difference between the two code-64
runs.

In two scratch runs without ``ngbehavior=hsa``, seed 1 at code 64 read 110.821 nA both
with and without the ``alterparam`` and ``reset`` lines.

Observations
------------

- With the DAC at code 64 in the chain and every block extracted, the untrimmed offset
  over the signoff run's 30 samples reads mean +14 nA and sigma 73 nA (mean - 3 sigma
  -0.205, mean + 3 sigma +0.234 uA). The DAC itself adds nothing at code 64. The
  extracted blocks change which random numbers every device draws, so these are
  another set of draws than the schematic chain's (``doc/matching.rst``).

Not run
-------

The bench has run only at tt_1v80_27c, its rows' corner, and only the 250 kHz channel's
code is searched. The second channel's word and its rows come with that channel.
