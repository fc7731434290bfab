autsac chain: gains, auto-zero level, release and conversion time constants, swing limits
.include ../cells/autsac_bias.spice
.include ../cells/autsac_chain.spice

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd nbias 2u
xbias nbias pbias vdd vss autsac_bias
vref vref 0 1.2

* pixel side
* bpp starts at vref, drops to the code-1023 pixel level, then takes four 0.5 mV test steps after the
* releases, the code-1023 switch-over to vref at 900 ns and a large negative overdrive at 1300 ns
vbpp bppsrc 0 pwl(0 1.2 20n 1.2 21n 0.176 650n 0.176 650.1n 0.1765 700n 0.1765 700.1n 0.176 750n 0.176
+ 750.1n 0.1765 800n 0.1765 800.1n 0.176 900n 0.176 901n 1.2 1300n 1.2 1301n 0 1700n 0)
rbpp bppsrc bpp 2k
rbpn vref bpn 2k

* switch gates and test step, logic levels with 100 ps edges
vazb1 azb1 0 pwl(0 0 640n 0 640.1n {vdd})
vazb2 azb2 0 pwl(0 0 690n 0 690.1n {vdd})
vazb3 azb3 0 pwl(0 0 740n 0 740.1n {vdd})
vtstep tstep 0 0
vtstepn tstepn 0 0

xdut bpp bpn vref tstep tstepn azb1 azb2 azb3 outp outn nbias pbias vdd vss autsac_chain

* latch preamplifier as the stage-3 load, with the strong-arm gates on its outputs
XLPT ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XLPP pren outn ptail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLPN prep outp ptail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLPLP prep prep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLPLN pren pren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
clatp prep vss 10f
clatn pren vss 10f
cwoutp outp vss 2f
cwoutn outn vss 2f

.control
* auto-zero operating point
* The bias figures of single transistors (tail headroom, diode current, switch overdrive) come from
* the stage bias bench, since the extracted chain's devices are renumbered.
op
let vaz = v(xdut.g1p)
set vaz_s = "$&vaz"
let supply = v(vdd)
set supply_s = "$&supply"

save v(xdut.g1p) v(xdut.g1n) v(xdut.g2p) v(xdut.g2n) v(xdut.g3p) v(xdut.g3n) v(xdut.o1p) v(xdut.o1n)
+ v(xdut.o2p) v(xdut.o2n) v(outp) v(outn) v(bpp)

tran 0.05n 1700n
let d1 = v(xdut.g1p) - v(xdut.g1n)
let d2 = v(xdut.g2p) - v(xdut.g2n)
let d3 = v(xdut.g3p) - v(xdut.g3n)
let q1 = v(xdut.o1p) - v(xdut.o1n)
let q2 = v(xdut.o2p) - v(xdut.o2n)
let q3 = v(outp) - v(outn)

* loop error at the end of auto-zero
meas tran e1 find d1 at=639n
meas tran e2 find d2 at=639n
meas tran e3 find d3 at=639n

* release time constants from three samples 6 ns apart
meas tran r1a find q1 at=660n
meas tran r1b find q1 at=666n
meas tran r1c find q1 at=672n
meas tran r2a find q2 at=710n
meas tran r2b find q2 at=716n
meas tran r2c find q2 at=722n
meas tran r3a find q3 at=760n
meas tran r3b find q3 at=766n
meas tran r3c find q3 at=772n
* A symmetric stage injects almost no differential charge at its release, and then its output does not
* decay from a step; no time constant is printed for it.
let decay1 = (r1b-r1a)/(r1c-r1b)
let decay2 = (r2b-r2a)/(r2c-r2b)
let decay3 = (r3b-r3a)/(r3c-r3b)

* gains and alpha from the 800 ns step, all stages released
meas tran b0 find v(bpp) at=798n
meas tran b1 find v(bpp) at=840n
meas tran p0 find v(xdut.g1p) at=798n
meas tran p1 find v(xdut.g1p) at=840n
meas tran d1a find d1 at=798n
meas tran d1b find d1 at=840n
meas tran d2a find d2 at=798n
meas tran d2b find d2 at=840n
meas tran d3a find d3 at=798n
meas tran d3b find d3 at=840n
meas tran q3a find q3 at=798n
meas tran q3b find q3 at=840n
let alpha = (p1 - p0)/(b1 - b0)
let gain1 = (d2b - d2a)/(d1b - d1a)
let gain2 = (d3b - d3a)/(d2b - d2a)
let gain3 = (q3b - q3a)/(d3b - d3a)
let split = alpha*gain1*gain2*gain3

* conversion time constant: 63 % point of each stage input after the 800 ns step
let h1 = d1a + 0.632*(d1b - d1a)
let h2 = d2a + 0.632*(d2b - d2a)
let h3 = d3a + 0.632*(d3b - d3a)
let h4 = q3a + 0.632*(q3b - q3a)
meas tran t1 when d1=$&h1 cross=1 from=800n
meas tran t2 when d2=$&h2 cross=1 from=800n
meas tran t3 when d3=$&h3 cross=1 from=800n
meas tran t4 when q3=$&h4 cross=1 from=800n
let tc1 = (t2 - t1)*1e9
let tc2 = (t3 - t2)*1e9
let tc3 = (t4 - t3)*1e9
let tauconv = tc1
if tc2 > tauconv
  let tauconv = tc2
end
if tc3 > tauconv
  let tauconv = tc3
end

* code-1023 ceiling on g1p and the held inputs under full overdrive
meas tran g1peak max v(xdut.g1p) from=900n to=1300n
meas tran h2p max v(xdut.g2p) from=900n to=1700n
meas tran h2n max v(xdut.g2n) from=900n to=1700n
meas tran h3p max v(xdut.g3p) from=900n to=1700n
meas tran h3n max v(xdut.g3n) from=900n to=1700n
let held = h2p
if h2n > held
  let held = h2n
end
if h3p > held
  let held = h3p
end
if h3n > held
  let held = h3n
end
let peak_margin = 1000*($supply_s - g1peak)

* VPIX 0.1 V below range adds alpha x 0.1 V to the code-1023 peak, since the input network is linear
let peak_margin_low = peak_margin - 100*alpha
let held_margin = 1000*($supply_s - held)

let az1 = 1000*abs(e1)
let az2 = 1000*abs(e2)
let az3 = 1000*abs(e3)
echo "gain1 = $&gain1"
echo "gain2 = $&gain2"
echo "gain3 = $&gain3"
echo "offset_split = $&split"
echo "alpha = $&alpha"
echo "vaz_v = $vaz_s"
echo "g1p_peak_margin_mv = $&peak_margin"
echo "g1p_peak_margin_mv = $&peak_margin_low"
echo "held_margin_mv = $&held_margin"
echo "az_error_mv = $&az1"
echo "az_error_mv = $&az2"
echo "az_error_mv = $&az3"
if decay1 > 1.05
  let taurel1 = 6/ln(decay1)
  echo "tau_rel_ns = $&taurel1"
end
if decay2 > 1.05
  let taurel2 = 6/ln(decay2)
  echo "tau_rel_ns = $&taurel2"
end
if decay3 > 1.05
  let taurel3 = 6/ln(decay3)
  echo "tau_rel_ns = $&taurel3"
end
echo "tau_conv_ns = $&tauconv"
.endc
.end
