Autsac conversion at three inputs in 128-count windows, then a release at delay code 7
.include ../cells/autsac_channel.spice
.include channel_tb.spice

.control
* Inputs, ideal codes over the range
set ideal1 = 100.3
set ideal2 = 500.6
set ideal3 = 900.4
alterparam ideal1 = $ideal1
alterparam ideal2 = $ideal2
alterparam ideal3 = $ideal3
reset

save v(vdd) v(clk) v(en) v(dout) v(vramp) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2)
+ v(c1) v(c0) v(az) v(xdut.bpp) i(vdd)
tran 0.2n 12475n
set wr_singlescale
set wr_vecnames
let vdd_v = v(vdd)[0]
let clk = v(clk)
let en = v(en)
let dout = v(dout)
let ramp = v(vramp)
let valid = v(valid)
let c9 = v(c9)
let c8 = v(c8)
let c7 = v(c7)
let c6 = v(c6)
let c5 = v(c5)
let c4 = v(c4)
let c3 = v(c3)
let c2 = v(c2)
let c1 = v(c1)
let c0 = v(c0)
let az = v(az)
let bpp = v(xdut.bpp)
let idd = -i(vdd)
wrdata conversions.txt clk en dout ramp valid c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 az bpp idd
echo "setup vdd $&vdd_v vref 1.2 period 3.8e-6 first 3e-8"
echo "conversion ideal $ideal1"
echo "conversion ideal $ideal2"
echo "conversion ideal $ideal3"
.endc
.end
