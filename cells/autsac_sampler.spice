* autsac_sampler
.subckt autsac_sampler samp tz3 vpix vramp vref bpp bpn vdd vss

* track = samp or tz3
XMPT1 pt1 samp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, one gate load for the logic
XMPT2 trackb tz3 pt1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNT1 trackb samp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNT2 trackb tz3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPT3 track trackb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNT3 track trackb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* non-overlap, track side
* Each side waits for the other side's last gate (the nmos gate, one inverter after the pmos gate), so both devices of a gate are off before the other gate starts.
XMPA1 pa1 trackb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPA2 na phi2 pa1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNA1 na trackb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNA2 na phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPA3 phi1b na vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, two switch gates and an inverter
XMNA3 phi1b na vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPA4 phi1 phi1b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, two switch gates and the feedback gate
XMNA4 phi1 phi1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* non-overlap, ramp side
XMPB1 pb1 track vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPB2 nb phi1 pb1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNB1 nb track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMNB2 nb phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPB3 phi2b nb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, two switch gates and an inverter
XMNB3 phi2b nb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum
XMPB4 phi2 phi2b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum, two switch gates and the feedback gate
XMNB4 phi2 phi2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.12 ad=0.12 ps=1.42 pd=1.42 $ minimum

* The pair sees every level from 0.1 V to 1.3 V. With standard-threshold halves of
* 0.42/0.15 both are nearly off at 0.7 to 0.9 V at ss, -40 C, 1.62 V (3 Mohm at 0.8 V,
* body effect on both halves), which left bpp 25 mV behind the ramp and gave 17 mV of
* offset sigma. Low-threshold halves, 2 um wide, stay under 10 kohm at every level there:
* 2.6 ns with 270 fF, so the lag at 1 mV per clock stays a small fraction of 1 mV and its
* spread under mismatch far smaller. The channel length of the NMOS is 0.5 um because the
* short low-threshold NMOS has the higher threshold (reverse short-channel effect).
* Charge injection of S1 and S2 does not reach the reading: S1 opens after stage 1 is
* released, so bpp is then driven by S2 and the ramp.

* S1, pixel to bpp while tracking
XMS1N vpix phi1 bpp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ under 10 kohm up to 0.8 V at ss_cold, 270 fF settles in 30 ns of the 640 ns track
XMS1P vpix phi1b bpp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ minimum length of this device, under 10 kohm from 0.8 V up

* S2, ramp to bpp otherwise
XMS2N vramp phi2 bpp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMS1N, the ramp then lags by tau times its slope
XMS2P vramp phi2b bpp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ as XMS1P, carries the ramp start near 1.3 V

* twin switches, vref to bpn in both phases
XMT1N vref phi1 bpn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to XMS1N
XMT1P vref phi1b bpn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to XMS1P
XMT2N vref phi2 bpn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to XMS2N
XMT2P vref phi2b bpn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to XMS2P

* wiring, switch gates
* phi1, phi2 and their inverses run across the block to the pixel or ramp switch and its twin.
CWPHI1 phi1 vss 5f
CWPHI1B phi1b vss 5f
CWPHI2 phi2 vss 5f
CWPHI2B phi2b vss 5f

* wiring, track logic and non-overlap
* Short nets between neighbouring gates, each side equal to the other. Nodes inside a series stack share
* diffusion and carry none.
CWTRACK track vss 2f
CWTRACKB trackb vss 2f
CWNA na vss 2f
CWNB nb vss 2f

.ends
