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

Convert then ran a fourth window past code 1023, which lengthened its transient from 12.48 us to
15.19 us, and fullramp its full ramp to code 1023, from 25.0 us to 25.46 us. Both were shortened
later with the code windows (Attempts at 30 minutes).

CI run
------

The CI run of commit 752c581 (``.ci/run`` on a clean clone with an empty HOME, eight runs at once on
eight cores) took 28 min 30 s, with 215.0 CPU minutes of user time. The table gives each bench's share,
taken as the time from the writing of each run's deck to the last line of its log, summed over its
runs. The Python scripts that read the runs are not in it.

.. list-table::
   :header-rows: 1
   :widths: 16 30 14 14

   * - Bench
     - Runs
     - CPU time
     - Longest run
   * - offset
     - 30 samples x 5 corners
     - 67.0 min
     - 32.2 s
   * - psrr
     - 10 samples x 5 corners
     - 39.5 min
     - 51.8 s
   * - delay
     - 6 corners
     - 25.3 min
     - 259.1 s
   * - tempdrift
     - 10 samples x 3 corners
     - 23.3 min
     - 52.9 s
   * - tztest
     - 6 corners and 2 crossings
     - 13.6 min
     - 109.0 s
   * - stagger
     - 6 corners
     - 12.4 min
     - 135.2 s
   * - fullramp
     - tt and ff_hot
     - 12.2 min
     - 369.8 s
   * - convert
     - 6 corners
     - 9.5 min
     - 97.8 s
   * - stagger_short
     - 10 samples and 4 crossings
     - 6.3 min
     - 29.4 s
   * - sampler, chain, latch, leak, stability, noise
     - 6 corners each, chain also 10 samples and 4 crossings
     - 8.0 min
     - 32.9 s

The fullramp runs are the longest single runs. Their two rows stand first among the project's own
rows, but the sign-off ran the benches of the specification's rows first: in the CI run of 752c581 the
fullramp runs started 21 min 41 s after the start and were the last simulations to end, 6 min 10 s
later.

Attempts at 30 minutes
----------------------

The CI run of ec2e879 took 48 min 57 s, against the 30 minutes that the architecture gives CI. Three
attempts followed, each without dropping a sample or a corner.

1. The reading benches as above: time step set by accuracy with pacing after each strobe, a 20-count
   coarse window outside tztest, one fine pass for the second condition of psrr and tempdrift, and
   two readings in tempdrift. The CI run of 658f8ac, which also added rows and the fs_hot corner, took
   44 min 04 s with 292.5 CPU minutes.
2. Coarser steps elsewhere. Delay, convert and fullramp at 0.5 ns with pacing were no faster or moved
   their readings (Measured times). Ending each offset reading with ngspice's ``stop when`` at the
   deciding strobe saved about 2.3 s of a 31 s run. The stagger bench failed at a 0.2 ns step against
   its 0.1 ns. None of these was kept.
3. Code windows of 32 counts in place of 128 in convert and fullramp, the two fullramp rows
   first among the project's own rows (which did not start their runs any sooner, see above), and
   ngspice's KLU solver. A window now starts 16 counts before the ideal code, so a code more
   than 15 counts high finds no crossing and fails its row, where its limit is 6. The CI run of
   752c581 took 28 min 30 s with 215.0 CPU minutes.

Solver
------

``[spice] options = "klu"`` in the sign-off configuration selects ngspice's KLU sparse solver in place
of its default, Sparse 1.3. One offset deck (tt, mismatch sample 1) was run with both, one after the
other on the same netlist: KLU took 30.96 s against 33.65 s and gave the same zero crossing of the
stage-3 output, -0.1806 mV. The convert bench at tt with KLU and 32-count windows took 3 min 7 s and
gave codes 101, 502 and 902, a supply current of 36.84 uA, a release margin of 2.26 and a saturated
code of 1023, the figures that the CI run of 752c581 printed at tt. KLU gives wrong ``.noise``
results, so the noise deck sets ``option sparse`` before its ``.noise`` run, and its figure, 814.63 uV
at ss_hot, is the same in the CI runs of 658f8ac and 752c581.

The drawn chain
---------------

The chain configuration (``signoff/chain.toml``) adds Magic's and KLayout's design-rule checks, the
layout match and the chain bench at five corners on the extraction; the layout itself takes about
8 s to draw (``make layout``).

The channel's benches on the chain's extraction (``make drawn``) first seemed to take about twice
their CI time on the schematic. Eight of them ran at once on the files of commit 8a20206, so each
time is the wall time of one run sharing the eight cores; the schematic's times come from another
commit's CI run, on another load of the machine:

.. list-table::
   :header-rows: 1
   :widths: 20 20 20

   * - Run at tt
     - On the extraction
     - In the CI run of 752c581
   * - offset, one sample
     - 62.5 to 67.3 s
     - 27 to 32 s
   * - delay
     - 473.1 s
     - 250 s
   * - tztest at 1.8 V
     - 189.3 s
     - 100 s
   * - stagger
     - 212.8 s
     - 135 s
   * - convert
     - 180.7 s
     - 98 s
   * - chain
     - 24.9 s
     - 9 s

