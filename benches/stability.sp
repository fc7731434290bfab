autsac stage auto-zero loops: phase margin of each loop, broken at the input gate
.include ../cells/autsac_bias.spice
.include ../cells/autsac_stage.spice

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vlow low 0 0
ibias vdd nbias 2u
xbias nbias pbias vdd vss autsac_bias
vref vref 0 1.2
vbpp bppsrc 0 0.7
rbpp bppsrc bpp 2k
rbpn vref bpn 2k

* Each copy of the chain below holds every stage in auto-zero except the one under test. That stage has its
* own switches open and its loop closed through a replica switch pair, then broken between the input node
* (with its full capacitive load) and the input gates: 1 MH closes it at DC and a 1 F capacitor injects.

* loop of stage 1
XS1l1 gpl1 gnl1 o1pl1 o1nl1 vdd nbias pbias vdd vss autsac_stage
XRSWPPl1 fbpl1 low o1nl1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRSWPNl1 fbnl1 low o1pl1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRSWNPl1 fbpl1 vdd o1nl1 vss sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 as=0.203 ad=0.203 ps=1.98 pd=1.98
XRSWNNl1 fbnl1 vdd o1pl1 vss sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 as=0.203 ad=0.203 ps=1.98 pd=1.98
LBRPl1 fbpl1 gpl1 1meg
LBRNl1 fbnl1 gnl1 1meg
CINJPl1 gpl1 injp 1
CINJNl1 gnl1 injn 1
XCPIXPl1 fbpl1 bpp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCPIXNl1 fbnl1 bpn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCRAMPPl1 fbpl1 vref sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCRAMPNl1 fbnl1 vref sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCTPl1 fbpl1 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XCTNl1 fbnl1 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XCALPl1 fbpl1 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCALNl1 fbnl1 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
CWPl1 fbpl1 vss 2f
CWNl1 fbnl1 vss 2f
XS2l1 i2pl1 i2nl1 o2pl1 o2nl1 low nbias pbias vdd vss autsac_stage
XCCPl12 i2pl1 o1pl1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCCNl12 i2nl1 o1nl1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
CWPl12 i2pl1 vss 1f
CWNl12 i2nl1 vss 1f
XS3l1 i3pl1 i3nl1 o3pl1 o3nl1 low nbias pbias vdd vss autsac_stage
XCCPl13 i3pl1 o2pl1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCCNl13 i3nl1 o2nl1 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
CWPl13 i3pl1 vss 1f
CWNl13 i3nl1 vss 1f
CLATPl1 o3pl1 vss 10f
CLATNl1 o3nl1 vss 10f

* loop of stage 2
XS1l2 i1pl2 i1nl2 o1pl2 o1nl2 low nbias pbias vdd vss autsac_stage
XCPIXPl2 i1pl2 bpp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCPIXNl2 i1nl2 bpn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCRAMPPl2 i1pl2 vref sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCRAMPNl2 i1nl2 vref sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCTPl2 i1pl2 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XCTNl2 i1nl2 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XCALPl2 i1pl2 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCALNl2 i1nl2 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
CWPl2 i1pl2 vss 2f
CWNl2 i1nl2 vss 2f
XS2l2 gpl2 gnl2 o2pl2 o2nl2 vdd nbias pbias vdd vss autsac_stage
XRSWPPl2 fbpl2 low o2nl2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRSWPNl2 fbnl2 low o2pl2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRSWNPl2 fbpl2 vdd o2nl2 vss sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 as=0.203 ad=0.203 ps=1.98 pd=1.98
XRSWNNl2 fbnl2 vdd o2pl2 vss sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 as=0.203 ad=0.203 ps=1.98 pd=1.98
LBRPl2 fbpl2 gpl2 1meg
LBRNl2 fbnl2 gnl2 1meg
CINJPl2 gpl2 injp 1
CINJNl2 gnl2 injn 1
XCCPl22 fbpl2 o1pl2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCCNl22 fbnl2 o1nl2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
CWPl22 fbpl2 vss 1f
CWNl22 fbnl2 vss 1f
XS3l2 i3pl2 i3nl2 o3pl2 o3nl2 low nbias pbias vdd vss autsac_stage
XCCPl23 i3pl2 o2pl2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCCNl23 i3nl2 o2nl2 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
CWPl23 i3pl2 vss 1f
CWNl23 i3nl2 vss 1f
CLATPl2 o3pl2 vss 10f
CLATNl2 o3nl2 vss 10f

