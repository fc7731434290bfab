autsac stagger: release delays against the chain's own release tau, test step timing, supply current
.include ../cells/autsac_bias.spice
.include ../cells/autsac_chain.spice
.include ../cells/autsac_stagger.spice

* supplies, bias and reference levels
vdd vdd 0 {vdd}
vstag vdds 0 {vdd}
vmid mid 0 {vdd/2}
vref vref 0 1.2
ibias vdd nbias 2u
xbias nbias pbias vdd 0 autsac_bias

* auto-zero pulses
* One conversion frame is 640 ns of auto-zero and the release phase, twelve frames in one run.
* release_clocks must be the logic's RELEASE_CYCLES.
* Frames 0 to 7 walk the codes 0 to 7 with TSEL = 00. Frame 8 repeats code 7 with a 5 mV step on
* bpp 5 ns after AZ falls, so frame 8 minus frame 7 is the bare release response of stage 1.
* Frames 9, 10 and 11 hold the default code with TSEL = 01, 10 and 11.
.param release_clocks=28 frame={640n+release_clocks*20n}
.csparam frame_s={frame}
vazsrc azsrc 0 pulse({vdd} 0 640n 0.1n 0.1n {frame-640.2n} {frame})
raz azsrc az 1k

* code and test select, changed halfway through each auto-zero phase
.param at1={frame+320n} at2={2*frame+320n} at3={3*frame+320n} at4={4*frame+320n} at5={5*frame+320n}
.param at6={6*frame+320n} at7={7*frame+320n} at9={9*frame+320n} at10={10*frame+320n} at11={11*frame+320n}
vd0 dsrc0 0 pwl(0 0 {at1} 0 {at1+0.1n} {vdd} {at2} {vdd} {at2+0.1n} 0 {at3} 0 {at3+0.1n} {vdd} {at4} {vdd}
+ {at4+0.1n} 0 {at5} 0 {at5+0.1n} {vdd} {at6} {vdd} {at6+0.1n} 0 {at7} 0 {at7+0.1n} {vdd} {at9} {vdd} {at9+0.1n} 0)
vd1 dsrc1 0 pwl(0 0 {at2} 0 {at2+0.1n} {vdd} {at4} {vdd} {at4+0.1n} 0 {at6} 0 {at6+0.1n} {vdd} {at9} {vdd}
+ {at9+0.1n} 0)
vd2 dsrc2 0 pwl(0 0 {at4} 0 {at4+0.1n} {vdd})
vs0 ssrc0 0 pwl(0 0 {at9} 0 {at9+0.1n} {vdd} {at10} {vdd} {at10+0.1n} 0 {at11} 0 {at11+0.1n} {vdd})
vs1 ssrc1 0 pwl(0 0 {at10} 0 {at10+0.1n} {vdd})
rd0 dsrc0 dcode0 1k
rd1 dsrc1 dcode1 1k
rd2 dsrc2 dcode2 1k
rs0 ssrc0 tsel0 1k
rs1 ssrc1 tsel1 1k

* pixel side held at vref, with the step of frame 8
vbpp bppsrc 0 pwl(0 1.2 {8*frame+645n} 1.2 {8*frame+645.1n} 1.205 {9*frame+140n} 1.205 {9*frame+140.1n} 1.2)
rbpp bppsrc bpp 1k
rbpn vref bpn 1k

xdut az tsel1 tsel0 dcode2 dcode1 dcode0 azb1 azb2 azb3 tz3 tstep tstepn vref nbias pbias vdds 0 autsac_stagger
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

* Replicas of the stage-1 switch halves for their thresholds: the extracted chain's devices are
* renumbered. Each sits at the auto-zero level of g1p through a copy that draws no current from it,
* with its gate on and its body where the stage's is, so its threshold has the same body effect.
brvaz rvaz 0 v=v(xchain.g1p)
XRSWP rvaz 0 rvaz vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRSWN rvaz vdd rvaz 0 sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 as=0.203 ad=0.203 ps=1.98 pd=1.98

.control
* switch-off levels of stage 1 at the auto-zero point
* The replicas' models and sizes must follow the stage's switch devices (standard PMOS, native NMOS).
* The test step swings from vss to vref, so its edges are read against vref.
op
let vaz = v(xchain.g1p)
let offp = vaz - abs(@m.xrswp.msky130_fd_pr__pfet_01v8[vth])
let offn = vaz + @m.xrswn.msky130_fd_pr__nfet_03v3_nvt[vth]
let high = 0.9*v(vref)
let tmid = 0.5*v(vref)
set offp_s = "$&offp"
set offn_s = "$&offn"
set nmoson_s = 0
if offn < v(vdd)
  set nmoson_s = 1
end
set pmoson_s = 0
if offp > 0
  set pmoson_s = 1
end
set high_s = "$&high"
set tmid_s = "$&tmid"

save v(azb1) v(azb2) v(azb3) v(tstep) v(mid) i(vstag) v(xchain.xst1.az)
+ v(xchain.o1p) v(xchain.o1n) v(xchain.g1p) v(xchain.g1n)
let stop = 12*frame_s + 10e-9
tran 0.1n $&stop
let frame4 = 4*frame_s
let frame5 = 5*frame_s
let idle_from = frame5 - 100e-9
let idle_to = frame5 - 10e-9
let off00_to = 9*frame_s + 40e-9
let off11_from = 11*frame_s + 360e-9
let off11_to = 12*frame_s
set tranplot = $curplot

