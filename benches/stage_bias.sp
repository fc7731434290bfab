Autsac stage bias in auto-zero: tail headroom, diode-load current and switch overdrive of each stage
.include ../cells/autsac_bias.spice
.include ../cells/autsac_stage.spice

* The schematic stage, three times. These figures are operating points of single transistors, which
* the extracted chain's renumbered devices do not give. At DC in auto-zero each stage of the chain
* stands alone (its capacitors carry no current), so three stages here have the chain's bias, each
* with its own mismatch draw.

vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd nbias 2u
xbias nbias pbias vdd vss autsac_bias
vazb azb 0 0
xst1 g1p g1n o1p o1n azb nbias pbias vdd vss autsac_stage
xst2 g2p g2n o2p o2n azb nbias pbias vdd vss autsac_stage
xst3 g3p g3n o3p o3n azb nbias pbias vdd vss autsac_stage

.control
op
let vaz = v(g1p)
let headroom1 = 1000*(v(xst1.tail) - @m.xst1.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
let headroom2 = 1000*(v(xst2.tail) - @m.xst2.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
let headroom3 = 1000*(v(xst3.tail) - @m.xst3.xmtail.msky130_fd_pr__nfet_01v8[vdsat])
let idiode = 1e6*@m.xst1.xmdiop.msky130_fd_pr__pfet_01v8_lvt[id]
let swodp = 1000*(vaz - abs(@m.xst1.xmswpp.msky130_fd_pr__pfet_01v8[vth]))
let swodn = 1000*(v(vdd) - vaz - @m.xst1.xmswnp.msky130_fd_pr__nfet_03v3_nvt[vth])

* The switch is a transmission gate, so its overdrive is that of the half that carries the loop.
let swod = swodp
if swodn > swod
  let swod = swodn
end

* stage current from the three tails
let istage = 1e6*(@m.xst1.xmtail.msky130_fd_pr__nfet_01v8[id] + @m.xst2.xmtail.msky130_fd_pr__nfet_01v8[id]
+ + @m.xst3.xmtail.msky130_fd_pr__nfet_01v8[id])

echo "vaz_v = $&vaz"
echo "tail_headroom_mv = $&headroom1"
echo "tail_headroom_mv = $&headroom2"
echo "tail_headroom_mv = $&headroom3"
echo "diode_current_ua = $&idiode"
echo "switch_overdrive_mv = $&swod"
echo "pmos_overdrive_mv = $&swodp"
echo "nmos_overdrive_mv = $&swodn"
echo "stage_current_ua = $&istage"
.endc
.end
