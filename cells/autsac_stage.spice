* autsac_stage
.subckt autsac_stage inp inn outp outn azb nbias pbias vdd vss

* Every current here is a copy of the bias reference ratioed by width at the reference's length. The
* diode current is half the tail less the source, 3.75 uA - 2.3 uA = 1.45 uA, at every corner, and its
* mismatch is that of two large mirrors instead of a difference of two thresholds.

* tail
XMTAIL tail nbias vss vss sky130_fd_pr__nfet_01v8 w=60 l=2 as=17.4 ad=17.4 ps=120.58 pd=120.58 $ 7.5 uA, half again the first cut's current, for the conversion tau on the drawn wiring; near weak inversion like its reference

* input pair
XMINP outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ moderate inversion at 3.75 uA; a wider pair loads Cc with gate area and costs more gain than its gm buys
XMINN outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to XMINP

* current sources
XMSRCP outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=4 as=1.334 ad=1.334 ps=9.78 pd=9.78 $ 2.3 uA, leaves the diode 1.45 uA; 18.4 um2 keeps the diode current within 5 % sigma at ss_cold
XMSRCN outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4.6 l=4 as=1.334 ad=1.334 ps=9.78 pd=9.78 $ matched to XMSRCP

* diode loads
* With its current fixed, the auto-zero level vdd - VSG must stay high enough at ss_cold (tail
* headroom) and low enough at fs and ff hot (g1p ceiling). A short diode puts little gate area on the
* output, which the drawn wiring already loads.
XMDIOP outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ VSG 0.82 V at ss_cold, 0.42 V at fs_hot, so both the tail headroom and the g1p ceiling hold at 1.45 uA
XMDION outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ matched to XMDIOP

* swing clamp
* Anti-parallel diodes between the outputs take the off-side source current when the pair is fully steered.
* Without them that output rises to vdd and Cc lifts the held input of the next stage until its off switch leaks.
* Their bodies are on vdd, in the loads' well, since a well of their own on each output coupled the two
* outputs (design failures).
XMCLP outn outn outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ 0.8 um: with its body on vdd a 1.2 um clamp let the held inputs rise to 86 mV under vdd at tt on a full ramp; the gain near balance barely moves
XMCLN outp outp outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ matched to XMCLP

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
