Autsac conversion at three inputs, 128-count windows, transistors with logic
.include ../cells/autsac_channel.spice
.include channel_tb.spice
.save v(clk) v(en) v(dout) v(vramp) v(valid) v(c9) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ v(az) v(xdut.bpp) i(vdd)

.control
set wr_singlescale
set wr_vecnames
let vdd_v = vdd

* Three inputs over the range, ideal codes 100.3, 500.6 and 900.4
foreach case 1 2 3
  if $case = 1
    let ideal = 100.3
  end
  if $case = 2
    let ideal = 500.6
  end
  if $case = 3
    let ideal = 900.4
  end
  let window = floor(ideal) - 64
  let vpix_v = 1.2 - ideal * 1e-3
  let start_v = 1.2 - window * 1e-3
  alterparam vpix = $&vpix_v
  alterparam ramp_start = $&start_v
  reset
  tran 0.2n 3750n
  let clk = v(clk)
  let en = v(en)
  let dout = v(dout)
  let ramp = v(vramp)
  let valid = v(valid)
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
  let idd = -i(vdd)
  wrdata conversion$case.txt clk en dout ramp valid c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 idd
  echo "conversion case $case ideal $&ideal window $&window vdd $&vdd_v"
end

* Release phase at the longest delay code
alterparam dcode1 = 1
alterparam dcode0 = 1
reset
tran 0.2n 1075n
let az = v(az)
let bpp = v(xdut.bpp)
wrdata release.txt az bpp
echo "release vdd $&vdd_v"
.endc
.end
