Design failures
===============

Each entry is a failure met while the first cut of the channel was built, with its cause and the fix
that is now in the design. Figures are from ``signoff sim`` runs of the named bench at the named corner.

Gain stage too slow to release
------------------------------

The first stage drew its load current through a weak-inversion diode alone, which gave a gain of 15 to
20 and a release time constant of 11 to 13 ns at ss_hot (chain bench). The stagger would then have
needed more than the 400 ns release phase at code 7. The diode now carries about 1 uA of the 2.5 uA
branch in moderate inversion, the pair is w = 2 um, and Cc is 50 fF, which gives gains of 5.2 to 7.1
and tau_rel under 10 ns at every corner.

Held stage inputs pulled towards vdd
------------------------------------

With a stage fully steered, the current source on its off side pulled that output to vdd, and Cc lifted
the held input of the next stage until its off PMOS switch conducted. Anti-parallel lvt PMOS diodes
(w = 0.42 um, l = 0.6 um) between the outputs now take that current. A narrower clamp leaked too little
and a shorter one cut the ff_hot gain below 5. The chain bench prints the held margin at the end of a
window, and the fullramp bench prints it over a whole ramp near code 1000.

Auto-zero switch leakage at ff_hot
----------------------------------

Even with the clamp, a fully steered stage holds its high output only about 0.2 V below vdd, and that
voltage sits across the off PMOS half of its own auto-zero switch. With lvt PMOS halves the leak
bench read about 4 nA into the held input at ff_hot, which droops 100 fF by several millivolts over a
20 us ramp. The PMOS halves are now standard threshold, and the same bench reads a few pA (the
held_leak row gives the figure of the last run).

NMOS switch halves without overdrive at ss_cold
-----------------------------------------------

At ss_cold the auto-zero level leaves the PMOS switch halves with little overdrive, so the NMOS halves
must carry the loop. At the minimum length the lvt NMOS threshold is about 0.85 V with body effect and
the switch barely conducted. The threshold of this device falls with length (reverse short-channel
effect), to about 0.68 V at l = 1 um, so the NMOS halves were drawn 1 um long. That still left both
halves off at ff, 1.62 V, -40 C (see the switch dead zone below), and the NMOS halves are now native.

Tail current source and the corner levels
-----------------------------------------

A tail drawn at l = 2 um like its reference held its current over temperature, which left the
auto-zero level too low at ss_cold (tail headroom and switch overdrive) and too high at ff_hot (g1p
ceiling). At l = 0.5 um the tail runs at a lower inversion level, so its current falls when cold and
rises when hot, which moved the auto-zero level the right way at both ends. A longer diode load and a
larger pair were tried first and each cost gain at ff_hot. That tail made the diode current a
difference of two unmatched currents, and it was replaced (see the entries on the stage bias below).

Stage 3 load on the chain bench
-------------------------------

The chain bench first loaded stage 3 with a fixed 10 fF in place of the latch, which overstated the
conversion time constant of the last stage. The bench now loads stage 3 with the latch preamplifier
itself.

Operating point not saved
-------------------------

A ``.save`` placed ahead of the operating point dropped the internal nodes from the transient, so the
auto-zero levels read as zero. The saves now come after the analysis that needs them.

Delay cells slow at code 0
--------------------------

A fixed 5 fF on each delay capacitor node made code 0 about 16 ns, far above one tau_rel. The fixed
capacitor was removed and the code capacitors alone set the delay.

Delay cells drew 3 uA
---------------------

Each delay cell had its own ramp source. The two ramps never charge together, so one source is now
shared and steered to vss while both cells idle, which keeps pbias undisturbed during the releases.

Slow return to auto-zero
------------------------

A NOR output stage in the delay cell made the return of TZ2 and TZ3 to auto-zero slow. Rising edges now
pass the delay almost undelayed.

Misleading Schmitt trigger sweep
--------------------------------

A DC sweep of the Schmitt trigger showed no hysteresis because the sweep follows one branch. Its
thresholds are now read from a slow transient ramp up and down.

Latch kickback pumped charge onto stage 3
-----------------------------------------

With the strong-arm latch fed straight from stage 3, each strobe pulled the stage-3 output down by
0.5 V and each reset pushed it 0.1 V above vdd. The held stage-3 inputs drifted by about 2 mV a clock,
and every code read 5 to 6 counts low at tt (convert bench, code errors -5.6 to -5.3 LSB). The latch now
has a small diode-loaded NMOS preamplifier in front of the strong-arm pair, and the same run gives 0.4
to 0.7 LSB.

Sampler switches off at mid-rail at ss_cold
-------------------------------------------

The first sampler used minimum standard-threshold transmission gates (0.42/0.15) for S1, S2 and their
twins. At ss, -40 C and 1.62 V both halves of such a gate are nearly off between 0.7 V and 0.9 V, the
NMOS by its body effect and the PMOS by its threshold: a DC sweep of the pair gave 230 kohm at 0.7 V
and 3 Mohm at 0.8 V. BPP then lagged the pixel in auto-zero and the ramp in the count phase by tens of
millivolts, and the lag moved with mismatch. The offset bench at ss_cold with 30 mismatch samples read
from -32 mV to +33 mV (sigma 17 mV), while the other corners stayed within 1.1 mV. The sampler bench
tested only a pixel level of 0.2 V and so missed it. The switches are now low-threshold halves 2 um
wide (NMOS l = 0.5 um, PMOS l = 0.35 um), under 10 kohm at every level at ss_cold. The sampler bench
steps the pixel over six levels from 0.1 V to 1.2 V and prints the ramp lag. At ss_cold the old
switches read a settling error of 86.5 mV at 0.75 V and a ramp lag of 20.2 mV; the new ones read 0 mV
and 0.13 mV. The offset bench at ss_cold with 30 samples now reads -2.23 mV to -0.76 mV as mean
plus or minus 3 sigma (sigma 0.245 mV).

Latch too slow to regenerate at 1.62 V and -40 C
------------------------------------------------

