autsac stagger, short: default-code delay against the chain's own release tau
.include ../cells/autsac_bias.spice
.include ../cells/autsac_chain.spice
.include ../cells/autsac_stagger.spice

* supplies, bias and reference levels
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
vref vref 0 1.2
ibias vdd nbias 2u
xbias nbias pbias vdd 0 autsac_bias

* auto-zero pulses
* Three frames of 640 ns auto-zero and the release phase. Frame 0 runs the default code 100, frames
* 1 and 2 code 111, and frame 2 adds a 5 mV step on bpp 5 ns after AZ falls, so frame 2 minus
* frame 1 is the bare release response of stage 1.
.param release_clocks=28 frame={640n+release_clocks*20n}
.csparam frame_s={frame}
vazsrc azsrc 0 pulse({vdd} 0 640n 0.1n 0.1n {frame-640.2n} {frame})
raz azsrc az 1k

* code, changed halfway through the second auto-zero phase
vd0 dsrc0 0 pwl(0 0 {frame+320n} 0 {frame+320.1n} {vdd})
vd1 dsrc1 0 pwl(0 0 {frame+320n} 0 {frame+320.1n} {vdd})
vd2 dsrc2 0 {vdd}
rd0 dsrc0 dcode0 1k
rd1 dsrc1 dcode1 1k
rd2 dsrc2 dcode2 1k
rs0 0 tsel0 1k
rs1 0 tsel1 1k

* pixel side held at vref, with the step of frame 2
vbpp bppsrc 0 pwl(0 1.2 {2*frame+645n} 1.2 {2*frame+645.1n} 1.205)
rbpp bppsrc bpp 1k
rbpn vref bpn 1k

xdut az tsel1 tsel0 dcode2 dcode1 dcode0 azb1 azb2 azb3 tz3 tstep tstepn vref nbias pbias vdd 0 autsac_stagger
xchain bpp bpn vref tstep tstepn azb1 azb2 azb3 outp outn nbias pbias vdd 0 autsac_chain

* wiring and the loads outside the chain
cw1 azb1 0 10f
cw2 azb2 0 10f
cw3 azb3 0 10f
cwt tstep 0 10f
cwtn tstepn 0 10f
ctz tz3 0 5f
cloadp outp 0 10f
cloadn outn 0 10f

.control
save v(azb1) v(azb2) v(azb3) v(mid) v(xchain.o1p) v(xchain.o1n)
let stop = 3*frame_s - 20e-9
tran 0.1n $&stop

* delays of frame 0
meas tran t1 when v(azb1)=v(mid) rise=1
meas tran t2 when v(azb2)=v(mid) rise=1
meas tran t3 when v(azb3)=v(mid) rise=1
let first = (t2 - t1)*1e9
let second = (t3 - t2)*1e9
let shortest = first
if second < shortest
  let shortest = second
end
meas tran edge1 when v(azb2)=v(mid) rise=2
set edge1_s = "$&edge1"
set shortest_s = "$&shortest"
set first_s = "$&first"
set second_s = "$&second"

* release tau of stage 1
* Frame 2 minus frame 1 leaves stage 1's response to the bpp step alone. The tau comes from three
* equally spaced points between 40 % and 80 % of the response, tau = h / ln(d1 / d2), which needs
* no final value. At ss_cold the response overshoots its value at TZ2 by about 2 % while stage 2's
* loop settles, and a fit against that value read the tau 10 % short.
linearize v(xchain.o1p) v(xchain.o1n)
let dt = 0.1e-9
let shift = floor(frame_s/dt + 0.5)
let start = floor((frame_s + 640e-9)/dt)
let last = floor(($edge1_s - 1e-9)/dt)
let out1 = v(xchain.o1p)[start,last] - v(xchain.o1n)[start,last]
let out2 = v(xchain.o1p)[start+shift,last+shift] - v(xchain.o1n)[start+shift,last+shift]
let dout = out2 - out1
let n = length(dout)
let yout = dout[n-1]
let k = 1
let lower = -1
let upper = -1
while k < n
  if lower < 0
    if dout[k] >= 0.4*yout
      let lower = k
    end
  end
  if upper < 0
    if dout[k] >= 0.8*yout
      let upper = k
      break
    end
  end
  let k = k + 1
end
let h = floor((upper - lower)/2)
let d1 = dout[lower+h] - dout[lower]
let d2 = dout[lower+2*h] - dout[lower+h]
let taurel = h*dt*1e9/ln(d1/d2)
let ratio = $shortest_s/taurel

echo "tau_rel_ns = $&taurel"
echo "td4_ns = $first_s"
echo "tdsecond4_ns = $second_s"
echo "ratio4 = $&ratio"
.endc
.end
