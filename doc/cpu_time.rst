CPU time of the benches
=======================

Every ngspice run is one thread. Without a maximum step, ``tran TSTEP TSTOP`` caps ngspice's time step
at its print step, so the step of each transient is part of its deck and is set by accuracy: the same
netlist is run at two settings and the readings are compared.

Time step of the reading benches
--------------------------------

The offset, psrr, tempdrift and tztest benches share ``reading_tb.spice`` and ``reading_control.spice``.
Each reading is a coarse pass at 1 mV a clock and a fine pass at 0.1 mV a clock, each with its own
auto-zero and release.

* The coarse pass runs at a 1 ns print step. It only places the fine window, which reaches 1 mV below
  and 2 mV above the coarse crossing, so a latch decision one count off stays inside.
* The fine pass runs at a 0.5 ns print step. A source of the testbench puts a breakpoint every 0.4 ns
  in the 8 ns after each strobe. Without it the latch decided wrongly, on a netlist of the first cut:
  at 1 ns a 1 with +10.0 mV on the stage-3 outputs and a 0 with -8.8 mV, at 0.5 ns a 1 with +9.9 mV
  and a 0 with -18.3 mV.
* The coarse window is 20 counts (10 mV each side of the pixel level), except in tztest, whose TZ3
  reading lies about 20 mV away and keeps 64 counts. A threshold outside the window gives no crossing,
  or a fine pass that is pinned or never crosses, and each of these is an error, never a clipped value.
* psrr and tempdrift read their second condition with one fine pass of 4 mV about the first reading.
  Their rows judge the change alone, and a change of more than 2 mV fails them either way.
  tempdrift now reads -40 C and 105 C only. Its reading at the corner's own temperature had no row.

The printed reading is the ramp at the first strobe that returned 1, so it moves in steps of 0.1 mV.
To compare settings more finely, the stage-3 output difference was also written and the ramp level at
its zero crossing taken. The table gives one offset deck (mismatch sample 1) on one netlist. Each line
is ``ngspice -b run.sp`` on the netlist that ``signoff sim signoff/autsac.toml offset --corner tt
--samples 2 -j 2`` wrote, with the step and pacing changed by hand.

.. list-table::
   :header-rows: 1
   :widths: 34 14 22 12

   * - Setting
     - Reading
     - Zero crossing of the stage-3 output
     - Time
   * - 0.2 ns, no pacing (the previous setting)
     - -0.099 mV
     - -0.147 mV
     - 61.0 s
   * - 0.2 ns with pacing
     - -0.099 mV
     - -0.147 mV
     - 64.8 s
   * - 0.5 ns with pacing
     - -0.199 mV
     - -0.154 mV
     - 35.1 s
   * - 1 ns with pacing
     - -0.199 mV
     - -0.204 mV
     - 24.5 s

The times include the coarse pass, over 64 counts at 0.2 ns in the first two lines and over 20 counts
at the fine pass's step in the others. The pacing there covered 10.4 ns after each strobe. Pacing over
4.8 ns and over 8 ns, and corners 0.8 ns apart, later gave the same decisions and stage-3 levels within
0.04 mV (tt, sample 1).

At 1 ns the threshold moves 0.057 mV, which the release phase causes (pacing the whole count phase
gave the same), so the fine pass stays at 0.5 ns, where it moves 0.007 mV. The reading of this sample
still changes by one step, because at the deciding strobe its stage-3 outputs lie within 0.7 mV of the
latch's own threshold, which is 0.01 mV at the input. Two more comparisons gave 0.0065 mV (tt, sample 2,
both readings -0.099 mV, 55.0 s against 35.3 s) and 0.005 mV (ss_cold, sample 1, 0.002 mV against
-0.098 mV, again a sample at a step, 46.2 s against 33.6 s). The ss_cold netlist came from
``signoff sim signoff/autsac.toml offset --corner ss_cold --samples 2 -j 2``.

Measured times
--------------

Every time below is the wall time of one run at tt, one thread, on a machine that other simulations
shared, so it stands for the CPU time of that run but varies by a fifth or more with the load. "Before"
is ``ngspice -b run.sp`` on the netlist that the "after" command wrote, with the control text of the
decks before the change (0.2 ns step, 64-count coarse window, no pacing, three readings in tempdrift), so
both see the same cells. The two ran one after the other, and for delay also side by side.