The whole-channel sign-off run failed the psrr row (offset change over supply) at ss_cold and ff_cold (the offset at 1.62 V and
-40 C was 1.2 to 3.8 mV lower than at 1.98 V), the temperature row at ss_hot (whose cold reading is at
1.62 V) and the delay bench at ss_cold, which found no decision. Internal nodes of an offset reading at
ss_cold without mismatch showed the chain crossing zero at the right ramp level at both supplies, but
at 1.62 V the latch returned 1 only when stage 3's outputs were 0.65 V apart, three strobes later
(88 mV at 1.98 V). The strong-arm's cross-coupled pair was standard-threshold, and Vtn + \|Vtp\| of
about 1.6 V at ss and -40 C left it almost no regeneration at 1.62 V. The latch bench had missed it:
it ran its inputs at a common mode of 1.2 V, not at the chain's auto-zero level, and no row read it,
so it was not run in the sign-off. The cross-coupled pair and the preamplifier loads are now
low-threshold; the latch bench runs at input common modes of 0.75 V and vdd - 0.4 V, and the row
``latch_decision`` holds its decision time to the architecture's 5 ns. With 1 mV at the latch the
bench reads 4.46 ns at ss_cold and 2.32 ns at tt.

g1p ceiling read 100 mV short
-----------------------------

The chain bench printed the g1p margin as vdd minus 0.1 V minus the peak, while its row holds vdd
minus the peak to 100 mV, so the budget was counted twice and ff_hot read 3.9 mV at VPIX 0.1 V below
range. The bench now prints vdd minus the peak, and the same run reads 103.9 mV there (138.7 mV at
code 1023).

Test-step interval missing at ss_cold
-------------------------------------

The stagger bench took the stage-1 switch-off time from the PMOS half's threshold crossing. At ss_cold
that half has a negative overdrive in auto-zero (-318 mV on the chain bench), so its gate never
crosses the level and the measure failed, which voided the run. The bench now counts each half only
where it conducts in auto-zero and prints no interval when neither does. At ss_cold the NMOS half
alone gives 0.82 ns from switch off to the TSTEP edge.

Testbench faults
----------------

- Icarus refuses to restart a VVP simulation in the same ngspice process, so the convert bench cannot
  ``reset`` between conversions. The logic now runs back-to-back conversions in one transient, started
  by pulses on ``start``.
- A vector made after a transient belongs to that transient's plot and is gone after the next one. The
  reading benches make every vector that must persist in the constant plot before the first transient.
- The temperature of the first analysis must be the corner's, so the temperature-drift bench reads at
  the corner's own temperature first, then at -40 C and 105 C.
- Two runs of the same bench at once share one run folder and overwrite each other's files, so each
  bench runs alone.

Diode current set by a threshold difference
-------------------------------------------

With the tail 0.5 um long against a 2 um reference, the tail current followed the difference of two
thresholds, and the diode current, half the tail less the PMOS source, was a small difference of two
unmatched currents. Thirty mismatch samples of the auto-zero operating point at ss_cold gave diode
currents of 0.31 to 0.96 uA (sigma 25 %) and a tail headroom of 47 to 161 mV. Every copy of the
reference now has the reference's length (NMOS 2 um, PMOS 4 um) and is ratioed by width, and the chain
bench prints the diode current and each stage's headroom, which rows hold over 10 samples at ss_cold.

No auto-zero level window at a fixed diode current
--------------------------------------------------

A ratioed tail holds the diode current near 0.9 uA at every corner, so the auto-zero level no longer
moves the right way with temperature. The first cut's diode (w = 0.6 um, l = 1 um) with alpha 0.348
then gave 90 mV of tail headroom at ss_cold and 13 mV of g1p margin at fs, 1.98 V, 105 C (DC sweep of
one stage in auto-zero at each corner). Four changes were tried, each on the chain bench at eight
corners and with 10 mismatch samples at ss_cold:

- Diode w = 1 um, l = 2 um, whose VSG changes less from cold to hot, and a 12 um capacitor from each
  g1 node to vss (alpha 0.31). Headroom 109 mV at ss_cold, but 91.8 mV in one sample, and a diode
  current sigma of 9.7 % from the 2 um PMOS mirrors.
- PMOS mirrors 4 um long (16 um2 of reference), 14 um capacitors (alpha 0.28), diode w = 1.2 um. The
  spread fell to 6.5 %, but the gain at fs_hot fell to 4.79 through the swing clamp's conductance, and a
  1 um clamp brought it to 5.36 at the cost of a conversion tau of 5.05 ns at ss_hot, set by the
  diode's gate area on the output.
- The same at 1.5 times the stage current, for speed. The pair ran denser and the gains fell to 4.5
  to 4.9.
- Diode w = 0.9 um, l = 1.5 um and a 1.2 um clamp, now in the design: headroom 136.7 mV at ss_cold and
  at least 124.2 mV in every sample, g1p margin at least 112.9 mV (fs_hot), gains at least 5.10 (ff,
  1.62 V, 105 C) and a conversion tau of 4.6 ns at ss_hot. A 2 um clamp added only 0.04 to the gain and
  cut the held margin at fs_hot to 87 mV, and a larger pair (5.6/0.5 um) added 16 mV of headroom but
  cost 0.6 of gain through the coupling loss, so neither was kept.

Switch dead zone at ff, 1.62 V, -40 C
-------------------------------------

At that crossing the auto-zero level sits near 0.97 V, where the standard PMOS half has -123 mV of
overdrive and the lvt NMOS half, 1 um long, -2 mV (chain bench), so each loop closes only through
subthreshold conduction. On the first cut this crossing raised the release tau by 44 % (design
review, R17). The NMOS halves are now the native nfet_03v3_nvt, whose threshold stays
within 0.1 V of zero with 0.95 V of body bias, so they are on in auto-zero at every corner and
crossing. The PMOS halves stay, standard threshold, against leakage at ff_hot. At l = 0.5 um a native
half let a steered stage leak 5.4 pA into its low held input at ss_hot (leak bench), over the 5 pA of
the held_leak row. At l = 0.9 um, the longest that the kit's native model covers, it leaks 1.3 pA,
and 0.7 um of width keeps the on-resistance low enough that the default delay stays above 5 release
tau in every mismatch sample at ss_hot (5.22 at w = 0.42 um, 5.48 at 0.7 um).

False early decision in TZ1 mode at ss_cold
-------------------------------------------

With the ratioed stage, tztest at ss_cold read a TZ1 shift of 2.0 mV (tz_ratio 8.85 %), while the old
stagger against the same stage read the same 2 mV. The fine pass of the TZ1 reading decided at its
second strobe, 2 mV above the true crossing. A probe of the chain nodes showed the cause. The ramp
moves 0.5 V to its window start 50 ns before strobe 0, every stage saturates and then recovers, and
the off-side PMOS source of each stage leaves triode and returns its channel charge to pbias. With
0.5 pF of source gates on a 2 uA diode, pbias took about 50 ns to recover, so the source currents and
the output common mode moved during the first strobes. In TZ1 mode stage 1 holds a 44 mV output
offset (the stored test step), which turns that common-mode disturbance into a differential one, and
stage 3 dipped 28 mV negative at the second strobe. The PMOS reference now runs at 8 uA, as four unit
instances, and the same probe keeps stage 3 at least 240 mV positive there. tztest at ss_cold and tt
then reads a TZ1 shift of 0 mV.

