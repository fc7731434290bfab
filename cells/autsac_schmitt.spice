* autsac_schmitt
.subckt autsac_schmitt in out pstarve vdd vss

* The input is the delay cell's sense node, which leaves vss slowly. The whole pull-up side, the
* feedback device included, is starved by a copy of the stage's diode-load current, so the upper
* trip point is about one low-threshold NMOS threshold and follows that current.

* starved pull-up
XMPS pfoot pstarve vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.9 l=1.5 as=0.261 ad=0.261 ps=2.38 pd=2.38 $ the diode load's geometry, one I_d
XMP1 pmid in pfoot vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, a small load on the sense node
XMP2 out in pmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ same as XMP1
XMP3 vss out pmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ sets the lower trip point

* pull-down
XMN1 nmid in vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ low threshold, minimum
XMN2 out in nmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ same as XMN1
XMN3 pfoot out nmid vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ feedback, fed from the starved node

.ends
