# Autsac

Autsac is the comparator channel of a 10-bit single-slope column ADC for a SKY130 image sensor. Each
channel samples its pixel column onto MIM capacitors, compares it with a ramp shared by all columns, and
latches the count of a 50 MHz clock when the ramp crosses the pixel level. Three auto-zeroed
differential gain stages are released one after the other by delays that track their own settling, so
the charge that each auto-zero switch injects is absorbed by the stage after it. A test mode lets a
production tester show on every die that this cancellation works.

```
 VPIX ──S1──┐ BPP                                    TZ1       TZ2       TZ3
 VRAMP ─S2──┘  ║Cpix                                  │         │         │
 VREF ─────────║Cramp ── g1p ─┐                       ▼         ▼         ▼
 TSTEP ────────║Ct            ├─[stage 1]═Cc═[stage 2]═Cc═[stage 3]══[preamp+latch]── DOUT
 VREF ═══ matched caps ─ g1n ─┘   az sw       az sw       az sw            ▲ CLK, EN
                                                                            │
 AZ ─▶ TZ1 ─▶ [delay+Schmitt] ─▶ TZ2 ─▶ [delay+Schmitt] ─▶ TZ3    IBIAS ─▶ [bias] ─▶ tails, delays

 autsac_ctrl (SystemVerilog): auto-zero 32, release 28, preset 4, count up to 1024 clocks, latch strobed
 on both clock edges; 10-bit code and the half bit
```

The pixel and the ramp share one capacitor, Cpix. While the channel auto-zeroes, its bottom plate BPP
tracks VPIX. After the last stage is released it is switched to VRAMP, which rests at VREF, so the
stage-1 input steps up by alpha (VREF - VPIX) and the falling ramp pulls it back. The chain flips when
VRAMP = VPIX, and the code is (VREF - VPIX) / 1 mV. The latch is strobed at both clock edges, so the
logic also stores whether the first strobe that returned 1 was the falling one (the half bit), and
2 code + half is an 11-bit value in half counts. Because one capacitor carries both signals, its
mismatch to Cramp (whose bottom plate sits on VREF) adds no gain error.

## Results

The value is the worst over the corners of each row. The first sixteen rows are the specification's,
the next two its stretch rows, then come the project's own rows for the budgets of the architecture,
and last the rows of the drawn chain alone (`signoff/chain.toml`). "Source" says what was simulated:
the schematic (transistors, the gain chain without its drawn wiring), the extracted layout of the gain
chain, the error model, the RTL, or the logic routed by OpenROAD. "CI, b1b340b" is the CI run of that
commit, the first with the latch strobed at both clock edges (`.ci/run` on a clean clone with an empty
HOME, 2026-12-26, last lines `SIGNOFF PASS` for the channel's configuration and `SIGNOFF OPEN` for the
chain's, 50 min 07 s on eight cores, about 20 minutes of it shared with two delay runs at a finer time
step, 82 measurement tests passed). "chain.toml, e5eed27" is `signoff run signoff/chain.toml` on the
files of that commit, whose layout moved the bias lines away from the switch lines (last line
`SIGNOFF OPEN`, its planted fault caught); the CI run of b1b340b printed the same figures for it. The
design review table gives the figures of each bench. The corners are the specification's five and
fs_hot (fs, 1.98 V, 105 C), a corner of the project's own; "at 1.62 V" or "at 1.98 V" marks a row run at
a crossing of supply against process.

The stage was then re-sized for its drawn wiring (tails of 7.5 uA, 150 fF coupling capacitors) and
the chain redrawn as clusters, with a release phase of 28 clocks. Rows marked "18d43ce" were run with
`signoff sim` on the files of that commit, at the corners named, before its CI run; rows still marked
"CI, b1b340b" give the last whole run, on the earlier stage, and were not re-run on this one before it
was committed. Beside those rows, `signoff sim` on 18d43ce read a residual offset of -0.46 mV and an
offset change over supply of 0 mV at ss_cold in two mismatch samples (offset and psrr benches).