One wide device against four units
----------------------------------

The first cut of the faster PMOS reference used one 64 um NMOS and one 16 um PMOS. Every source
current rose by about 0.2 uA against the 16 um reference it copies, the diode current fell from 0.75
to 0.50 uA at ss_cold and the g1p margin at fs_hot fell to 74 mV (chain bench). The reference is now
four instances of the unit devices, and the chain bench reads the same levels as at 2 uA.

Delay cell first cuts
---------------------

The delay cell that follows the load's gm took several cuts (stagger and short stagger benches):

- Switching the discharge sink off let its drain collapse, and at release its channel charge pulled
  the ramp down 41 mV. The sink is now steered to vdd during auto-zero, so its drain never collapses.
- Starving only the Schmitt trigger's pull-down let its feedback device, fed from vdd, hold the inner
  node up. The trip point sat near vdd and one delay ran 110 ns long. The whole pull-up side is now
  starved, feedback included, and the pull-down uses low-threshold devices.
- A cascode bias stack under the copy of the diode current left the copy PMOS 0.24 V at ss_cold,
  1.62 V. The copy ran 11 to 15 % low and the default delay read 30 % high there. The stack was removed.
- Unselected capacitor plates left floating moved the ss_cold delay by 8 %. Tying them to the ramp
  brought code 0 to 1.15 to 1.36 release tau at every corner (it was 1.07 to 2.0).

Release tau read short at ss_cold
---------------------------------

The stagger bench fitted tau_rel between the 50 % and 90 % points of stage 1's release response,
against its value just before TZ2. At ss_cold the response overshoots by about 2 % while stage 2's
loop settles, so that final value was wrong and tau_rel read 10 % short. Both stagger benches now fit
three equally spaced points between 40 % and 80 %, which need no final value.

Stability bench with copied switches
------------------------------------

The stability bench closes each loop through a replica of the auto-zero switch pair, and the replica
still had the lvt NMOS halves after the stage moved to native ones. At ff, 1.62 V, -40 C it read a
phase margin of 61.1 degrees through a replica that barely conducted. With the replica following the
stage, every corner and crossing reads 96 degrees or more. The noise bench copies the input capacitors
in the same way and was brought up to date with them.

Testbench faults met while shortening the reading benches
---------------------------------------------------------

- At a print step of 1 ns or 0.5 ns, which also caps ngspice's time step, the latch's regeneration
  was integrated too coarsely. It decided 1 with +10 mV on the stage-3 outputs and 0 with -8.8 to
  -18.3 mV. A testbench source now puts a breakpoint every 0.4 ns for 8 ns after each strobe, and the
  fine passes run at 0.5 ns.
- A pacing breakpoint fell at the same instant as a corner of a start pulse in the convert bench, and
  ngspice stopped at 7.635 us with a time step too small. The pacing now starts 0.25 ns before each
  strobe, and the convert bench does not use it.
- The TZ test took a reading's test step as valid only if TSTEP started above 0.9 vdd, which a step
  from VREF never does, so tztest failed at every corner. The high level is now taken as above half
  of vdd.
- The full-ramp run ended at 25.0 us, at strobe 1002, so a full-ramp code above about 1001 would have
  read as no crossing. It now runs to 25.46 us, past the last strobe.
- Not fixed: the delay figure moves by up to 3 ns with small changes of the simulation that leave the
  circuit alone. A time step of up to 1 ns in the auto-zero phase, taken alike in the threshold pass
  and every phase trial, moved the worst delay by -0.57 ns at fs_hot, -1.15 ns at ss_hot and +3.12 ns
  at ff_cold. Its cause is not shown. The threshold pass reads the threshold to 0.05 mV, which the
  ramp crosses in 1 ns, and the phase at which the decision slips is found against that reading; but
  3 ns is 0.15 mV, more than that step, and the threshold pass and the trials settle alike until the
  ramp moves. A threshold taken from the stage-3 output's zero crossing on a held input would remove
  the first part. The CI figure, 37.09 ns at fs_hot, has 2.9 ns of margin.

The drawn chain's wiring slows the stages
-----------------------------------------

The stage and layout that followed are in The drawn stage as clusters and The stage re-sized for its
drawn wiring below; the chain's extraction is still kept out of ``signoff/autsac.toml``
(``signoff/pending``, ``chain_layout``).

The schematic carried 1 fF of estimated wiring on each later stage input (2 fF on the stage-1 inputs)
and none on the stage outputs. The drawn chain has about 13 fF of wiring on each stage-2 and stage-3
input and 23 to 33 fF on each stage output. Part of it multiplies: about 2 fF couples each input to
the opposite output of its own stage, which the stage's gain turns into a Miller load, and about 7 fF
couples the two outputs of a stage to each other, a load that a differential signal sees twice. The
coupling loss into each stage deepens and every stage settles about twice as slowly.

Three layouts were drawn and extracted (Magic through ``signoff extract``, capacitance only), each
with the channel's benches run at tt on its extraction. The first two were drafts of the layout
script that were not kept.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Layout
     - Wiring on the stage-2 input
     - Wiring on a stage-1 output
     - Gains 1 and 2 at tt
     - Decision delay at tt
     - Default delay over tau_rel at tt
   * - Three stages side by side over one shared channel, the capacitors in one row below them
     - 37.9 fF
     - 45.0 fF
     - 3.16, 3.90
     - not run
     - not run
   * - Stages stacked, each coupling capacitor over the stage that it feeds, the switches beside the
       input pair
     - 20.3 fF
     - 41.8 fF
     - 3.47, 3.21
     - 53.27 ns
     - not run
   * - The same with the rails on the channel side, every via at the channel end of its stripe, the
       pair's drains routed away from its gates and a free pitch beside each differential track
       (``layout/autsac_chain.tcl`` now)
     - 13.3 fF
     - 33.1 fF
     - 4.28, 4.01
     - 48.88 ns (53.76 ns at fs_hot)
     - 3.50

