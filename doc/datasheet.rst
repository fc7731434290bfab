Autsac comparator channel
=========================

Autsac is the comparator channel of a 10-bit single-slope column ADC for a SKY130 image sensor. It
samples a pixel column onto MIM capacitors, compares it with a ramp that all columns share, and latches
the count of a 50 MHz clock at which the ramp crosses the pixel level. Three auto-zeroed differential
gain stages are released one after the other by delays that track their own settling, so the charge
that each auto-zero switch injects is absorbed by the stage after it; the specification holds the
residual offset within 3 mV untrimmed over 1.62 to 1.98 V and -40 to 105 C. A test mode shows on every
die that this cancellation works.

Every figure in this datasheet names its source: the schematic (transistors, the other blocks with
estimated wire loads and the gain chain without any wiring), the extracted layout of the gain chain,
the error model (fed by block runs of the schematic at the same corner), the RTL or routed logic, or a
hand estimate.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V, one domain
   * - vpix
     - analog in
     - pixel column, from VREF - 1.024 V to VREF
   * - vramp
     - analog in
     - shared ramp: rests at VREF and falls 1 mV a clock in the count phase
   * - vref
     - analog in
     - black level to which the pixel is referred (1.2 V in every run here)
   * - ibias
     - current in
     - 2 uA into the bias diode; every current of the channel is a ratio of it
   * - clk
     - digital in
     - 50 MHz; the latch is strobed on both edges while en is high
   * - az, samp, en
     - digital in
     - from the control logic: auto-zero, pixel tracking, strobe enable
   * - dcode2..0
     - digital in
     - stagger delay code, 100 in use; changed only while az is high
   * - tsel1..0
     - digital in
     - test step: 00 and 11 off, 01 on TZ1, 10 on TZ3; changed only while az is high
   * - dout
     - digital out
     - the latched decision, valid 5 ns after either clk edge and held until the next

The control logic (``autsac_ctrl``, synthesisable SystemVerilog) has the ports clk, rst_n, start, dout,
az, samp, en, ramp_run, code[9:0], half and valid. ramp_run moves with en, on falling clock edges: it
rises half a clock before strobe 0 and falls half a clock after rising edge k + 2, where k is the code,
once the logic has read the crossing, or half a clock after strobe 1023 when there is none.

Conversion and timing
---------------------

A start request, sampled on a rising clock edge, runs four phases of fixed length:

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Phase
     - Clocks
     - Signals high
     - What happens
   * - auto-zero
     - 32 (640 ns)
     - az, samp
     - every stage settles with its inputs shorted to its outputs; the sampling capacitor's bottom plate
       tracks vpix
   * - release
     - 28 (560 ns)
     - none
     - the three stages are released in turn (TZ1, TZ2, TZ3); then the bottom plate leaves vpix and
       takes the ramp
   * - preset
     - 4 (80 ns)
     - none
     - the ramp rests, or moves to the start of a window
   * - count
     - up to 1024
     - en, ramp_run
     - the ramp falls 1 mV a clock and the latch is strobed on both edges

The strobes come at half counts: rising edge k and the falling edge half a clock later. Each strobe is a
short pulse from the clock edge, a little longer than the slowest decision, and the latch is reset for
the rest of the half clock, so one latch and one preamplifier serve both edges. en and ramp_run change
on falling clock edges, and the latch takes a new en only between its pulses, so strobe 0 is the first
rising edge with en high. The logic catches dout in two bare flops, on the falling edge for the rising
strobe and on the next rising edge for the falling strobe, and acts on both a clock later. It stores the
first strobe that returned 1 as code[9:0] = k with half = 0 for the rising strobe and half = 1 for the
falling one; with no crossing it saturates at code 1023 with half = 1. The 11-bit value 2 code + half
keeps every decision, and code[9:0] alone is the specification's 10-bit code. A whole conversion over
the full ramp takes 1088 clocks, 21.76 us.

The pixel and the ramp reach the stage-1 input through one capacitor, Cpix: its bottom plate tracks
vpix in auto-zero and carries the ramp after the release, while Cramp, of the same size, keeps its
bottom plate on VREF. So the mismatch of Cpix to Cramp adds no gain error; summing the ramp through
Cramp instead would lose about 0.35 % of gain per sigma of their mismatch, 3.6 LSB at full scale (Autsac
architecture, Signal path and Budgets).

