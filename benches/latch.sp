autsac latch: decision delay at both clock edges, kickback, supply current and enable behaviour
.include ../cells/autsac_latch.spice
.include ../cells/autsac_bias.spice

* supplies
vdd vdd 0 {vdd}
vdl vddl 0 {vdd}

* stage-3 outputs, 1 mV apart about a common mode cm
* The control block runs the deck at two common modes: 0.75 V, below the lowest auto-zero level of the
* chain (about 0.82 V at ss_cold), and vdd - 0.4 V, above the highest.
* Each input is the stage-3 output seen as 100 kohm and 40 fF, so the kickback lands on a realistic node.
* The latch is strobed at both clock edges (rising at 10 ns + k 20 ns, falling at 20 ns + k 20 ns), so a
* sign change has only the 9 ns from 1 ns after one strobe to the next. Each change therefore drives the
* source 2.4 times past its new level for 4 ns, which brings a node of 4.5 ns time constant onto the new
* level at the end of the 4 ns; the deck prints the smallest input that any timed strobe saw (input_min_mv).
* Sign per strobe: 30 R +, 40 F +, 50 R +, 60 F -, 70 R +, 80 F +, 90 R -, 100 F +, 110 R -, 120 F +,
* then + to the end. DOUT toggles at the strobes of 30 (R, +), 60 (F, -), 70 (R, +), 90 (R, -), 100 (F, +)
* and 110 (R, -), which are timed: both edges with both signs.
.param hicm = 0
.param cm = {hicm * (vdd - 0.4) + (1 - hicm) * 0.75}
.param dv = 1e-3
.param ko = 2.396
vsq sq 0 pwl(0 1 51n 1 51.1n {-ko} 55n {-ko} 55.1n -1 61n -1 61.1n {ko} 65n {ko} 65.1n 1
+ 81n 1 81.1n {-ko} 85n {-ko} 85.1n -1 91n -1 91.1n {ko} 95n {ko} 95.1n 1
+ 101n 1 101.1n {-ko} 105n {-ko} 105.1n -1 111n -1 111.1n {ko} 115n {ko} 115.1n 1)
vcm cmn 0 {cm}
esp sp cmn sq 0 {dv / 2}
esn sn cmn sq 0 {-dv / 2}
rsp sp inp 100k
rsn sn inn 100k
cip inp 0 40f
cin inn 0 40f

