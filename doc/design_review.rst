Design review
=============

The plan of the channel went through a design review before any design work, by reading and hand
calculation. The twelve findings R1 to R12 below are those of the Autsac design review of the
architecture, and C1 to C3 come from a second reading of the plan, made in the same way. R13 to R21
come from the review of the first landing, which probed the circuit's inner nodes, ran its auto-zero
point with mismatch and ran its short benches at crossings of the specification's ranges. Each row
gives the failing case, its severity, the fix that is now in the circuit, logic or benches, and the
run that covers it with the figure that run printed. A finding that a run still shows open is listed
in ``signoff/pending``.

Every figure below is from the CI run of commit 752c581 (``.ci/run`` on a clean clone with an empty
HOME, which runs ``signoff run signoff/autsac.toml`` whole), on the schematic with estimated wire
loads, unless the row names another run. The bench that printed it is named in each row.

Since then the estimated wire capacitors have left the chain's schematic, which its layout must
match, and the delay bench's phase trials start 16 clocks before the crossing instead of 64. The CI
run of commit edcafaa moved these row figures; the other rows' figures it printed alike, while the
further bench figures quoted in the findings were not compared again.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Row
     - CI, 752c581
     - CI, edcafaa
   * - offset
     - -0.67 mV at ss_hot
     - -0.66 mV at ff_hot
   * - delay
     - 37.42 ns at fs_hot
     - 37.09 ns at fs_hot
   * - held_margin
     - 155.1 mV at ff_hot
     - 148.6 mV at ff_hot
   * - stage_gain1 and 2
     - 5.23, 5.23 at ff_hot
     - 5.32, 5.32 at ff_hot
   * - stage_gain1 and 2 at 1.62 V
     - 5.10, 5.09
     - 5.19, 5.18
   * - g1p_margin
     - 113.6 mV at fs_hot
     - 112.7 mV at fs_hot
   * - g1p_margin at 1.62 V
     - 150.7 mV
     - 149.7 mV
   * - tail_headroom_samples
     - 123.9 mV
     - 122.5 mV
   * - diode_current_spread
     - 0.047
     - 0.055