The code is (VREF - VPIX) / 1 mV plus a systematic part. A strobe samples the ramp as it reaches its
half count, so even an ideal comparator reads the first half count at or past the pixel level, 0 to 1
half count high in the 11-bit value; the chain's lag, the part of the decision delay that is not the
wait for a strobe, adds about one half count more. So the 11-bit value reads one to two half counts
high, and code[9:0], which drops the half bit, about half a count high: at every corner the ideal codes
100.3, 500.6 and 900.4 read 101, 501 and 901, errors of +0.7, +0.4 and +0.6 counts, and the 11-bit
values 202, 1003 and 1802 or 1803, errors of 1.2 to 2.2 half counts (CI run of b1b340b). With the
latch strobed on rising edges alone the same inputs read 101, 502 and 902 at tt (CI run of 0c73c22).
These codes and half counts are for a ramp that starts to fall at strobe 0, half a clock after ramp_run
rises, as the project's convert and reading benches drive it. A ramp generator started by ramp_run has
already fallen half a count at strobe 0, so every 11-bit value reads one half count lower and code[9:0]
the same or one lower.

Test mode
---------

With tsel = 01 a test capacitor on the stage-1 input steps the input by about 20 mV as stage 1 is
released, which the staggered release must cancel; with tsel = 10 the same step comes after stage 3 is
released and is read in full. The difference of the two readings from a normal one proves the
cancellation on every die; the tester's readings, limits and time are in the production test of the
auto-zero cancellation.

Figures
-------

