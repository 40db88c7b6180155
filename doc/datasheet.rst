HURDL baseband channel
======================

HURDL is the baseband channel filter and data slicer of a 100 kb/s on-off-keyed wake-up
receiver, a SKY130 analog macro for 1.71 to 1.89 V and 0 to 70 C. The envelope
detector's current enters a current-mode Butterworth low-pass of about 250 kHz, Q of
0.707 and unity current gain, built from three identical ICCII+ conveyors. A current
slicer compares the filtered current with a 1 uA threshold, which a 7-bit DAC trims in
10 nA steps to null the channel's offset, and a small sequencer holds
the filter in power-down and raises data-valid once the filter has settled after
enable. In power-down the macro draws leakage only.

The filter is the three-ICCII+ low-pass of *New Current Mode Low-Pass Filter Using
Identical Single Output Current Conveyors* (A. M. Soliman), section 2. Its gain and Q
are ratios of one res_high_po unit, and its two integrating capacitors are MIM arrays.

Block diagram
-------------

::

                    +------------------------- biquad ---------------------------+
    iin  ---------->| x2   ICCII+ #2 --z2--> na (C1) --y1--> ICCII+ #1 --z1--> nb  |
                    |  ^        ^ y2                                  (C2, R3)   |
                    |  R1       +----------- x3 <-- ICCII+ #3 <--y3------ nb     |
                    |                        R4        | z3                      |
                    +-----------------------------------|-------------------------+
                           hold (na, nb to vagnd)       v iout
    ithr (1 uA) ------------------------------------> slicer -------------> data
                                                        ^ (summing node)
    trim_n[6:0] ----------------------------------> trim DAC (code - 64) x 10 nA
    en ----> bias (beta multiplier) --- vbn, vbp ---> conveyors, slicer, trim DAC
    en, clk, rst_n ----> sequencer ----> hold, dvalid

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - analog and logic supply, 1.71 to 1.89 V
   * - vss
     - supply
     - ground
   * - vagnd
     - input
     - 0.9 V analog ground, the return of every filter passive
   * - iin
     - input
     - envelope detector current, pushed in, 0 to 2 uA
   * - ithr
     - input
     - slicing threshold, 1 uA pushed in; it still flows through the macro to vss while
       en is low, so the reference is switched off with en
   * - trim_n[6:0]
     - input
     - threshold trim, static CMOS, offset binary: the threshold is
       ithr (1 + (code - 64)/100), so code 64 is no trim
   * - en
     - input
     - enable, asynchronous, active high
   * - rst_n
     - input
     - asynchronous reset of the sequencer, active low
   * - clk
     - input
     - 2 MHz sequencer clock, running in power-down too
   * - data
     - output
     - high while the filtered input exceeds the trimmed threshold, low in power-down
       and while the sequencer holds the filter
   * - dvalid
     - output
     - high once the filter has settled after enable

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typ
     - Max
     - Unit
   * - Supply
     - 1.71
     - 1.80
     - 1.89
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - Analog ground
     -
     - 0.9
     -
     - V
   * - Input current, peak
     - 0
     - 2
     -
     - uA
   * - Source impedance at iin
     -
     - 1 Mohm in parallel with 2 pF, both returned to vagnd
     -
     -
   * - Clock
     -
     - 2
     -
     - MHz

Operation
---------

With en low, the bias is off, the integrator nodes are held at vagnd, data is low and
the macro draws leakage from vdd and vagnd. The slicer's threshold diode has no
power-down cut, so ithr still flows through the macro to vss while en is low, and the
threshold reference is switched off with en. When en rises, the bias starts within
0.7 us, the sequencer synchronises en in two clock cycles, releases hold after three
more and raises dvalid after 16 gated cycles, 9.0 us after en at 2 MHz. The filter has
then settled to 1% for 2.2 us or more. data is held low while hold is high, which masks
the slicer's summing node as it charges after enable; between the release of hold and
dvalid it follows the input, so the receiver reads data only while dvalid is high.
en falling clears the sequencer at once, even for a pulse shorter than a clock.

Characteristics
---------------

