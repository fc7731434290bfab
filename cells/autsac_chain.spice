* autsac_chain
.include autsac_stage.spice
.subckt autsac_chain bpp bpn vref tstep tstepn azb1 azb2 azb3 outp outn nbias pbias vdd vss

* input capacitors
* Cpix and Cramp 11x11 um, 250 fF each, top plates on the stage-1 inputs
XCPIXP g1p bpp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCPIXN g1n bpn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCRAMPP g1p vref sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCRAMPN g1n vref sky130_fd_pr__cap_mim_m3_1 w=11 l=11
* Ct 1.3x1.3 um, 4.2 fF: a step of VREF (1.2 V) moves the input by Ct/Cpix x 1.2 V, 20 mV nominal
* and 18.0 to 22.7 mV over the capacitor corners, whatever the supply
XCTP g1p tstep sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XCTN g1n tstepn sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
* 14x14 um to vss brings alpha down to about 0.28, so the g1p peak at code 1023 stays 100 mV under
* vdd at fs and ff hot, where the auto-zero level is highest
XCALP g1p vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCALN g1n vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* stage 1
XST1 g1p g1n o1p o1n azb1 nbias pbias vdd vss autsac_stage

* coupling to stage 2
* 8.4x8.4 um, 146 fF: the gain of stage 1 with its coupling loss stays above 5 on the drawn
* wiring of the stage-2 input; the release tau rises to about 19 ns at ss_hot, and the stagger's
* delays with it
XCC1P g2p o1p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
XCC1N g2n o1n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
XST2 g2p g2n o2p o2n azb2 nbias pbias vdd vss autsac_stage

* coupling to stage 3
* same 146 fF as into stage 2
XCC2P g3p o2p sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
XCC2N g3n o2n sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
XST3 g3p g3n outp outn azb3 nbias pbias vdd vss autsac_stage

* wiring
* The chain is drawn (layout/autsac_chain.tcl), so it carries no ideal wire capacitors, which its
* layout could not match. Its extraction has about 7 fF of wiring on each later stage input and 11 to
* 17 fF on each stage output, besides 7 fF between Cc's own plates; the channel's benches do not yet
* simulate it (signoff/pending, chain_layout).
.ends autsac_chain
