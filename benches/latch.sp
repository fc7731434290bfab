autsac latch: decision delay, kickback, supply current and enable behaviour
.include ../cells/autsac_latch.spice
.include ../cells/autsac_bias.spice

* supplies
vdd vdd 0 {vdd}
vdl vddl 0 {vdd}

* stage-3 outputs, 1 mV apart about a common mode cm
* The control block runs the deck at two common modes: 0.75 V, below the lowest auto-zero level of the
* chain (about 0.82 V at ss_cold), and vdd - 0.4 V, above the highest.
* Each input is the stage-3 output seen as 100 kohm and 40 fF, so the kickback lands on a realistic node.
* The sign flips shortly after an edge, leaving 18 ns (over four time constants) to settle.
.param hicm = 0
.param cm = {hicm * (vdd - 0.4) + (1 - hicm) * 0.75}
vsp sp 0 pwl(0 {cm+5e-4} 95n {cm+5e-4} 95.1n {cm-5e-4} 132n {cm-5e-4} 132.1n {cm+5e-4} 152n {cm+5e-4}
+ 152.1n {cm-5e-4} 262n {cm-5e-4} 262.1n {cm+5e-4})
vsn sn 0 pwl(0 {cm-5e-4} 95n {cm-5e-4} 95.1n {cm+5e-4} 132n {cm+5e-4} 132.1n {cm-5e-4} 152n {cm-5e-4}
+ 152.1n {cm+5e-4} 262n {cm+5e-4} 262.1n {cm-5e-4})
rsp sp inp 100k
rsn sn inn 100k
cip inp 0 40f
cin inn 0 40f

* clock and enable from logic
vck ck 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rck ck clk 1k
ven enx 0 pwl(0 0 22n 0 22.1n {vdd} 82n {vdd} 82.1n 0 122n 0 122.1n {vdd} 262n {vdd} 262.1n 0
+ 275n 0 275.1n {vdd})
ren enx en 1k

* bias from the channel's mirror
ibias vddl nbias 2u
xbias nbias pbias vddl 0 autsac_bias

* device under test
xdut inp inn clk en nbias dout vddl 0 autsac_latch
cdout dout 0 5f

.control
let worst_t = 0
foreach cmname lo hi
  strcmp low_cm $cmname lo
  if $low_cm = 0
    alterparam hicm = 0
  else
    alterparam hicm = 1
  end
  reset
  save v(vdd) v(inp) v(inn) v(sp) v(sn) v(clk) v(dout) i(vdl)
  tran 10p 320n
  let vh = v(vdd)[0] / 2

  * decision delay, both signs
  meas tran tpos trig v(clk) val=$&vh rise=2 targ v(dout) val=$&vh rise=1
  meas tran tneg trig v(clk) val=$&vh rise=9 targ v(dout) val=$&vh fall=2
  let tpos_ns = (tpos - 0) * 1e9
  let tneg_ns = tneg * 1e9
  let t_dout_ns = tpos_ns
  if tneg_ns > tpos_ns
    let t_dout_ns = tneg_ns
  end
  echo "t_dout_pos_ns_$cmname = $&tpos_ns"
  echo "t_dout_neg_ns_$cmname = $&tneg_ns"
  if t_dout_ns > worst_t
    let worst_t = t_dout_ns
  end

  * kickback on the first strobe
  let kp = v(inp) - v(sp)
  let kn = v(inn) - v(sn)
  let kd = kp - kn
  meas tran kpmax max kp from=25n to=50n
  meas tran kpmin min kp from=25n to=50n
  meas tran knmax max kn from=25n to=50n
  meas tran knmin min kn from=25n to=50n
  meas tran kdmax max kd from=25n to=50n
  meas tran kdmin min kd from=25n to=50n
  let kick = abs(kpmax)
  if abs(kpmin) > kick
    let kick = abs(kpmin)
  end
  if abs(knmax) > kick
    let kick = abs(knmax)
  end
  if abs(knmin) > kick
    let kick = abs(knmin)
  end
  let kickdiff = abs(kdmax)
  if abs(kdmin) > kickdiff
    let kickdiff = abs(kdmin)
  end
  let kickback_mv = kick * 1e3
  let kickback_diff_mv = kickdiff * 1e3
  echo "kickback_mv_$cmname = $&kickback_mv"
  echo "kickback_diff_mv_$cmname = $&kickback_diff_mv"
  meas tran kdrest find kd at=49n
  let kickback_residual_mv = abs(kdrest) * 1e3
  echo "kickback_residual_mv_$cmname = $&kickback_residual_mv"

  * supply current over four strobes
  meas tran imean avg i(vdl) from=170n to=250n
  let idd_ua = -imean * 1e6
  echo "idd_ua_$cmname = $&idd_ua"

  * enable low clears, and the next conversion starts clean
  meas tran dlow find v(dout) at=115n
  meas tran dsecond find v(dout) at=145n
  meas tran dearly find v(dout) at=285n
  meas tran dlate find v(dout) at=305n
  echo "dout_after_en_low_$cmname = $&dlow"
  echo "second_first_strobe_$cmname = $&dsecond"
  echo "dout_en_in_high_clock_$cmname = $&dearly"
  echo "dout_next_strobe_$cmname = $&dlate"
  destroy all
end
* worst decision delay of both signs at both common modes
echo "t_dout_ns = $&worst_t"
.endc
.end
