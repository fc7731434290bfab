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

The gains near balance are taken from the slow sweep, not from a step. A step on TZ3 drives stage 2
with about 30 mV, where its gain has risen from 7.8 to about 9, and gains read there put the residue
at code 0 12 % lower.

Stages and their fits
---------------------

Each stage is described by its gain and its pole, and by how its output is loaded by the nodes around
it. For a released stage

.. code-block:: text

   tau dO/dt = A g - O + tau (f dg/dt + c dg'/dt)

with g its input, g' the next stage's input, A its gain and tau its pole. f is the feedthrough of the
pair's gate-drain capacitance and c the share of the output's capacitance that is Cc, so an output
loaded by a next stage in auto-zero (g' held) settles with tau, and one whose next input floats
settles faster. A stage in auto-zero holds its input with

.. code-block:: text

   dg'/dt = kz dO/dt - g' / tauz

and a floating input follows charge conservation, g2 = held + kc1 o1 + m2 o2, m2 being the Miller
share of stage 2's own output. ``model/autsac_model.py`` fits these with ``scipy.optimize``, each
against the measured inputs of its own record, and simulates them with ``scipy.signal``:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Parameters
     - Record
   * - A1, tau1, c1, f1
     - frames 8 minus 7 (stage 2 in auto-zero) and 9 minus 7 (stage 2 floating) together
   * - kz2, tauz2
     - frame 8 minus 7, g2 under o1
   * - kc1, m2
     - frame 9 minus 7, least squares of g2 on o1 and o2
   * - A2, tau2, c2, f2
     - frame 9 minus 7
   * - kz3, tauz3
     - frame 9 minus 7, g3 under o2

A fit that leaves an rms error above 2 % of its record's peak, or a record of fewer than 20 points,
stops the bench. One pole a stage is enough: on the schematic at tt the fits leave 0.1 % (stage 1,
both records at once), 0.07 % (stage 2) and under 1 % (the auto-zero loops). Stage 1's pole reads
9.0 ns on the schematic and 15.5 ns on the drawn chain at tt, and the fitted A1 agrees with the
sweep's within 1 %.

Frame 8 runs on past TZ2 at code 7, where stage 1 has settled. There the block run shows a push on
o1 that stage 1's equation does not explain: a drive r(t) o1 on its right-hand side that starts at
24 % of o1 on the schematic at tt and 13 % on the drawn chain and dies away within about 5 ns. It moves with the signal, since the frames are differences
with the same switching. The model takes it per unit of o1, r(t), from the release on, and applies
it at every code scaled by o1 at TZ2.

Residue of the test step
------------------------

The test step starts on g1 with its measured shape (frame 8's g1 per unit step, its first jump and
the pair's Miller kick included). Stage 1 responds with stage 2 in auto-zero until TZ2. At TZ2 the
model carries o1 and g2 on as they are, and from there simulates o1, g2, o2 and g3 together:

.. code-block:: text

   tau1 do1/dt - tau1 c1 dg2/dt = A1 g1 - o1 + r(t) o1(TZ2)
   dg2/dt - kc1 do1/dt - m2 do2/dt = 0
   tau2 do2/dt - tau2 f2 dg2/dt - tau2 c2 dg3/dt = A2 g2 - o2
   dg3/dt - kz3 do2/dt = -g3 / tauz3

so the part of stage 1's response still under way at TZ2 passes through both poles in cascade,
instead of being taken as a fresh step through the released stages. At TZ3 stage 3 keeps what it
holds and what stage 2 has still to do,

.. code-block:: text

   w = g3(TZ3) + kc2 (o2(end) - o2(TZ3))
   o2(end) = A2 (g2 - kc1 o1 - m2 o2 + kc1 A1 g1) / (1 - A2 m2),  at TZ3

and the threshold moves by -E w / (A1 kc1 A2 kc2 alpha), E being the test step on the stage-1 input
and the gains the sweep's.

Switch charge
-------------

The switches' own charge is read from frame 4 (code 4, no test step), each edge from 0.3 ns before
its release to 1 ns after. Each release steps its own stage input (E1 to E3, eq. 2.90 to 2.93), and
on the drawn chain the switch lines also kick the outputs around it: o1 by about 9 mV at TZ1 and o2 by
about 30 mV at TZ2 at tt, each decaying with its stage's pole. So the model takes the state after
stage 1's edge, lets it settle through stage 1 with stage 2 in auto-zero until TZ2, adds the jumps of
o1, g2, o2 and g3 over stage 2's edge, and lets that settle until TZ3 as above. Stage 3's own step,
less kc2 times its kick on o2, is only divided by the gain ahead of it (eq. 2.95). The result at each
code is added as its change from the default code, because the row compares with the readings
without the step at the default code.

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

``tests/test_model.py`` gives the model two stages of one pole, whose residue at a known release is
exp(-t2 / tau1) times the cascade's own remainder (with either pole the faster), a step released at
once that is not cancelled, a sign check, a release push of either sign, known switch charges on each
stage (an E2 that stage 3 cancels with stage 2's pole, a kick on o1 that stage 1 lets decay, a stage-3
step divided by the gain), poles, couplings and auto-zero loops recovered from synthetic records with
a fast and a slow pole in either order, fits to noise or to too few points, which must fail, a sweep
with lag, a known droop, an ideal ramp, a ramp with a known lag step and bend in either order, and
missing or garbled frames and readings, which must fail.
