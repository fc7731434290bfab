Autsac conversion near code 1000 in a 32-count window and over the whole ramp
.include ../cells/autsac_channel.spice
.include channel_tb.spice

* Schedule
* The window conversion starts at 30 ns and the full-ramp one at 1.93 us, and as much later as the
* release phase is longer than 20 clocks. The window starts at
* k0 = ideal code - 16, clipped to 0 to 992, and falls to code k0 + 31. The full ramp falls from VREF
* at its strobe 0 to code 1023 at strobe 1023 and holds there, and never moves before strobe 0.
.param ideal=1000.4 window={max(0, min(992, floor(ideal)-16))}
.param vpix={vref_v-ideal*1m}
.param p1=30n p2={1930n+(release_clocks-20)*20n} p3=40u p4=41u
.csparam full_s={p2} stop_s={p2+strobe_at+1023*20n+50n} held_from_s={p2+strobe_at}
.csparam held_to_s={p2+strobe_at+19050n}

* Pixel and ramp
vpixsrc vpix_src 0 {vpix}
rpix vpix_src vpix 1k
vrampsrc ramp_src 0 pwl(0 {vref_v}
+ {p1+preset_at+10n} {vref_v} {p1+preset_at+30n} {vref_v-window*1m} {p1+strobe_at} {vref_v-window*1m}
+ {p1+strobe_at+620n} {vref_v-(window+31)*1m} {p1+strobe_at+680n} {vref_v-(window+31)*1m}
+ {p1+strobe_at+720n} {vref_v} {p2+strobe_at} {vref_v} {p2+strobe_at+1023*20n} {vref_v-1023m})
rramp ramp_src vramp 1k
cramp_line vramp 0 100f

* Time-step pacing
* The transient runs at a 0.5 ns print step, which also caps the time step, with a breakpoint every
* 0.4 ns in the 4.8 ns after each strobe of either edge near a crossing (strobes 8 to 24 of the window
* and 990 to 1010 of the full ramp), as the reading benches do after every strobe. Each source gives
* four corners 0.4 ns apart a half clock, and three of them 1.6 ns apart cover the 4.8 ns.
.param win_pace={p1+strobe_at-0.25n+8*20n} full_pace={p2+strobe_at-0.25n+990*20n}
vpacew0 pacew0 0 pulse(0 1 {win_pace} 0.4n 0.4n 0.4n 10n 34)
vpacew1 pacew1 0 pulse(0 1 {win_pace+1.6n} 0.4n 0.4n 0.4n 10n 34)
vpacew2 pacew2 0 pulse(0 1 {win_pace+3.2n} 0.4n 0.4n 0.4n 10n 34)
vpacef0 pacef0 0 pulse(0 1 {full_pace} 0.4n 0.4n 0.4n 10n 42)
vpacef1 pacef1 0 pulse(0 1 {full_pace+1.6n} 0.4n 0.4n 0.4n 10n 42)
vpacef2 pacef2 0 pulse(0 1 {full_pace+3.2n} 0.4n 0.4n 0.4n 10n 42)
rpacew0 pacew0 0 1k
rpacew1 pacew1 0 1k
rpacew2 pacew2 0 1k
rpacef0 pacef0 0 1k
rpacef1 pacef1 0 1k
rpacef2 pacef2 0 1k

* Tester pins, default delay code
vdc2 dcode2 0 {vdd}
vdc1 dcode1 0 0
vdc0 dcode0 0 0
vts1 tsel1 0 0
vts0 tsel0 0 0

.control
set ideal = 1000.4
alterparam ideal = $ideal
reset
save v(vdd) v(clk) v(en) v(dout) v(vramp) v(valid) v(half) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2)
+ v(c1) v(c0) v(xdut.xchain.g2p) v(xdut.xchain.g2n) v(xdut.xchain.g3p) v(xdut.xchain.g3n)
tran 0.5n $&stop_s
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
wrdata conversions.txt clk en dout ramp valid half c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
* From strobe 0 of the full ramp (p2 + 1120 ns) to about code 950, as the input is near 1000
meas tran held_peak max v(xdut.xchain.g2p) from=$&held_from_s to=$&held_to_s
meas tran held_peak_n max v(xdut.xchain.g2n) from=$&held_from_s to=$&held_to_s
meas tran held3_peak max v(xdut.xchain.g3p) from=$&held_from_s to=$&held_to_s
meas tran held3_peak_n max v(xdut.xchain.g3n) from=$&held_from_s to=$&held_to_s
let highest = max(max(held_peak, held_peak_n), max(held3_peak, held3_peak_n))
let held_margin_mv = (vdd_v - highest) * 1e3
echo "held_margin_mv = $&held_margin_mv"
echo "setup vdd $&vdd_v ideal $ideal first 3e-8 full $&full_s"
.endc
.end
