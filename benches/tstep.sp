autsac chain: input shift of the test step through Ct, on the chain alone
* The test capacitor Ct on g1p is the only path by which TSTEP should move the differential input:
* its track crosses g1p and g1n alike, and its twin on g1n stays low. The shift that a fall of TSTEP
* from VREF to vss gives at g1, referred to the pixel input by a 1 mV step of BPP, is the TZ3 shift
* that the channel's test mode reads, without the conversion around it.
.include ../cells/autsac_bias.spice
.include ../cells/autsac_chain.spice
* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd nbias 2u
xbias nbias pbias vdd vss autsac_bias
vref vref 0 1.2
* pixel side: from vref to a mid-range level, then a 1 mV step at 850 ns after the test step
vbpp bppsrc 0 pwl(0 1.2 20n 1.2 21n 0.7 850n 0.7 850.1n 0.701)
rbpp bppsrc bpp 2k
rbpn vref bpn 2k
* switch gates released in turn, as in the chain bench
vazb1 azb1 0 pwl(0 0 640n 0 640.1n {vdd})
vazb2 azb2 0 pwl(0 0 690n 0 690.1n {vdd})
vazb3 azb3 0 pwl(0 0 740n 0 740.1n {vdd})
* TSTEP held at VREF through auto-zero and the releases, falling at 800 ns through the driver's 2 kohm;
* its twin stays low
vtstep tstepsrc 0 pwl(0 1.2 800n 1.2 800.1n 0)
rtstep tstepsrc tstep 2k
vtstepn tstepn 0 0
xdut bpp bpn vref tstep tstepn azb1 azb2 azb3 outp outn nbias pbias vdd vss autsac_chain
* latch preamplifier as the stage-3 load, as in the chain bench
XLPT ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
XLPP pren outn ptail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLPN prep outp ptail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLPLP prep prep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
XLPLN pren pren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58
clatp prep vss 10f
clatn pren vss 10f
.control
save v(xdut.g1p) v(xdut.g1n) v(bpp) v(tstep)
tran 0.1n 900n
let d1 = v(xdut.g1p) - v(xdut.g1n)
* the test step: g1 just before the fall and 30 ns after it
meas tran s0 find d1 at=799n
meas tran s1 find d1 at=830n
* the pixel step of 1 mV that refers it to the input
meas tran a0 find d1 at=849n
meas tran a1 find d1 at=880n
meas tran b0 find v(bpp) at=849n
meas tran b1 find v(bpp) at=880n
* input shift in mV of the pixel input: positive when the falling step lowers g1p against g1n, the
* direction in which Ct is drawn
let per_v = (a1 - a0)/(b1 - b0)
let shift = -1000*(s1 - s0)/per_v
echo "tstep_shift_mv = $&shift"
.endc
.end
