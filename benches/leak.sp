Autsac auto-zero switch leakage with its stage fully steered
* The off PMOS half sees the stage's high output, 0.2 V below vdd, on one side and the held input,
* 0.55 V below vdd, on the other. The NMOS half sits across the same two nodes with its gate at 0.
vdd vdd 0 {vdd}
vhigh high 0 {vdd-0.2}
vheld held_src 0 {vdd-0.55}
vzero zero 0 0
vpmos held_src pmos_drain 0
XMSWP pmos_drain vdd high vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.35 as=0.122 ad=0.122 ps=1.42 pd=1.42
vnmos held_src nmos_drain 0
XMSWN nmos_drain zero high zero sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42

.control
op
* current into the held input
let into_held = -(i(vpmos) + i(vnmos)) * 1e12
echo "held_leak_pa = $&into_held"
.endc
.end