Findings of the review
----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 22 6 25 30 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
     - Status
   * - R1
     - NMOS auto-zero switches with the gate at vdd never turn on in auto-zero, so the loops never
       settle.
     - high
     - Transmission gates of a native NMOS half (nfet_03v3_nvt, 0.7 / 0.9 um), whose threshold stays
       near 0 V with the body effect, and a standard-threshold PMOS half against leakage at the hot
       corners (R17). The row ``az_switch_overdrive`` takes the stronger half.
     - chain: overdrive of the stronger half 402.2 mV at ff_cold to 838.1 mV at fs_hot (554.2 mV at
       ss_cold, where the PMOS half is 335.8 mV below threshold). Settled error of every loop at the
       end of auto-zero at most 1.2e-9 mV. stability: phase margin at least 95.7 degrees.
     - Met.
   * - R2
     - g1p peaks above vdd at ff_hot at code 1023, so the off switch on g1p conducts.
     - high
     - Diode loads at a fixed share of the tail current (R13, R14), and a 14 x 14 um MIM from each g1
       node to vss that brings alpha to 0.272, so the code-1023 step on g1p is smaller.
     - chain: vdd minus the g1p peak 113.6 mV at fs_hot with VPIX 0.1 V below range (140.8 mV at code
       1023), 153.7 mV at ff_hot. Tail headroom 136.7 mV at ss_cold, the least of the corners.
     - Met.
   * - R3
     - The stagger sized on the conversion tau leaves 16 to 30 % of the TZ1 step, and at code 7 the
       release phase is too short.
     - high
     - Delays sized on the release tau (tau_rel), with Cc = 50 fF, and a delay cell that follows the
       load's gm (R15). The stagger bench measures tau_rel from a step on BPP after the release and
       prints t_d / tau_rel for every code.
     - stagger: t_d / tau_rel at the default code 5.49 at ss_cold to 5.96 at fs_hot, 1.13 to 1.34 at
       code 0 and 7.86 to 8.96 at code 7. convert: release margin 1.75 (ss_hot) to 3.04 (ff_cold).
       tztest: tz_ratio 0 % at every corner.
     - Met.
   * - R4
     - A quarter-share diode load gives a stage gain of 4 at most, so the latch offset refers to 1.4 to
       2 mV at the input.
     - high
     - The diode carries 0.9 uA of the 2.5 uA branch in moderate inversion, the rest from PMOS current
       sources, with the pair at w = 4 um, l = 0.35 um.
     - chain: gains 5.23, 5.23 and 7.08 at the worst corners (ff_hot, ff_hot, ss_hot), up to 5.71, 5.72
       and 8.13; 5.10, 5.09 and 7.16 at ff_hot with 1.62 V.
     - Met, with 0.09 to spare at ff_hot and 1.62 V.
   * - R5
     - A ramp move during the release lands on a stage still in auto-zero and shifts the code by 8 to
       40 LSB.
     - high
     - A preset phase of 4 cycles after the 20-cycle release phase, inside which the window benches
       move the ramp.
     - fullramp: window code 1002 and full-ramp code 1001 at tt and at ff_hot (ideal 1000.4), a
       difference of -1.
     - Met, at the edge of the ±1 LSB row.
   * - R6
     - A slow offset window pins the TZ3 reading at its start and clips mismatch tails.
     - high
     - Each reading is a coarse pass at 1 mV a clock and a fine pass at 0.1 mV a clock around its
       crossing. A reading whose first strobe returns 1, or that never crosses, is an error.
     - Tests of the reading script (``tests/test_measure.py``): a known step, a pinned reading and a
       missing crossing, the last two of which must fail. tztest: tz3_shift 18.0 to 22.6 mV.
     - Met.
   * - R7
     - A strobe shortly before TZ3 freezes latch kickback on stage 3.
     - medium
     - The latch strobes only while ``en`` is high, and ``en`` rises at the end of the preset phase.
     - logic: the self-checking bench flags ``en`` high during auto-zero, release or preset, and reports
       0 failures.
     - Met for the logic. The channel's TZ1 readings at code 100 are 0.0 mV at every corner, as the
       model, which leaves kickback out, predicts (within 0.09 mV; model row, CI run of 15de35f).
   * - R8
     - The delay reading takes a threshold with lag and a coarse phase, and reads 1 to 5 ns short.
     - medium
     - The threshold is the mean of the falling and the rising crossing of a slow triangle, and the
       worst phase is bisected six times, to 0.31 ns.
     - delay: td 32.84 ns at ff_cold to 37.42 ns at fs_hot. The tests of the delay script use trials
       with known waits and phases.
     - Met against 40 ns, with 2.6 ns to spare at fs_hot. The 20 ns stretch row is missed.
   * - R9
     - A single-tau model cannot hold 0.5 mV at code 0.
     - medium
     - The model fits each stage's gain, pole and couplings to block runs at the same corner (stage 1
       with stage 2 in auto-zero and with stage 2 released, stage 2 with stage 3 in auto-zero), carries
       the state at each release through the cascade, and takes gains from a slow sweep and each
       code's release times from the stagger (Error model).
     - model: model minus transistors -0.12 mV at ss_cold, code 010, worst over every corner and the
       codes 000, 010 and 100 (CI run of 15de35f). On the drawn chain's extraction it misses at code
       000 at ss_cold and ss_hot (design failures, The error model on the drawn chain).
     - Met.
   * - R10
     - If TSTEP falls before the stage-1 switch is off, stage 1 cancels the step itself and tz_ratio
       passes falsely.
     - medium
     - With TSEL = 01, TSTEP is driven from the stage-1 switch gate.
     - stagger: switch off to TSTEP edge 0.31 ns (ff_cold) to 0.81 ns (ss_hot), 0.009 to 0.018 of TZ1
       to TZ2.
     - Met.
   * - R11
     - A planted fault on the offset row costs about 50 CPU minutes, and a TSEL or DCODE change during a
       conversion steps a held node.
     - low
     - Faults are to aim at short benches. TSEL and DCODE change only while AZ is high, which the
       tester procedure is to state.
     - CI time 28 min 30 s (see the CPU time of the benches).
     - Open: no planted fault and no tester procedure yet, listed.
   * - R12
     - The reviewers' Ct is below the kit's minimum, and the smallest legal Ct overshoots tz3_shift at
       1.98 V with Cpix = 200 fF.
     - high
     - Cpix = Cramp = 250 fF, and a 1.3 x 1.3 um Ct stepped from VREF (R16).
     - tztest: tz3_shift 22.6 mV at ss_cold and ss_hot, 20.3 mV at tt and fs_hot, 18.0 mV at ff_hot
       and ff_cold.
     - Met.
   * - R13
     - The diode-load current is a small difference of two unmatched currents: at ss_cold, 30 samples
       of the first cut gave 0.31 to 0.96 uA (sigma 25 %) and 16 tail headrooms under 100 mV.
     - high
     - Every current of a stage is a copy of the one bias reference by width alone: NMOS copies 2 um
       long like the NMOS reference, PMOS copies 4 um long like the PMOS reference. The diode current
       is half the tail less the source, 2.5 - 1.6 = 0.9 uA, from two large mirrors.
     - chain, 10 mismatch samples at ss_cold: diode-current sigma over mean 0.047, tail headroom
       123.9 mV or more in every sample and every stage (rows ``diode_current_spread`` and
       ``tail_headroom_samples``).
     - Met.
   * - R14
     - A fixed diode current leaves no window for the auto-zero level between the tail headroom at
       ss_cold and the g1p ceiling at ff_hot.
     - high
     - A 1.5 um lvt diode in moderate inversion, whose VSG moves least from cold to hot, and alpha
       lowered to 0.272 by the matched MIM to vss (R2); the tail near weak inversion at w = 40 um.
     - chain: tail headroom 136.7 mV at ss_cold and g1p margin 113.6 mV at fs_hot, 153.7 mV at ff_hot;
       at the crossings (Corners and crossings, Results, ``make crossings`` on 24a1003) at least
       136.7 mV and 150.6 mV.
     - Met at every corner and crossing.
   * - R15
     - The stagger does not track the stage's settling: 5.05 tau_rel at ss_hot and 3.52 at ff, 1.62 V,
       -40 C.
     - high
     - The delay cell ramps from a replica load's level, discharged by a copy of the diode current,
       and trips at the load's VSG step to four times that current, so its delay goes as 1 / gm. The
       Schmitt trigger is starved by the same copy.
     - stagger: default code 5.49 to 5.96 tau_rel over the six corners, within 4.6 % of their mean of
       5.76. stagger_short: 5.48 or more in each of 10 samples at ss_hot, 5.78 at ff_hot with 1.62 V and
       5.87 at ss_hot with 1.98 V.
     - Met. The delay cells draw 4.0 to 5.0 uA (stagger bench), over the architecture's 2 uA share of
       the supply current; the channel's total, 36.84 uA at tt, meets its 60 uA row.
   * - R16
     - The test step follows vdd: 14.8 mV at ff, 1.62 V and 24.3 mV at ss, 1.98 V.
     - medium
     - TSTEP swings between vss and VREF, and Ct is 1.3 x 1.3 um (4.2 fF).
     - tztest: 18.0 to 22.6 mV at the corners, 18.0 mV at ff_hot with 1.62 V and 22.6 mV at ss_cold
       with 1.98 V (rows ``tz3_shift_ff_low_supply`` and ``tz3_shift_ss_high_supply``).
     - Met.
   * - R17
     - Both auto-zero switch halves off at ff, 1.62 V, -40 C, where the auto-zero level is 0.996 V.
     - high
     - The native NMOS half of R1, on at every corner.
     - chain: overdrive of the stronger half 441.1 mV at ff_cold and 356.0 mV at ff_hot with 1.62 V,
       515.4 mV and 469.8 mV at ss_cold and ss_hot with 1.98 V (rows ``az_switch_overdrive_ff_low_supply``
       and ``az_switch_overdrive_ss_high_supply``).
     - Met.
   * - R18
     - Stage gain 4.87 and g1p margin 84.9 mV at fs, 105 C.
     - medium
     - The stage of R4 and R14, with fs_hot (fs, 1.98 V, 105 C) a corner of the sign-off.
     - chain at fs_hot: gains 5.43, 5.42 and 7.26, g1p margin 113.6 mV; at ff_hot with 1.62 V: gains
       5.10, 5.09 and 7.16, g1p margin 150.7 mV.
     - Met.
   * - R19
     - The leak bench holds the input at vdd - 0.55 V and reads at ngspice's gmin floor.
     - medium
     - The held input runs from vdd - 0.30 V to vdd - 0.10 V, past the 155 to 160 mV that the full ramp
       holds it below vdd, around the real stage, with gmin lowered in that deck.
     - leak: -1.65 pA at fs_hot, the largest of all corners; fullramp: held input 155.1 mV below vdd at
       ff_hot.
     - Met.
   * - R20
     - CI needs about a factor of two: 365 CPU minutes, 287 of them in the reading benches.
     - medium
     - Time step set by accuracy with pacing after each strobe, a 20-count coarse window outside
       tztest, one fine pass for the second condition, 32-count code windows and the KLU solver (see
       the CPU time of the benches).
     - CI: 28 min 30 s on eight cores, 215 CPU minutes, with every sample and corner of before.
     - Met.
   * - R21
     - Windows at the ends of the range start above VREF or run past code 1023.
     - low
     - Windows clipped to codes 0 to 992 so that they stay on the ramp, code-row inputs at 100.3, 500.6
       and 900.4, and a fourth input past code 1023 in a clipped window.
     - convert: the fourth input reads 1023 with no crossing at every corner (row ``saturation``).
       logic: the counter saturates at 1023.
     - Met.

