* autsac_latch
.subckt autsac_latch inp inn clk en nbias dout vdd vss

* clock input buffer
XMPC1 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, one gate load for the logic
XMNC1 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPC2 clki clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, drives the follower and the pulse gate
XMNC2 clki clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* phase follower
* The latch is strobed by a pulse from each clock edge, clki xor f, and reset for the rest of the half
* clock. f (d2, and d1 its inverse) takes the new clock level once the strong-arm has decided, which
* ends the pulse, so the reset gets all of the half clock that the decision leaves. While the latch is
* disabled f follows clki, so no pulse outlasts an edge and the first strobe after enl rises is the
* next clock edge. A pulse that no decision ends is ended by the next edge, which then makes no strobe.
XMPD1 pd1 setp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPD2 pd2 setn pd1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPD3 feb enlb pd2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMND1 feb setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMND2 feb setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMND3 feb enlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPD4 fe feb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMND4 fe feb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPY1 py1 clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPY2 d1 feb py1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNY2 d1 fe ny1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNY1 ny1 clki vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPY3 py3 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, keeper while fe is low
XMPY4 d1 fe py3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNY4 d1 feb ny3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNY3 ny3 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPY5 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNY5 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* pulse gate: pulse = not (clki d2 + clkb d1), high from either clock edge until the follower has taken it
XMPX1 px clki vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ twice minimum, two in series raise the pulse net and its wiring
XMPX2 px d2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as XMPX1
XMPX3 pulse clkb px vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as XMPX1
XMPX4 pulse d1 px vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as XMPX1
XMNX1 pulse clki nx1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNX2 nx1 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNX3 pulse clkb nx2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNX4 nx2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPX5 pulseb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNX5 pulseb pulse vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* enable latch, open only between pulses
* EN moves at a falling edge. It passes a slow inverter, so a falling EN reaches this latch after that
* edge's pulse has closed it and that strobe still decides. It is taken up when the pulse ends, so it can
* never make or cut a strobe half-way.
XMPE0 enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ slow, so that an enable moved at a falling edge arrives after that edge's pulse has closed the latch
XMNE0 enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ slow, as XMPE0
XMPE1 enp1 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPE2 enl pulse enp1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNE2 enl pulseb enn1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNE1 enn1 enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPF1 enp2 enlb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, keeper only
XMPF2 enl pulseb enp2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNF2 enl pulse enn2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNF1 enn2 enlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPE3 enlb enl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNE3 enlb enl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* strobe gate and driver: the pulse in place of the clock
XMPS1 strobeb pulse vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPS2 strobeb enl vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNS1 strobeb pulse ns1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNS2 ns1 enl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPS3 strobe strobeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ twice minimum for the tail and four reset gates, about 5 fF
XMNS3 strobe strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, the falling edge only resets

* input preamplifier
* The strong-arm pair kicks its gates by half a volt at every strobe and reset. Fed straight from stage 3,
* that kick pumped charge onto the held stage-3 inputs (about 2 mV a clock there, 6 mV at the input), so
* the latch is fed through this small diode-loaded pair, which takes the kick on its own outputs.
XMPT1 ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58 $ one 2 uA unit of the bias mirror
XMPT2 ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 as=2.32 ad=2.32 ps=16.58 pd=16.58 $ half a unit, 3 uA in all: at 2 uA a held 1 mV input was decided wrong at ss_hot
XMPP pren inp ptail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ small gate, so little of the kick couples back through Cgd
XMPN prep inn ptail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to XMPP
XMPLP prep prep vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ diode load at 1.5 uA, gain near 2; low threshold keeps the latch pair's gates near 1 V at ss_cold, 1.62 V
XMPLN pren pren vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to XMPLP

