autsac sampler: settling, non-overlap gap and supply current
.include ../cells/autsac_sampler.spice
.param vpixlvl = 0.2

* supplies
vdd vdd 0 {vdd}
vds vdds 0 {vdd}

* analog sources, each through 1 kohm
* The ramp rests at its 1.3 V start level, so tracking begins with the largest step on bpp when the pixel is low.
vpx pxs 0 {vpixlvl}
rpx pxs vpix 1k
vrm rms 0 pwl(0 1.3 1100n 1.3 1600n 1.275)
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
save v(vdd) v(bpp) v(pxs) v(xdut.phi1) v(xdut.phi1b) v(xdut.phi2) v(xdut.phi2b) i(vds)
tran 50p 1800n
let vlo = v(vdd)[0] * 0.2
let vhi = v(vdd)[0] * 0.8

* settling at the end of auto-zero
meas tran vb find v(bpp) at=739n
meas tran vp find v(pxs) at=739n
let settle_err_mv = (vb - vp) * 1e3
echo "settle_err_mv = $&settle_err_mv"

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