On the last layout, at tt, the channel's other figures hold on the extraction: tz_ratio 1.46 % and
tz3_shift 20.5 mV (tztest), a code error of 2.4 to 2.7 LSB with a release margin of 2.26 (convert)
and a residual offset of -0.198 mV in two mismatch samples (offset). The chain configuration reads
the stage gains on it at every corner: 3.84 to 4.47 for stage 1 and 3.60 to 4.20 for stage 2, against
5. These runs are ``make drawn`` (``signoff sim benches/drawn.toml``) and ``signoff run
signoff/chain.toml`` on the files of commit 8a20206.

The same runs at every corner, on the files of commit 8ce5af8 (the same layout, with the delay
bench's trials of 16 clocks), gave a decision delay of 45.72 ns (ff_cold) to 54.52 ns (ss_hot)
against 40 and a default stagger of 3.27 (ff_cold) to 3.66 (ss_hot) release tau against 5, while
tz_ratio held at 0.44 to 2.19 % and tz3_shift at 18.3 to 22.7 mV, at every corner and at the
crossings of supply.

About half of the coupling between the two outputs of a stage comes from its clamps, each in a well
of its own on one output: a Magic extraction of the same layout without them (not kept, outside the
sign-off) read the output-to-output capacitance at 53 % of that with them, and the total on an output
at 83 %.

The fix was sought first in the stage's sizes, and none was found. The second layout's loads, lumped
(20 fF on each later stage input, 40 fF on each output), had given its figures within a tenth
(stage-1 gain 3.60 against 3.47 at tt). The third layout's loads were then lumped more closely: on each
stage output 12 to 16 fF to vss and 6.1 to 7.4 fF to the other output; on each later stage input 7 fF
to vss, 1.7 fF to its twin, 1.4 fF to the opposite output of its own stage, 0.5 fF to the output on
its own side and 2.5 fF beside its coupling capacitor; 40 fF more to vss on each stage-1 input. At
the present sizes they gave gains of 4.49 and 4.28, a conversion time constant of 8.42 ns at tt and a
decision delay of 50.25 ns at fs_hot, against 4.28, 4.01, 8.66 ns and 53.76 ns on the extraction, so
they are a little optimistic. Each variant below is a copy of the stage and chain with the lumped
loads, not kept, run with ``signoff sim`` of the chain and stage bias benches (and of the delay
bench where a figure is given); "widths times k" scales the tail, pair, sources, diodes and clamps
together, which keeps every current ratio and the auto-zero level to first order.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Variant, with the lumped loads
     - Gains 1 and 2 at ff_hot (at least 5)
     - Conversion tau at ff_hot
     - Decision delay at fs_hot (at most 40 ns)
     - Tail headroom at ss_cold (at least 100 mV)
     - Stage current at ss_cold
   * - Present sizes, Cc 50 fF
     - 4.06, 3.83
     - 8.64 ns
     - 50.25 ns
     - 136.7 mV
     - 14.0 uA
   * - Cc 100 fF
     - 5.08, 4.67
     - 9.47 ns
     - not run
     - 136.7 mV
     - 14.0 uA
   * - Cc 100 fF, sources 3.6 um (less diode current, more gain)
     - 5.47, 4.88
     - 10.00 ns
     - not run
     - 153.7 mV
     - 14.0 uA
   * - Widths times 1.5, Cc 100 fF
     - 4.62, 4.51
     - 7.41 ns
     - not run
     - 117.3 mV
     - 20.9 uA
   * - Widths times 2, Cc 100 fF
     - 4.27, 4.23
     - 6.15 ns
     - not run
     - 103.3 mV
     - 27.8 uA
   * - Widths times 2.5, Cc 100 fF
     - 4.01, 3.99
     - 5.38 ns
     - 40.69 ns
     - 96.4 mV
     - 34.7 uA
   * - Widths times 2.5, the pair at 6 um, Cc 100 fF
     - 4.32, 4.30
     - 5.16 ns
     - 39.97 ns
     - 79.3 mV
     - 34.4 uA
   * - The schematic without drawn wiring, present sizes
     - 5.32, 5.32
     - 4.11 ns
     - 37.36 ns
     - 136.7 mV
     - 14.0 uA

The stage's conversion time constant is its gain times the capacitance that it drives over the pair's
gm. More current with wider devices divides only the wiring's share of that capacitance, while the
pair's gate capacitance grows with its width and deepens the coupling loss, which a larger Cc buys
back at the price of the release tau (about twice as long at 100 fF) and so of the stagger's delays.
At 2.5 times the stage current, 35 uA of the 60 uA that the whole channel may draw at typical, the
lumped loads still gave 40.69 ns at fs_hot, where they read 3.5 ns under the extraction, and missed
the gains by a fifth and the tail headroom by 4 mV. Re-sizing alone therefore does not meet the extracted rows: the drawn
stage must carry less wiring on its outputs and inputs. With every lumped load halved, the same runs
gave 44.31 ns at fs_hot at the present sizes; 100 fF coupling capacitors then met the gains (5.61 and
5.46 at ff_hot) at 44.59 ns, and twice the widths with them met the delay (38.71 ns) at gains of 4.56
and 4.55 with the 103 mV of headroom of that scaling. So halving the wiring is not enough either, and
the delay, the gains and the headroom together need both less wiring and a stage whose gain costs
less capacitance per unit of gm.

A fourth attempt took the remaining ideas on the same lumped loads: diode loads of a shorter channel
(0.42/0.7 um, the same width over length as 0.9/1.5 um, with a fifth of the gate area on the output),
and a layout that these loads stand for only if it is drawn: the coupling from each later stage
input to the opposite output of its own stage cut from 1.4 fF to 0.3 fF (a shield between them), and
the coupling between the two outputs of a stage halved (the clamps in the loads' own well). Each
line below is a copy of the stage and chain, not kept, run with ``signoff sim`` of the chain, stage
bias and delay benches on the files of commit 6b2a95b; "widths times k" is as above, except that the
pair keeps its 4 um where the line says so.

.. list-table::
   :header-rows: 1
   :widths: 36 14 14 12 12 12

   * - Variant
     - Gains 1 and 2 at ff_hot (at least 5)
     - Conversion tau at ff_hot
     - Decision delay at fs_hot (at most 40 ns)
     - Tail headroom at ss_cold (at least 100 mV)
     - Stage current at ss_cold
   * - Shorter diodes alone, the drawn loads as extracted
     - 3.84, 3.71
     - 7.88 ns
     - not run
     - 130.5 mV
     - 14.0 uA
   * - Present sizes, Cc 100 fF, the shielded layout
     - 5.58, 5.31
     - 8.64 ns
     - 48.35 ns
     - 136.7 mV
     - 14.0 uA
   * - Widths times 1.5, shorter diodes, Cc 100 fF, the shielded layout
     - 4.84, 4.81
     - 6.05 ns
     - 41.80 ns
     - 132.5 mV
     - 21.0 uA
   * - Widths times 2 with the pair at 4 um, shorter diodes, Cc 100 fF, the shielded layout
     - 4.87, 4.86
     - 4.68 ns
     - 37.75 ns
     - 102.8 mV
     - 27.8 uA

The shorter diodes also lowered the g1p margin at fs_hot to 85 mV at VPIX 0.1 V below range, against
100, at the present currents. The shield and the halved coupling bought the gains back only at the
present speed, and the fastest variant, whose lumped delay leaves about 2 ns for the lumps' optimism
of 3.5 ns, misses the gains by 3 % and keeps 3 mV of headroom. So in none of the four attempts did
the diode-loaded stage meet the gains, the delay and the headroom together, even with loads lighter
than any layout drawn so far. A stage's conversion time constant is its gain over its gain-bandwidth,
gm over the capacitance that it drives, so the rows need more gm for each fF of drawn wiring than a
diode-loaded lvt pair gives within the 60 uA supply. The specification names that stage, so a stage
of another kind is a change of the specification, not of the design; within it, what is left is
wiring lighter than the halved loads above, which did not meet the rows either.

The whole channel configuration was then run once on the extraction: ``signoff run`` of
``signoff/autsac.toml`` with the layout key of ``autsac_chain`` added (not kept), on the files of
commit 3fb2656, every corner and every mismatch sample of CI. It took 28 min 50 s for that
configuration alone. Against 40 ns the decision delay read 45.72 ns (ff_cold) to 54.52 ns (ss_hot);
the default stagger 3.27 (ff_cold) to 3.66 release tau, 3.49 in the worst mismatch sample at ss_hot
and 3.41 and 3.60 at the crossings of supply, against 5; the gains of stages 1 and 2 3.84 and 3.60 at
ff_hot (3.75 and 3.51 at 1.62 V), against 5. Every other row that ran was met: the residual offset at
-1.84 mV (ff_hot, 30 samples; -0.66 mV on the schematic), the offset change over supply at 0.5 mV
(ss_cold sample 5, on its limit; -0.1 mV on the schematic), over temperature at -0.4 mV, tz_ratio at
0.44 to 2.19 %, the code error at 2.7 LSB, the release margin at 1.74 (ss_hot), the g1p margin at
113.8 mV (fs_hot) and the supply current at 36.43 uA. The model bench failed there on its leakage
deck, which uses the stage alone and lost the stage's schematic when the chain was extracted; the
model's deck now includes a cell file that the netlist lacks even where a file of the channel
includes it (``tests/test_model.py``, the nested stage beside an extracted chain). Run alone at tt
on the extraction (``signoff sim`` with the layout key), the model then missed its row: it put the
TZ1 shift at code 000 at 7.41 mV where the channel read 10.30 mV, and 0.38 and 0.05 mV at codes 010
and 100 where the channel read 1.6 and 0.4 mV. Its treatment of the part of stage 1's response
that arrives after TZ2 as a step into the response with stages 1 and 2 released holds to about a
tenth of the residue, which was 0.3 mV on the schematic and is 3 mV here, where the slower stage 1
leaves half of the step at code 000, but it falls far short at codes 010 and 100.

A block run settled the question of which side is wrong: the model's block deck on the same
extraction at tt, at codes 000, 010 and 100 with and without the test step, each to 900 ns (not
kept). The stage-3 input change that the step left after TZ3, referred to the pixel by the sweep's
gains, was 9.14, 1.30 and 0.41 mV, near the channel's readings of 10.30, 1.6 and 0.4 mV; on the
schematic the same runs gave 3.16, 0.06 and 0.007 mV, against readings of 3.1, 0.1 and 0 mV and the
model's 2.88, 0.03 and 0.00 mV. At code 100 on the extraction, the stage-2 input moved by another
-0.97 mV after TZ2 (from -0.10 to -1.07 mV, on a step of -5.30 mV at the stage-1 input), and the
stage-2 output had made only 62 % of its change since TZ2 when stage 3 was released 55 ns later,
where the model's response with stages 1 and 2 released has made 94 % in that time. The stage-1
output, which had come to -39.5 mV at TZ2, settled at -41.3 mV with a tail of about 40 ns after TZ2
and again after TZ3. So on the drawn chain the part of stage 1's response that comes after TZ2 is
slower than a fresh step through the released stages, and the model needs that tail from a frame of
its own before it can be held to an extracted chain. The cause of the tail was not found.

Two of these misses cannot be met together by the delay cells alone while the release phase stays
at the architecture's 20 clocks. Each delay scales with its capacitors, so raising the default from
3.27 to 5 release tau at ff_cold takes 1.53 times the capacitance, and code 7's two delays at ss_hot,
about 200 of the 230 ns that the release margin's reading used there, would then need about 336 ns,
a margin of 1.19 against 1.2, with none left for the default's spread over the mismatch samples.
The planted fault of the delay bank also catches nothing on the extraction: its row, the default
stagger at 1.62 V, fails without it, and the tztest bench with the fault read a tz_ratio of 6.34 %
(tt) and 7.07 % (ff_hot), inside 10 %.

So the channel's configuration keeps the chain's schematic until the stage meets its rows on the
drawn wiring; ``benches/drawn.toml`` (``make drawn``) runs the same benches on the extraction.

Switch lines beside the bias lines
---------------------------------

The block runs on the extraction that found the tail above were run again with chosen coupling
capacitors of the extracted netlist moved to vss (each end keeping its capacitance; outside CI, on
the files of commit e1212ec, at tt, code 100). The test step left -2.00 mV on the stage-3 input with
every coupling, -0.72 mV with only the couplings between the switch-gate lines (azb and the inner
az of each stage) and the bias lines moved, and -0.36 mV with every coupling moved. In the drawn
channels each stage's azb track lay beside its pbias track, 3.5 to 3.7 fF a stage, against about
45 fF from pbias to the rails. Each release therefore kicked the bias of all three stages, while
stage 1 and then stage 2 carried the amplified step, and the gain change that the kick made in them
reached the stage-3 input as the bias settled, over about 40 ns.

Fix: each bias line now runs outside its rail (nbias below the vss track, pbias above the vdd track),
beside the devices that it feeds. The extraction then has 0.13 to 0.40 fF from each azb line to
pbias. On it, at tt (``signoff sim benches/drawn.toml``, commit e1212ec's files with the new layout
script), the channel read a TZ1 shift of 0.1 mV at code 100 against 0.4 mV before, 1.2 mV at code
010 against 1.6 mV and 10.2 mV at code 000 against 10.3 mV, and a tz_ratio of 0.49 % against
1.46 %; the layout match, the design rules and the chain's rows held as before. The error model
now agrees at code 100 (-0.07 mV) and still misses at codes 010 (-0.83 mV) and 000 (-2.51 mV), where
a block run with every coupling moved to vss still left 0.57 mV at code 010 against the model's
0.37 mV. Taken apart at code 010 on the new extraction (the block run against the model's own frames
of the same netlist), the stage-1 output still had 1.04 of its final 7.79 per unit step to go at TZ2,
where the model, reading its final from the frame with stage 2 in auto-zero, has 0.96 of 7.75; and of
the stage-2 output's change after TZ2, 29 % was still to come when stage 3 was released 34 ns later,
where the model's released response leaves 21 %. The part of stage 1's response that is under way at
TZ2 thus settles more slowly than a fresh step through the released stages, and a model of the drawn
chain needs stage 1's and stage 2's poles, not a fresh step's response, for that part.

The whole channel configuration was run again on the new extraction, as before (``signoff run`` of
``signoff/autsac.toml`` with the chain's layout key, files of commit e5eed27, not kept; 32 min 18 s
for that configuration alone). tz_ratio read 0.49 to 1.32 % (2.19 % before), the residual offset
-1.76 mV (ff_hot, 30 samples), the code error 2.7 LSB and the release margin 1.73. The delay (45.40
to 54.81 ns), the default stagger (3.35 release tau at ff_hot, 3.58 in the worst sample at ss_hot)
and the gains of stages 1 and 2 (3.84 and 3.60 at ff_hot) missed as before; the model missed at
every corner, by up to -3.68 mV (ff_hot, code 000); and the offset change over supply read 0.6 mV in
one of 50 samples (ff_cold sample 4) against 0.5, a row that the specification asks of the
transistors and that the schematic meets (-0.1 mV).

The first error model missed the residue at code 0
--------------------------------------------------

The model's row holds it within 0.5 mV of the channel's TZ1 readings at codes 000, 010 and 100. At
code 000 the channel reads a TZ1 shift of 3.1 mV at tt, and the first cuts of the model fell well
short of it. Each was run at tt on the channel's schematic with ``signoff sim`` of a trial
configuration, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 52 16 32

   * - Model
     - TZ1 shift at code 000, tt
     - Cause
   * - Stage 1's and stage 2's settled fractions multiplied, stage 2's read from a 0.25 fF probe
       capacitor that stepped its input once it was released
     - 0.44 mV
     - the probe's charge first sat on the stage-1 output, which is a high-impedance node behind Cc,
       and left it as stage 1 pulled it back, so stage 2 saw a spike that settled far faster than any
       input that reaches it through Cc
   * - The error held by stage 2 taken as a step at TZ2, stage 2's response taken as stage 1's
     - 4.34 mV
     - nine tenths of the residue is the part of stage 1's response that arrives after TZ2, and it
       arrives faster than stage 1's response in auto-zero, because the stage-2 input then floats
       and no longer loads stage 1 through Cc
   * - That late part taken from a run with stages 1 and 2 released (frame 9), gains from the test
       step on TZ3
     - 2.57 mV
     - the step on TZ3 drives stage 2 with about 30 mV, where its gain is 9.1 against 7.8 near
       balance, and the residue at the stage-3 input was referred to the pixel by those gains
   * - The same with the gains from a slow sweep through balance (the model now)
     - 2.88 mV
     - 

A run of the whole sequence on the block runs' circuit at code 000, settled after the ramp came back
from VREF, left 28.3 mV on the stage-3 input, 3.19 mV at the pixel by the sweep's gains, so the model's
remaining shortfall of about 0.2 mV lies in its treatment of the late part, not in the readings.
The block runs first drove bpp through 1 kohm alone. With the sampler in place, which holds bpp on the
pixel through its switch until TZ3 as in the channel, the test step's first jump on g1 and its
settling are the channel's own.

The error model on the drawn chain
----------------------------------

The model row holds on the schematic, but on the extraction of the drawn chain the first model missed
at every corner, by up to -3.68 mV (ff_hot, code 000). Three models were run on the present
extraction outside CI, on the block runs and readings of ``signoff sim benches/drawn.toml model``. The channel there reads a TZ1 shift of 10.2 mV at code 000 and 1.2 mV at code
010 at tt.

.. list-table::
   :header-rows: 1
   :widths: 44 24 32

   * - Model
     - Model minus transistors
     - Cause
   * - Each stage's gain, pole and couplings fitted from the block runs, the state at TZ2 carried
       through stages 1 and 2 in cascade, with the push that stage 2's release puts on o1; the
       switches' charge as steps E1 to E3 on the stage inputs, as before (the model's report on the
       frames and readings of a model bench run on the extraction at tt)
     - -2.02 mV at code 000, -0.50 mV at code 010
     - the test step's part now follows the block run, but on the drawn chain the switch lines kick
       o1 by about 9 mV at TZ1 and o2 by about 30 mV at TZ2, each decaying with its stage's pole,
       so E1 read 2 ns after TZ1 (0.18 mV) was mostly the kick's tail and the switches' part at
       code 000 came out -0.89 mV where frames 0 and 4 give +1.58 mV
   * - The same with each switch edge read as the jumps of o1, g2, o2 and g3 over it and settled
       through the same cascade (commit 15de35f, ``make drawn DRAWN=model`` at every corner)
     - met at tt (0.33 mV), ff_hot, ff_cold and fs_hot (worst -0.34 mV); missed at code 000 at
       ss_cold (+2.31 mV) and ss_hot (+1.48 mV), codes 010 and 100 met everywhere
     - see below
   * - The threshold shift taken through stage 2's own transfer from the slow sweep instead of its
       gain near balance (trial at ss_cold on the same frames, not kept)
     - +2.22 mV at code 000, ss_cold
     - stage 2's gain rises with the signal (7.4 near balance, 9.7 at 20 mV), and at the decision
       the ramp has pulled it back near balance, so the large-signal transfer moves the result by
       under 0.1 mV

A block run at ss_cold on the extraction (the model's block deck at code 000 with the test step and
without it, outside CI) shows where the miss lies. Up to TZ3 the model follows the block run within
7 %: per unit step, the stage-3 input error that the run leaves is 9.27 and the model's 8.67, the
model being low. Referred by the sweep's gains, the block run's error and the switches' part (1.29 mV
from frames 0 and 4) give about 11 mV, but the channel's reading is 9.2 mV. So at 1.62 V the channel
reads a residue about a fifth smaller than the chain's state at TZ3 predicts, and the model cannot
follow it from the block runs that it has. What happens between TZ3 and the decision in the channel
(the sampler's switch to the ramp and the coarse and fine passes of the reading) was not taken apart.
The schematic meets the row at every corner (worst -0.12 mV at ss_cold, code 010, same runs), where
the residue at code 000 is a third as large.

A latch strobed at both edges remembered its last decision
----------------------------------------------------------

With the latch strobed at both clock edges and reset for the rest of each half clock, the reset of
the latch pair pushed both preamplifier outputs up by about 0.43 V at tt (latch bench). That cut the
diode loads off, so the outputs recovered only on the pair's own current, and about 1.3 mV of the last
decision's residue was still there at the next strobe. A held input of 0.1 mV was then decided against
the last decision at every strobe at tt (1 mV was still right). An input alternating in sign every half
clock did not show it, because such a memory helps an alternating input, so the latch_alternate bench
also holds one sign over 12 strobes (row ``latch_held``). An lvt MOS capacitor (w = 1 um, l = 1 um) from
each preamplifier output to the strobe now cancels the push, leaving about 0.08 V and 0.16 mV at the
next strobe, and the preamplifier runs at 4 uA. A canceller of w = 2 um overshot by 0.3 V at the strobe.

Strobe pulse delay line first cuts
----------------------------------

The strobe pulse needs a delay that tracks the decision over the corners at little current. A long
NMOS footer needs the 8 to 20 um length bin, whose operating point failed at ss (a negative Pclm; an
l = 20 um device read 474 uA at ss_hot), while a w = 0.42 um, l = 7.5 um one still drew 7 uA. Two long
PMOS devices in series left a floating inner node that the simulator put at -23 V. Slow edges into a
plain squaring inverter cost about 5 uA of crossing current. Each stage of the line is now one long PMOS
pull-up (l = 20 um, gate on vss) against a minimum NMOS pull-down, so each clock edge passes exactly one
slow edge, and a keeper enabled by the end of the pulse finishes the slow rise. The line still draws
about 4.6 uA at tt, most of it the long devices' channel charge (latch bench, idd with and without it).

Coarse passes misread with both edges strobed
---------------------------------------------

With strobes at both edges, the coarse passes of the reading benches, which ran at a 1 ns step without
pacing, saw lone wrong latch decisions near the threshold, so some fine windows were placed wrongly and
their readings failed (5 of 150 offset samples at ff_cold, and readings of tztest, the model and the
delay bench). The crossing had been taken at the first 1, so one wrong 1 moved the window. The coarse
passes now keep the pacing after each strobe, read DOUT 8 ns after every strobe, and take the first of
four strobes in a row that returned 1.

Delay bisection in each half clock missed a slip at ff_cold
-----------------------------------------------------------

The delay bench first bisected the phase in each half clock, assuming that the decision slips once in
each. At ff_cold the slip onto the rising strobe came at a phase of about 0.8 ns and the slip onto the
falling strobe at about 10.0 ns, so the second half clock started just past its slip and saw none, and
the bench stopped (CI run of 20e6395, the delay row not measured at ff_cold). There a falling strobe
decides once it comes about 9.2 ns after the crossing and a rising one only after about 10 ns, so the
two slips need not lie half a clock apart. The bench now bisects each slip over the whole clock, phase 0 against a
phase of one clock, which decides two strobes later by construction. It read 19.78 ns onto the rising
strobe and 20.79 ns onto the falling one at ff_cold (``signoff sim signoff/autsac.toml delay --corner
ff_cold --samples 0``).

The drawn stage as clusters
---------------------------

The layout script was redrawn step by step toward the wiring budget of the architecture (section The
chain on its drawn wiring), each step drawn and extracted with Magic outside the sign-off and read net
by net (the wiring bench's figures, or the same sums from a labelled extraction of the layout script).
The stage sizes were those of commit 045221a until the last line, which has the re-sized stage and is
the layout of commit 18d43ce. Each
figure is the worst of its twins; g2 is the stage-2 input and o1 the stage-1 output.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12

   * - Layout
     - Wiring on g2
     - Wiring on o1
     - o1p to o1n
     - g2 to the opposite output
   * - The chain of commit e5eed27: one routing channel a stage, every net across the stage
     - 13.3 fF
     - 33.0 fF
     - 7.45 fF
     - 2.23 fF
   * - Clamps in the loads' well with their bodies on vdd, each output's devices on one side of the
       axis, coupling capacitors in a band between the stages, the input capacitors' bottom plates in a
       channel of their own
     - 14.0 fF
     - 23.0 fF
     - 3.52 fF
     - 2.17 fF
   * - The PMOS switch's input taken to the input track in metal4: its metal2 drop had run 0.2 um
       from the pair's outer drain drop over the whole channel
     - 12.4 fF
     - 22.2 fF
     - 3.07 fF
     - 1.01 fF
   * - The inputs in a channel of their own under the NMOS row, reached from the far ends of the gates
       and of the native switch, so that no output drop crosses an input track
     - 10.1 fF
     - 21.0 fF
     - 3.07 fF
     - 0.55 fF
   * - azb, pbias and vdd in a channel above the PMOS row, reached from the far ends of the PMOS
       devices, the outputs next to the PMOS row; the coupling capacitors under the input channel of the
       stage that they feed
     - 9.6 fF
     - 18.7 fF
     - 3.04 fF
     - 0.50 fF
   * - Each output track spanning its own drops only, the two inputs two pitches apart
     - 9.6 fF
     - 17.3 fF
     - 2.17 fF
     - 0.51 fF
   * - The re-sized stage (tails of 7.5 uA, sources 4.6 um, diodes 0.84/0.84 um, clamps 0.42/0.8 um,
       Cc 8.4 x 8.4 um), ``layout/autsac_chain.tcl`` now (``signoff run signoff/chain.toml``)
     - 14.4 fF, of which 7.3 fF lies between Cc's own plates
     - 24.1 fF, of which 7.3 fF lies between Cc's own plates
     - 2.38 fF
     - 0.51 fF

A held input's coupling to every line that moves after the next stage is released equals its twin's
to within the extraction's resolution (0.0 aF printed) in the last two layouts, against 95 aF to the
stage's own switch gate before.

Half of the remaining wiring on an output is the per-device part: each of its ten device terminals
carries 0.2 to 0.3 fF of stripe, pad and via in the kit's generator cells (a single generated
transistor read 0.19 to 0.24 fF a stripe to the substrate), and each of its drops and its track about
0.2 fF a um. The capacitance between Cc's own plates outside the MIM area, 2.5 fF at 4.8 um and 7.3
fF at 8.4 um, adds to Cc and loads the output as Cc does. So the rows of the wiring budget are missed
by about a factor of two with the kit's devices drawn one to a guard ring, while the figures that the
budget serves are met on this extraction: the chain bench at tt, ss_hot and ff_hot reads gains of 5.26
to 5.45 and a conversion tau of 4.70 to 5.36 ns against 5.5 ns (``signoff sim`` of the chain bench on
the extraction of 18d43ce's layout, outside CI), and ``signoff run signoff/chain.toml`` meets the gain
rows at every corner (5.23 at worst, stage 2 at ss_hot) with its design rules, layout match and planted
fault.

The stage re-sized for its drawn wiring
---------------------------------------

The stage was re-sized on a copy of the chain with lumped wiring at the architecture's budget (on each
later stage input 4 fF, 0.3 fF of it to the opposite output and 0.5 fF to its twin; on each output
8 fF, 1 fF of it to the other output), run with ``signoff sim`` of the chain, stage bias, stagger and
delay benches outside CI. Each line below keeps the tail at 7.5 uA (w = 60 um), the clamps at
0.42/1.2 um on their outputs and Cc at 8.4 x 8.4 um; the gains are at ff_hot and 1.62 V, the
conversion tau at ss_hot, the g1p margin at fs_hot with VPIX 0.1 V below range, and the headroom the
worst of 10 samples at ss_cold.

.. list-table::
   :header-rows: 1
   :widths: 34 14 12 12 14 14

   * - Sources, pair, diodes
     - Gains 1 and 2
     - Conversion tau
     - Release tau
     - g1p margin
     - Headroom
   * - 2.2 uA, 4.5 um, 0.9/0.9 um
     - 5.15, 5.15
     - 4.32 ns
     - 19.2 ns
     - 123.4 mV
     - 105.2 mV
   * - 2.3 uA, 4 um, 0.8/0.8 um
     - 5.24, 5.24
     - 4.22 ns
     - 19.5 ns
     - 107.0 mV
     - 105.9 mV
   * - 2.2 uA, 4 um, 0.9/0.85 um
     - 5.06, 5.06
     - 4.05 ns
     - 18.9 ns
     - 110.9 mV
     - 106.9 mV
   * - 2.3 uA, 4.5 um, 0.7/0.7 um
     - 5.17, 5.17
     - 4.27 ns
     - 19.3 ns
     - 96.5 mV, missed
     - 112.3 mV
   * - 2.2 uA, 5 um, 0.67/0.7 um
     - 5.09, 5.09
     - 4.34 ns
     - 19.0 ns
     - 111.1 mV
     - 107.2 mV

A wider pair bought no speed: its gate area deepens the coupling loss as fast as its gm grows. The
design takes sources of 2.3 uA (4.6/4 um), the pair at 4 um and diodes of 0.84/0.84 um. On the plain
schematic it reads gains of 5.49 at ff_hot and 1.62 V and a decision delay of 21.98 ns at ss_hot, and
on the lumped copy 24.57 ns at ss_hot and 23.27 ns at ff_hot.

The release tau doubled with Cc, so the stagger's delay cells discharge their ramps with half a copy
of the diode current and carry larger units (4.5 um squares and a fixed 2.6 um square), which keeps the
default code at 5.5 to 7.5 release tau over the corners and supplies; code 7 then takes about 390 ns from TZ1 to TZ3
at ss_hot, more than the 20-clock release phase allows with a margin of 1.2, so the release phase is
now 28 clocks. The stagger bench's frames, the reading benches' sequence, the convert and full-ramp
schedules and the logic bench follow the logic's RELEASE_CYCLES, which a test holds them to, and the
convert bench fails if the strobe 0 that it sees does not match the release phase that it was given.
The model's block frames were lengthened to hold code 7's TZ3 at ss_hot, and its sweeps start after it.

The clamps moved into the loads' well with their bodies on vdd, as the drawn chain needs (The drawn
stage as clusters). Their threshold then rose with the body effect, and the held inputs rose with the
outputs on a full ramp: the held margin read 86.5 mV at tt against 100 mV (full-ramp bench, ``signoff
sim`` with the clamps at 1.2 um, outside CI), and 95.6 mV with the bodies on the outputs. Clamps of
0.42/0.8 um read 105.3 mV at tt, 113.9 mV at ff_hot, 106.4 mV at ss_hot and 110.3 mV at fs_hot, with the
stage gains at ff_hot unchanged to the second decimal (chain bench, 5.70 at ff_hot). These full-ramp
runs used a build of the control logic from before its release phase grew, 20 clocks against the
bench's 28, so their strobes started 8 clocks before the ramp; the CI run of the landing gives the
figure with the two matched.