Run side by side on one commit's files (3fb2656), the same benches took only a little longer on the
extraction. Each line is ``signoff sim benches/drawn.toml BENCHES --corner tt``, once with
``--schematic`` and once without, the two started together:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Runs at tt
     - On the extraction
     - On the schematic
   * - offset, two samples on two cores
     - 28.6 s
     - 25.1 s
   * - delay and tztest on two cores
     - 278.6 s
     - 248.3 s

A whole ``signoff run`` of ``signoff/autsac.toml`` with the chain's layout key, on the same files,
spent 1700 s in its spec check against 1512 s in the CI run of that commit. The runs of its benches,
each summed from its files' times, took 15 to 20 % more:

.. list-table::
   :header-rows: 1
   :widths: 30 20 20

   * - Bench, every corner and sample
     - On the extraction
     - In the CI run of 3fb2656
   * - offset
     - 4232 s
     - 3681 s
   * - psrr
     - 2386 s
     - 1992 s
   * - tempdrift
     - 1463 s
     - 1240 s
   * - delay
     - 1118 s
     - 967 s
   * - tztest
     - 852 s
     - 726 s

The model bench failed early in that run and is not in its time. So the extraction would take CI
past 30 minutes by about a fifth of the channel's simulation time, and the benches must be shortened
by that much, never in samples or corners, when the extraction joins the channel's configuration.

The control logic's flow and the chain's runs
---------------------------------------------

The OpenROAD flow of the control logic (the ``flow`` bench) runs once, on one thread, in about 1 min
50 s, beside the simulations. The chain configuration adds its design-rule checks, its layout match,
the chain and test-step benches at five corners and its planted fault, about 30 s in all after the
channel's configuration.

The CI run of 9621f71, the first with the flow, took 31 min 55 s with 234.9 CPU minutes of ngspice
runs, against 215.0 in the CI run of 752c581 on the same benches. The runs were 4 to 21 % slower
each (offset 28.8 s against 26.9 s on average, delay 303 s against 253 s); one offset deck run alone
took 32.3 s against the 30.96 s of the same deck before (Solver), so part of it is the machine.

The sign-off starts the runs of the specification's rows first and the project's rows after them.
The fullramp runs, about 7 minutes each and the longest, belong to a project row, so they start only
when the specification's runs are all under way, 22 minutes in, and end last: the channel's
configuration cannot end before about 29 minutes unless the runs before them shrink.

Three changes were tried, each compared with the run before it on the same netlists:

1. The delay bench's phase trials start 16 clocks before the crossing, as a code window does, instead
   of 64. The chain is still saturated at strobe 0, and at equal phases the waits agreed within
   0.03 ns (fs_hot: 21.323 against 21.333 ns, 31.220 against 31.204 ns). The worst delay read 36.29 ns
   at ss_hot (36.28 before) and 33.15 ns at ff_cold (the same); at fs_hot the slip fell on the other
   side of a trial 0.31 ns wide, 37.09 ns against 37.36 ns. At fs_hot a run took 192 s, three runs at
   once, against 294 s in the CI run of 9621f71. Kept; the
   CI run of edcafaa took 30 min 13 s with 223.8 CPU minutes.
2. A time step of up to 1 ns in the auto-zero phase of the reading benches' fine pass, with a
   breakpoint every 0.5 ns from the end of auto-zero on. Eight offset samples at tt took 24 to 29 s
   against 29 to 33 s, but three of their readings moved by one step, all by -0.1 mV. Not kept.
3. The same in the delay bench, with a breakpoint every 0.2 ns after auto-zero, in its threshold pass
   and trials alike. A run took 86 s, but the worst delay moved by -0.57 ns at fs_hot, -1.15 ns at
   ss_hot and +3.12 ns at ff_cold. Its threshold pass reads the threshold to 0.05 mV, 1 ns of the ramp,
   and a small change in the auto-zero phase moves where the decision slips by more than that. Not
   kept; the delay figure's own spread is in the design failures (Testbench faults met while
   shortening the reading benches).

The measurement tests now run on one core beside the sign-off instead of before it, which takes about
20 s off the serial part of CI. The CI run of 8733f55, the first with them there, took 27 min 56 s
with 211.4 CPU minutes of user time in all, against 227.3 for edcafaa, and printed the same figures:
the 2 minutes between the two runs are mostly the machine's spread, not a change of the benches. The
CI run of b43d8df took 26 min 44 s with 203.0 CPU minutes of user time, again with the same figures.

The error model
---------------

The model bench runs once a corner on one thread: its twelve block frames took about 78 s, the
leakage and noise decks 2 s, and its four threshold readings of the channel about 81 s (24 s for each
coarse and fine reading, 16 s for each fine pass alone), about 2 min 40 s in all. Its six runs took
15.8 CPU minutes in the CI run of 0c73c22. Frames 0 to 6, which give only the release times and the
switches' own steps, now end at 250 or 300 ns instead of 400 ns, at least 85 ns after their TZ3 at
ss_hot; the run at ss_hot then took 2 min 32 s alone and printed every figure as before.

