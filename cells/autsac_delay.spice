* autsac_delay
.include autsac_schmitt.spice

.subckt autsac_delay in out vrep dcode2 dcode1 dcode0 dcode2n dcode1n dcode0n vdd vss

* The ramp is reset to vrep, the replica load's level at the stage's diode-load current I_d, and is
* discharged by half a copy of I_d. A sense PMOS of the load's own geometry trips once its current
* reaches four copies of I_d, so the ramp falls by the load's VSG step between I_d and 4 I_d, and
* t_d = 2 C dV / I_d follows the release tau, (Cc + C_out) / gm_load, over corners and bias.
* We took 4 rather than 2 because the step, about 0.3 V, then stays well clear of the sense
* device's offset and the reset switch's charge. A ratio of 2 would keep t_d x gm_load a little
* flatter from weak to strong inversion, but the loads stay in moderate to strong inversion at
* every corner.

* PMOS logic is 0.18 um long to avoid the leakage of 0.15 um devices at ff_hot.

* input inverter
XMIP inb in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ reset gates and the output NOR
XMIN inb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum device

* unit current
* Each cell copies half of I_d for itself, so a switching kick in one cell never reaches the other's sinks.
XMCP nref vrep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.84 as=0.1218 ad=0.1218 ps=1.42 pd=1.42 $ the load's length at half its width, I_d / 2, so both cells draw about 2 uA and the capacitors are half what a whole copy needs
XMNU nref nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit diode, long for matching

* ramp reset
* A transmission gate, because vrep runs from 0.8 V at ss_cold to 1.5 V at ff_hot.
XMRP ramp in vrep vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, 640 ns to settle
XMRN ramp inb vrep vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, its charge offsets XMRP's

* discharge
* The sink is steered to vdd through auto-zero and to the ramp while it runs, so its drain never
* collapses before a run. A collapsed sink would pull its channel charge out of the ramp at the start.
XMDK dsink nref vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit sink, I_d / 2
XMDSW ramp run dsink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum switch
XMDDM vdd inb dsink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum switch, holds dsink near the ramp level

* sense and trip sinks
* The sinks stay on from auto-zero to the trip, so they switch only when no ramp of this cell runs.
XMSEN sense ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.84 as=0.2436 ad=0.2436 ps=2.26 pd=2.26 $ the load's geometry
XMKSW sense arm tsink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum switch, light on the sense node
XMK1 tsink nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ two units, one I_d, so the four still trip at 4 I_d
XMK2 tsink nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XMK1
XMK3 tsink nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XMK1
XMK4 tsink nref vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ as XMK1

* trigger
XTRIG sense tripn vrep vdd vss autsac_schmitt

* run and arm
XMGP1 idle in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum NAND2
XMGP2 idle tripn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum NAND2
XMGN1 idle in gstack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum NAND2
XMGN2 gstack tripn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum NAND2
XMRUP run idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
XMRUN run idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
XMARP arm out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter
XMARN arm out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum inverter

* ramp capacitors
* An unselected capacitor has its bottom plate tied to the ramp, so it holds no charge and its
* plate never floats below vss when the ramp falls.
XCF ramp vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ 15 fF that every code carries, so code 0 is about one release tau
XC1A ramp bot0 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit, 43 fF, 1.1 to 1.3 release tau at I_d / 2
XC2A ramp bot1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit
XC2B ramp bot1 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit
XC4A ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit
XC4B ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit
XC4C ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit
XC4D ramp bot2 sky130_fd_pr__cap_mim_m3_1 w=4.5 l=4.5 $ unit
XMS0 bot0 dcode0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ under 10 kohm against 43 fF
XMS1 bot1 dcode1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ scaled with its capacitance
XMS2 bot2 dcode2 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 as=0.49 ad=0.49 ps=3.94 pd=3.94 $ scaled with its capacitance
XMT0P bot0 dcode0 ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, only holds the plate
XMT0N bot0 dcode0n ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, only holds the plate
XMT1P bot1 dcode1 ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, only holds the plate
XMT1N bot1 dcode1n ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, only holds the plate
XMT2P bot2 dcode2 ramp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, only holds the plate
XMT2N bot2 dcode2n ramp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, only holds the plate

* output NOR
* The output also takes the undelayed input, so a return to auto-zero clears it at once.
XMOP1 onor inb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ series pair, twice the width for two switch gates and 10 fF of wiring
XMOP2 out tripn onor vdd sky130_fd_pr__pfet_01v8 w=2 l=0.18 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same as XMOP1
XMON1 out inb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ fast return to auto-zero
XMON2 out tripn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.15 ad=0.15 ps=1.58 pd=1.58 $ pairs with XMON1

.ends
