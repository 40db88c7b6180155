HURDL baseband channel
======================

HURDL is the baseband channel filter and data slicer of a 100 kb/s on-off-keyed wake-up
receiver, a SKY130 analog macro for 1.71 to 1.89 V and 0 to 70 C. The envelope
detector's current enters a current-mode Butterworth low-pass of about 250 kHz, Q of
0.707 and unity current gain, built from three identical ICCII+ conveyors. A current
slicer compares the filtered current with a 1 uA threshold, and a small sequencer holds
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
    en ----> bias (beta multiplier) --- vbn, vbp ---> conveyors, slicer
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
     - slicing threshold, 1 uA pushed in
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
     - high while the filtered input exceeds ithr, low in power-down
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
     - 1 Mohm in parallel with 2 pF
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
the macro draws leakage. When en rises, the bias starts within 0.6 us, the sequencer
synchronises en in two clock cycles, releases hold after three more and raises dvalid
after 16 gated cycles, 9.0 us after en at 2 MHz. The filter has then settled to 1% for
3 us or more. data can pulse high for about 70 ns just after en rises, while the
slicer's summing node charges, so the receiver must ignore data until dvalid is high.
en falling clears the sequencer at once, even for a pulse shorter than a clock.

Characteristics
---------------

Each figure names its run and whether it comes from the extracted biquad (the drawn
biquad with its three conveyors, extracted by Magic, in a chain whose bias, slicer and
kit buffers are schematics), from schematics alone, or from the model. "signoff run" is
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
   * - Pole frequency f0
     - phase at -90 deg, untrimmed
     - 188.7
     - 235.1
     - 298.2
     - kHz
     - ``biquad_ac``, signoff run, extracted
   * - Pole Q
     -
     - 0.715
     - 0.715
     - 0.722
     -
     - ``biquad_ac``, signoff run, extracted
   * - Input-referred offset
     - tt, mean - 3 sigma, mean, mean + 3 sigma of 30 fixed-seed samples
     - -0.170
     - +0.027
     - +0.223
     - uA
     - ``offset``, signoff run, extracted
   * - Slicer hysteresis
     - trip points of the slicer alone
     - 26.1
     - 31.8
     - 33.2
     - nA
     - ``slicer_dc``, make test, schematic
   * - Input-referred noise
     - 1 Hz to 500 kHz, estimate from .noise
     - 4.13
     - 4.64
     - 5.52
     - nA rms
     - ``noise``, signoff run, extracted
   * - Input-referred noise, model
     - 1 Hz to 500 kHz, from the conveyor's .noise
     - 4.07
     - 4.66
     - 5.75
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
     - 3.00
     - 3.00
     - 4.53
     - us
     - ``wakeup``, signoff run, extracted
   * - Bias start-up
     - to 5%, from en and from a 100 us supply ramp
     - 0.56
     - 0.56
     - 0.59
     - us
     - ``startup``, signoff run, schematic
   * - Active supply current
     - enabled and settled, iin at 0 or 2 uA, the larger
     - 98.9
     - 129.4
     - 174.4
     - uA
     - ``supply``, signoff run (tt) and ``signoff sim`` of ``supply`` at the other corners, extracted, logic as kit cells
   * - Power-down current
     - vdd and vagnd, clock running, iin at 0
     - 0.072
     - 0.079
     - 0.114
     - uA
     - ``supply``, signoff run (ff) and ``signoff sim`` of ``supply`` at the other corners, extracted, logic as kit cells
   * - Least loop phase margin
     - conveyor X loops in place and the slicer
     - 62.7
     - 69.6
     - 76.3
     - deg
     - ``stability``, signoff run, extracted
   * - Model f0 against the transistors
     - same corner
     - 1.46
     - 1.46
     - 1.55
     - %
     - ``model``, signoff run, model and extracted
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

Typical is tt. The offset is read at tt alone, as its row is. The active and power-down
currents at ss and ff come from single ``signoff sim signoff/hurdl.toml supply`` runs
of the same commit. The active current is 120.7 uA at tt with no input. The model's
least error-free input sets the slicer at the offset that the row measures, with the
hysteresis of ``slicer_dc`` at that corner and the model's own noise.

Plots
-----

The plots are written by ``doc/plots.py`` from the runs that ``make test`` and
``make records`` leave in ``build/``.

.. figure:: ac_response.png

   Current gain at the three corners, extracted biquad (``model`` bench's own
   ``biquad_ac`` run) and model.

.. figure:: pattern.png

   The 16-bit wake-up pattern at 2 uA peak, whole chain at tt with the extracted biquad
   (``pattern`` bench, signoff run).

.. figure:: offset_histogram.png

   Input-referred offset at tt: 100 channels of the model from 200 conveyor and slicer
   samples, and 30 samples of the whole chain (``make offset-spread``).

.. figure:: ber.png

   Bit error rate against peak input through the model, at the offset row's mean and
   mean +- 3 sigma (``make ber``).

.. figure:: noise.png

   Input-referred noise density of the filter, model from the conveyor's ``.noise``.

.. figure:: biquad_layout.png

   The drawn biquad, 291.8 x 365.9 um (``make layout-picture``).