Each figure names its run and whether it comes from the extracted chain, from a
schematic or from the model. In the extracted chain every analog block is drawn and
extracted by Magic (the biquad with its three conveyors, the bias, the slicer and the
trim DAC), and only the kit buffers and cells are the kit's transistor schematics. "signoff run" is
``signoff run signoff/hurdl.toml`` as ``make test`` runs it; its corners are tt
(1.80 V, 27 C), ss (1.71 V, 0 C, resistors and capacitors high) and ff (1.89 V, 70 C,
resistors and capacitors low). Min and max are over those corners unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 8 8 6 24

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run, netlist
   * - DC current gain
     - 1 uA DC in, loaded by the slicer
     - 0.994
     - 0.998
     - 1.000
     -
     - ``biquad_ac``, signoff run, extracted
   * - f0 (phase at -90 deg)
     - phase at -90 deg, untrimmed
     - 188.4
     - 234.8
     - 297.6
     - kHz
     - ``biquad_ac``, signoff run, extracted
   * - Q at the -90 deg phase
     - |H(f0)| / |H(0)| at the -90 deg crossing, the definition of the Q row
     - 0.720
     - 0.720
     - 0.727
     -
     - ``biquad_ac``, signoff run, extracted
   * - Q of a second-order fit
     - least-squares fit of the complex response from 100 Hz to 600 kHz to
       K w0^2 / (s^2 + s w0 / Q + w0^2)
     - 0.688
     - 0.688
     - 0.695
     -
     - ``biquad_ac`` (q_fit), signoff run, extracted
   * - Attenuation at 1 MHz
     - below the DC gain
     - 18.0
     - 22.5
     - 26.6
     - dB
     - ``biquad_ac``, signoff run, extracted
   * - Attenuation at 2 MHz
     - below the DC gain
     - 28.4
     - 32.0
     - 35.1
     - dB
     - ``biquad_ac``, signoff run, extracted
   * - Attenuation at 5 MHz
     - below the DC gain
     - 44.2
     - 48.3
     - 50.8
     - dB
     - ``biquad_ac``, signoff run, extracted
   * - Input-referred offset
     - untrimmed (code 64), tt, mean - 3 sigma, mean, mean + 3 sigma of 30 fixed-seed
       samples
     - -0.205
     - +0.014
     - +0.234
     - uA
     - ``offset``, signoff run, extracted
   * - Slicer hysteresis
     - trip points of the slicer alone
     - 24.8
     - 31.1
     - 35.6
     - nA
     - ``slicer_dc``, ``signoff run signoff/slicer.toml``, extracted slicer
   * - Input-referred noise
     - 1 Hz to 500 kHz, estimate from .noise
     - 4.12
     - 4.63
     - 5.51
     - nA rms
     - ``noise``, signoff run, extracted
   * - Input-referred noise, model
     - 1 Hz to 500 kHz, from the conveyor's .noise
     - 4.06
     - 4.64
     - 5.72
     - nA rms
     - ``model``, signoff run, model
   * - Least error-free peak input
     - 10^5 bits, slicer offset at the mean of the offset row
     - 1.030
     - 1.033
     - 1.039
     - uA
     - ``make ber``, model
   * - Least error-free peak input
     - as above, offset at mean + 3 sigma
     - 1.223
     - 1.227
     - 1.232
     - uA
     - ``make ber``, model
   * - Bit errors, 16-bit pattern
     - 2 uA peak, 100 kb/s
     -
     - 0
     - 0
     -
     - ``pattern``, signoff run, extracted
   * - Wake-up time
     - en to dvalid, a wake after power-down, 2 uA in
     - 8.99
     - 8.99
     - 8.99
     - us
     - ``wakeup``, signoff run, extracted
   * - Settling before dvalid
     - dvalid less the output's last entry into 1%
     - 2.27
     - 2.95
     - 3.84
     - us
     - ``wakeup``, signoff run, extracted
   * - Bias start-up
     - to 5%, from en and from a 100 us supply ramp
     - 0.59
     - 0.60
     - 0.63
     - us
     - ``startup``, signoff run, extracted
   * - Active supply current
     - enabled and settled, iin at 0 or 2 uA, the larger
     - 100.1
     - 130.9
     - 176.3
     - uA
     - ``supply``, signoff run (tt, ff) and ``signoff sim`` of ``supply`` (ss), extracted, logic as kit cells
   * - Power-down current
     - vdd and vagnd, clock running, iin at 0; the sequencer's cells are the kit's
       schematics without their layout capacitance, which the clock charges, so the
       figure is lower than the placed logic will draw
     - 0.073
     - 0.079
     - 0.116
     - uA
     - ``supply``, signoff run (tt, ff) and ``signoff sim`` of ``supply`` (ss), extracted, logic as kit cells
   * - Least loop phase margin
     - conveyor X loops in place and the slicer
     - 59.8
     - 66.2
     - 72.5
     - deg
     - ``stability``, signoff run, extracted
   * - Model f0 against the transistors
     - same corner
     - 1.46
     - 1.47
     - 1.53
     - %
     - ``model``, signoff run, model and extracted
   * - Data edges while hold is high
     - from the rise of en to the fall of hold, both wakes
     -
     - 0
     - 0
     -
     - ``wakeup``, signoff run, extracted
   * - Sequencer bench failures
     - Icarus, seeded random and directed cases
     -
     - 0
     - 0
     -
     - ``logic``, signoff run, RTL
   * - Sequencer unknown outputs after reset
     - Icarus
     -
     - 0
     - 0
     -
     - ``logic``, signoff run, RTL
   * - Sequencer flow violations
     - stock OpenROAD flow, sky130hd
     -
     - 0
     - 0
     -
     - ``flow``, signoff run
   * - Sequencer worst setup / hold slack
     - 2 MHz, 5% derate, slow and fast Liberty
     - 0.193 (hold)
     -
     - 4.313 (setup)
     - ns
     - ``flow``, signoff run

