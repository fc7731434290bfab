* Autsac channel testbench with the control logic in the loop

* The deck gives the pixel, ramp and tester pins, and the start pulses p1 to p4.
* The logic starts a conversion at each start pulse, sampled at a rising clock edge P: 32 clocks of
* auto-zero, the release phase, and 4 clocks of preset, in which the ramp may move to a window start.
* Strobe 0 follows at strobe_at after P, and a strobe at every clock edge from there. release_clocks
* must be the logic's RELEASE_CYCLES.
.param vref_v=1.2 release_clocks=28
.param preset_at={(32+release_clocks)*20n} strobe_at={(36+release_clocks)*20n}

* Supplies and references
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ibias vdd ibias 2u
vrefsrc vref_src 0 {vref_v}
rref vref_src vref 100
cref vref 0 10p

* 50 MHz clock, rising at 10 ns + k x 20 ns
vclksrc clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_src clk 100

* Control logic in Icarus
vrst rst 0 pwl(0 0 15n 0 15.1n {vdd})
vstart start 0 pwl(0 0 {p1-8n} 0 {p1-7.9n} {vdd} {p1+5n} {vdd} {p1+5.1n} 0
+ {p2-8n} 0 {p2-7.9n} {vdd} {p2+5n} {vdd} {p2+5.1n} 0
+ {p3-8n} 0 {p3-7.9n} {vdd} {p3+5n} {vdd} {p3+5.1n} 0
+ {p4-8n} 0 {p4-7.9n} {vdd} {p4+5n} {vdd} {p4+5.1n} 0)
alogic_in [clk rst start dout] [dclk drst dstart ddout] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
actrl [dclk drst dstart ddout] [daz dsamp den dramp dvalid dhalf dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/autsac_ctrl_cosim.vvp"]
alogic_out [daz dsamp den dramp dvalid dhalf dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [laz lsamp len ramp_run valid half c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* Output drivers of the logic
.subckt tb_buffer in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends tb_buffer
xbuf_az laz az vlogic 0 tb_buffer
xbuf_samp lsamp samp vlogic 0 tb_buffer
xbuf_en len en vlogic 0 tb_buffer

* Device under test
xdut vpix vramp vref ibias clk az samp en dcode2 dcode1 dcode0 tsel1 tsel0 dout vdd 0 autsac_channel