The specification asks for the offset, TZ and delay rows on the extracted chain. The chain is drawn,
matches its schematic and meets its gain rows on its extraction, and the channel run on that extraction
at every corner (`make drawn`, `signoff sim benches/drawn.toml`) reads a decision delay of 20.72 ns
(ff_cold) to 27.58 ns (ss_hot) against 40 (files of 18d43ce), and a tz_ratio of at most 1.08 % (a TZ1
shift of 0.2 mV at ff_cold) and a TZ3 shift of 18.5 to 22.8 mV (`make drawn DRAWN=tztest` on the files
of f01000f, whose circuits and layout are those of 18d43ce); the default stagger was not run on the
extraction before the commit. Its wiring rows are still missed, about twice the
architecture's per-net budget (`signoff/pending`), and `signoff/autsac.toml` still simulates the
chain's schematic until the extraction joins it. The design failures (The drawn stage as clusters, The
stage re-sized for its drawn wiring) give the attempts.

| Figure | Limit | Value | Corner | Source | Run |
|---|---|---|---|---|---|
| Residual offset, \|mean\| + 3 sigma (offset) | within ±3 mV | -0.62 mV | ff_hot, 30 samples | schematic, autsac_channel | CI, b1b340b |
| Offset change over 1.62 to 1.98 V (psrr) | within ±0.5 mV | 0.1 mV | ss_cold sample 1 | schematic, autsac_channel | CI, b1b340b |
| Offset change over -40 to 105 C (tempdrift) | within ±1 mV | -0.1 mV | tt sample 6 | schematic, autsac_channel | CI, b1b340b |
| TZ1 shift over TZ3 shift (tz_ratio) | at most 10 % | 0.56 % | ff_cold | schematic, autsac_channel | CI, b1b340b |
| TZ3 shift (tz3_shift) | 15 to 25 mV | 18.0 to 22.7 mV | ff_hot, ss_cold | schematic, autsac_channel | CI, b1b340b |
| Decision delay at 1 mV per 20 ns (delay) | at most 40 ns | 20.72 ns | ss_hot (ss_hot only) | schematic, autsac_channel | 18d43ce |
| Code error at three inputs (code) | within ±6 LSB | 0.7 LSB | tt, ss_hot | schematic, autsac_channel with the logic | 18d43ce |
| Code error at typical (code_tt) | within ±6 LSB | 0.7 LSB | tt | schematic, autsac_channel with the logic | 18d43ce |
| Supply current (supply) | at most 60 uA | 55.13 uA | tt | schematic, autsac_channel | 18d43ce |
| Auto-zero loop phase margin (stability) | at least 60 deg | 95.7 deg | tt | schematic, autsac_stage | CI, b1b340b |
| Control-logic bench failures (logic_bench) | 0 | 0 | RTL | RTL, autsac_ctrl | CI, b1b340b |
| Unknown outputs after reset (logic_reset) | 0 | 0 | RTL | RTL, autsac_ctrl | CI, b1b340b |
| Setup slack of the logic (flow_setup) | at least 0 ns | 1.488 ns | ss 1.60 V 100 C and ff 1.95 V -40 C, 5 % derate | routed autsac_ctrl, sky130hd | CI, b1b340b |
| Hold slack of the logic (flow_hold) | at least 0 ns | 0.093 ns | the same | routed autsac_ctrl, sky130hd | CI, b1b340b |
| Routing and antenna violations (flow_route) | 0 | 0 |  | routed autsac_ctrl, sky130hd | CI, b1b340b |
| Model minus transistors, TZ1 shift at codes 000, 010, 100 (model) | within ±0.5 mV | 0.099 mV | ss_cold, code 000 (ss_cold only) | error model against the schematic, autsac_channel | 18d43ce |
| Input noise, stretch (noise) | at most 400 uV | 985.0 uV, missed | ss_hot (ss_hot only) | schematic, autsac_stage, estimate from .noise plus kT/C | 18d43ce |
| Decision delay, stretch (delay_fast) | at most 20 ns | 20.72 ns, missed | ss_hot (ss_hot only) | schematic, autsac_channel | 18d43ce |
| Full-ramp minus window code (fullramp_agreement) | within ±1 LSB | 0 | tt, ss_hot, ff_hot, fs_hot | schematic, autsac_channel with the logic of 045221a (release phase of 20 clocks against the bench's 28) | 18d43ce cells |
| Held input below vdd, full ramp (held_margin) | at least 100 mV | 105.3 mV | tt (tt, ss_hot, ff_hot, fs_hot) | schematic, autsac_channel with the logic of 045221a (release phase of 20 clocks against the bench's 28) | 18d43ce cells |
| Release margin (release_margin) | at least 1.2 | 1.39 | ss_hot (tt, ss_hot) | schematic, autsac_channel with the logic | 18d43ce |
| Latch decision, 1 mV in (latch_decision) | at most 5 ns | 4.12 ns | ss_cold | schematic, autsac_latch | CI, b1b340b |
| Wrong latch decisions, sign alternating each half clock (latch_alternate) | 0 | 0 | every corner | schematic, autsac_latch | CI, b1b340b |
| Wrong latch decisions, sign held over 12 strobes (latch_held) | 0 | 0 | every corner | schematic, autsac_latch | CI, b1b340b |
| Stage gains (stage_gain1 to 3) | at least 5 | 5.70, 5.70, 6.39 | ff_hot (ff_hot, fs_hot) | schematic, autsac_chain | 18d43ce |
| Stage gains at 1.62 V (stage_gain1 to 3_ff_low_supply) | at least 5 | 5.56, 5.56, 6.23 | ff_hot at 1.62 V | schematic, autsac_chain | 18d43ce |
| vdd minus g1p peak (g1p_margin) | at least 100 mV | 109.0 mV | fs_hot (ff_hot, fs_hot) | schematic, autsac_chain | 18d43ce |
| vdd minus g1p peak at 1.62 V (g1p_margin_ff_low_supply) | at least 100 mV | 105.1 mV | fs_hot at 1.62 V | schematic, autsac_chain | 18d43ce |
| Tail headroom (tail_headroom) | at least 100 mV | 118.1 mV | ss_cold | schematic, autsac_stage | 18d43ce |
| Tail headroom, 10 mismatch samples (tail_headroom_samples) | at least 100 mV | 105.4 mV | ss_cold sample 6 | schematic, autsac_stage | 18d43ce |
| Diode-load current sigma over mean, 10 samples (diode_current_spread) | at most 0.1 | 0.049 | ss_cold | schematic, autsac_stage | 18d43ce |
| Auto-zero switch overdrive (az_switch_overdrive) | at least 150 mV | 402.2 mV | ff_cold | schematic, autsac_stage | CI, b1b340b |
| The same at 1.62 V and at 1.98 V (az_switch_overdrive_ff_low_supply, _ss_high_supply) | at least 150 mV | 356.0 mV, 469.8 mV | ff_hot at 1.62 V, ss_hot at 1.98 V | schematic, autsac_stage | CI, b1b340b |
| Default delay over release tau (stagger_default) | at least 5 | 5.49 | ss_cold | schematic, autsac_stagger with autsac_chain | CI, b1b340b |
| The same, 10 mismatch samples (stagger_default_samples) | at least 5 | 5.48 | ss_hot sample 2 | schematic, autsac_stagger with autsac_chain | CI, b1b340b |
| The same at 1.62 V and at 1.98 V (stagger_default_ff_low_supply, _ss_high_supply) | at least 5 | 5.78, 5.87 | ff_hot at 1.62 V, ss_hot at 1.98 V | schematic, autsac_stagger with autsac_chain | CI, b1b340b |
| TZ3 shift at 1.62 V and at 1.98 V (tz3_shift_ff_low_supply, _ss_high_supply) | 15 to 25 mV | 18.1 mV, 22.7 mV | ff_hot at 1.62 V, ss_cold at 1.98 V | schematic, autsac_channel | CI, b1b340b |
| Switch off to TSTEP edge (tstep_after_switch) | positive | 0.31 ns | ff_cold | schematic, autsac_stagger with autsac_chain | CI, b1b340b |
| That interval over TZ1 to TZ2 (tstep_lag_share) | at most 0.2 | 0.018 | ss_cold | schematic, autsac_stagger with autsac_chain | CI, b1b340b |
| Sampler settling (sampler_settle) | within ±0.1 mV | -2e-5 mV | tt | schematic, autsac_sampler | CI, b1b340b |
| Leakage into a held input (held_leak) | within ±5 pA | -1.65 pA | fs_hot | schematic, autsac_stage switches | CI, b1b340b |
| Code past the end of the ramp (saturation) | 1023 | 1023 | tt, ss_hot | schematic, autsac_channel with the logic | 18d43ce |
| Decision delay on the extracted chain (make drawn delay) | at most 40 ns | 20.72 to 27.58 ns | ff_cold, ss_hot (every corner) | extracted autsac_chain in autsac_channel | make drawn, 18d43ce |
| tz_ratio and TZ3 shift on the extracted chain (make drawn tztest) | at most 10 %; 15 to 25 mV | 1.08 %; 18.5 to 22.8 mV | ff_cold; ff_hot, ss_cold (every corner) | extracted autsac_chain in autsac_channel | make drawn tztest, f01000f |
| Design rules of the drawn chain (chain.toml drc) | no error | none, Magic and KLayout |  | layout, autsac_chain | chain.toml, 18d43ce |
| Layout against schematic (chain.toml lvs) | match | match |  | layout, autsac_chain | chain.toml, 18d43ce |
| Stage gains on the chain alone (chain.toml stage_gain1 to 3) | at least 5 | 5.26, 5.23, 5.96 | ss_hot | extracted autsac_chain | chain.toml, 18d43ce |
| Test-step shift on the chain alone (chain.toml tstep_shift) | 15 to 25 mV | 18.5 to 22.8 mV | ff_cold, ss_hot | extracted autsac_chain | chain.toml, 18d43ce |
| Wiring on a later stage input (chain.toml input_wiring) | at most 4 fF | 14.40 fF, missed (7.3 fF of it between Cc's plates) | g2p, g3p | extracted autsac_chain | chain.toml, 18d43ce |
| Wiring on a stage output (chain.toml output_wiring) | at most 8 fF | 24.11 fF, missed | o1n, o2n | extracted autsac_chain | chain.toml, 18d43ce |
| Coupling between the outputs of a stage (chain.toml output_coupling) | at most 1 fF | 2.38 fF, missed | stage 1 | extracted autsac_chain | chain.toml, 18d43ce |
| Input to the opposite output of its stage (chain.toml input_to_opposite_output) | at most 0.3 fF | 0.51 fF, missed | g1n to o1p | extracted autsac_chain | chain.toml, 18d43ce |
| Twin difference of a held input to a moving line (chain.toml twin_difference) | at most 10 aF | 0 aF | every stage | extracted autsac_chain | chain.toml, 18d43ce |

The error model (`model/`, described in the error model document) prints, beside its row, the TZ1
shift at every delay code, the full-ramp INL and DNL, the leakage droop over a whole ramp and an
input noise estimate; the datasheet gives them.

![Histogram of the residual offset of the mismatch samples](doc/offset.png)
![Release delay over the release time constant](doc/stagger.png)
![TZ1 shift against the delay code, model and transistors](doc/residual.png)

The plots are drawn from the same run by `make plots` (`doc/plots.py`).

The channel's figures are from the schematic and the model, the chain configuration's from the drawn
chain and its extraction. Open rows and parts not built yet are listed in `signoff/pending`, which CI
prints. The crossings of the specification's ranges that no row runs are in Corners and crossings (Results), from
`make crossings`.

## Getting started

The project needs `signoff`, the sign-off command of this design flow, on PATH, together with ngspice
(45, with d_cosim), Icarus Verilog, Magic, OpenROAD with Yosys, OpenROAD-flow-scripts under `$FLOW_HOME`
and the SKY130 kit under `$PDK_ROOT`. `signoff` runs the benches
at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do everything on a fresh machine. Both first install the Python packages of
`requirements.txt` with pip (no cache, so an empty HOME will do), build the control logic and draw
the gain chain's layout with Magic (`make layout`, into `build/layout/`).

| Command | What it does |
|---|---|
| `make run` | converts three inputs at the typical corner (ideal codes 100.3, 500.6 and 900.4), each in a window of 32 counts around it, printing each code, half bit and error in LSB and the 11-bit value and its error in half counts, then one past the end of the range (1040.4), whose code must saturate at 1023 with half = 1 |
| `make test` | runs the measurement tests on one core beside `signoff run` whole on each configuration in `signoff/` (`autsac.toml` for the channel, `chain.toml` for the drawn chain), and prints `signoff/pending` |

`make bench BENCH=delay CORNER=ss_hot` runs one bench at one corner while designing, and
`make fullramp CORNER=tt` converts one input near code 1000 both in a window and over the whole ramp,
`make flow` takes the control logic through the stock OpenROAD flow on sky130hd and prints its slacks
at the slow and fast Liberty corners and its violations (the `flow` bench does the same in sign-off),
`make drawn DRAWN="delay tztest" CORNER=tt` runs the channel's benches on the drawn chain's
extraction (`benches/drawn.toml`), and `make plots` draws the plots above from the last sign-off run
and `make layout-plot` the layout's picture, with KLayout's Python module (`$PYTHON_EXE`).
`.ci/run` installs make and rsync where they are missing, checks that the other tools are there, and
runs `make test`.

## Files

| Folder | Contents |
|---|---|
| `layout/` | `autsac_chain.tcl`, the Magic script that draws the gain chain from the kit's device generators and wires it by hand-placed paths |
| `cells/` | one hand-written SPICE subcircuit a block: `autsac_bias`, `autsac_sampler`, `autsac_chain` with `autsac_stage`, `autsac_stagger` with `autsac_delay` and `autsac_schmitt`, `autsac_latch`, and `autsac_channel`, which wires them |
| `rtl/` | `autsac_ctrl.sv`, the conversion control and 10-bit counter with the half bit |
| `model/` | the error model (`autsac_model.py`, numpy and scipy) and its bench (`bench.py`), which runs the block runs and the channel's readings at a corner and prints the model's figures |
| `flow/` | the control logic's OpenROAD flow: its configuration and constraints, `run.sh`, which runs the flow and its timing report (`report.tcl`), and `figures.py`, which prints the flow's figures |
| `benches/` | ngspice decks named after the figures they print, the testbench parts that they share (`channel_tb.spice`, `reading_tb.spice`, `reading_control.spice`), the model's block runs and readings (`model_blocks.sp`, `model_readings.spice`), the logic benches in `benches/logic/`, and the measurement scripts in `benches/measure/` |
| `signoff/` | the locked limits (`autsac.limits.toml`, copied by `make lock`), the configurations `autsac.toml` and `chain.toml`, and `pending` |
| `tests/` | tests of the measurement scripts, the model and the flow's figures, with their synthetic inputs in `tests/cases/`, and the planted faults in `tests/faults/`, each a patch whose first lines say that it is a deliberate test bug |
| `doc/` | the datasheet, the error model, the production test of the auto-zero cancellation, the design review table, the design failures, the CPU time of each bench, the corners and crossings, and the plots with `plots.py` and `layout_png.py`, which draw them |
| `build/` | written by make and signoff and never committed: the compiled control logic, the layout and its extraction, the flow's run, the stamp of the Python install and the last sign-off run |
