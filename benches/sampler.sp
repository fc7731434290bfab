autsac sampler: settling over the pixel range, ramp lag, non-overlap gap and supply current
.include ../cells/autsac_sampler.spice
* Pixel level of one run; the control block below steps it over the range.
.param lev = 0.2

* supplies
vdd vdd 0 {vdd}
vds vdds 0 {vdd}

* analog sources, each through 1 kohm
* The ramp rests at its 1.3 V start level during tracking, so tracking begins with a step
* of up to 1.2 V on bpp. From 900 ns it moves to 25 mV above the pixel level and from
* 1100 ns falls at 50 mV/us (1 mV per 50 MHz clock) through that level.
vpx pxs 0 {lev}
rpx pxs vpix 1k
vrm rms 0 pwl(0 1.3 900n 1.3 950n {lev+0.025} 1100n {lev+0.025} 1600n {lev})
rrm rms vramp 1k
vrf rfs 0 1.2
rrf rfs vref 1k

* control from logic, 100 ps edges
* Auto-zero from 100 ns to 740 ns, tz3 falls 260 ns after samp, and tracking starts again at 1700 ns.
vsm smx 0 pwl(0 0 100n 0 100.1n {vdd} 740n {vdd} 740.1n 0 1700n 0 1700.1n {vdd})
rsm smx samp 1k
vtz tzx 0 pwl(0 0 100n 0 100.1n {vdd} 1000n {vdd} 1000.1n 0)
rtz tzx tz3 1k

* device under test, Cpix and its twin to a fixed node, plus wiring
xdut samp tz3 vpix vramp vref bpp bpn vdds 0 autsac_sampler
cpix bpp 0 250f
cwp bpp 0 20f
cpixn bpn 0 250f
cwn bpn 0 20f

.control
* The switch pair is weakest near mid-rail, so the levels run from 0.1 V to 1.2 V with
* three of them between 0.6 V and 0.9 V.
let worst_settle = 0
let worst_lag = 0
foreach l 0.1 0.4 0.6 0.75 0.9 1.2
  alterparam lev = $l
  reset
  save v(vdd) v(bpp) v(pxs) v(vramp) v(xdut.phi1) v(xdut.phi1b) v(xdut.phi2) v(xdut.phi2b) i(vds)
  tran 50p 1800n

* BPP against the pixel source at the end of auto-zero
  meas tran vb find v(bpp) at=739n
  meas tran vp find v(pxs) at=739n
  let e = (vb - vp) * 1e3
  echo "settle_err_mv_at_$l = $&e"
  if abs(e) > abs(worst_settle)
    let worst_settle = e
  end

* BPP behind the ramp port while the ramp falls, S2 on
  meas tran vbr find v(bpp) at=1590n
  meas tran vrr find v(vramp) at=1590n
  let g = (vbr - vrr) * 1e3
  echo "ramp_lag_mv_at_$l = $&g"
  if abs(g) > abs(worst_lag)
    let worst_lag = g
  end
  destroy all
end
echo "settle_err_mv = $&worst_settle"
echo "ramp_lag_mv = $&worst_lag"

* Gap and supply current at the lowest pixel level, the largest step.
alterparam lev = 0.1
reset
save v(vdd) v(xdut.phi1) v(xdut.phi1b) v(xdut.phi2) v(xdut.phi2b) i(vds)
tran 50p 1800n
let vlo = v(vdd)[0] * 0.2
let vhi = v(vdd)[0] * 0.8

* S1 off to S2 on, nmos gate under 20 % and pmos gate under 80 %
meas tran ts1off when v(xdut.phi1)=$&vlo fall=1 td=900n
meas tran ts2on when v(xdut.phi2b)=$&vhi fall=1 td=900n
let gap_ns = (ts2on - ts1off) * 1e9
echo "gap_ns = $&gap_ns"

* S2 off to S1 on
meas tran ts2off when v(xdut.phi2)=$&vlo fall=1 td=1650n
meas tran ts1on when v(xdut.phi1b)=$&vhi fall=1 td=1650n
let gap_back_ns = (ts1on - ts2off) * 1e9
echo "gap_back_ns = $&gap_back_ns"

* supply current over the whole run
meas tran imean avg i(vds) from=0 to=1800n
let idd_ua = -imean * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
