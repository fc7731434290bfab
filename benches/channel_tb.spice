* Autsac channel testbench: sources, control logic and the channel

* Bench settings, changed per conversion with alterparam
.param vref_v=1.2 vpix=0.7 ramp_start=1.2 slope=5e4 tmove=1080n t0=1150n tlen=2600n
.param tsel1=0 tsel0=0 dcode2=1 dcode1=0 dcode0=0

* Supplies and references
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ibias vdd ibias 2u
vrefsrc vref_src 0 {vref_v}
rref vref_src vref 100
cref vref 0 10p

* Pixel and ramp through their source impedance
vpixsrc vpix_src 0 {vpix}
rpix vpix_src vpix 1k
vrampsrc ramp_src 0 pwl(0 {vref_v} {tmove} {vref_v} {tmove+20n} {ramp_start} {t0} {ramp_start}
+ {t0+tlen} {ramp_start-slope*tlen})
rramp ramp_src vramp 1k
cramp_line vramp 0 100f

* 50 MHz clock, rising at 10 ns + k x 20 ns
vclksrc clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_src clk 100

* Static pins from the tester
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

* Control logic in Icarus, reset released at 25 ns, start held high
vrst rst 0 pwl(0 0 25n 0 25.1n {vdd})
vstart start 0 {vdd}
alogic_in [clk rst start dout] [dclk drst dstart ddout] logic_in
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
actrl [dclk drst dstart ddout] [daz dsamp den dramp dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/autsac_ctrl_cosim.vvp"]
alogic_out [daz dsamp den dramp dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [laz lsamp len ramp_run valid c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] logic_out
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
