* Autsac channel testbench for threshold readings, sequenced by the bench
* The sequence is the control logic's, with strobe 0 at 1150 ns for a release phase of 20 clocks and
* a strobe at each clock edge from there. release_clocks must be the logic's RELEASE_CYCLES. The ramp rests at VREF, moves to its window start inside the preset phase and falls by step a
* clock for fall counts, then rises by step a clock for rise counts.

.param vref_v=1.2 vpix_v=0.7 top=0.732 step=1m fall=64 rise=0
.param tsel1=0 tsel0=0 dcode2=1 dcode1=0 dcode0=0
.param release_clocks=28 strobe0={670n+(release_clocks+4)*20n}
.csparam strobe0_s={strobe0}

* Supplies and references
vdd vdd 0 {vdd}
ibias vdd ibias 2u
vrefsrc vref_src 0 {vref_v}
rref vref_src vref 100
cref vref 0 10p

* Pixel and ramp through their source impedance
vpixsrc vpix_src 0 {vpix_v}
rpix vpix_src vpix 1k
vrampsrc ramp_src 0 pwl(0 {vref_v} {strobe0-70n} {vref_v} {strobe0-50n} {top} {strobe0} {top}
+ {strobe0+fall*20n} {top-fall*step} {strobe0+(fall+rise)*20n} {top-(fall-rise)*step})
rramp ramp_src vramp 1k
cramp_line vramp 0 100f

* 50 MHz clock, rising at 10 ns + k x 20 ns
vclksrc clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_src clk 100

* Tester pins
vdc2 dc2_src 0 {dcode2*vdd}
rdc2 dc2_src dcode2 1k
vdc1 dc1_src 0 {dcode1*vdd}
rdc1 dc1_src dcode1 1k
vdc0 dc0_src 0 {dcode0*vdd}
rdc0 dc0_src dcode0 1k
vts1 ts1_src 0 {tsel1*vdd}
rts1 ts1_src tsel1 1k
vts0 ts0_src 0 {tsel0*vdd}
rts0 ts0_src tsel0 1k

* Sequence: auto-zero 30 to 670 ns, en from the falling edge before strobe 0
vazsrc laz 0 pwl(0 0 30n 0 30.1n {vdd} 670n {vdd} 670.1n 0)
vensrc len 0 pwl(0 0 {strobe0-10n} 0 {strobe0-9.9n} {vdd})

* Output drivers of the logic
.subckt tb_buffer in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends tb_buffer
xbuf_az laz az vdd 0 tb_buffer
xbuf_samp laz samp vdd 0 tb_buffer
xbuf_en len en vdd 0 tb_buffer

* Time-step pacing
* The fine passes run at a 0.5 ns print step, which also caps the time step. At that step alone the
* latch decides wrongly with up to 18 mV on the stage-3 outputs, so this source puts a breakpoint every
* 0.4 ns in the 6.4 ns after each strobe of either edge, from strobe 0 on. It drives only its own
* resistor. The corners start 0.25 ns before a strobe, so none falls on a corner of another source:
* two corners a rounding error apart stopped a run with a time step too small. A run that needs no
* pacing sets pace_shift to 1 s, which moves the pacing past its end.
.param pace_shift=0 pace0={strobe0-0.25n+pace_shift}
vpace pace 0 pwl(0 0 {pace0} 0 {pace0+0.4n} 1 {pace0+0.8n} 0 {pace0+1.2n} 1 {pace0+1.6n} 0
+ {pace0+2.0n} 1 {pace0+2.4n} 0 {pace0+2.8n} 1 {pace0+3.2n} 0 {pace0+3.6n} 1 {pace0+4.0n} 0
+ {pace0+4.4n} 1 {pace0+4.8n} 0 {pace0+5.2n} 1 {pace0+5.6n} 0 {pace0+6.0n} 1 {pace0+6.4n} 0
+ {pace0+10n} 0) r={pace0}
rpace pace 0 1k

* Device under test
xdut vpix vramp vref ibias clk az samp en dcode2 dcode1 dcode0 tsel1 tsel0 dout vdd 0 autsac_channel
