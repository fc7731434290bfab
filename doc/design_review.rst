Design review
=============

The plan of the channel went through a design review before any design work, by reading and hand
calculation. The twelve findings R1 to R12 below are those of the Autsac design review of the
architecture, and C1 to C3 come from a second reading of the plan, made in the same way. Each row
gives the failing case, its severity, the fix that is now in the circuit, logic or benches, and the
run that covers it with the figure that run printed. A finding that a run still shows open is listed
in ``signoff/pending``.

Every figure below is from the CI run of commit c79d260 (``.ci/run`` on a clean clone, which runs
``signoff run signoff/autsac.toml`` whole), on the schematic with estimated wire loads. The bench
that printed it is named in each row.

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
     - Transmission gates: a standard-threshold PMOS half (against leakage at ff_hot) and an lvt NMOS
       half 1 um long, whose threshold with body effect is about 0.68 V. The row
       ``az_switch_overdrive`` takes the stronger half.
     - chain: overdrive of the stronger half 136.4 mV at tt, 114.8 mV at ss_cold (NMOS half, the PMOS
       half is off by 318 mV), 73.8 mV at ss_hot, 664.3 mV at ff_hot and 257.3 mV at ff_cold. Settled
       error of every loop at the end of auto-zero, after a 0.36 V step, at most 4e-9 mV at every
       corner. stability: phase margin of the loops at least 90.9 degrees.
     - Loops settle at every corner. The 150 mV overdrive budget is missed at tt, ss_cold and ss_hot,
       listed.
   * - R2
     - g1p peaks above vdd at ff_hot at code 1023, so the off switch on g1p conducts.
     - high
     - Diode loads in moderate inversion and a short tail (l = 0.5 um) whose current falls when cold
       and rises when hot, moving the auto-zero level the right way at both ends. The g1 nodes carry no
       extra capacitor (alpha 0.348).
     - chain: vdd minus the g1p peak at ff_hot, 138.7 mV at code 1023 and 103.9 mV at VPIX 0.1 V below
       range. Tail headroom 97.4 mV at ss_cold, 231.0 mV at ss_hot, 408.4 mV at tt.
     - g1p ceiling met. Tail headroom 2.6 mV short at ss_cold, listed.
   * - R3
     - The stagger sized on the conversion tau leaves 16 to 30 % of the TZ1 step, and at code 7 the
       release phase is too short.
     - high
     - Delays sized on the release tau (tau_rel), with Cc = 50 fF. The stagger bench measures tau_rel
       from a step on BPP after the release and prints t_d / tau_rel for every code.
     - stagger: t_d / tau_rel at the default code 5.05 at ss_hot to 6.24 at ff_hot, 1.03 to 1.68 at code
       0 and 7.98 to 9.53 at code 7. convert: release margin 2.24 (ss_hot) to 3.23. tztest: tz_ratio 0 %
       at every corner.
     - Met.
   * - R4
     - A quarter-share diode load gives a stage gain of 4 at most, so the latch offset refers to 1.4 to
       2 mV at the input.
     - high
     - The diode carries about 1 uA of the 2.5 uA branch in moderate inversion, the rest from PMOS
       current sources, with the pair at w = 2 um.
     - chain: gains 5.05, 5.05 and 6.06 at ff_hot, up to 6.50, 6.51 and 7.75 at ss_cold and ff_cold.
     - Met, with 0.05 to spare at ff_hot.
   * - R5
     - A ramp move during the release lands on a stage still in auto-zero and shifts the code by 8 to
       40 LSB.
     - high
     - A preset phase of 4 cycles after the 20-cycle release phase, inside which the window bench moves
       the ramp.
     - fullramp: both codes 1001 at tt and at ff_hot (ideal 1000.4), a difference of 0.
     - Met.
   * - R6
     - A slow offset window pins the TZ3 reading at its start and clips mismatch tails.
     - high
     - Each reading is a coarse pass at 1 mV a clock and a fine pass at 0.1 mV a clock around its
       crossing. A reading whose first strobe returns 1, or that never crosses, is an error.
     - Tests of the reading script (``tests/test_measure.py``): a known step, a pinned reading and a
       missing crossing, the last two of which must fail. tztest: tz3_shift 18.0 to 19.9 mV.
     - Met.
   * - R7
     - A strobe shortly before TZ3 freezes latch kickback on stage 3.
     - medium
     - The latch strobes only while ``en`` is high, and ``en`` rises at the end of the preset phase.
     - logic: the self-checking bench flags ``en`` high during auto-zero, release or preset, and reports
       0 failures.
     - Met for the logic. The model row that would show the residue is not built, listed.
   * - R8
     - The delay reading takes a threshold with lag and a coarse phase, and reads 1 to 5 ns short.
     - medium
     - The threshold is the mean of the falling and the rising crossing of a slow triangle, and the
       worst phase is bisected six times, to 0.31 ns.
     - delay: td 29.30 ns at tt to 32.96 ns at ss_cold. The tests of the delay script use trials with
       known waits and phases.
     - Met against 40 ns. The 20 ns stretch row is missed.
   * - R9
     - A single-tau model cannot hold 0.5 mV at code 0.
     - medium
     - The model is to use each stage's simulated release step response and the delay cell's t_d per
       code.
     - None yet.
     - Open, the model is not built, listed.
   * - R10
     - If TSTEP falls before the stage-1 switch is off, stage 1 cancels the step itself and tz_ratio
       passes falsely.
     - medium
     - With TSEL = 01, TSTEP is driven from the stage-1 switch gate.
     - stagger: switch off to TSTEP edge 0.41 ns (ff_cold) to 0.89 ns (ss_hot), 0.011 to 0.020 of TZ1 to
       TZ2.
     - Met.
   * - R11
     - A planted fault on the offset row costs about 50 CPU minutes, and a TSEL or DCODE change during a
       conversion steps a held node.
     - low
     - Faults are to aim at short benches. TSEL and DCODE change only while AZ is high, which the
       tester procedure is to state.
     - CI time as printed by ``.ci/run`` (see the CPU time of each bench).
     - Open: no planted fault and no tester procedure yet, listed.
   * - R12
     - The reviewers' Ct is below the kit's minimum, and the smallest legal Ct overshoots tz3_shift at
       1.98 V with Cpix = 200 fF.
     - high
     - Cpix = Cramp = 250 fF with the minimum 1 x 1 um Ct.
     - tztest: tz3_shift 19.9 mV at ss_cold and ss_hot (1.62 V), 19.2 mV at tt, 18.0 mV at ff_hot and
       ff_cold (1.98 V).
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
     - fullramp: held margin 184.4 mV at tt and 210.9 mV at ff_hot over the whole ramp, codes equal.
       leak: -0.94 pA into the held input at ff_hot, the largest of all corners.
     - Fixed.
   * - C2
     - Cpix against Cramp is a gain error of 0.35 % at one sigma, so about one channel in nine misses
       6 LSB near code 1000, while the code row has no mismatch samples.
     - S2 connects BPP to VRAMP, which rests at VREF until the count phase, and Cramp's bottom plate
       sits on
       VREF. One capacitor carries both the pixel and the ramp, so their ratio has no mismatch.
     - convert: code error 0.6 to 1.4 LSB at three inputs at every corner. A mismatch run of the code
       row is not made yet.
     - Fixed.
   * - C3
     - ``dout`` keeps the previous conversion's 1, and the first strobe after ``en`` rises is not
       defined, so a second conversion can store code 0 or be one count off.
     - ``en`` changes only on the falling clock edge, strobe 0 is the first rising edge with ``en``
       high and coincides with the ramp start, and ``en`` low clears ``dout``. The convert bench runs
       its three conversions back to back.
     - latch: ``dout`` at most 0.17 mV after ``en`` falls and at the first strobe of the next enable
       with a negative input, and an enable that rises while the clock is high waits for the next rising
       edge. logic: the bench checks that ``en`` moves only while the clock is low. convert: three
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
