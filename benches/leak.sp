Autsac leakage into the held inputs of a released gain stage, fully steered both ways
.include ../cells/autsac_bias.spice
.include ../cells/autsac_chain.spice

* ngspice's default gmin of 1e-12 S floors a leakage near 1 pA. At 1e-15 S each junction adds at most
* about 1 fA a volt, so the floor of this bench is a few fA.
.option gmin=1e-15

* Supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd nbias 2u
xbias nbias pbias vdd vss autsac_bias

* Auto-zero level
* A stage in auto-zero (azb low) holds each input at its own output.
xaz azp azn azoutp azoutn vss nbias pbias vdd vss autsac_stage

* Steered swing
* A stage driven 0.3 V each way gives the largest output difference that a coupling capacitor can pass
* on to the next stage's inputs.
bsteerp steerp 0 v = v(azp) + 0.3
bsteern steern 0 v = v(azp) - 0.3
xsteer steerp steern steeroutp steeroutn vdd nbias pbias vdd vss autsac_stage

* Held levels
* A full ramp holds a stage input 0.155 to 0.23 V below vdd, so the high input sweeps from vdd - 0.30 V
* to vdd - 0.10 V. The other input sits as far below the auto-zero level as the high one sits above it,
* but never further from the high one than the steered swing. At the cold corners the plain mirror
* would put it near vss, a level that no full ramp reaches.
vdist dist 0 0.2
bhigh high 0 v = v(vdd) - v(dist)
blow low 0 v = max(2 * v(azp) - v(high), v(high) - abs(v(steeroutp) - v(steeroutn)))

* Released stages
* azb at vdd, so az inside the stage is low and both switch halves are off. The zero-volt sources
* carry the current into each held input.
xup upp upn upoutp upoutn vdd nbias pbias vdd vss autsac_stage
vupp high upp 0
vupn low upn 0
xdown downp downn downoutp downoutn vdd nbias pbias vdd vss autsac_stage
vdownp low downp 0
vdownn high downn 0

.control
dc vdist 0.1 0.3 0.02

* Released switches
let az_up = vecmax(v(xup.az))
let az_down = vecmax(v(xdown.az))
let az_limit = 0.1 * v(vdd)[0]
if az_up > az_limit
  echo "error: az of the released stage is $&az_up V"
end
if az_down > az_limit
  echo "error: az of the released stage is $&az_down V"
end

* Worst current into a held input, with its sign
let worst = 0
foreach source vupp vupn vdownp vdownn
  let highest = vecmax(i($source))
  let lowest = vecmin(i($source))
  if abs(highest) > abs(worst)
    let worst = highest
  end
  if abs(lowest) > abs(worst)
    let worst = lowest
  end
end
let held_leak_pa = worst * 1e12
let az_level = v(azp)[0]
let swing = abs(v(steeroutp)[0] - v(steeroutn)[0])
echo "az_level_v = $&az_level"
echo "steered_swing_v = $&swing"
echo "held_leak_pa = $&held_leak_pa"
.endc
.end
