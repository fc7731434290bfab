* autsac_latch
.subckt autsac_latch inp inn clk en nbias dout vdd vss

* clock input buffer
XMPC1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, one gate load for the logic
XMNC1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPC2 clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives only the enable latch and the strobe gate
XMNC2 clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* enable latch, open while clk is low
* An enable that rises while clk is high waits here for the next low phase, so it can never make a strobe of its own.
XMPE1 enp1 en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, logic speed is ample
XMPE2 enlb clki enp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNE2 enlb clkb enn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNE1 enn1 en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPF1 enp2 enl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, keeper only
XMPF2 enlb clkb enp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNF2 enlb clki enn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNF1 enn2 enl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPE3 enl enlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNE3 enl enlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* strobe gate and driver
XMPS1 strobeb clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPS2 strobeb enl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNS1 strobeb clki ns1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNS2 ns1 enl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPS3 strobe strobeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ twice minimum for the tail and four reset gates, about 5 fF
XMNS3 strobe strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, the falling edge only resets

* input preamplifier
* The strong-arm pair kicks its gates by half a volt at every strobe and reset. Fed straight from stage 3,
* that kick pumped charge onto the held stage-3 inputs (about 2 mV a clock there, 6 mV at the input), so
* the latch is fed through this small diode-loaded pair, which takes the kick on its own outputs.
XMPT ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ one 2 uA unit of the bias mirror
XMPP pren inp ptail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small gate, so little of the kick couples back through Cgd
XMPN prep inn ptail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to XMPP
XMPLP prep prep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ diode load, gain near 2; low threshold keeps the latch pair's gates near 1 V at ss_cold, 1.62 V
XMPLN pren pren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to XMPLP

* strong-arm latch
* With standard-threshold devices the cross-coupled pair needs Vtn + |Vtp|, about 1.6 V at ss and
* -40 C, so at 1.62 V it hardly regenerated: the latch then needed about 0.6 V on the stage-3 outputs
* and the offset at 1.62 V and -40 C moved by 1.5 to 3.8 mV. The cross-coupled pair and the
* preamplifier loads are low-threshold.
XMT ntail tailg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ long and narrow, so the tail node sags little before the decision
XMIP dp prep ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um2 of gate keeps the pair near 4 mV sigma, lvt for headroom at 0.9 V common mode
XMIN dn pren ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to XMIP
XMLNP xp xn dp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small keeps the switched charge low; low threshold so that the pair regenerates at 1.62 V and -40 C
XMLNN xn xp dn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to XMLNP
XMLPP xp xn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ low threshold, as XMLNP
XMLPN xn xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to XMLPP
XMRXP xp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, resets in the low clock phase of 10 ns
XMRXN xn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to XMRXP
XMRDP dp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, resets the input drains so no memory carries over
XMRDN dn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to XMRDP

* output inverters
* Equal, state-free loads on xp and xn, because the set-reset gates present a gate capacitance that depends on the held state and gave a systematic offset of several mV.
XMPA1 setp xp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum load on the latch node
XMNA1 setp xp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPA2 setn xn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to XMPA1
XMNA2 setn xn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ matched to XMNA1

* tail gate, off once either side has decided
* Stopping the tail at the decision keeps the input drains and the tail node from falling to vss, which would pull the full channel charge of the input pair out of the stage-3 outputs.
XMPG1 pg1 strobeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPG2 pg2 setp pg1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPG3 tailg setn pg2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNG1 tailg strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNG2 tailg setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNG3 tailg setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* set-reset hold stage
* The q gate takes enlb as a third input, so a low enable clears dout while the latch rests.
XMPH1 ph1 setn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, three in series are still fast enough to hold
XMPH2 ph2 enlb ph1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPH3 q qb ph2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNH1 q setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNH2 q enlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNH3 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPH4 ph4 setp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPH5 qb q ph4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNH4 qb setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNH5 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* output buffer
XMPO dout qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ twice minimum for a logic input and its wire
XMNO dout qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

.ends
