* autsac_delay
.include autsac_schmitt.spice

.subckt autsac_delay in out isrc idle dcode2 dcode1 dcode0 vdd vss

* PMOS logic is 0.18 um long to avoid the leakage of 0.15 um devices at ff_hot (up to 0.2 uA each).

* input inverter and ramp reset
XMIP inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ reset gate and the output NOR
XMIN inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum device
XMRST ramp inb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ empties 100 fF from vdd in about 1 ns and overpowers XMHOLD

* charge switch and its control
XMCHG ramp idle isrc vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to the dump switch so the source node hardly moves
XMGP1 idle in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum NAND2
XMGP2 idle trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum NAND2
XMGN1 idle in gstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum NAND2
XMGN2 gstack trip vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum NAND2

* ramp capacitors
XC1A ramp bot0 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ unit, 12.3 fF, one release tau at 1.2 uA and 0.85 V
XC2A ramp bot1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ unit
XC2B ramp bot1 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ unit
XC4A ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ unit
XC4B ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ unit
XC4C ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ unit
XC4D ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3 $ unit
XMS0 bot0 dcode0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ under 10 kohm against 12 fF
XMS1 bot1 dcode1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ scaled with its capacitance
XMS2 bot2 dcode2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94 $ scaled with its capacitance

* trigger and hold
XTRIG ramp trip vdd vss autsac_schmitt
XMHOLD ramp trip vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ weak, lifts the ramp past the trigger so it stops drawing crowbar current

* output NOR
* The output also takes the undelayed input, so a return to auto-zero clears it at once
* instead of waiting for the ramp reset and the trigger.
XMOP1 onor inb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pair, twice the width for two switch gates and 10 fF of wiring
XMOP2 out trip onor vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XMOP1
XMON1 out inb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ fast return to auto-zero
XMON2 out trip vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ pairs with XMON1

.ends
