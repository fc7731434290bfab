* autsac_stagger
.include autsac_delay.spice

.subckt autsac_stagger az tsel1 tsel0 dcode2 dcode1 dcode0 azb1 azb2 azb3 tz3 tstep tstepn vref nbias pbias vdd vss

* Every PMOS is at least 0.18 um long, because an off pfet_01v8 of 0.84 um or wider leaks 75 to
* 200 nA at ff_hot when it is 0.15 um long.

* stage 1 switch gate
XMAZP azb1 az vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ two switch gates, 10 fF of wiring and the delay input within 1 ns
XMAZN azb1 az vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ pairs with XMAZP

* code buffers
XMD0P d0n dcode0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter, also drives two plate switches
XMD0N d0n dcode0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
XMD0BP d0 d0n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ four switch gates
XMD0BN d0 d0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ four switch gates
XMD1P d1n dcode1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter, also drives two plate switches
XMD1N d1n dcode1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
XMD1BP d1 d1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ four switch gates
XMD1BN d1 d1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ four switch gates
XMD2P d2n dcode2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter, also drives two plate switches
XMD2N d2n dcode2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
XMD2BP d2 d2n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ four switch gates
XMD2BN d2 d2n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ four switch gates

* replica half-stage
* Sizes follow autsac_stage and must change with it: half the tail's width at its length, one
* input device, one current source and one diode load, in the stage's auto-zero state with the
* input device's gate on its drain. The replica diode then carries the stage's diode-load current
* I_d, half the tail less the source, with the tail at the stage's own drain level. Its node vrep
* is the ramp reset level and the gate of every copy of I_d in the delay cells.
XMRT vtail nbias vss vss sky130_fd_pr__nfet_01v8 w=30 l=2 as=8.7 ad=8.7 ps=60.58 pd=60.58 $ half the width of XMTAIL
XMRI vrep vrep vtail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ as XMINP
XMRS vrep pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=4 as=1.334 ad=1.334 ps=9.78 pd=9.78 $ as XMSRCP
XMRD vrep vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ as XMDIOP

* wiring to both delay cells
CW0 d0 vss 2f
CW1 d1 vss 2f
CW2 d2 vss 2f
CW0N d0n vss 2f
CW1N d1n vss 2f
CW2N d2n vss 2f
CWR vrep vss 5f

* delays
XDLY2 azb1 azb2 vrep d2 d1 d0 d2n d1n d0n vdd vss autsac_delay
XDLY3 azb2 azb3 vrep d2 d1 d0 d2n d1n d0n vdd vss autsac_delay

* sampler track signal
XMTZP tz3 azb3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ one sampler gate and wiring
XMTZN tz3 azb3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ pairs with XMTZP

* test select decode
XMS1P tsel1n tsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
XMS1N tsel1n tsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
XMS0P tsel0n tsel0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
XMS0N tsel0n tsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
XMA1 sela1 tsel1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ NOR2 series pull-up, twice the width
XMA2 sel01 tsel0n sela1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ NOR2 series pull-up, twice the width
XMA3 sel01 tsel1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum NOR2
XMA4 sel01 tsel0n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum NOR2
XMB1 selb1 tsel1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ NOR2 series pull-up, twice the width
XMB2 sel10 tsel0 selb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ NOR2 series pull-up, twice the width
XMB3 sel10 tsel1n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum NOR2
XMB4 sel10 tsel0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum NOR2

* stage 1 switch sense
* The inverter is skewed to a high threshold, so the test step only starts once azb1 is well
* above the stage-1 auto-zero level and the PMOS switch is off.
XMSNP azb1n azb1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.18 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ strong pull-up raises the threshold
XMSNN azb1n azb1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak pull-down raises the threshold

* test step AOI22 and driver
* The driver swings between vss and vref, so the step on the input does not follow vdd.
XMT1 tpu sel01 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ AOI22 pull-up, twice the width
XMT2 tpu azb1n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ AOI22 pull-up, twice the width
XMT3 tstepb sel10 tpu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ AOI22 pull-up, twice the width
XMT4 tstepb tz3 tpu vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ AOI22 pull-up, twice the width
XMT5 tstepb sel01 tpa vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ AOI22 series pull-down, twice the width
XMT6 tpa azb1n vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ AOI22 series pull-down, twice the width
XMT7 tstepb sel10 tpb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ AOI22 series pull-down, twice the width
XMT8 tpb tz3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ AOI22 series pull-down, twice the width
XMTDP tstep tstepb vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ Ct and about 10 fF of wiring within 1 ns
XMTDN tstep tstepb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ pairs with XMTDP

* twin driver, held low
XMUDP tstepn vdd vref vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ matches XMTDP, held off
XMUDN tstepn vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matches XMTDN, gives the twin the same low impedance

.ends