Every value is the worst over the corners of its row, from the CI run of commit b1b340b (``.ci/run``
on a clean clone with an empty HOME), the first with the latch strobed at both clock edges, except the
last four rows, the drawn chain's, which are from ``signoff run signoff/chain.toml`` on the files of
commit e5eed27, whose layout moved the bias lines away from the switch lines (the CI run of b1b340b
printed the same). The corners are the specification's five and fs_hot (fs, 1.98 V, 105 C); "at 1.62 V"
or "at 1.98 V" marks a crossing of supply against process. The noise and fast-delay rows are stretch
rows, printed and missed.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 16 22

   * - Figure
     - Limit
     - Value
     - Corner
     - Source
   * - Residual offset, \|mean\| + 3 sigma (offset)
     - within ±3 mV
     - -0.62 mV
     - ff_hot, 30 samples
     - schematic, autsac_channel
   * - Offset change over 1.62 to 1.98 V (psrr)
     - within ±0.5 mV
     - 0.1 mV
     - ss_cold sample 1
     - schematic, autsac_channel
   * - Offset change over -40 to 105 C (tempdrift)
     - within ±1 mV
     - -0.1 mV
     - tt sample 6
     - schematic, autsac_channel
   * - TZ1 shift over TZ3 shift (tz_ratio)
     - at most 10 %
     - 0.56 %
     - ff_cold
     - schematic, autsac_channel
   * - TZ3 shift (tz3_shift)
     - 15 to 25 mV
     - 18.0 to 22.7 mV
     - ff_hot, ss_cold
     - schematic, autsac_channel
   * - Decision delay at 1 mV per 20 ns (delay)
     - at most 40 ns
     - 25.49 ns
     - ss_hot
     - schematic, autsac_channel
   * - Code error at three inputs (code)
     - within ±6 LSB
     - 0.7 LSB
     - every corner
     - schematic, autsac_channel with the logic
   * - Code error at typical (code_tt)
     - within ±6 LSB
     - 0.7 LSB
     - tt
     - schematic, autsac_channel with the logic
   * - Supply current (supply)
     - at most 60 uA
     - 48.17 uA
     - tt
     - schematic, autsac_channel
   * - Auto-zero loop phase margin (stability)
     - at least 60 deg
     - 95.7 deg
     - tt
     - schematic, autsac_stage
   * - Control-logic bench failures (logic_bench)
     - 0
     - 0
     - RTL
     - RTL, autsac_ctrl
   * - Unknown outputs after reset (logic_reset)
     - 0
     - 0
     - RTL
     - RTL, autsac_ctrl
   * - Setup slack of the logic (flow_setup)
     - at least 0 ns
     - 1.488 ns
     - ss 1.60 V 100 C and ff 1.95 V -40 C, 5 % derate
     - routed autsac_ctrl, sky130hd
   * - Hold slack of the logic (flow_hold)
     - at least 0 ns
     - 0.093 ns
     - the same
     - routed autsac_ctrl, sky130hd
   * - Routing and antenna violations (flow_route)
     - 0
     - 0
     - 
     - routed autsac_ctrl, sky130hd
   * - Model minus transistors, TZ1 shift at codes 000, 010 and 100 (model)
     - within ±0.5 mV
     - -0.24 mV
     - ss_cold, code 000
     - error model against the schematic, autsac_channel
   * - Input noise, stretch (noise)
     - at most 400 uV
     - 814.6 uV, missed
     - ss_hot
     - schematic, autsac_stage, estimate from .noise plus kT/C
   * - Decision delay, stretch (delay_fast)
     - at most 20 ns
     - 25.49 ns, missed
     - ss_hot
     - schematic, autsac_channel
   * - Full-ramp minus window code (fullramp_agreement)
     - within ±1 LSB
     - 0
     - tt, ff_hot
     - schematic, autsac_channel with the logic
   * - Held input below vdd, full ramp (held_margin)
     - at least 100 mV
     - 148.3 mV
     - ff_hot
     - schematic, autsac_channel with the logic
   * - Release margin (release_margin)
     - at least 1.2
     - 1.75
     - ss_hot
     - schematic, autsac_channel with the logic
   * - Latch decision, 1 mV in (latch_decision)
     - at most 5 ns
     - 4.12 ns
     - ss_cold
     - schematic, autsac_latch
   * - Wrong latch decisions, sign alternating each half clock (latch_alternate)
     - 0
     - 0
     - every corner
     - schematic, autsac_latch
   * - Wrong latch decisions, sign held over 12 strobes (latch_held)
     - 0
     - 0
     - every corner
     - schematic, autsac_latch
   * - Stage gains (stage_gain1 to 3)
     - at least 5
     - 5.32, 5.32, 7.08
     - ff_hot, ff_hot, ss_hot
     - schematic, autsac_chain
   * - Stage gains at 1.62 V (stage_gain1 to 3_ff_low_supply)
     - at least 5
     - 5.19, 5.18, 7.16
     - ff_hot at 1.62 V
     - schematic, autsac_chain
   * - vdd minus g1p peak (g1p_margin)
     - at least 100 mV
     - 112.7 mV
     - fs_hot
     - schematic, autsac_chain
   * - vdd minus g1p peak at 1.62 V (g1p_margin_ff_low_supply)
     - at least 100 mV
     - 149.7 mV
     - ff_hot at 1.62 V
     - schematic, autsac_chain
   * - Tail headroom (tail_headroom)
     - at least 100 mV
     - 136.7 mV
     - ss_cold
     - schematic, autsac_stage
   * - Tail headroom, 10 mismatch samples (tail_headroom_samples)
     - at least 100 mV
     - 122.5 mV
     - ss_cold sample 1
     - schematic, autsac_stage
   * - Diode-load current sigma over mean, 10 samples (diode_current_spread)
     - at most 0.1
     - 0.055
     - ss_cold
     - schematic, autsac_stage
   * - Auto-zero switch overdrive (az_switch_overdrive)
     - at least 150 mV
     - 402.2 mV
     - ff_cold
     - schematic, autsac_stage
   * - The same at 1.62 V and at 1.98 V (az_switch_overdrive_ff_low_supply, _ss_high_supply)
     - at least 150 mV
     - 356.0 mV, 469.8 mV
     - ff_hot at 1.62 V, ss_hot at 1.98 V
     - schematic, autsac_stage
   * - Default delay over release tau (stagger_default)
     - at least 5
     - 5.49
     - ss_cold
     - schematic, autsac_stagger with autsac_chain
   * - The same, 10 mismatch samples (stagger_default_samples)
     - at least 5
     - 5.48
     - ss_hot sample 2
     - schematic, autsac_stagger with autsac_chain
   * - The same at 1.62 V and at 1.98 V (stagger_default_ff_low_supply, _ss_high_supply)
     - at least 5
     - 5.78, 5.87
     - ff_hot at 1.62 V, ss_hot at 1.98 V
     - schematic, autsac_stagger with autsac_chain
   * - TZ3 shift at 1.62 V and at 1.98 V (tz3_shift_ff_low_supply, _ss_high_supply)
     - 15 to 25 mV
     - 18.1 mV, 22.7 mV
     - ff_hot at 1.62 V, ss_cold at 1.98 V
     - schematic, autsac_channel
   * - Switch off to TSTEP edge (tstep_after_switch)
     - positive
     - 0.31 ns
     - ff_cold
     - schematic, autsac_stagger with autsac_chain
   * - That interval over TZ1 to TZ2 (tstep_lag_share)
     - at most 0.2
     - 0.018
     - ss_cold
     - schematic, autsac_stagger with autsac_chain
   * - Sampler settling (sampler_settle)
     - within ±0.1 mV
     - -2e-5 mV
     - tt
     - schematic, autsac_sampler
   * - Leakage into a held input (held_leak)
     - within ±5 pA
     - -1.65 pA
     - fs_hot
     - schematic, autsac_stage switches
   * - Code past the end of the ramp (saturation)
     - 1023
     - 1023
     - every corner
     - schematic, autsac_channel with the logic
   * - Design rules of the drawn chain (chain.toml drc)
     - no error
     - none, Magic and KLayout
     - 
     - layout, autsac_chain
   * - Layout against schematic (chain.toml lvs)
     - match
     - match
     - 
     - layout, autsac_chain
   * - Stage gains on the chain alone (chain.toml stage_gain1 to 3)
     - at least 5
     - 3.84 and 3.60, missed; 5.85
     - ff_hot, ff_hot, ss_hot
     - extracted autsac_chain
   * - Test-step shift on the chain alone (chain.toml tstep_shift)
     - 15 to 25 mV
     - 18.2 to 22.5 mV
     - ff_cold, ss_hot
     - extracted autsac_chain

