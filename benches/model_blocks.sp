Autsac error model: block runs of the stagger and the gain chain for the model's parameters
.include ../cells/autsac_bias.spice
.include ../cells/autsac_chain.spice
.include ../cells/autsac_stagger.spice
.include ../cells/autsac_latch.spice
.include ../cells/autsac_sampler.spice

.param code=4 tsel1=0 tsel0=0 released2=0 sweep=0 rampdown=0

* supplies, bias and reference levels
vdd vdd 0 {vdd}
vrefsrc vref_src 0 1.2
rref vref_src vref 100
cref vref 0 10p
ibias vdd nbias 2u
xbias nbias pbias vdd 0 autsac_bias

* auto-zero and pixel sampling, falling at 20 ns
* Each frame starts from the operating point in auto-zero, so frames with the same code share
* everything up to their first difference.
vazsrc azsrc 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
raz azsrc az 1k
rsamp azsrc samp 1k

* code and test select pins
vd0 dsrc0 0 {vdd*(code - 2*floor(code/2))}
vd1 dsrc1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vd2 dsrc2 0 {vdd*floor(code/4)}
vs0 ssrc0 0 {vdd*tsel0}
vs1 ssrc1 0 {vdd*tsel1}
rd0 dsrc0 dcode0 1k
rd1 dsrc1 dcode1 1k
rd2 dsrc2 dcode2 1k
rs0 ssrc0 tsel0 1k
rs1 ssrc1 tsel1 1k

* pixel and ramp, both at 0.7 V through their source impedance
* The sampler holds bpp on the pixel until stage 3 is released and on the ramp after it, so the
* stages stay near balance. A 5 mV pixel step as soon as azb2 is within 2 % of vdd, so the stage-2
* switch is off, gives stage 1's response with stage 2 released and stage 3 still in auto-zero. A
* slow sweep of the ramp by 22 mV each way, once every stage is released, gives the attenuation and
* the gains near balance. A ramp over the whole input range at ten times the conversion's slope gives
* the sampler's lag against the level.
bpix vpix_src 0 v = 0.7 + released2 * 5m * 0.5 * (1 + tanh((v(azb2) - 0.98 * v(vdd)) / 0.005))
rpix vpix_src vpix 1k
vrampbase ramp_base 0 pwl(0 0.7 600n 0.7 610n {0.7 + 0.524*rampdown} 700n {0.7 + 0.524*rampdown}
+ 2748n {0.7 - 0.5*rampdown})
vrampsweep ramp_src ramp_base pwl(0 0 600n 0 900n {-22m*sweep} 1500n {22m*sweep} 1800n 0)
rramp ramp_src vramp 1k
cramp_line vramp 0 100f

xsampler samp tz3 vpix vramp vref bpp bpn vdd 0 autsac_sampler
xdut az tsel1 tsel0 dcode2 dcode1 dcode0 azb1 azb2 azb3 tz3 tstep tstepn vref nbias pbias vdd 0 autsac_stagger
xchain bpp bpn vref tstep tstepn azb1 azb2 azb3 outp outn nbias pbias vdd 0 autsac_chain
xlatch outn outp 0 0 nbias dout vdd 0 autsac_latch

* wiring estimates of the channel
ctz tz3 0 5f
cpbias pbias 0 10f
cnbias nbias 0 10f

.control
set wr_singlescale
set wr_vecnames
save v(azb1) v(azb2) v(azb3) v(tstep) v(bpp) v(vpix) v(vramp)
+ v(xchain.g1p) v(xchain.g1n) v(xchain.o1p) v(xchain.o1n) v(xchain.g2p) v(xchain.g2n)
+ v(xchain.o2p) v(xchain.o2n) v(xchain.g3p) v(xchain.g3n) v(outp) v(outn)

* frames: code, select, pixel steps
* Codes 0 to 7 give the release times. At code 7 the test step on TZ1 gives stage 1's response
* with stage 2 in auto-zero, the pixel step after TZ2 gives it with stage 2 released and stage 3 in
* auto-zero. The last two frames sweep the ramp, slowly near balance and fast over its range.
set frames = ( 0 1 2 3 4 5 6 7 8 9 10 11 )
set codes = ( 0 1 2 3 4 5 6 7 7 7 7 7 )
set tsel0s = ( 0 0 0 0 0 0 0 0 1 0 0 0 )
set tsel1s = ( 0 0 0 0 0 0 0 0 0 0 0 0 )
set released2s = ( 0 0 0 0 0 0 0 0 0 1 0 0 )
set sweeps = ( 0 0 0 0 0 0 0 0 0 0 1 0 )
set rampdowns = ( 0 0 0 0 0 0 0 0 0 0 0 1 )
set steps = ( 0.1n 0.1n 0.1n 0.1n 0.1n 0.1n 0.1n 0.1n 0.1n 0.1n 0.2n 0.5n )
* Frames 0 to 9 end at least 85 ns after their TZ3 at ss_hot, the slowest corner, and the sweeps start
* after TZ3 at code 7 there.
set stops = ( 400n 400n 400n 400n 550n 550n 550n 650n 650n 650n 1800n 2800n )

let index = 0
foreach frame $frames
  let index = index + 1
  alterparam code = $codes[$&index]
  alterparam tsel0 = $tsel0s[$&index]
  alterparam tsel1 = $tsel1s[$&index]
  alterparam released2 = $released2s[$&index]
  alterparam sweep = $sweeps[$&index]
  alterparam rampdown = $rampdowns[$&index]
  reset
  tran $steps[$&index] $stops[$&index]
  linearize
  let ramp = v(vramp)
  let g1 = v(xchain.g1p) - v(xchain.g1n)
  let o1 = v(xchain.o1p) - v(xchain.o1n)
  let g2 = v(xchain.g2p) - v(xchain.g2n)
  let o2 = v(xchain.o2p) - v(xchain.o2n)
  let g3 = v(xchain.g3p) - v(xchain.g3n)
  let o3 = v(outp) - v(outn)
  let azb1 = v(azb1)
  let azb2 = v(azb2)
  let azb3 = v(azb3)
  let tstep = v(tstep)
  let bpp = v(bpp)
  wrdata frame{$frame}.txt azb1 azb2 azb3 tstep bpp ramp g1 o1 g2 o2 g3 o3
  echo "frame $frame code $codes[$&index]"
end
.endc
.end
