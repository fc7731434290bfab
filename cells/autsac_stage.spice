* autsac_stage
.subckt autsac_stage inp inn outp outn azb nbias pbias vdd vss

* tail
* w=3.3 l=0.5: about 5.3 uA at tt. The short length puts it at a lower inversion level than the l=2 reference,
* so VDSAT is near 70 mV at ss_cold, and its current falls when cold and rises when hot. That lifts the
* auto-zero level at ss_cold (headroom, switch overdrive) and lowers it at ff_hot (g1p ceiling).
XMTAIL tail nbias vss vss sky130_fd_pr__nfet_01v8 w=3.3 l=0.5 as=0.957 ad=0.957 ps=7.18 pd=7.18

* input pair
* w=2 l=0.35: near weak inversion at 2.5 uA for gm/I, small enough that the gate plus Miller load keeps Cc loss near 0.83
XMINP outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMINN outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* current sources
* w=1.72 l=2: 0.86 of the 2 uA unit source, sets the diode share for a gain of 5 at ff_hot and tau_rel under 10 ns at ss_hot
XMSRCP outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.72 l=2 as=0.499 ad=0.499 ps=4.02 pd=4.02
XMSRCN outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.72 l=2 as=0.499 ad=0.499 ps=4.02 pd=4.02

* diode loads
* w=0.6 l=1: moderate inversion, auto-zero level 0.82 V at ss_cold and 1.48 V at ff_hot
XMDIOP outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 as=0.174 ad=0.174 ps=1.78 pd=1.78
XMDION outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.6 l=1 as=0.174 ad=0.174 ps=1.78 pd=1.78

* swing clamp
* Anti-parallel diodes between the outputs take the off-side source current when the pair is fully steered.
* Without them that output rises to vdd and Cc lifts the held input of the next stage until its off switch leaks.
* w=0.42 l=0.6: holds the held inputs 0.16 V below vdd at ff_hot, and leaks little enough to keep the ff_hot gain above 5
XMCLP outn outn outp outp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.6 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMCLN outp outp outn outn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.6 as=0.122 ad=0.122 ps=1.42 pd=1.42

* auto-zero switches
* The PMOS halves are standard threshold. A fully steered stage holds its high output 0.2 V below vdd,
* across the off switch to its own held input, and there an lvt PMOS leaks 4 nA at ff_hot (2 pA here).
* w=0.42 l=0.35: minimum width, a short channel for the hot corners where this half carries the loop
XMSWPP inp azb outn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMSWPN inn azb outp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
* The NMOS halves carry the loop at the cold corners, where the auto-zero level leaves the PMOS with little overdrive.
* w=0.42 l=1: the lvt threshold falls with length (reverse short-channel effect), 0.68 V against 0.85 V at l=0.15
XMSWNP inp az outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMSWNN inn az outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

* switch gate inverter
* minimum sizes: it drives two minimum NMOS gates
XMINVP az azb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMINVN az azb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends autsac_stage