Figures of the re-sized stage
-----------------------------

The stage now draws 7.5 uA a tail with 150 fF coupling capacitors, the chain is drawn as clusters and
the release phase is 28 clocks. The rows below were run with ``signoff sim`` on the files of commit
18d43ce at the corners named, before its CI run, except the two test-step rows, which are from ``make
drawn DRAWN=tztest`` at every corner on the files of commit f01000f (the same circuits and layout); the
table above gives the last whole run, on the earlier stage. The drawn rows are the channel's benches on
the extracted chain (``make drawn``).

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 16 22

   * - Figure
     - Limit
     - Value
     - Corner
     - Source
   * - Decision delay, on the extracted chain (delay)
     - at most 40 ns
     - 20.72 to 27.58 ns
     - every corner
     - extracted autsac_chain in autsac_channel
   * - TZ1 shift over TZ3 shift, on the extracted chain (tz_ratio)
     - at most 10 %
     - 1.08 % (TZ1 shift 0.2 mV)
     - ff_cold (every corner; 0.54 % at ff_cold with 1.62 V)
     - extracted autsac_chain in autsac_channel
   * - TZ3 shift, on the extracted chain (tz3_shift)
     - 15 to 25 mV
     - 18.5 to 22.8 mV
     - ff_hot, ss_cold (every corner)
     - extracted autsac_chain in autsac_channel
   * - Stage gains on the chain alone (chain.toml)
     - at least 5
     - 5.26, 5.23, 5.96
     - ss_hot (every corner)
     - extracted autsac_chain
   * - Conversion tau, chain bench on the extraction
     - at most 5.5 ns (budget)
     - 5.36 ns
     - ss_hot (tt, ss_hot, ff_hot)
     - extracted autsac_chain
   * - Supply current (supply)
     - at most 60 uA
     - 55.13 uA
     - tt
     - schematic, autsac_channel
   * - Code error at three inputs (code)
     - within ±6 LSB
     - 0.7 LSB
     - tt, ss_hot
     - schematic, autsac_channel with the logic
   * - Release margin (release_margin)
     - at least 1.2
     - 1.39
     - ss_hot (tt, ss_hot)
     - schematic, autsac_channel with the logic
   * - Held input below vdd, full ramp (held_margin)
     - at least 100 mV
     - 105.3 mV
     - tt (tt, ss_hot, ff_hot, fs_hot)
     - schematic, autsac_channel with the logic of 045221a, whose release phase is 8 clocks shorter
   * - Stage gains (stage_gain1 to 3)
     - at least 5
     - 5.70, 5.70, 6.39
     - ff_hot (ff_hot, fs_hot)
     - schematic, autsac_chain
   * - Tail headroom, 10 mismatch samples
     - at least 100 mV
     - 105.4 mV
     - ss_cold sample 6
     - schematic, autsac_stage
   * - Model minus transistors (model)
     - within ±0.5 mV
     - 0.099 mV
     - ss_cold
     - error model against the schematic

