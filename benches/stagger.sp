autsac_stagger testbench
.include ../cells/autsac_bias.spice
.include ../cells/autsac_stagger.spice

.param d2=1 d1=0 d0=0 s1=0 s0=1

* supplies, bias and reference levels
vdd vdd 0 {vdd}
vstag vdds 0 {vdd}
vmid mid 0 {vdd/2}
vaz vaz 0 1.2
ibias vdd nbias 2u
xbias nbias pbias vdd 0 autsac_bias

* logic inputs through a 1 kohm driver, 100 ps edges
vaz0 azsrc 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 760n 0 760.1n {vdd} 1400n {vdd} 1400.1n 0)
raz azsrc az 1k
vd2 dsrc2 0 {d2*vdd}
vd1 dsrc1 0 {d1*vdd}
vd0 dsrc0 0 {d0*vdd}
vs1 ssrc1 0 {s1*vdd}
vs0 ssrc0 0 {s0*vdd}
rd2 dsrc2 dcode2 1k
rd1 dsrc1 dcode1 1k
rd0 dsrc0 dcode0 1k
rs1 ssrc1 tsel1 1k
rs0 ssrc0 tsel0 1k

xdut az tsel1 tsel0 dcode2 dcode1 dcode0 azb1 azb2 azb3 tz3 tstep tstepn nbias pbias vdds 0 autsac_stagger

* switch gate loads, two auto-zero switches and wiring per line
xl1a vaz azb1 vaz vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl1b vaz azb1 vaz vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl2a vaz azb2 vaz vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl2b vaz azb2 vaz vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl3a vaz azb3 vaz vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
xl3b vaz azb3 vaz vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
cw1 azb1 0 10f
cw2 azb2 0 10f
cw3 azb3 0 10f

* sampler input, test capacitors and their wiring
ctz tz3 0 5f
xct vaz tstep sky130_fd_pr__cap_mim_m3_1 w=1 l=1
xctn vaz tstepn sky130_fd_pr__cap_mim_m3_1 w=1 l=1
cwt tstep 0 10f
cwtn tstepn 0 10f

.control
save v(azb1) v(azb2) v(azb3) v(tstep) v(mid) i(vstag)

* code sweep with tsel = 01
foreach k 0 1 2 3 4 5 6 7
  let kk = $k
  let b2 = floor(kk/4)
  let b1 = floor((kk - 4*b2)/2)
  let b0 = kk - 4*b2 - 2*b1
  alterparam d2 = $&b2
  alterparam d1 = $&b1
  alterparam d0 = $&b0
  reset
  if kk = 4
    tran 0.1n 1450n
  else
    tran 0.5n 1450n
  end
  meas tran t1 when v(azb1)=v(mid) rise=1
  meas tran t2 when v(azb2)=v(mid) rise=1
  meas tran t3 when v(azb3)=v(mid) rise=1
  meas tran f1 when v(azb1)=v(mid) fall=1 td=700n
  meas tran f3 when v(azb3)=v(mid) fall=1 td=700n
  let td = (t2 - t1)*1e9
  let tdb = (t3 - t2)*1e9
  let fall = (f3 - f1)*1e9
  echo "td{$k}_ns = $&td"
  echo "tdsecond{$k}_ns = $&tdb"
  echo "fall{$k}_ns = $&fall"
  if kk = 7
    let span = (t3 - t1)*1e9
    echo "span7_ns = $&span"
  end
  if kk = 4
    meas tran ts when v(tstep)=v(mid) fall=1
    let lag = (ts - t1)*1e9
    let ratio = lag/td
    echo "tstep_lag_ns = $&lag"
    echo "tstep_lag_ratio = $&ratio"
    let isup = -i(vstag)*1e6
    meas tran iavg avg isup from=200n to=1400n
    echo "idd_ua = $&iavg"
  end
  destroy all
end

* tsel = 10 at the default code
alterparam d2 = 1
alterparam d1 = 0
alterparam d0 = 0
alterparam s1 = 1
alterparam s0 = 0
reset
tran 0.1n 1450n
meas tran t3 when v(azb3)=v(mid) rise=1
meas tran ts when v(tstep)=v(mid) fall=1
let lag3 = (ts - t3)*1e9
echo "tstep_tz3_lag_ns = $&lag3"
destroy all

* tsel = 00 and 11 hold tstep low
foreach sel 0 1
  alterparam s1 = $sel
  alterparam s0 = $sel
  reset
  tran 0.5n 1450n
  meas tran tsmax max v(tstep)
  echo "tstep_off{$sel}{$sel}_max_v = $&tsmax"
  destroy all
end
.endc
.end
