CPU time of the benches
=======================

The times below are from the CI run of commit c79d260 on eight cores (``.ci/run`` on a clean clone,
50 min 44 s in all). Each ngspice run is one thread, and eight ran at once on eight cores, so the
wall time of each run, from its netlist being written to its last log, is taken as its CPU time. The
architecture's estimates are beside them.

.. list-table::
   :header-rows: 1
   :widths: 14 18 14 14 22

   * - Bench
     - Runs
     - Mean per run
     - CPU
     - Architecture's estimate
   * - offset
     - 30 samples x 5 corners
     - 51 s
     - 128.5 min
     - 150 x 30 s = 75 min
   * - psrr
     - 10 samples x 5 corners
     - 100 s
     - 83.2 min
     - 160 x 30 s = 80 min for psrr and tempdrift together
   * - tempdrift
     - 10 samples x 3 corners
     - 151 s
     - 75.5 min
     - (with psrr)
   * - tztest
     - 5 corners
     - 153 s
     - 12.7 min
     - 5 x 90 s = 7.5 min
   * - delay
     - 5 corners
     - 280 s
     - 23.4 min
     - 10 x 90 s = 15 min for delay and convert together
   * - convert
     - 5 corners
     - 171 s
     - 14.2 min
     - (with delay)
   * - fullramp
     - tt and ff_hot
     - 387 s
     - 12.9 min
     - none (added for the full-ramp rows)
   * - stagger
     - 5 corners
     - 108 s
     - 9.0 min
     - none
   * - sampler
     - 5 corners
     - 36 s
     - 3.0 min
     - none
   * - latch
     - 5 corners
     - 20 s
     - 1.6 min
     - none
   * - chain
     - 5 corners
     - 8 s
     - 0.7 min
     - none
   * - stability, noise, leak
     - 5 corners each
     - under 1 s
     - under 0.1 min
     - small
   * - logic
     - once, in Icarus
     - 0.1 s
     - under 0.1 min
     - 4 min with the flow

The whole run takes about 365 CPU minutes, against the 3.5 CPU hours of the architecture before the
model, extraction and faults. The reading benches (offset, psrr, tempdrift) hold 287 of them. Each of
their conversions lasts 2 to 3 us of transient with the logic in d_cosim, and a psrr or tempdrift run
makes two readings of two conversions each, so a run costs 1.7 (offset) to 5 (tempdrift) times the estimate. The model
and the flow are not built yet, so their time is not measured.

With eight cores the run stays inside the 120-minute CI limit but misses the 30-minute aim. The
shortest way back is fewer clock cycles per reading (a shorter coarse window once the offset spread
is known) and a coarser time step in the auto-zero phase, both of which must keep the reading
resolution of 0.1 mV.