* delays per code, frames 0 to 7
let td = vector(8)
let tdsecond = vector(8)
let fall = vector(8)
foreach k 0 1 2 3 4 5 6 7
  let edge = $k + 1
  meas tran t1 when v(azb1)=v(mid) rise=$&edge
  meas tran t2 when v(azb2)=v(mid) rise=$&edge
  meas tran t3 when v(azb3)=v(mid) rise=$&edge
  meas tran f1 when v(azb1)=v(mid) fall=$&edge
  meas tran f3 when v(azb3)=v(mid) fall=$&edge
  let td[$k] = (t2 - t1)*1e9
  let tdsecond[$k] = (t3 - t2)*1e9
  let fall[$k] = (f3 - f1)*1e9
  if $k = 4
    let idleafter = (idle_from - t3)*1e9
  end
end
let span7 = (t3 - t1)*1e9
set edge7_s = "$&t2"

* supply current of the default-code frame
* A whole conversion adds the 80 ns preset and 1024 counts of 20 ns to the frame, in which the
* stagger sits idle as it does late in the release phase, so the idle current is taken there and
* weighted in.
let isup = -i(vstag)*1e6
meas tran iframe avg isup from=$&frame4 to=$&frame5
meas tran iidle avg isup from=$&idle_from to=$&idle_to
let frame_ns = frame_s*1e9
let idd = (iframe*frame_ns + iidle*(80 + 1024*20))/(frame_ns + 80 + 1024*20)

* test step on TZ1, frame 9
meas tran t1s when v(azb1)=v(mid) rise=10
meas tran t2s when v(azb2)=v(mid) rise=10
meas tran ts when v(tstep)=$tmid_s fall=1
meas tran tsstart when v(tstep)=$high_s fall=1
let lag = (ts - t1s)*1e9
let share = (ts - t1s)/(t2s - t1s)

* Each half counts only where it conducts in auto-zero: the NMOS half needs its threshold below
* vdd, which the fast corners miss, and the PMOS half a threshold below the auto-zero level, which
* ss_cold misses. With neither half on, no interval is printed and the row fails.
let toff = 0
if $pmoson_s > 0
  meas tran toffp when v(azb1)=$offp_s rise=10
  let toff = toffp
end
if $nmoson_s > 0
  meas tran toffn when v(xchain.xst1.az)=$offn_s fall=10
  if toffn > toff
    let toff = toffn
  end
end
let afteroff = (tsstart - toff)*1e9

* test step on TZ3, frame 10
meas tran t3s when v(azb3)=v(mid) rise=11
meas tran ts3 when v(tstep)=$tmid_s fall=2
let lag3 = (ts3 - t3s)*1e9

* TSEL = 00 in frames 0 to 8 and 11 in frame 11 hold the step low
meas tran off00 max v(tstep) from=0 to=$&off00_to
meas tran off11 max v(tstep) from=$&off11_from to=$&off11_to

* release tau of stage 1
* Frame 8 minus frame 7, one frame apart, leaves stage 1's response to the bpp step alone, with
* its own injection and the stage-2 release removed. The tau comes from three equally spaced
* points between 40 % and 80 % of the response, tau = h / ln(d1 / d2), which needs no final value.
* The response opens with a jump of about 15 % fed through the pair's gate-drain capacitance, and
* at ss_cold it overshoots its value at TZ2 by about 2 % while stage 2's loop settles, so a fit
* against that value read the tau 10 % short. The gain is read 1 ns before TZ2 of frame 7.
linearize v(xchain.o1p) v(xchain.o1n) v(xchain.g1p) v(xchain.g1n)
let dt = 0.1e-9
let shift = floor(frame_s/dt + 0.5)
let first = floor((7*frame_s + 640e-9)/dt)
let last = floor(($edge7_s - 1e-9)/dt)
let out7 = v(xchain.o1p)[first,last] - v(xchain.o1n)[first,last]
let out8 = v(xchain.o1p)[first+shift,last+shift] - v(xchain.o1n)[first+shift,last+shift]
let in7 = v(xchain.g1p)[first,last] - v(xchain.g1n)[first,last]
let in8 = v(xchain.g1p)[first+shift,last+shift] - v(xchain.g1n)[first+shift,last+shift]
let dout = out8 - out7
let din = in8 - in7
let n = length(dout)
let yout = dout[n-1]
let yin = din[n-1]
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
let gain1 = yout/yin
set taurel_s = "$&taurel"
set gain1_s = "$&gain1"
setplot $tranplot

echo "tau_rel_ns = $taurel_s"
echo "release_gain1 = $gain1_s"
foreach k 0 1 2 3 4 5 6 7
  let first = td[$k]
  let second = tdsecond[$k]
  let shortest = first
  if second < shortest
    let shortest = second
  end
  let ratio = shortest/$taurel_s
  let edges = fall[$k]
  echo "td{$k}_ns = $&first"
  echo "tdsecond{$k}_ns = $&second"
  echo "ratio{$k} = $&ratio"
  echo "fall{$k}_ns = $&edges"
end
echo "span7_ns = $&span7"
echo "tstep_lag_ns = $&lag"
echo "tstep_lag_share = $&share"
if toff > 0
  echo "tstep_after_off_ns = $&afteroff"
end
echo "tstep_tz3_lag_ns = $&lag3"
echo "tstep_off00_max_v = $&off00"
echo "tstep_off11_max_v = $&off11"
echo "idd_ua = $&idd"
echo "idle_after_tz3_ns = $&idleafter"
echo "idd_frame_ua = $&iframe"
.endc
.end