Typical is tt. The offset is read at tt alone, as its row is. The supply bench of the
signoff run ran at tt and ff, and the currents at ss come from one ``signoff sim
signoff/hurdl.toml supply --corner ss_1v71_0c`` run of the same tree. The active current is 122.4 uA at tt with no input. The model's
least error-free input sets the slicer at the offset that the row measured before the
trim DAC was added (mean +27 nA, mean +- 3 sigma -0.170 to +0.223 uA), with the
hysteresis of ``slicer_dc`` at that corner and the model's own noise; ``make records``
was not run again since.

Q is defined by the -90 deg reading, as the specification's row is. The fit reads lower
because the conveyors' lag above f0 tilts the phase, and the fit weighs the phase as
much as the magnitude. Above f0 the attenuation falls short of a second-order response
between 1 and 3 MHz, where each conveyor's X loop runs out of gain and its Z output
copies the stage's own Miller current. From 3 MHz up it falls again, to about -60 dB at
10 MHz; the model's note gives the model's own figures beside these.

Threshold trim
--------------

The trim DAC adds (code - 64) x 10 nA at ithr = 1 uA to the slicer's threshold. It is
mirrored from the slicer's threshold diode, so its step is a ratio of ithr. Its
magnitude is thermometer-coded, 64 equal PMOS units of 10 nA in an 8 x 8 array, so
every step adds or removes exactly one unit and the DAC is monotonic by construction.
Bit 6 chooses whether the magnitude is sourced into the summing node or sunk from it.
Code 64 drives nothing, so the untrimmed figures above carry none of the DAC's own
mismatch. The trim search (``doc/trim.rst``) finds each part's code at tt with two or
three short ramps. Figures come from the ``trim_dac`` bench on the extracted DAC at the
three corners and over 30 fixed-seed samples at tt, and from the ``trim`` bench over the
offset row's 30 samples with every block extracted, all in the signoff run.

