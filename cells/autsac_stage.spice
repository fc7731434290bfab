* autsac_stage
.subckt autsac_stage inp inn outp outn azb nbias pbias vdd vss

* Every current here is a copy of the bias reference ratioed by width at the reference's length. The
* diode current is half the tail less the source, 2.5 uA - 1.6 uA = 0.9 uA, at every corner, and its
* mismatch is that of two large mirrors instead of a difference of two thresholds.

* tail
XMTAIL tail nbias vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 as=11.6 ad=11.6 ps=80.58 pd=80.58 $ 5 uA, near weak inversion like its reference, about 50 mV of saturation voltage at ss_cold

* input pair
XMINP outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ weak inversion at 2.5 uA, low VGS for the tail headroom at ss_cold
XMINN outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to XMINP

* current sources
XMSRCP outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=4 as=0.928 ad=0.928 ps=7.0 pd=7.0 $ 1.6 uA, leaves the diode 0.9 uA; 12.8 um2 keeps the diode current within 7 % sigma
XMSRCN outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=3.2 l=4 as=0.928 ad=0.928 ps=7.0 pd=7.0 $ matched to XMSRCP

* diode loads
* With its current fixed, the auto-zero level vdd - VSG must stay high enough at ss_cold (tail
* headroom) and low enough at fs and ff hot (g1p ceiling). A 1.5 um diode in moderate inversion has
* the smallest VSG change from cold to hot that leaves both, and little gate area on the output.
XMDIOP outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1.5 as=0.261 ad=0.261 ps=2.38 pd=2.38 $ VSG 0.82 V at ss_cold, 0.42 V at fs_hot
XMDION outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1.5 as=0.261 ad=0.261 ps=2.38 pd=2.38 $ matched to XMDIOP

* swing clamp
* Anti-parallel diodes between the outputs take the off-side source current when the pair is fully steered.
* Without them that output rises to vdd and Cc lifts the held input of the next stage until its off switch leaks.
XMCLP outn outn outp outp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.2 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long, so it loads the outputs little near balance and the hot gain stays above 5
XMCLN outp outp outn outn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.2 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ matched to XMCLP

* auto-zero switches
* The auto-zero level runs from 0.72 V to 1.56 V over the corners. At ff, 1.62 V, -40 C (0.97 V) a
* standard or lvt transmission gate has both halves below threshold, so the NMOS half is the native
* device, whose threshold stays near 0 V with the body effect and which is on at every corner.
XMSWNP inp az outn vss sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 as=0.203 ad=0.203 ps=1.98 pd=1.98 $ longest native bin, so a steered stage leaks under 2 pA into a held input (5.4 pA at l = 0.5 um); wide enough for 5 release tau in every sample at ss_hot
XMSWNN inn az outp vss sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 as=0.203 ad=0.203 ps=1.98 pd=1.98 $ matched to XMSWNP
* The PMOS halves are standard threshold. A fully steered stage holds its high output 0.2 V below vdd,
* across the off switch to its own held input, and there an lvt PMOS leaks 4 nA at ff_hot.
XMSWPP inp azb outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum width, its charge partly cancels the native half's at the hot corners
XMSWPN inn azb outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ matched to XMSWPP

* switch gate inverter
XMINVP az azb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum, two switch gates
XMINVN az azb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
.ends autsac_stage