Second reading of the plan
--------------------------

Cases C1 and C3 were run on the shortest benches that show them (leak, fullramp at ff_hot, latch
and logic). C2 follows from the capacitor network, so it was fixed there without a mismatch run.

.. list-table::
   :header-rows: 1
   :widths: 5 25 25 30 10

   * - #
     - Failing case
     - Fix
     - Run and figure
     - Status
   * - C1
     - At ff_hot during a full ramp near code 1000, the off-side current source of the steered stage 1
       pulls its output to vdd, and Cc lifts a held stage-2 input to within 0.05 V of vdd for 20 us. A
       hot low-threshold PMOS switch there leaks about 100 pA, an error near 10 mV, which a window run
       never shows.
     - Anti-parallel lvt PMOS diodes clamp each stage's outputs, and the PMOS halves of the auto-zero
       switches are standard threshold. Rows ``held_margin``, ``held_leak`` and ``fullramp_agreement``
       at ff_hot.
     - fullramp: held margin 159.6 mV at tt and 155.1 mV at ff_hot over the whole ramp. leak: -1.65 pA
       into the held input at fs_hot, the largest of all corners.
     - Fixed.
   * - C2
     - Cpix against Cramp is a gain error of 0.35 % at one sigma, so about one channel in nine misses
       6 LSB near code 1000, while the code row has no mismatch samples.
     - S2 connects BPP to VRAMP, which rests at VREF until the count phase, and Cramp's bottom plate
       sits on VREF. One capacitor carries both the pixel and the ramp, so their ratio has no mismatch.
     - convert: code error 0.6 to 1.7 LSB at three inputs at every corner. A mismatch run of the code
       row is not made.
     - Fixed.
   * - C3
     - ``dout`` keeps the previous conversion's 1, and the first strobe after ``en`` rises is not
       defined, so a second conversion can store code 0 or be one count off.
     - ``en`` changes only on the falling clock edge, strobe 0 is the first rising edge with ``en``
       high and coincides with the ramp start, and ``en`` low clears ``dout``. The convert bench runs
       its conversions back to back. With strobes at both edges the latch takes ``en`` only between
       its strobe pulses, so the falling edge that moves ``en`` makes no strobe of the new level (latch
       bench, every corner, CI run of b1b340b).
     - latch: ``dout`` at most 0.17 mV after ``en`` falls and at the first strobe of the next enable
       with a negative input, and an enable that rises while the clock is high waits for the next rising
       edge. logic: the bench checks that ``en`` moves only while the clock is low. convert: four
       back-to-back conversions.
     - Fixed.