* clock and enable from logic
* The logic moves EN at a falling edge. EN rises at 20 ns (first strobe: the rising edge of 30 ns), falls
* at 120 ns (that edge's strobe still decides, then DOUT is cleared and the latch held in reset) and
* rises again at 160 ns (no strobe at 160 ns; the first is the rising edge of 170 ns).
vck ck 0 pulse(0 {vdd} 9.95n 100p 100p 9.9n 20n)
rck ck clk 1k
ven enx 0 pwl(0 0 20n 0 20.1n {vdd} 120n {vdd} 120.1n 0 160n 0 160.1n {vdd})
ren enx en 1k

* bias from the channel's mirror
ibias vddl nbias 2u
xbias nbias pbias vddl 0 autsac_bias

* device under test
xdut inp inn clk en nbias dout vddl 0 autsac_latch
cdout dout 0 5f

.control
let worst_t = 0
let worst_in = 1
foreach cmname lo hi
  strcmp low_cm $cmname lo
  if $low_cm = 0
    alterparam hicm = 0
  else
    alterparam hicm = 1
  end
  reset
  save v(vdd) v(inp) v(inn) v(sp) v(sn) v(clk) v(dout) i(vdl)
  tran 10p 185n
  let vh = v(vdd)[0] / 2

  * decision delay: rising strobes with both signs, falling strobes with both signs
  meas tran trp1 trig v(clk) val=$&vh rise=2 targ v(dout) val=$&vh rise=1
  meas tran tfn1 trig v(clk) val=$&vh fall=3 targ v(dout) val=$&vh fall=1
  meas tran trp2 trig v(clk) val=$&vh rise=4 targ v(dout) val=$&vh rise=2
  meas tran trn1 trig v(clk) val=$&vh rise=5 targ v(dout) val=$&vh fall=2
  meas tran tfp1 trig v(clk) val=$&vh fall=5 targ v(dout) val=$&vh rise=3
  meas tran trn2 trig v(clk) val=$&vh rise=6 targ v(dout) val=$&vh fall=3
  let t_rise_pos_ns = trp1 * 1e9
  if trp2 > trp1
    let t_rise_pos_ns = trp2 * 1e9
  end
  let t_rise_neg_ns = trn1 * 1e9
  if trn2 > trn1
    let t_rise_neg_ns = trn2 * 1e9
  end
  let t_fall_pos_ns = tfp1 * 1e9
  let t_fall_neg_ns = tfn1 * 1e9
  echo "t_dout_rise_pos_ns_$cmname = $&t_rise_pos_ns"
  echo "t_dout_rise_neg_ns_$cmname = $&t_rise_neg_ns"
  echo "t_dout_fall_pos_ns_$cmname = $&t_fall_pos_ns"
  echo "t_dout_fall_neg_ns_$cmname = $&t_fall_neg_ns"
  let t_dout_ns = t_rise_pos_ns
  if t_rise_neg_ns > t_dout_ns
    let t_dout_ns = t_rise_neg_ns
  end
  if t_fall_pos_ns > t_dout_ns
    let t_dout_ns = t_fall_pos_ns
  end
  if t_fall_neg_ns > t_dout_ns
    let t_dout_ns = t_fall_neg_ns
  end
  if t_dout_ns > worst_t
    let worst_t = t_dout_ns
  end

  * the input that each timed strobe saw, at its clock edge
  let vd = v(inp) - v(inn)
  meas tran vi1 find vd at=30n
  meas tran vi2 find vd at=60n
  meas tran vi3 find vd at=70n
  meas tran vi4 find vd at=90n
  meas tran vi5 find vd at=100n
  meas tran vi6 find vd at=110n
  let vmin = abs(vi1)
  if abs(vi2) < vmin
    let vmin = abs(vi2)
  end
  if abs(vi3) < vmin
    let vmin = abs(vi3)
  end
  if abs(vi4) < vmin
    let vmin = abs(vi4)
  end
  if abs(vi5) < vmin
    let vmin = abs(vi5)
  end
  if abs(vi6) < vmin
    let vmin = abs(vi6)
  end
  let input_min_mv_now = vmin * 1e3
  echo "input_min_mv_$cmname = $&input_min_mv_now"
  if input_min_mv_now < worst_in
    let worst_in = input_min_mv_now
  end

  * kickback on the first two strobes (30 ns rising, 40 ns falling), input held
  let kp = v(inp) - v(sp)
  let kn = v(inn) - v(sn)
  let kd = kp - kn
  meas tran kpmax max kp from=25n to=49n
  meas tran kpmin min kp from=25n to=49n
  meas tran knmax max kn from=25n to=49n
  meas tran knmin min kn from=25n to=49n
  meas tran kdmax max kd from=25n to=49n
  meas tran kdmin min kd from=25n to=49n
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
  * residue just before the next strobe (50 ns)
  meas tran kdrest find kd at=49n
  let kickback_residual_mv = abs(kdrest) * 1e3
  echo "kickback_residual_mv_$cmname = $&kickback_residual_mv"

  * supply current over four whole clocks, eight strobes, bias included
  meas tran imean avg i(vdl) from=25n to=105n
  let idd_ua = -imean * 1e6
  echo "idd_ua_$cmname = $&idd_ua"

  * enable at falling edges: EN low from 120 ns clears DOUT (set by the 120 ns strobe) and no strobe
  * follows (the input is positive throughout: any strobe would set DOUT); EN rising at 160 ns makes no
  * strobe at that edge; the rising edge of 170 ns is the first
  meas tran dlow find v(dout) at=135n
  meas tran dedge find v(dout) at=168n
  meas tran dnext find v(dout) at=178n
  echo "dout_after_en_low_$cmname = $&dlow"
  echo "dout_en_at_falling_edge_$cmname = $&dedge"
  echo "dout_next_strobe_$cmname = $&dnext"
  destroy all
end
* worst decision delay of both edges and both signs at both common modes
echo "t_dout_ns = $&worst_t"
echo "input_min_mv = $&worst_in"
.endc
.end
