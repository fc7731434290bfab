Corners and crossings
=====================

The sign-off runs every bench at the specification's five corners (tt, ss_cold, ss_hot, ff_hot and
ff_cold) and at fs_hot, a corner of our own (fs, 1.98 V, 105 C), where the auto-zero level is highest
and the stage gain lowest. The corners pair slow transistors with the low supply and fast ones with
the high supply, so the other crossings of the specification's ranges are run once, outside CI, by
``make crossings``. It runs the short bench of each block (chain, stability, sampler, stagger and
latch) at seven more corners, defined in ``benches/crossings.toml`` on top of the sign-off
configuration.

.. list-table::
   :header-rows: 1
   :widths: 18 12 10 10 22

   * - Crossing
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_198_cold
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ss_198_hot
     - ss
     - 1.98 V
     - 105 C
     - high
   * - ff_162_cold
     - ff
     - 1.62 V
     - -40 C
     - low
   * - ff_162_hot
     - ff
     - 1.62 V
     - 105 C
     - low
   * - sf_cold
     - sf
     - 1.62 V
     - -40 C
     - typical
   * - ss_lowrc_cold
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ff_highrc_hot
     - ff
     - 1.98 V
     - 105 C
     - high

Results
-------

The figures below are from ``make crossings`` on commit 24a1003 (``signoff sim`` of the five benches
at the seven crossings, schematic with estimated wire loads, no mismatch). Each is the worst value of
the bench at that crossing. Every row that the sign-off holds at the corners was met at every crossing.

.. list-table::
   :header-rows: 1
   :widths: 24 9 9 9 9 9 9 9 12

   * - Figure
     - ss 1.98 cold
     - ss 1.98 hot
     - ff 1.62 cold
     - ff 1.62 hot
     - sf cold
     - ss low RC cold
     - ff high RC hot
     - Limit
   * - Stage gain, least of 1 and 2
     - 5.85
     - 5.64
     - 5.48
     - 5.09
     - 5.28
     - 5.28
     - 5.65
     - at least 5
   * - Stage 3 gain into the latch
     - 7.66
     - 7.29
     - 7.89
     - 7.16
     - 7.17
     - 7.48
     - 7.35
     - at least 5
   * - g1p margin (mV)
     - 517.8
     - 323.7
     - 347.1
     - 150.6
     - 558.3
     - 511.4
     - 155.2
     - at least 100
   * - Tail headroom (mV)
     - 443.0
     - 665.7
     - 326.8
     - 550.6
     - 154.0
     - 136.7
     - 866.5
     - at least 100
   * - Auto-zero switch overdrive (mV)
     - 515.4
     - 469.8
     - 441.1
     - 356.0
     - 722.8
     - 554.2
     - 711.4
     - at least 150
   * - Auto-zero loop phase margin (deg)
     - 96.2
     - 96.1
     - 96.0
     - 96.2
     - 97.3
     - 96.4
     - 96.3
     - at least 60
   * - Default delay over tau_rel
     - 6.14
     - 5.81
     - 6.00
     - 5.78
     - 6.46
     - 5.74
     - 5.56
     - at least 5
   * - Code 0 delay over tau_rel
     - 1.20
     - 1.13
     - 1.36
     - 1.32
     - 1.40
     - 1.55
     - 1.01
     - about 1
   * - TZ1 to TZ3 at code 7 (ns)
     - 170.5
     - 204.8
     - 134.1
     - 157.3
     - 156.4
     - 124.7
     - 191.8
     - inside the release phase
   * - Switch off to TSTEP edge (ns)
     - 0.47
     - 0.59
     - 0.48
     - 0.55
     - 0.66
     - 0.72
     - 0.40
     - positive
   * - Sampler settling (mV)
     - 0
     - -1e-5
     - 0
     - 0.0025
     - 0
     - 0
     - 0
     - within 0.1
   * - Latch decision with 1 mV (ns)
     - 2.19
     - 2.58
     - 2.32
     - 2.50
     - 4.04
     - 4.46
     - 1.81
     - at most 5

The first cut failed three of these crossings. At ff, 1.62 V, -40 C both halves of each auto-zero
switch were below threshold and the default delay fell to 3.5 release tau. At fs, 105 C the stage gain
was 4.87 and the g1p margin 50 mV. At ff, 1.62 V and ss, 1.98 V the test step gave 14.8 mV and
24.3 mV, because it followed the supply. The fixes are in the design failures, and each case is now a
row of the sign-off:

- ``az_switch_overdrive_ff_low_supply`` and ``az_switch_overdrive_ss_high_supply`` run the chain bench
  at ff with 1.62 V and at ss with 1.98 V, both temperatures.
- ``stage_gain1_ff_low_supply`` to ``stage_gain3_ff_low_supply`` and ``g1p_margin_ff_low_supply`` hold
  the gains and the g1p ceiling at ff with 1.62 V, and the fs_hot corner runs every row without a
  list of corners.
- ``stagger_default_ff_low_supply`` and ``stagger_default_ss_high_supply`` hold the default delay at
  the same crossings with the short stagger bench.
- ``tz3_shift_ff_low_supply`` and ``tz3_shift_ss_high_supply`` run tztest at ff_hot with 1.62 V and at
  ss_cold with 1.98 V.

The test step was not run at the seven crossings above, only in these rows. The slow, cold crossing
with low passives gives the least headroom and the slowest latch, the same figures as ss_cold, because
the passives move neither.

Re-sized stage
--------------

After the stage was re-sized (tails of 7.5 uA, 150 fF coupling capacitors, release phase of 28 clocks),
``make crossings`` was started on the files of commit 18d43ce and stopped part-way to free the machine
before its CI run. The stability bench ran at all seven crossings and the stagger bench at two; the
chain, stage bias, sampler and latch benches and the stagger bench at the other five crossings were not
re-run for this change, so the table above still shows the earlier stage for them.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12 12

   * - Figure
     - ss 1.98 cold
     - ss 1.98 hot
     - ff 1.62 cold
     - ff 1.62 hot
     - sf cold
     - ss lowrc cold
     - ff highrc hot
   * - Loop phase margin, worst of three stages (stability)
     - 97.7 deg
     - 97.2 deg
     - 97.5 deg
     - 97.1 deg
     - 99.1 deg
     - 98.1 deg
     - 97.3 deg
   * - Default delay over release tau (stagger ratio4)
     - 7.60
     - 6.81
     - not run
     - not run
     - not run
     - not run
     - not run
   * - Release tau of stage 1 (stagger)
     - 13.5 ns
     - 17.7 ns
     - not run
     - not run
     - not run
     - not run
     - not run
