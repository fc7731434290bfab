Production test of the auto-zero cancellation
==============================================

Every die shows, on every channel, that the staggered auto-zero cancels the charge that stage 1's
switches inject. The test capacitor Ct on g1p adds a known step, about 20 mV at the input, at one of
two moments: as stage 1 is released (TZ1), where the cancellation must absorb it, or after stage 3 is
released (TZ3), where nothing absorbs it and it serves as the reference. The specification's test
rows are the TZ1 shift at most 10 % of the TZ3 shift, and the TZ3 shift in 15 to 25 mV.

The figures below come from the sign-off's corner runs on the schematic (``tztest`` and ``stagger``
benches, CI run of 752c581; ``model`` bench, CI run of 0c73c22) and from one mismatch run of the test
readings, ten fixed-seed samples at ss_hot (``signoff sim signoff/autsac.toml tztest --corner ss_hot
--samples 10`` on the files of commit 9c7ef4a, outside CI). The S1 over S3 row also gives the
channel on the extracted chain of the re-sized stage at every corner (``make drawn DRAWN=tztest`` on
the files of commit f01000f, outside CI). The code-000 reading was not run with mismatch.

Pins and modes
--------------

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - TSEL1, TSEL0
     - Test step
   * - 00
     - none; TSTEP held low (normal conversion)
   * - 01
     - TSTEP falls from VREF to vss as stage 1's switches open (TZ1): it must be cancelled
   * - 10
     - TSTEP falls after stage 3's switches open (TZ3): the uncancelled reference
   * - 11
     - none; TSTEP held low

DCODE2..0 sets the stagger delay; 100 is the product setting, about 5.5 to 6.0 release time constants
(stagger bench: 5.49 at ss_cold to 5.96 at fs_hot). Code 000 gives about one (1.13 to 1.34) and code
111 about eight (7.86 to 8.96).

TSEL and DCODE change only while AZ is high, that is in the 32 auto-zero clocks that follow START.
A change at any other time can move TSTEP or a switch gate while a stage holds its input; the next
auto-zero clears whatever such a change left, so the reading after it is good again. The tester
therefore sets both a few clocks after START and holds them until the next conversion's auto-zero.

Reading a threshold
-------------------

A reading is the input level at which the channel flips, at one VPIX (0.7 V in the corner runs).
The count phase gives it to 1 mV, too coarse for a 2 mV limit, so each reading is made as the
project's tztest bench makes it:

1. A coarse conversion at the normal ramp, 1 mV a clock in a 128-count window, finds the level to
   1 mV.
2. Fine conversions with the ramp slowed to 0.1 mV a clock over 4 mV about that level give it to
   0.1 mV.

The input noise, estimated from .noise plus kT/C, is up to 814.6 uV rms (ss_hot; a stretch row that
is missed), and each auto-zero samples a new value of its kT/C part. So each fine reading is repeated
16 times and averaged: the mean then has a sigma of about 0.20 mV, and a difference of two means
about 0.29 mV. Three times that, 0.9 mV, is the guard band below.

Procedure
---------

At VPIX = 0.7 V, for each channel (all channels of the array convert at once, since they share the
ramp and each has its own counter):

1. DCODE = 100. Reading N with TSEL = 00, reading T1 with TSEL = 01, reading T3 with TSEL = 10.
2. S1 = T1 - N and S3 = T3 - N, each the difference of two averaged readings.
3. DCODE = 000. Reading T1 again with TSEL = 01, giving S1(000).
4. Return DCODE to 100 and TSEL to 00, inside an auto-zero phase.

Limits
------

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 42

   * - Figure
     - Specification
     - Test limit, guarded
     - From the corner runs
   * - S3 at DCODE 100
     - 15 to 25 mV
     - 15.9 to 24.1 mV
     - 18.0 mV (ff_hot, ff_cold, and ff_hot at 1.62 V) to 22.6 mV (ss_cold, ss_hot, and ss_cold at
       1.98 V); Ct's 4.2 fF against Cpix's 250 fF sets it, with the capacitor corner. Ten samples at
       ss_hot: 22.5 to 22.7 mV, sigma 0.07 mV
   * - \|S1\| over S3 at DCODE 100
     - at most 10 %
     - \|S1\| at most 0.1 x S3 - 0.9 mV
     - On the extracted chain, at most 1.08 % (S1 of 0.2 mV at ff_cold, 0.54 % at ff_cold with 1.62 V);
       \|S1\| of 0 to 0.1 mV at the other corners. Ten samples at ss_hot on the schematic: S1 of 0 to
       0.1 mV, 0 to 0.44 %
   * - S1(000)
     - none
     - at least 0.1 x S3 - 0.9 mV
     - 2.4 mV (ff_cold, 13.3 % of S3) to 3.8 mV (ss_hot, 16.8 %) on the channel; the error model
       gives 2.19 to 3.83 mV, 12.2 to 16.9 %, within 0.30 mV of the channel at every corner

The S1(000) reading proves that the test works on that die: a TSTEP driver or Ct that failed would
give S1 = 0 and pass the limit at DCODE 100 for the wrong reason, while S3 would then fail too. At
code 000 stage 2 is released about one release time constant after the step, so about a fifth of
stage 1's response reaches it afterwards, and stage 3, released as soon again, cancels only part of
that; the model traces the 12 to 17 % that remain (Error model, Residue of the test step). A limit of 0.1 x S3 less
the guard band passes the lowest corner with 1.5 mV to spare and fails a step that never reached the
chain. A die
whose \|S1\| at 100 exceeds its limit has a stagger too short for its own stages, or a stage-1 switch or
stage whose step differs from its twin's; a die whose S3 is out of its window has a wrong Ct, TSTEP
swing or chain gain.

Test time at 50 MHz
-------------------

A conversion is 32 auto-zero, 28 release and 4 preset clocks, then the count phase. A coarse
conversion in a 128-count window is 192 clocks (3.84 us); a fine one over 4 mV at 0.1 mV a clock
with its margins is 106 clocks (2.12 us). A reading is one coarse and 16 fine conversions, 37.8 us,
and the procedure's four readings take 151 us, for every channel of the array at once, before the
tester's own set-up time.
