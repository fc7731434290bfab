Error model
===========

The model predicts what the staggered auto-zero leaves uncancelled, from responses that ngspice
simulates for the channel's own blocks at the same corner, and is held to the transistors on the
test step's residue at three delay codes. It follows section 2.6 of the charge injection thesis
(M. K. Mayes, "Charge Injection Cancellation in Analog-to-Digital Converters", 1991): a step E_k left
on a stage's input when its switch opens (eq. 2.90 to 2.93) is amplified and cancelled by the next
stage's auto-zero, except the part of the response that arrives after the next stage is released,
which is what a delay shorter than the settling leaves behind (eq. 2.99). Stage 3 has no stage after
it, so its own step is only divided by the gain ahead of it (eq. 2.95).

``model/bench.py`` is the ``model`` bench of ``signoff/autsac.toml``. At each corner it runs the
block runs below, four threshold readings of the whole channel, and the model, and prints the
model's figures.

Block runs
----------

``benches/model_blocks.sp`` drives the stagger, the chain, the sampler, the bias and the latch (held
in reset) as the channel connects them, from the operating point in auto-zero, in twelve frames of
one release each:

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Frames
     - What the model takes from them
   * - 0 to 7
     - TZ1, TZ2 and TZ3 at codes 0 to 7, where azb1 to azb3 cross half of vdd; frame 4 also gives
       the step that each switch leaves on its stage input (E1 to E3)
   * - 8 minus 7
     - the test step on TZ1 at code 7: stage 1's response o1(t) and the stage-2 input g2(t) with
       stage 2 still in auto-zero, for 84 ns at tt
   * - 9 minus 7
     - a 5 mV pixel step once stage 2 is released: the stage-3 input g3(t) and o2(t) with stages 1
       and 2 released and stage 3 still in auto-zero
   * - 10
     - a slow sweep of the ramp by 22 mV each way with every stage released: the attenuation alpha
       and the gains A1, A2 and couplings kc1, kc2 near balance, each a slope fitted over the sweep
       down and up so that the lag cancels
   * - 11
     - a ramp over the whole input range at ten times the conversion's slope: the sampler's lag
       against the level

The leakage bench (``benches/leak.sp``) gives the worst current into a held input, and the noise
bench (``benches/noise.sp``) the stage noise from .noise. Cpix and Cc come from the MIM sizes in the
simulated netlist and the corner's capacitance per area.

The gains are taken from the slow sweep, not from a step. A step on TZ3 drives stage 2 with about
30 mV, where its gain has risen from 7.8 to about 9, and gains read there put the residue at code 0
12 % lower (2.57 against 2.91 mV at tt, on a trial run outside CI).

Residue of the test step
------------------------

For a unit step on the stage-1 input at the TSTEP edge, with stage 2 in auto-zero, the error that
stage 2 would hold if it were released t later is

.. code-block:: text

   held(t) = g2(t) + kc1 (A1 - o1(t))

the part of g2 that its auto-zero has not yet pulled back plus the part of stage 1's response still
to come. Stage 2 is released at t2 = TZ2 - TSTEP. What it already holds, g2(t2), is a step on its
input that stage 3's auto-zero cancels as stage 2's response settles, the same function scaled by
A2 kc2 / (A1 kc1). The rest of stage 1's response, A1 - o1(t2), reaches a stage-2 input that now
floats, so it follows the response with stages 1 and 2 released, frame 9's

.. code-block:: text

   passed(t) = g3(t) + kc2 (o2(end) - o2(t))

Stage 3 is released at t3 = TZ3 - TZ2, so the stage-3 input keeps

.. code-block:: text

   w = g2(t2) A2 kc2 / (A1 kc1) held(t3) + (A1 - o1(t2)) / A1' passed(t3)

per unit step, A1' being stage 1's gain in frame 9, and the threshold moves by
-E w / (A1 kc1 A2 kc2 alpha), E being the test step on the stage-1 input. The same sum over E1, E2
and E3 gives the switches' own residue at each code, which the model adds as its change from the
default code, because the row compares with the readings without the step at the default code.

A single time constant does not serve at code 0, where stage 2 is released about one release tau
after the step: the response opens with a jump through the pair's gate-drain capacitance and
bends over two poles, and nine tenths of the residue there comes from the part of stage 1's response
that arrives after TZ2, which settles faster once the stage-2 input floats.

Transistor readings and the row
-------------------------------

``benches/model_readings.spice`` reads the threshold of the whole channel, as the tztest bench does,
without the step at the default code 100 and with the step on TZ1 at codes 000, 010 and 100. The
readings at 010 and 100 are one fine pass about the first. The model row prints model minus
transistors at the three codes. The readings move in steps of 0.1 mV, so at codes 010 and 100,
where the residue is below 0.05 mV, the difference is the reading's rounding.

Full ramp, droop and noise
--------------------------

Over a full ramp each level decides where the ramp, lagging through the sampler, meets the pixel
level moved by the droop accrued since the ramp's start, and the code is the next strobe. The model
sweeps the input over the whole range in steps of 0.1 LSB, takes each code's transition level, and
gives INL against the line through the end points and DNL from the widths. The droop is the
leakage bench's worst current into every held input for a whole ramp of 20.48 us, I t / Cpix for a
stage-1 input and I t / (Cc A1 alpha) for a stage-2 input, so it bounds the droop from above.

The noise is an estimate: the stage noise from .noise, referred to the pixel, summed in power with
the kT/C of both stage-1 inputs, 2 kT / (alpha Cpix), taken with the model's alpha and Cpix.

Tests
-----

``tests/test_model.py`` gives the model stages of one pole, for which the residue is the step times
two exponentials, a step released at once that is not cancelled, a sign check, a known stage-3
injection, a sweep with lag, a known droop, an ideal ramp, a ramp with a known lag step and bend in
either order, and missing or garbled frames and readings, which must fail.
