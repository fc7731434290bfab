* autsac_stage
.subckt autsac_stage inp inn outp outn azb nbias pbias vdd vss

* tail
* w=5 l=2: 2.5 times the 2 uA unit sink, so 5 uA per stage
XMTAIL tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=2 as=1.45 ad=1.45 ps=10.58 pd=10.58

* input pair
* w=2 l=0.35: near weak inversion at 2.5 uA for gm/I, small enough that the gate plus Miller load keeps Cc loss near 0.83
XMINP outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMINN outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58

* current sources
* w=1.5 l=2: 0.75 of the 2 uA unit source, so the diode keeps about 1 uA of the 2.5 uA branch
XMSRCP outp pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 as=0.435 ad=0.435 ps=3.58 pd=3.58
XMSRCN outn pbias vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=2 as=0.435 ad=0.435 ps=3.58 pd=3.58

* diode loads
* w=0.5 l=1: moderate inversion sets the auto-zero level (ceiling at ff_hot) and a gain near 6.5 (tau_rel at ss_hot)
XMDIOP outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMDION outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.5 l=1 as=0.145 ad=0.145 ps=1.58 pd=1.58

* swing clamp
* Anti-parallel diodes between the outputs take the off-side source current when the pair is fully steered.
* Without them that output rises to vdd and Cc lifts the held input of the next stage until its off switch leaks.
* w=0.42 l=0.6: holds the held inputs 0.16 V below vdd at ff_hot, and leaks little enough to keep the ff_hot gain above 5
XMCLP outn outn outp outp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.6 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMCLN outp outp outn outn sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.6 as=0.122 ad=0.122 ps=1.42 pd=1.42

* auto-zero switches
* w=1 l=0.35: on resistance keeps the switch pole well above the loop crossover with the 0.7 pF input of stage 1
XMSWPP inp azb outn vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
XMSWPN inn azb outp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58
* The NMOS halves are needed at ss_cold only, where the auto-zero level leaves the PMOS with little overdrive.
* w=0.42 l=0.15: minimum device, so it adds the least injected charge
XMSWNP inp az outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMSWNN inn az outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42

* switch gate inverter
* minimum sizes: it drives two minimum NMOS gates
XMINVP az azb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
XMINVN az azb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
.ends autsac_stage
