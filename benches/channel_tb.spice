* Autsac channel testbench with the control logic in the loop

* Schedule
* The logic starts a conversion at each start pulse, sampled at P(n) = 30 ns + n x 3.8 us. Strobe 0 is
* 56 clocks later, and the preset phase, in which the ramp moves to its window start, begins 52 clocks later.
.param vref_v=1.2 period=3800n first=30n
.param ideal1=100.3 ideal2=500.6 ideal3=900.4
.param vpix1={vref_v-ideal1*1m} vpix2={vref_v-ideal2*1m} vpix3={vref_v-ideal3*1m}
.param win1={floor(ideal1)-64} win2={floor(ideal2)-64} win3={floor(ideal3)-64}
.param p1={first} p2={first+period} p3={first+2*period} p4={first+3*period}

* Supplies and references
vdd vdd 0 {vdd}
vlogic vlogic 0 {vdd}
ibias vdd ibias 2u
vrefsrc vref_src 0 {vref_v}
rref vref_src vref 100
cref vref 0 10p

* Pixel, changed while the channel is holding
vpixsrc vpix_src 0 pwl(0 {vpix1} {p2-60n} {vpix1} {p2-50n} {vpix2} {p3-60n} {vpix2} {p3-50n} {vpix3})
rpix vpix_src vpix 1k

* Ramp windows, 1 mV per clock from strobe 0 for 130 counts
vrampsrc ramp_src 0 pwl(0 {vref_v}
+ {p1+1050n} {vref_v} {p1+1070n} {vref_v-win1*1m} {p1+1120n} {vref_v-win1*1m}
+ {p1+3720n} {vref_v-(win1+130)*1m} {p1+3760n} {vref_v}
+ {p2+1050n} {vref_v} {p2+1070n} {vref_v-win2*1m} {p2+1120n} {vref_v-win2*1m}
+ {p2+3720n} {vref_v-(win2+130)*1m} {p2+3760n} {vref_v}
+ {p3+1050n} {vref_v} {p3+1070n} {vref_v-win3*1m} {p3+1120n} {vref_v-win3*1m}
+ {p3+3720n} {vref_v-(win3+130)*1m} {p3+3760n} {vref_v})
rramp ramp_src vramp 1k
cramp_line vramp 0 100f

* 50 MHz clock, rising at 10 ns + k x 20 ns
vclksrc clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_src clk 100

* Tester pins
* The delay code goes to 7 for the fourth conversion, while its auto-zero is running.
vdc2 dc2_src 0 {vdd}
rdc2 dc2_src dcode2 1k
vdc1 dc1_src 0 pwl(0 0 {p4+100n} 0 {p4+101n} {vdd})
rdc1 dc1_src dcode1 1k
vdc0 dc0_src 0 pwl(0 0 {p4+100n} 0 {p4+101n} {vdd})
rdc0 dc0_src dcode0 1k
vts1 ts1_src 0 0
rts1 ts1_src tsel1 1k
vts0 ts0_src 0 0
rts0 ts0_src tsel0 1k

* Control logic in Icarus
vrst rst 0 pwl(0 0 15n 0 15.1n {vdd})
vstart start 0 pwl(0 0 {p1-8n} 0 {p1-7.9n} {vdd} {p1+5n} {vdd} {p1+5.1n} 0
+ {p2-8n} 0 {p2-7.9n} {vdd} {p2+5n} {vdd} {p2+5.1n} 0
+ {p3-8n} 0 {p3-7.9n} {vdd} {p3+5n} {vdd} {p3+5.1n} 0
+ {p4-8n} 0 {p4-7.9n} {vdd} {p4+5n} {vdd} {p4+5.1n} 0)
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
