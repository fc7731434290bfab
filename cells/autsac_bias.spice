* autsac_bias
.subckt autsac_bias nbias pbias vdd vss
XMNREF nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMNP pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
XMPREF pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58
.ends