.. list-table::
   :header-rows: 1
   :widths: 22 30 8 8 8 6 24

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run, netlist
   * - Step (LSB)
     - (code 127 - code 0) / 127, into the slicer's summing node
     - 9.85
     - 9.98
     - 10.16
     - nA
     - ``trim_dac``, signoff run, extracted
   * - Current taken away at code 0
     - magnitude
     - 0.631
     - 0.639
     - 0.650
     - uA
     - ``trim_dac``, signoff run, extracted
   * - Current added at code 127
     -
     - 0.621
     - 0.629
     - 0.640
     - uA
     - ``trim_dac``, signoff run, extracted
   * - Worst DNL
     - over the 127 steps, every step rising
     - +0.01
     - +0.03
     - +0.05
     - LSB
     - ``trim_dac``, signoff run, extracted
   * - Worst DNL under mismatch
     - tt, the worst step of each of 30 fixed-seed samples, every sample monotonic
     - -0.159
     -
     - +0.167
     - LSB
     - ``trim_dac``, signoff run, extracted
   * - Output at code 64
     -
     -
     - 0.024
     -
     - nA
     - ``trim_dac``, signoff run, extracted
   * - Settling from enable
     - to within 0.5 LSB, the later of codes 0 and 127
     - 3.50
     - 4.11
     - 4.69
     - us
     - ``trim_dac``, signoff run, extracted
   * - DAC supply current
     - enabled, the most over the 128 codes
     - 1.55
     - 1.66
     - 1.82
     - uA
     - ``trim_dac``, signoff run, extracted
   * - Trimmed offset
     - tt, mean - 3 sigma, mean, mean + 3 sigma of 30 samples
     - -0.010
     - -0.000
     - +0.009
     - uA
     - ``trim``, signoff run, extracted
   * - Drift after trim
     - the tt code at 0 and 70 C and at 1.71 and 1.89 V, the worst of the four,
       mean - 3 sigma, mean, mean + 3 sigma
     - -0.019
     - +0.003
     - +0.026
     - uA
     - ``trim``, signoff run, extracted

The drift is largest at 70 C in half the samples (mean +5.4 nA there). Without mismatch
the worst step is at code 64, where the sign changes hands between the source and the
sink. Under mismatch each step is one unit's error, and the worst step of any sample
stays within +-0.17 LSB.

.. figure:: trim_offset.png

   Input-referred offset at tt over 30 fixed-seed samples, at code 64 and at the code
   that the search keeps (``trim`` bench, signoff run, extracted chain).

.. figure:: trim_dnl.png

   DNL against code over 30 fixed-seed samples at tt and at the three corners
   (``trim_dac`` bench, signoff run, extracted DAC).

.. figure:: trim_drift.png

   Residual offset of the 30 samples at the tt code, at tt and at the ends of the
   temperature and supply ranges, with mean +- 3 sigma (``trim`` bench, signoff run,
   extracted chain).

Plots
-----

The plots are written by ``doc/plots.py`` from the runs that ``make test`` and
``make records`` leave in ``build/``.

.. figure:: ac_response.png

   Current gain at the three corners, extracted biquad with the bias, slicer and DAC as
   schematics (``model`` bench's own ``biquad_ac`` run in ``make records``, rerun after
   the stopband repair and not since the other blocks were drawn) and model.

.. figure:: pattern.png

   The 16-bit wake-up pattern at 2 uA peak, whole chain at tt with every block extracted
   (``pattern`` bench, signoff run).

.. figure:: offset_histogram.png

   Input-referred offset at tt: 100 channels of the model from 200 conveyor and slicer
   samples, and 30 samples of the whole chain (``make offset-spread``, run before the
   trim DAC was added and not run since).

.. figure:: ber.png

   Bit error rate against peak input through the model, at the offset row's mean and
   mean +- 3 sigma (``make ber``, run before the trim DAC was added and not run since).

.. figure:: noise.png

   Input-referred noise density of the filter, model from the conveyor's ``.noise``.

.. figure:: biquad_layout.png

   The drawn biquad, 291.8 x 365.9 um (``make layout-picture``).

.. figure:: bias_layout.png

   The drawn bias, 50.1 x 78.5 um (``make layout-picture``).

.. figure:: slicer_layout.png

   The drawn slicer, 82.6 x 94.6 um (``make layout-picture``).

.. figure:: trim_dac_layout.png

   The drawn trim DAC, 139.7 x 85.3 um (``make layout-picture``).