The fitted model adds its fits and cascades to the Python part of each run. The whole report, run
alone on a finished run's frames at tt, takes 2.9 s on one thread. The CI run of 15de35f, the first with it,
took 27 min 44 s on eight cores, within the spread of the runs before it.

The fullramp bench now runs at a 0.5 ns print step with breakpoints every 0.4 ns in the 4.8 ns after
each strobe near its two crossings, strobes 8 to 24 of the window and 990 to 1010 of the full ramp,
in place of a 0.2 ns step throughout. On the same netlists, four runs at once, it took 4 min 38 s
against 6 min 14 s at tt and 4 min 43 s against 6 min 7 s at ff_hot, and gave the same codes, with
held margins of 151.18 against 151.21 mV and 148.60 against 148.59 mV. The earlier trial that paced
every strobe of the count phase was no faster (Measured times).

The CI run of 0c73c22, the first with the model, took 33 min 33 s with 219.5 CPU minutes of user
time. The specification's and the project's rows took 27 min 5 s, and the planted faults 5 min 55 s
after them, because the new fault in the delay bank reran the stagger bench, about two minutes a run,
at every corner. The fault now fails the default-stagger row at the fast corners and 1.62 V, whose
short bench runs at two corners in under 30 s each.

The CI run of b6c2359, with that fault, took 30 min 34 s with 226.9 CPU minutes of user time; every
run was about a tenth slower than in the CI run of 0c73c22 (offset's longest 35.3 s against 28.5 s),
the machine's spread again. Its faults took 29 s, but the runs of the rows ended 29 min 31 s in: the
project's rows start their runs in the order that they stand in the configuration, and the two test-
step runs at the crossings of supply, about 100 s each, stood last, so they ended last. The
project's rows now stand with the longest runs first (fullramp, tztest at the crossings, stagger,
stagger_short, sampler, latch) and the runs of a second or less last.

Strobes at both clock edges
---------------------------

With a strobe at each clock edge, the reading benches pace their step after both edges: a breakpoint
every 0.4 ns in the 6.4 ns after each strobe, from strobe 0 on, and DOUT read 8 ns after each strobe.
The coarse passes keep that pacing at a 1 ns print step (design failures, Coarse passes misread with
both edges strobed), and the fine passes run at 0.2 mV a clock over 20 clocks, which is 0.1 mV a strobe
over the same 4 mV in half the transient.

One offset deck at ss_cold (no mismatch sample) was read at three settings of the coarse and fine print
steps. Each line is ``signoff sim signoff/autsac.toml offset --corner ss_cold --samples 0 -j 1`` on a
copy of the files of 20e6395 with the two steps changed and the stage-3 output difference written, run
while other simulations shared the machine. The zero crossing is the ramp level, less the pixel level,
at which the stage-3 output difference taken 0.3 ns before each strobe changes sign.

.. list-table::
   :header-rows: 1
   :widths: 30 14 26 12

   * - Coarse and fine step
     - Reading
     - Zero crossing of the stage-3 output
     - Time
   * - 1 ns and 0.5 ns (the benches' setting)
     - -0.197 mV
     - -0.106 mV
     - 45 s
   * - 0.5 ns and 0.25 ns
     - -0.097 mV
     - -0.099 mV
     - 49 s
   * - 0.25 ns and 0.125 ns
     - -0.097 mV
     - -0.099 mV
     - 65 s

The threshold moves 0.007 mV from the benches' setting to half its steps, as it did with strobes at the
rising edge alone. The reading still changes by one step of 0.1 mV, because this threshold lies within
0.01 mV of the ramp level of one strobe (-0.097 mV), so the two settings read within the reading's
resolution but not the same.

The delay bench bisects both slips of a clock, each over the whole clock with six halvings (at most
0.31 ns), and its threshold pass runs 20 clocks down and 20 up. At ss_hot, its worst corner, it read
25.49 ns at its 0.2 ns step and 25.50 ns at 0.1 ns, and at fs_hot 24.26 ns and 24.23 ns (``signoff sim
signoff/autsac.toml delay --corner ss_hot,fs_hot --samples 0``, the second on a copy of the files of
b1b340b with the step changed). At tt one run took 393 s, against 298 to 325 s for the bench that
bisected one slip, both with other simulations sharing the machine.

Release phase of 28 clocks
--------------------------

The release phase grew from 20 to 28 clocks, and every bench that sequences a conversion grew with it:
160 ns more before strobe 0 in the reading, delay, convert and full-ramp benches, 160 ns more in each of
the stagger bench's twelve frames and the short bench's three, and the model's block frames lengthened
to hold code 7's TZ3 at ss_hot (400 to 650 ns for the code frames, 1800 and 2800 ns for the sweeps). The
CPU time of each bench was not measured again for this change; the runs before its CI run shared the
machine with other simulations.