* loop of stage 3
XS1l3 i1pl3 i1nl3 o1pl3 o1nl3 low nbias pbias vdd vss autsac_stage
XCPIXPl3 i1pl3 bpp sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCPIXNl3 i1nl3 bpn sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCRAMPPl3 i1pl3 vref sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCRAMPNl3 i1nl3 vref sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XCTPl3 i1pl3 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XCTNl3 i1nl3 vss sky130_fd_pr__cap_mim_m3_1 w=1.3 l=1.3
XCALPl3 i1pl3 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCALNl3 i1nl3 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
CWPl3 i1pl3 vss 2f
CWNl3 i1nl3 vss 2f
XS2l3 i2pl3 i2nl3 o2pl3 o2nl3 low nbias pbias vdd vss autsac_stage
XCCPl32 i2pl3 o1pl3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCCNl32 i2nl3 o1nl3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
CWPl32 i2pl3 vss 1f
CWNl32 i2nl3 vss 1f
XS3l3 gpl3 gnl3 o3pl3 o3nl3 vdd nbias pbias vdd vss autsac_stage
XRSWPPl3 fbpl3 low o3nl3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRSWPNl3 fbnl3 low o3pl3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
XRSWNPl3 fbpl3 vdd o3nl3 vss sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 as=0.203 ad=0.203 ps=1.98 pd=1.98
XRSWNNl3 fbnl3 vdd o3pl3 vss sky130_fd_pr__nfet_03v3_nvt w=0.7 l=0.9 as=0.203 ad=0.203 ps=1.98 pd=1.98
LBRPl3 fbpl3 gpl3 1meg
LBRNl3 fbnl3 gnl3 1meg
CINJPl3 gpl3 injp 1
CINJNl3 gnl3 injn 1
XCCPl33 fbpl3 o2pl3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
XCCNl33 fbnl3 o2nl3 sky130_fd_pr__cap_mim_m3_1 w=4.8 l=4.8
CWPl33 fbpl3 vss 1f
CWNl33 fbnl3 vss 1f
CLATPl3 o3pl3 vss 10f
CLATNl3 o3nl3 vss 10f

* differential injection
vinjp injp 0 dc 0 ac 0.5
vinjn injn 0 dc 0 ac -0.5

.control
save v(fbpl1) v(fbnl1) v(gpl1) v(gnl1) v(fbpl2) v(fbnl2) v(gpl2) v(gnl2) v(fbpl3) v(fbnl3) v(gpl3) v(gnl3)
ac dec 50 1e3 1e11
let pi = 3.14159265
let t1 = -(v(fbpl1) - v(fbnl1))/(v(gpl1) - v(gnl1))
let t2 = -(v(fbpl2) - v(fbnl2))/(v(gpl2) - v(gnl2))
let t3 = -(v(fbpl3) - v(fbnl3))/(v(gpl3) - v(gnl3))
let m1 = mag(t1)
let m2 = mag(t2)
let m3 = mag(t3)
let p1 = 180 + 180/pi*cph(t1)
let p2 = 180 + 180/pi*cph(t2)
let p3 = 180 + 180/pi*cph(t3)
meas ac fc1 when m1=1 fall=1
meas ac fc2 when m2=1 fall=1
meas ac fc3 when m3=1 fall=1
meas ac pm1 find p1 at=fc1
meas ac pm2 find p2 at=fc2
meas ac pm3 find p3 at=fc3
let a1 = m1[0]
let a2 = m2[0]
let a3 = m3[0]
echo "loop_gain = $&a1"
echo "loop_gain = $&a2"
echo "loop_gain = $&a3"
echo "pm_deg = $&pm1"
echo "pm_deg = $&pm2"
echo "pm_deg = $&pm3"
.endc
.end
