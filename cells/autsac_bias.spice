* autsac_bias
.subckt autsac_bias nbias pbias vdd vss

* Every NMOS copy of nbias is 2 um long with 8 um of width per 1 uA, and every PMOS copy of pbias
* 4 um long with 2 um per 1 uA, so each current in the channel is a ratio of IBIAS by width alone.

* reference diode
XMNREF nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ near weak inversion, so the tails that copy it saturate at about 50 mV

* PMOS reference
XMNP pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ one 2 uA unit
XMPREF pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ strong inversion and 16 um2, so its copies match to about 2 %
.ends
