* autsac_bias
.subckt autsac_bias nbias pbias vdd vss

* Every NMOS copy of nbias is 2 um long with 8 um of width per 1 uA, and every PMOS copy of pbias
* 4 um long with 2 um per 1 uA, so each current in the channel is a ratio of IBIAS by width alone.

* reference diode
XMNREF nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ near weak inversion, so the tails that copy it saturate at about 50 mV

* PMOS reference
* pbias carries about 0.5 pF of source gates. When a stage leaves saturation its off-side source
* comes out of triode and returns its channel charge to pbias, and at 2 uA the node took some 50 ns
* to recover, which upset the first strobes of a window. Two units at 4 uA are enough for the TZ1
* reading at ss_cold and tt. Wider stage sources add gate to pbias and slow it again.
XMNP1 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ one 2 uA unit of two
XMNP2 pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ unit
XMPREF1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ strong inversion and 16 um2 a unit, so its copies match to about 2 %
XMPREF2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ unit
.ends
