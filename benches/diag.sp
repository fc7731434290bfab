Diagnostic: strobing for 1000 counts above the threshold, then a falling ramp
.include ../cells/autsac_channel.spice
.param vref_v=1.2 vpix_v=1.0997 hold=0
vdd vdd 0 {vdd}
ibias vdd ibias 2u
vrefsrc vref_src 0 {vref_v}
rref vref_src vref 100
cref vref 0 10p
vpixsrc vpix_src 0 {vpix_v}
rpix vpix_src vpix 1k
vrampsrc ramp_src 0 pwl(0 {vref_v} 1080n {vref_v} 1100n {vpix_v+64m} {1150n+hold*20n} {vpix_v+64m} {1150n+(hold+128)*20n} {vpix_v-64m})
rramp ramp_src vramp 1k
cramp_line vramp 0 100f
vclksrc clk_src 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rclk clk_src clk 100
vdc2 dcode2 0 {vdd}
vdc1 dcode1 0 0
vdc0 dcode0 0 0
vts1 tsel1 0 0
vts0 tsel0 0 0
vazsrc laz 0 pwl(0 0 30n 0 30.1n {vdd} 670n {vdd} 670.1n 0)
vensrc len 0 pwl(0 0 1140n 0 1140.1n {vdd})
.subckt tb_buffer in out vdd vss
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 as=0.19 ad=0.19 ps=1.88 pd=1.88
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
.ends tb_buffer
xbuf_az laz az vdd 0 tb_buffer
xbuf_samp laz samp vdd 0 tb_buffer
xbuf_en len en vdd 0 tb_buffer
xdut vpix vramp vref ibias clk az samp en dcode2 dcode1 dcode0 tsel1 tsel0 dout vdd 0 autsac_channel
.control
save v(dout) v(vramp) v(xdut.xchain.g1p) v(xdut.xchain.g1n) v(xdut.xchain.g2p) v(xdut.xchain.g2n) v(xdut.xchain.g3p) v(xdut.xchain.g3n) v(xdut.xchain.o1p) v(xdut.xchain.o1n) v(xdut.xchain.o2p) v(xdut.xchain.o2n) v(xdut.outp) v(xdut.outn)
tran 0.5n 3800n
set wr_singlescale
set wr_vecnames
let c1 = (v(xdut.xchain.g2p)-v(xdut.xchain.o1p)) - (v(xdut.xchain.g2n)-v(xdut.xchain.o1n))
let c2 = (v(xdut.xchain.g3p)-v(xdut.xchain.o2p)) - (v(xdut.xchain.g3n)-v(xdut.xchain.o2n))
let c0 = v(xdut.xchain.g1p)-v(xdut.xchain.g1n)
let dout = v(dout)
let g2p = v(xdut.xchain.g2p)
let g2n = v(xdut.xchain.g2n)
let g3p = v(xdut.xchain.g3p)
let g3n = v(xdut.xchain.g3n)
let o1p = v(xdut.xchain.o1p)
let o1n = v(xdut.xchain.o1n)
let ramp = v(vramp)
linearize
wrdata diag.txt c0 c1 c2 dout ramp g2p g2n g3p g3n o1p o1n
meas tran tone when v(dout)=0.9 rise=1 from=1150n
.endc
.end