.. list-table::
   :header-rows: 1
   :widths: 12 40 12 12 30

   * - Bench
     - After, command
     - Before
     - After
     - Figures before and after
   * - offset
     - ``signoff sim signoff/autsac.toml offset --corner tt --samples 2 -j 1``
     - 48.1 s, 61.4 s
     - 27 s, 28 s
     - samples 1 and 2: 0.101 and -0.199 mV at both
   * - psrr
     - ``signoff sim signoff/autsac.toml psrr --corner tt --samples 2 -j 1``
     - 120.6 s
     - 62 s
     - sample 1: dvos -0.000 and -0.100 mV; the 1.98 V threshold moved 0.004 mV and its reading one step
   * - tempdrift
     - ``signoff sim signoff/autsac.toml tempdrift --corner tt --samples 2 -j 1``
     - 129.3 s
     - 53 s
     - sample 1: -0.099 and -0.199 mV at -40 C and 105 C at both
   * - tztest
     - ``signoff sim signoff/autsac.toml tztest --corner tt -j 1``
     - 201.3 s
     - 105 s
     - vos -0.099 mV, TZ3 shift 20.300 mV, ratio 0.00 % at both
   * - delay
     - ``signoff sim signoff/autsac.toml delay --corner tt -j 1``
     - 232.6 s, 301.0 s
     - 298.3 s, 324.7 s
     - td 33.43 and 33.45 ns, worst phase 7.81 ns at both

The delay times are within the spread of the load. Its runs took 143,800 time points before and
132,800 after, 8 % fewer, all of them in the coarse pass. The psrr and tempdrift times are from a follow
pass of 5 mV, which is now 4 mV. The final decks were run
once more with the same commands, on cells that had changed in between: offset took 61.0 s for two
samples at tt and 72.2 s for two at ss_cold, psrr 89.9 s, tempdrift 125.0 s, tztest 396.4 s for its
three runs (tt at 1.8, 1.62 and 1.98 V), delay 341.7 s and convert 288.9 s.

The delay and convert benches were also run at 0.5 ns with pacing. Their transients are mostly count
phase, where pacing costs about as much as a 0.2 ns step. Delay took 255.6 s against 246.2 s and read
34.07 ns against 33.78 ns (one bisection step of 0.31 ns). Convert took 283.7 s against 303.3 s, gave the
same codes and moved the release time from 177.2 to 177.5 ns. Both keep the 0.2 ns step, and only
delay's coarse pass runs at 1 ns, over 20 counts. The fullramp bench keeps its 0.2 ns step as well. At
0.5 ns with pacing its codes were the same and its held margin read 151.91 mV against 152.15 mV.

Convert now runs a fourth window past code 1023, which lengthens its transient from 12.48 us to
15.19 us, and fullramp runs its full ramp to code 1023, from 25.0 us to 25.46 us.

Estimate for CI
---------------

Not measured: a CI run with these decks, any corner other than tt (and ss_cold for the offset deck),
and the benches not changed here. The estimate scales the CI run of commit c79d260 (``.ci/run`` on a
clean clone, eight runs at once on eight cores) by the ratio of after to before above, or by the length
of the transient where only that changed. Benches and rows added since that run are not in it.

.. list-table::
   :header-rows: 1
   :widths: 14 22 16 16 16

   * - Bench
     - Runs
     - CI c79d260
     - Ratio
     - Estimate
   * - offset
     - 30 samples x 5 corners
     - 128.5 min
     - 0.50
     - 64 min
   * - psrr
     - 10 samples x 5 corners
     - 83.2 min
     - 0.51
     - 43 min
   * - tempdrift
     - 10 samples x 3 corners
     - 75.5 min
     - 0.41
     - 31 min
   * - tztest
     - 5 corners
     - 12.7 min
     - 0.52
     - 7 min
   * - delay
     - 5 corners
     - 23.4 min
     - 0.92 (time points)
     - 22 min
   * - convert
     - 5 corners
     - 14.2 min
     - 1.22 (transient)
     - 17 min
   * - fullramp
     - tt and ff_hot
     - 12.9 min
     - 1.02 (transient)
     - 13 min
   * - stagger, sampler, latch, chain, stability, noise, leak, logic
     - as before
     - 14.4 min
     - not measured
     - 14 min

The reading benches come to about 138 CPU minutes against 287, just under half, and the whole run to
about 211 CPU minutes against 365. The extracted chain, the model and the flow will add to this.