Found in the first landing
--------------------------

Two faults that the plan did not foresee were found by the corner runs. Both are described in the
design failures.

.. list-table::
   :header-rows: 1
   :widths: 30 30 30 10

   * - Failing case
     - Fix
     - Run and figure
     - Status
   * - Minimum standard-threshold sampler switches are nearly off between 0.7 and 0.9 V at ss_cold, so
       BPP lags the pixel and the ramp by tens of millivolts.
     - Low-threshold transmission gates 2 um wide. Row ``sampler_settle``.
     - sampler: settling error at most 2e-5 mV, ramp lag at most 0.13 mV (ss_cold).
     - Fixed.
   * - The latch's standard-threshold cross-coupled pair hardly regenerates at 1.62 V and -40 C.
     - Low-threshold cross-coupled pair and preamplifier loads. Row ``latch_decision``.
     - latch: strobe to ``dout`` 1.39 ns (ff_cold) to 4.46 ns (ss_cold) with 1 mV at the latch.
     - Fixed.

Layout of the gain chain
------------------------

The gain chain is drawn by ``layout/autsac_chain.tcl`` (``make layout``), from the kit's device
generators in Magic, with every wire placed by the script. The table gives what the plan asks of its
matching and how it is drawn. The chain configuration (``signoff/chain.toml``) checks the layout
against the kit's rules and against the schematic, and reads the stage gains on its extraction.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Asked
     - Drawn
     - Status
   * - Input pair interdigitated or common-centroid, with dummies
     - Each input device is two units of w = 2 um, placed A B B A on the stage's axis with a shorted
       dummy of the same size at each end; each unit's drain leaves 1.05 um from its centre, away from
       its gate's wire.
     - Drawn.
   * - The two halves mirrored about one axis
     - Each stage is mirrored about its own axis, its P side to the left: switches, tails, loads,
       sources and clamps stand at equal distances on both sides. The three stages are stacked on one
       axis. The switch-gate inverter stands alone at the left end of each stage.
     - Drawn, inverter aside.
   * - Each MIM beside its twin, same orientation, same neighbours
     - Every capacitor is placed beside its twin with the same orientation and 1.2 um apart. The input
       capacitors lie in one row with an 11 um dummy at each end, so the Cal and Ct twins see
       neighbours of the same size on their outer sides, while the Cpix and Cramp twins see an 11 um
       capacitor on one side and a 14 um or a 1.3 um one on the other. Each coupling pair lies on the
       axis of the stage that it feeds.
     - Drawn, with unequal outer neighbours for Cpix and Cramp.
   * - AZ, TZ and TSTEP lines cross the inputs of each stage alike
     - The two tracks of a differential pair have the same span, with a free pitch between them and
       beside them, and the input tracks lie below the switch-gate and test-step tracks, so a wire
       that crosses one input of a stage crosses the other.
     - Drawn. The chain configuration's test-step row (``tstep_shift``, the TZ3 shift's window of 15
       to 25 mV, from the chain alone) guards the TSTEP track: its planted fault moves that track into
       the free pitch beside g1p.
   * - Bias lines kept from the switch lines (added after the first extraction of the whole
       channel; design failures, Switch lines beside the bias lines)
     - nbias and pbias run outside the vss and vdd tracks of each channel, on the side of the tails
       and of the sources, so that a rail lies between each bias line and every other track.
     - Drawn: 0.13 to 0.40 fF from each azb line to pbias, against 3.5 to 3.7 fF before.
   * - Taps and a guard ring
     - Every transistor has a guard ring of its own, joined to the vss or vdd rail; each clamp has its
       own well and ring on the output that is its body.
     - Drawn.
   * - Ports labelled on metal in the top cell
     - All fourteen ports of the schematic, on metal3 at the ends of their tracks.
     - Drawn.