Figures of the error model
--------------------------

The error model (described in the error model document) prints these at every corner beside its row,
from the CI run of 15de35f. They bind nothing.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - Value
     - Corner
     - Source
   * - TZ1 shift at code 000
     - 2.38 to 3.91 mV (transistors 2.4 to 3.8 mV)
     - ff_cold, ss_hot
     - model; readings of autsac_channel
   * - TZ1 shift at code 001
     - 0.27 to 0.36 mV
     - fs_hot, ss_hot
     - model
   * - TZ1 shift at code 100
     - -0.09 to 0.04 mV
     - ss_cold, fs_hot
     - model
   * - Release time constants of stages 1 and 2, fitted
     - 7.1 to 11.2 ns
     - ff_cold, ss_hot
     - model, from the block runs
   * - TZ3 shift
     - 18.03 to 22.65 mV
     - ff_hot, ss_hot
     - model
   * - Full-ramp INL
     - 0.07 LSB
     - ss_cold
     - model
   * - Full-ramp DNL
     - under 0.001 LSB
     - every corner
     - model
   * - Droop of the held inputs over a whole ramp, upper bound
     - 0.55 mV (0.49 mV at ff_hot)
     - fs_hot
     - model, from the leakage bench's worst current
   * - Input noise, estimate from .noise plus kT/C
     - 829 uV
     - ff_hot
     - model, with the noise bench's stage noise

The INL comes from the sampler's on-resistance, which varies with the level, so the ramp lags at
ss_cold by up to 0.07 LSB more in mid-range than at its ends. The model leaves out the ramp
generator and the clock, which the array supplies, and every effect that moves with the code by
less than its droop. The droop is an upper bound: it takes the worst current into a held input, at
the highest level that a full ramp holds it, for every held input over the whole 20.48 us, and
above 0.5 mV at fs_hot it exceeds the architecture's budget for droop, which is set at ff_hot. The
full-ramp rows (fullramp_agreement, held_margin) show a full ramp at tt and ff_hot on transistors.

Curves
------

.. image:: offset.png

Histogram of the residual offset of the 30 fixed-seed mismatch samples at each corner (schematic, CI
run of 0c73c22).

.. image:: stagger.png

Release delay over the release time constant at every corner and code (schematic, CI run of 0c73c22).

.. image:: residual.png

The test step's shift on TZ1 against the delay code, from the model (lines) and from the channel's
readings (dots), at every corner (CI run of 15de35f). The readings move in steps of 0.1 mV.

.. image:: linearity.png

Full-ramp INL and DNL from the model at tt, ss_cold and ff_hot (CI run of 0c73c22).

.. image:: layout.png

The drawn gain chain (``make layout-plot``).

What the array asks of the channel
----------------------------------

The ramp load comes from the error model (CI run of 0c73c22); the rest follows from the ramp's slope
and the bias design:

- Ramp loading: each column loads the ramp with Cpix in series with the rest of the stage-1 input,
  Cpix (1 - alpha), 158.8 fF at ff_cold to 205.4 fF at ss_cold, plus its bottom-plate wiring; 128
  columns are 20.3 to 26.3 pF. At 1 mV per 20 ns the ramp then carries up to 1.3 uA.
- Ramp skew: a column whose ramp lags by t reads it later by t, an offset of t x 0.05 mV/ns, so 10 ns
  of skew along the line is 0.5 mV, a sixth of the offset limit.
- Clock skew: a clock edge late by t samples the ramp t later, the same 0.05 mV/ns.
- Bias: each channel takes its own 2 uA on ibias; 128 channels take 256 uA from the bias source.

Open
----

The specification's part that this datasheet lacks is in the pending list that CI prints: the
extracted rows of the drawn chain, whose wiring misses the decision delay, the default stagger and
the stage gains, so the channel's figures above come from the schematic.
