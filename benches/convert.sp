Autsac conversion at three inputs in 32-count windows, then one past the end of the range at delay code 7
.include ../cells/autsac_channel.spice
.include channel_tb.spice

* Schedule
* Conversions start 1.9 us apart with a release phase of 20 clocks, and as much later as the release
* phase is longer, at 30 ns + n x period. Each window starts at k0 = ideal code - 16,
* clipped to 0 to 992, so the ramp never rises above VREF or falls past code 1023, and reaches 15 codes
* past the input; a code further off than that fails its row anyway. The fourth input lies past code
* 1023, so its window is clipped and its code saturates.
.param period={1900n+(release_clocks-20)*20n} first=30n
.param ideal1=100.3 ideal2=500.6 ideal3=900.4 ideal4=1040.4
.param vpix1={vref_v-ideal1*1m} vpix2={vref_v-ideal2*1m} vpix3={vref_v-ideal3*1m} vpix4={vref_v-ideal4*1m}
.param win1={max(0, min(992, floor(ideal1)-16))} win2={max(0, min(992, floor(ideal2)-16))}
.param win3={max(0, min(992, floor(ideal3)-16))} win4={max(0, min(992, floor(ideal4)-16))}
.param p1={first} p2={first+period} p3={first+2*period} p4={first+3*period}
.csparam period_s={period} release_s={release_clocks} stop_s={first+3*period+strobe_at+680n}

* Pixel, changed while the channel is holding
vpixsrc vpix_src 0 pwl(0 {vpix1} {p2-60n} {vpix1} {p2-50n} {vpix2} {p3-60n} {vpix2} {p3-50n} {vpix3}
+ {p4-60n} {vpix3} {p4-50n} {vpix4})
rpix vpix_src vpix 1k

* Ramp windows
* 1 mV per clock from strobe 0 to strobe 31, then held until the window ends.
vrampsrc ramp_src 0 pwl(0 {vref_v}
+ {p1+preset_at+10n} {vref_v} {p1+preset_at+30n} {vref_v-win1*1m} {p1+strobe_at} {vref_v-win1*1m}
+ {p1+strobe_at+620n} {vref_v-(win1+31)*1m} {p1+strobe_at+680n} {vref_v-(win1+31)*1m} {p1+strobe_at+720n} {vref_v}
+ {p2+preset_at+10n} {vref_v} {p2+preset_at+30n} {vref_v-win2*1m} {p2+strobe_at} {vref_v-win2*1m}
+ {p2+strobe_at+620n} {vref_v-(win2+31)*1m} {p2+strobe_at+680n} {vref_v-(win2+31)*1m} {p2+strobe_at+720n} {vref_v}
+ {p3+preset_at+10n} {vref_v} {p3+preset_at+30n} {vref_v-win3*1m} {p3+strobe_at} {vref_v-win3*1m}
+ {p3+strobe_at+620n} {vref_v-(win3+31)*1m} {p3+strobe_at+680n} {vref_v-(win3+31)*1m} {p3+strobe_at+720n} {vref_v}
+ {p4+preset_at+10n} {vref_v} {p4+preset_at+30n} {vref_v-win4*1m} {p4+strobe_at} {vref_v-win4*1m}
+ {p4+strobe_at+620n} {vref_v-(win4+31)*1m} {p4+strobe_at+680n} {vref_v-(win4+31)*1m})
rramp ramp_src vramp 1k
cramp_line vramp 0 100f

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


.control
* Inputs, ideal codes over the range and one past its end
set ideal1 = 100.3
set ideal2 = 500.6
set ideal3 = 900.4
set ideal4 = 1040.4
alterparam ideal1 = $ideal1
alterparam ideal2 = $ideal2
alterparam ideal3 = $ideal3
alterparam ideal4 = $ideal4
reset

save v(vdd) v(clk) v(en) v(dout) v(vramp) v(valid) v(half) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2)
+ v(c1) v(c0) v(az) v(xdut.bpp) i(vdd)
tran 0.2n $&stop_s
set wr_singlescale
set wr_vecnames
let vdd_v = v(vdd)[0]
let clk = v(clk)
let en = v(en)
let dout = v(dout)
let ramp = v(vramp)
let valid = v(valid)
let half = v(half)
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
wrdata conversions.txt clk en dout ramp valid half c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 az bpp idd
echo "setup vdd $&vdd_v vref 1.2 period $&period_s first 3e-8 release $&release_s"
echo "conversion ideal $ideal1"
echo "conversion ideal $ideal2"
echo "conversion ideal $ideal3"
echo "conversion ideal $ideal4"
.endc
.end