The layout picture is ``doc/layout.png`` (``make layout-plot``).

That first drawn chain's extraction slowed every stage about twofold. The chain has since been redrawn
as clusters, the clamps in the loads' well with their bodies on vdd and each stage's inputs in a channel
of their own (Stage on its drawn wiring, below); its extraction is still not what the channel's rows
simulate, and ``signoff/pending`` gives the open rows.

Strobe at both clock edges
--------------------------

The first extraction of the drawn chain showed that a whole clock of strobe wait, up to 20 ns, is half
of the 40 ns decision delay, more than the chain can make up on its drawn wiring (Autsac design review
of the architecture, Review of the drawn chain). So the latch is now strobed at both clock edges and
the logic keeps the half count. R24 to R27 and R29 of that review are about this change; R22, R23 and
R28 belong to the stage's re-sizing and are not built yet (``signoff/pending``). Figures are from the CI
run of b1b340b unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
     - Status
   * - R24
     - A latch strobed at both edges with a 10-bit code alone changes no code: the counter takes one
       decision a clock and stores k for the rising strobe k and for the falling strobe after it.
     - high
     - The logic catches DOUT in two bare flops, one on each edge, and stores code[9:0] = k with a new
       output half (1 for the falling strobe). The 11-bit value 2 code + half keeps every decision.
     - logic: 0 failures against a reference model with decisions at both edges, first and last strobes
       of either edge and saturation; the planted fault that stores the next half count fails it
       (``code_one_strobe_late``, caught in the same CI run). convert: codes 101, 501 and 901 at every corner with half bits 0, 1 and 0 or 1, the 11-bit values 202, 1003 and 1802 or 1803, and 1023 with half = 1 past the end of the range. delay: 20.79 ns (ff_cold) to 25.49 ns (ss_hot), the worse of the slips onto a rising and onto a falling strobe, against 37.09 ns with rising strobes alone (CI run of 0c73c22).
     - Fixed.
   * - R25
     - Two latches on one preamplifier kick each other at every edge.
     - medium
     - One latch on the one preamplifier, strobed by a pulse after each edge that outlasts its slowest
       decision and reset for the rest of the half clock; kick cancellers on the preamplifier outputs
       (design failures, A latch strobed at both edges remembered its last decision).
     - latch_alternate: no wrong decision of 48 strobes with the sign alternating every half clock, and
       none of 48 with one sign held, at every corner; every strobe right down to 0.05 mV alternating.
       latch: strobe to DOUT 1.36 ns (ff_cold) to 4.12 ns (ss_cold) on either edge and with either sign.
     - Fixed.
   * - R26
     - The fine passes would read falling-strobe decisions at a coarse time step, because the pacing
       followed rising edges only.
     - high
     - Pacing after both edges, strobes listed from both edges with EN high, DOUT read 8 ns after each,
       the ramp taken at that strobe; the coarse passes paced as well, taking the first of four ones.
     - One offset deck at ss_cold at two settings read -0.197 and -0.097 mV, one step apart, with its
       threshold moved 0.007 mV (CPU time of the benches, Strobes at both clock edges).
     - Fixed.
   * - R27
     - A latch and preamplifier for each edge would break the supply budget, and a counting window
       from fixed clock counts would land in a longer release phase.
     - high
     - One latch and preamplifier for both edges. The convert bench takes its counting window from the
       az and en edges of the run, with a test of a known answer (30 uA before en, 20 uA after: 22.51
       uA).
     - convert: 48.17 uA at tt against the row's 60 uA and the architecture's budget of 50 uA, 36.84 uA before (CI run of 0c73c22). The latch draws 12.1 uA more than the rising-edge latch at tt (latch
       bench), against about 3.8 uA estimated in the review, of which the strobe pulse's delay line is
       about 4.6 uA, the latch's resets twice a clock 4.3 uA, the preamplifier 2 uA and the kick
       cancellers 1.45 uA.
     - Met.
   * - R29
     - The flow could not time DOUT from a falling strobe, which has 10 - 8 = 2 ns to the next rising
       edge.
     - medium
     - DOUT caught by two bare flops, the state machine a clock later; input delay on both edges (max
       8 ns, min 1 ns).
     - flow: setup slack 1.488 ns and hold slack 0.093 ns, no violation. The worst setup path is DOUT into the falling-edge flop (1.488 ns); the report shows DOUT into the rising-edge flop, the falling strobe's path, at 1.543 ns for setup and 0.694 ns for hold.
     - Fixed.

