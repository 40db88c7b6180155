Channel model
=============

The model in ``model/`` solves the biquad's nodal equations in s with three non-ideal
conveyors. Each conveyor obeys

   V_X - V_AGND = -beta(s) (V_Y - V_AGND) + r_x(s) I_X + v_os,   I_Z = alpha I_X + e_os

with both currents counted into the conveyor, I_X being the X stage's own current. The
X loop has one closed-loop pole w_p, and the Miller network (Cc with its two series
units) one zero w_z, so beta(s) = beta (1 + s/w_z) / (1 + s/w_p). The loop's gain falls
from its open-loop pole w_a on, so the X resistance rises with frequency,
r_x(s) = r_x (1 + s/w_a) / (1 + s/w_p). The rest of each conveyor is its port
admittances: c_x at X (the Miller capacitor and the stage's own drains, whose current
the X stage supplies along with the load's, so that Z copies it too), c_y at Y, and
g_z, c_z at Z.

Nothing in the model is fitted to the biquad's transistors. Every figure comes from the
``model`` bench's own runs at the corner that signoff gives, on the same extracted
netlists:

- ``benches/model_passives.sp``: one res_high_po_1p41 unit and one MIM unit of the
  biquad's sizes. The strings and capacitors are these units times the counts in the
  biquad's schematic (``cells/biquad.spice``), which LVS ties to the drawn biquad.
- ``benches/model_conveyor.sp``: the extracted conveyor at DC (beta, alpha, v_os, e_os),
  then in each of its three places at the operating point that 1 uA of input gives,
  driving its own load (its string, the source's 1 Mohm and 2 pF for conveyor 2, the
  drawn wiring and the next conveyor's Y). At 100 Hz and 250 kHz a volt on Y gives
  beta, alpha, w_p, w_z, c_x and c_y, a current pushed into X gives r_x and w_a, and a
  volt on Z gives g_z and c_z. Its ``.noise`` runs give each conveyor's X voltage noise
  and Z current noise.
- The drawn capacitance of na, nb, iin, x1 and x3, to ground and between them, comes
  from the extracted biquad, less what the conveyor cell carries on its own ports. A
  string's inner nets count at its top node, each weighted by the square of its share
  of the string's voltage, which is the string's admittance to first order.
- ``benches/biquad_ac.sp`` itself, on the extracted biquad, for the transistors' f0.

The model takes f0 where its own H(jw) falls through -90 deg, Q as ``|H(f0)| / |H(0)|`` and
K as ``|H(0)|``, as the ``biquad_ac`` bench does. Its noise is the conveyors' X and Z noise
and the strings' thermal noise, referred to the input and integrated from 1 Hz to
500 kHz. The Z noise that a conveyor's own X noise explains through its load is taken
out first, so that it is not counted twice.

Agreement with the extracted transistors
----------------------------------------

From ``signoff sim signoff/hurdl.toml model --corner CORNER`` (the runs of
``make records``); the same figures are printed by every ``signoff run``. Transistor
figures are the extracted biquad's ``biquad_ac`` response in the same run.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt 1.80 V 27 C
     - ss 1.71 V 0 C
     - ff 1.89 V 70 C
   * - f0, transistors (kHz)
     - 235.13
     - 188.67
     - 298.23
   * - f0, model (kHz)
     - 231.70
     - 185.92
     - 293.61
   * - model_f0 row, error (%), 5 at most
     - 1.46
     - 1.46
     - 1.55
   * - Q, model (transistors)
     - 0.690 (0.715)
     - 0.696 (0.719)
     - 0.696 (0.722)
   * - DC gain, model (transistors)
     - 1.003 (0.998)
     - 0.998 (0.994)
     - 1.006 (1.000)
   * - input noise to 500 kHz, model (chain's .noise), nA rms
     - 4.66 (4.6)
     - 5.75 (5.5)
     - 4.07 (4.1)
   * - conveyor pole / zero / open-loop pole
     - 0.90 MHz / 2.45 MHz / 42 kHz
     - 0.71 MHz / 1.89 MHz / 41 kHz
     - 1.19 MHz / 3.30 MHz / 44 kHz

The model reads Q 3.5% low and the gain 0.5% high at every corner. Its f0 reads 1.5%
low. The remaining error is in the conveyor's X resistance, whose real part rises with
frequency faster than the single-pole form gives (1.34 kohm against 0.8 kohm at
250 kHz, ss), and the model matches only its imaginary part.

The planted fault ``tests/faults/r2_string_short.patch`` types R2's string short in the
schematic only. The model then reads f0 7.6% from the transistors at tt, and signoff
checks that model_f0 catches it at every corner.

Above f0
--------

Above f0 the model attenuates more than the extracted biquad, by 3.5 to 5 dB at 1 MHz
and 8 to 10 dB at 2 and 5 MHz. The model's figures below are ``Biquad.response`` at each
corner, built from the ``model.json`` of ``signoff sim signoff/hurdl.toml model --corner
CORNER -j 2`` on the current layout. The transistors' figures are the ``biquad_ac``
bench's attenuations on the extracted biquad at the same corner. In these runs the
model's f0 error was 1.53, 1.53 and 1.63% at tt, ss and ff.

.. list-table:: Attenuation below the DC gain, model (extracted transistors)
   :header-rows: 1

   * - Frequency
     - tt 1.80 V 27 C
     - ss 1.71 V 0 C
     - ff 1.89 V 70 C
   * - 1 MHz
     - 26.7 dB (22.4 dB)
     - 31.4 dB (26.5 dB)
     - 21.5 dB (18.0 dB)
   * - 2 MHz
     - 40.7 dB (32.1 dB)
     - 44.3 dB (35.3 dB)
     - 36.1 dB (28.3 dB)
   * - 5 MHz
     - 55.9 dB (47.4 dB)
     - 57.6 dB (49.3 dB)
     - 54.2 dB (44.6 dB)

The conveyors' X loops fall through unity gain between 1.2 and 1.8 MHz (stability bench
at tt and ff). Above that, X no longer holds conveyor 2's input node: at tt the
extracted biquad's iin reads 23 kV per ampere of input at 2 MHz and 32 kV/A at 3 MHz,
where the model gives 10 kV/A and 9 kV/A. The model's X resistance is the single-pole
form, which levels off at r_x w_p / w_a, about 12 kohm, while the transistors' keeps
rising up to about 3 MHz.

Every X stage supplies the current of its own c_x as well as its load's, and Z copies
both. The model has this term, and at x3 it gives the transistors' current gain,
``|1 + j w c_x R4|`` = 1.56 at 2 MHz against 1.57 for conveyor 3 in place (a probe copy
of the schematic ``biquad_ac`` run at tt). At iin, though, the model's low voltage
understates what Z2 carries into na, so the model falls faster than a second-order
response above 1 MHz, and the transistors slower. Fitting the X resistance at more than
one frequency would give the model this path. It would need new sweeps in
``benches/model_conveyor.sp`` and would move the passband figures that the records use,
so we have left it out.

The model has no node at iout, so it leaves out any coupling from iin to the output. The
drawn biquad keeps vagnd between the two, and 0.1 fF is left between them.

Long records
------------

Both records are make targets outside CI. They were run once, with the results below,
on the commit that adds this note. Build products are in ``build/records/``.

Bit error rate against amplitude
   ``make ber`` runs the ``model`` bench and the ``slicer_dc`` bench at tt, ss and ff,
   then sends 10^5 seeded OOK bits (seed 1) at 100 kb/s through the model's
   zero-order-hold equivalent, ten samples a bit. The model's own output noise is added
   as a seeded record shaped from its density up to 500 kHz. The slicer has the 1 uA
   threshold, the hysteresis of ``slicer_dc`` at that corner (31.8, 26.1 and 33.2 nA
   at tt, ss and ff) and an offset of the offset row's mean - 3 sigma, mean and
   mean + 3 sigma (-0.170, +0.027 and +0.223 uA, 30 samples, extracted biquad).
   Each bit is read once, at the sample where the noiseless eye is widest, which
   stands for a receiver whose bit clock is recovered perfectly. The slicer's own
   noise and the noise of the envelope detector ahead are not in the record.

   .. list-table::
      :header-rows: 1

      * - Offset
        - Least error-free peak input, tt
        - ss
        - ff
      * - -0.170 uA
        - 0.839 uA
        - 0.837 uA
        - 0.846 uA
      * - +0.027 uA
        - 1.033 uA
        - 1.030 uA
        - 1.039 uA
      * - +0.223 uA
        - 1.227 uA
        - 1.223 uA
        - 1.232 uA

   The bit error rate falls from 0.5 to zero within about 10 nA of input at every
   corner and offset, because the output noise is only 2.3 to 3.0 nA rms after the
   filter. The error-free amplitude is the threshold plus the offset and half the
   hysteresis, over the DC gain, plus about 7 nA. The pattern's 2 uA peak is 0.77 uA
   above the worst of them. Swept with 1 nA steps over +-20 nA around the upper trip
   point, so the curve's lower end at ss lies below the sweep.

Offset spread
   ``make offset-spread`` runs 200 fixed-seed mismatch samples of ``iccii_dc`` (on the
   schematic, since it probes devices) and of ``slicer_dc``, and the whole chain's
   ``offset`` bench with 30 samples, all at tt. Channel k takes conveyor samples k and
   k + 100 as conveyors 2 and 3 and slicer sample k, and the model solves its DC
   offset, so the 200 conveyor samples give 100 channels.

   .. list-table::
      :header-rows: 1

      * - Offset at tt
        - Samples
        - Mean
        - Sigma
        - Mean - 3 sigma
        - Mean + 3 sigma
      * - model
        - 100
        - -0.037 uA
        - 0.070 uA
        - -0.248 uA
        - +0.174 uA
      * - whole chain, transistors
        - 30
        - +0.027 uA
        - 0.066 uA
        - -0.170 uA
        - +0.223 uA

   The spreads agree within 7%. The means differ by 0.064 uA. Most of it was the slicer
   bench's own error: its 20 Mohm from the summing node to ground sank about 34 nA that
   the ramp did not count, so its trip midpoint read -0.047 uA where the slicer trips
   near +0.002 uA in the chain (``doc/matching.rst``, The mean). The bench now counts that
   current; this record was not run again. The model's nominal offset adds -0.009 uA.
   Both put the span from mean - 3 sigma to mean + 3 sigma near 0.4 uA (model 0.42,
   transistors 0.39), the whole width that the stretch goal of +-0.2 uA allows, so the
   stretch goal is out of reach without a smaller spread
   (``doc/attempts/offset_stretch.rst``).
