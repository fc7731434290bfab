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

 autsac_ctrl (SystemVerilog): auto-zero 32, release 20, preset 4, count up to 1024 clocks; 10-bit code
```

The pixel and the ramp share one capacitor, Cpix. While the channel auto-zeroes, its bottom plate BPP
tracks VPIX. After the last stage is released it is switched to VRAMP, which rests at VREF, so the
stage-1 input steps up by alpha (VREF - VPIX) and the falling ramp pulls it back. The chain flips when
VRAMP = VPIX, and the code is (VREF - VPIX) / 1 mV. Because one capacitor carries both signals, its
mismatch to Cramp (whose bottom plate sits on VREF) adds no gain error.

## Results

RESULTS_TABLE

Every figure is from the schematic (transistors with estimated wire loads), none yet from an extracted
layout or the model. Open rows and parts not built yet are listed in `signoff/pending`, which CI
prints.

## Getting started

The project needs `signoff`, the sign-off command of this design flow, on PATH, together with ngspice
(45, with d_cosim), Icarus Verilog and the SKY130 kit under `$PDK_ROOT`. `signoff` runs the benches
at every corner and holds each figure to the specification. Only a last line of `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do everything on a fresh machine, after `python3 -m pip install -r requirements.txt`:

| Command | What it does |
|---|---|
| `make run` | builds the control logic and converts three inputs at the typical corner (ideal codes 100.3, 500.6 and 900.4), printing each code and its error in LSB |
| `make test` | runs the measurement tests and then `signoff run` whole on each configuration in `signoff/`, and prints `signoff/pending` |

`make bench BENCH=delay CORNER=ss_hot` runs one bench at one corner while designing, and
`make fullramp CORNER=tt` converts one input near code 1000 both in a window and over the whole ramp.
`.ci/run` installs the Python packages and runs `make test`.

## Files

| Folder | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block: `autsac_bias`, `autsac_sampler`, `autsac_chain` with `autsac_stage`, `autsac_stagger` with `autsac_delay` and `autsac_schmitt`, `autsac_latch`, and `autsac_channel`, which wires them |
| `rtl/` | `autsac_ctrl.sv`, the conversion control and 10-bit counter |
| `benches/` | ngspice decks named after the figures they print, the logic benches in `benches/logic/`, and the measurement scripts in `benches/measure/` |
| `signoff/` | the locked limits (`autsac.limits.toml`, copied by `make lock`), the configuration `autsac.toml`, and `pending` |
| `tests/` | tests of the measurement scripts, with their synthetic inputs in `tests/cases/` |
| `doc/` | the design review table, the design failures and the CPU time of each bench |
