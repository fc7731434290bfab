* autsac_schmitt
.subckt autsac_schmitt in out vdd vss

* pull-down stack
XMN1 nmid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum width keeps the input load small, l=0.5 limits crowbar current
XMN2 out in nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ same as XMN1
XMN3 vdd out nmid vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ beta 8x below XMN1, so the upper trip point leans on Vtn more than on vdd

* pull-up stack
XMP1 pmid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ l=1 limits crowbar current while the input ramps slowly
XMP2 out in pmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ same as XMP1
XMP3 vss out pmid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ sets the lower trip point, which only the fast reset crosses

.ends