The supply current is now 55.13 uA at tt (convert bench, ``signoff sim`` on the files of 18d43ce), above the architecture's 50 uA budget
though within the 60 uA row. The three stages draw 22.5 uA and the replica 3.75 uA against 15 and 2.5
before; the pbias branch came down from 8 to 4 uA and the latch's self-timed strobe and smaller
preamplifier (A latch on its estimated wiring) saved what its wiring then took back.

A latch on its estimated wiring
-------------------------------

With estimated wire loads on its inner nets (2 fF on short nets between neighbouring gates, 5 fF on
the pulse, enable and strobe nets that run across the block), the latch missed its 5 ns decision row at
ss_cold (5.73 ns) and the latch bench at ss_cold failed outright with the strobe pulse of a fixed delay
line. Its tail device is now 0.5 um long, the series PMOS of the pulse gate, the tail gate and the
hold stage are twice minimum, and the strobe pulse is ended by the decision itself: a phase follower
takes the new clock level once the strong-arm has decided, so the pulse always outlasts the decision
and the reset gets the rest of the half clock. The preamplifier runs at 3 uA; at 2 uA a held input
of 1 mV was decided wrong at ss_hot, and without the kick cancellers a held input was decided wrong
at tt. The sampler's switch gate nets carry 5 fF and its inner nets 2 fF, with no row moved. These runs
are ``signoff sim`` of the latch, latch_alternate, sampler and convert benches at every corner, outside
CI; the convert bench had been adding the 2 uA bias reference to a supply column that already drew it,
so its supply figure read 2 uA high before this change.