Stage on its drawn wiring
-------------------------

R22, R23 and R28 of the same review are about the stage's sizes and its drawn wiring. The stage now
draws 7.5 uA a tail with 150 fF coupling capacitors and shorter diodes, and the chain is drawn as
clusters with an input channel under each NMOS row (design failures, The drawn stage as clusters, and
The stage re-sized for its drawn wiring). Figures are from ``signoff run signoff/chain.toml`` and from
``make drawn`` at every corner (``signoff sim benches/drawn.toml``), both on the files of commit
18d43ce, unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 22 8 30 25 10

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and figure
     - Status
   * - R22
     - The delay budget left 3 ns for all the wiring: the drawn chain carried 13 fF on each later stage
       input and 23 to 33 fF on each output, and the decision delay read 45.4 to 54.8 ns extracted.
     - high
     - Tails of 7.5 uA (half again), diodes 0.84/0.84 um, Cc of 8.4 x 8.4 um (about 150 fF); the chain
       redrawn as clusters; the release phase of 28 clocks and the stagger's delays doubled with the
       release tau; wiring figures printed from the extraction as rows of chain.toml.
     - chain.toml: gains 5.26, 5.23 and 5.96 at ss_hot at worst, extracted. Wiring rows missed: 14.4 fF
       on a later input (7.3 fF of it between Cc's own plates) against 4, 24.1 fF on an output against
       8, 2.38 fF between outputs against 1, 0.51 fF from an input to its opposite output against 0.3.
       make drawn: decision delay 20.72 ns (ff_cold) to 27.58 ns (ss_hot) against 40, and against the 32.5 ns budget.
     - Open: wiring rows (``signoff/pending``).
   * - R23
     - A twin tolerance of 0.2 fF on held inputs breaks the offset and supply rows; the earlier
       extraction had 90 aF between g2p and g2n to stage 2's inner switch gate.
     - high
     - Held inputs in a channel of their own with one span for both twins, crossed by no output and by
       no later switch line; the difference printed from the extraction.
     - chain.toml twin_difference: 0 aF at the extraction's resolution against 10 aF, for every held
       input against azb3, stage 3's inner switch gate, TSTEP and BPP.
     - Met.
   * - R28
     - The 31 ns delay budget did not follow from the study figures.
     - high
     - Budget of 32.5 ns with tau_conv at most 5.5 ns extracted; the delay bench's figure shown at two
       time steps.
     - chain bench on the extraction: tau_conv 4.70 ns (tt), 5.14 ns (ff_hot), 5.36 ns (ss_hot). make
       drawn: decision delay 20.72 ns (ff_cold) to 27.58 ns (ss_hot); at ss_hot 27.58 ns at the bench's 0.2 ns step and 27.57 ns at 0.1 ns (a copy of the delay bench with the step halved, on the same extraction).
     - Met.
