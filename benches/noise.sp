autsac chain noise, released, referred to the pixel input
.include ../cells/autsac_bias.spice
.include ../cells/autsac_stage.spice

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd nbias 2u
xbias nbias pbias vdd vss autsac_bias
vref vref 0 1.2
vbpp bppsrc 0 dc 0.7 ac 1
rbpp bppsrc bpp 2k
rbpn vref bpn 2k

* input capacitors as in autsac_chain
XCPIXP g1p bpp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCPIXN g1n bpn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCRAMPP g1p vref sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCRAMPN g1n vref sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCTP g1p vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XCTN g1n vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XCALP g1p vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCALN g1n vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
CWG1P g1p vss 2f
CWG1N g1n vss 2f

* released stages
* The stages have their switches open. The 1 GH inductors hold each input at its auto-zero level for the
* operating point and are open over the whole noise band, so the held inputs float as after release.
XST1 g1p g1n o1p o1n vdd nbias pbias vdd vss autsac_stage
LAZ1P o1n g1p 1g
LAZ1N o1p g1n 1g
XCC1P g2p o1p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCC1N g2n o1n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
CWG2P g2p vss 1f
CWG2N g2n vss 1f
XST2 g2p g2n o2p o2n vdd nbias pbias vdd vss autsac_stage
LAZ2P o2n g2p 1g
LAZ2N o2p g2n 1g
XCC2P g3p o2p sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCC2N g3n o2n sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
CWG3P g3p vss 1f
CWG3N g3n vss 1f
XST3 g3p g3n outp outn vdd nbias pbias vdd vss autsac_stage
LAZ3P outn g3p 1g
LAZ3N outp g3n 1g
cloadp outp vss 10f
cloadn outn vss 10f

* thermometer
* The integrated noise of an RC is kT/C whatever R is, so this gives kT at the corner's temperature.
vktc ktcsrc 0 dc 0 ac 0
rktc ktcsrc ktc 1k
cktc ktc 0 1p

.control
* KLU gives wrong .noise results, so the sparse solver is kept
option sparse

* mid-band gains
ac lin 1 1meg 1meg
let alpha = mag(v(g1p))
let gain = mag(v(outp) - v(outn))/mag(v(g1p) - v(g1n))
set alpha_s = "$&alpha"
set gain_s = "$&gain"

* stage noise
* A comparator decision integrates from about 10 kHz, the inverse of the time from release to the strobe,
* to 1 GHz, well past the chain's own bandwidth.
noise v(outp,outn) vbpp dec 20 10k 1g
setplot noise2
let vout = onoise_total
set vout_s = "$&vout"

* kT
noise v(ktc) vktc dec 10 1 1t
setplot noise4
let kt = onoise_total^2*1e-12
set kt_s = "$&kt"

* This is an estimate: the stage noise from .noise, referred to g1p by the mid-band gain and to the pixel
* by alpha, summed in power with the kT/C of both g1 nodes, 2 kT / (alpha Cpix).
let stage = 1e6*$vout_s/($gain_s*$alpha_s)
let ktc = 1e6*sqrt(2*$kt_s/($alpha_s*250e-15))
let total = sqrt(stage^2 + ktc^2)
echo "alpha = $alpha_s"
echo "stage_uv = $&stage"
echo "ktc_uv = $&ktc"
echo "vn_uv = $&total"
.endc
.end