* kick cancellers
* At each reset the latch pair's channels empty as its drains and tail return to vdd, and the gates
* (the preamplifier outputs) jumped up by about 0.43 V at tt. That cut the diode loads off, so the outputs
* came back only on the pair's 2 uA over the rest of the half clock, and the decision's differential
* residue (about 10 mV after regeneration) with them: 1.3 mV was still there at the next strobe and a held
* 0.1 mV input was decided opposite to the last decision at every strobe. Each canceller is an lvt MOS
* capacitor from an output to the strobe: its channel forms as the strobe falls (the reset), pulling its
* output down as the pair's channel pushes it up, and empties as the strobe rises, as the pair's forms.
* With them the jump is about 0.08 V and the residue at the next strobe about 0.16 mV.
XMKP strobe prep strobe vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ half the pair's w l, for its twice larger swing past threshold; w = 2 overshoots at the strobe (+0.3 V) and draws more from the strobe driver; w = 1 costs 1.45 uA at tt
XMKN strobe pren strobe vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to XMKP, so the cancellation is common mode

* strong-arm latch
* With standard-threshold devices the cross-coupled pair needs Vtn + |Vtp|, about 1.6 V at ss and
* -40 C, so at 1.62 V it hardly regenerated: the latch then needed about 0.6 V on the stage-3 outputs
* and the offset at 1.62 V and -40 C moved by 1.5 to 3.8 mV. The cross-coupled pair and the
* preamplifier loads are low-threshold.
XMT ntail tailg vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ narrow, and 0.5 um long so that with its wiring the pair still decides well inside 5 ns of the edge at ss_cold
XMIP dp prep ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 um2 of gate keeps the pair near 4 mV sigma, lvt for headroom at 0.9 V common mode
XMIN dn pren ntail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to XMIP
XMLNP xp xn dp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small keeps the switched charge low; low threshold so that the pair regenerates at 1.62 V and -40 C
XMLNN xn xp dn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to XMLNP
XMLPP xp xn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ low threshold, as XMLNP
XMLPN xn xp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to XMLPP
XMRXP xp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, resets in what is left of the half clock after the pulse, 2.5 ns at ss_cold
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
XMPG1 pg1 strobeb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ twice minimum, three in series raise the tail gate and its wiring in time at ss_cold
XMPG2 pg2 setp pg1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as XMPG1
XMPG3 tailg setn pg2 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as XMPG1
XMNG1 tailg strobeb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNG2 tailg setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNG3 tailg setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* set-reset hold stage
* The q gate takes enlb as a third input, so a low enable clears dout while the latch rests.
XMPH1 ph1 setn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ twice minimum, so that setn carries the same gate load as setp
XMPH2 ph2 enlb ph1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPH3 q qb ph2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNH1 q setn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNH2 q enlb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNH3 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPH4 ph4 setp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ twice minimum, two in series turn the hold stage and its wiring in time at ss_cold
XMPH5 qb q ph4 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ as XMPH4
XMNH4 qb setp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNH5 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* output buffer
XMPO dout qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.24 ad=0.24 ps=2.26 pd=2.26 $ twice minimum for a logic input and its wire
XMNO dout qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* wiring, clock buffer and phase follower
* Short nets between neighbouring gates. Nodes inside a series stack share diffusion and carry none.
CWCLKB clkb vss 2f
CWCLKI clki vss 2f
CWD1 d1 vss 2f
CWD2 d2 vss 2f
CWFE fe vss 2f
CWFEB feb vss 2f

* wiring, pulse and enable
* pulse and enlb run across the block to the enable latch, the strobe gate, the follower and the hold stage.
CWPULSE pulse vss 5f
CWPULSEB pulseb vss 2f
CWENB enb vss 2f
CWENL enl vss 2f
CWENLB enlb vss 5f

* wiring, strobe
* The strobe runs across the strong-arm to its four reset gates and both cancellers.
CWSTROBE strobe vss 5f
CWSTROBEB strobeb vss 2f
CWTAILG tailg vss 2f

* wiring, preamplifier and strong-arm
* Short nets, each equal to its twin's so that the wiring adds no offset.
CWPREP prep vss 2f
CWPREN pren vss 2f
CWPTAIL ptail vss 2f
CWDP dp vss 2f
CWDN dn vss 2f
CWXP xp vss 2f
CWXN xn vss 2f
CWNTAIL ntail vss 2f

* wiring, set and hold
* Short nets, twins equal.
CWSETP setp vss 2f
CWSETN setn vss 2f
CWQ q vss 2f
CWQB qb vss 2f

.ends
