Debug one conversion
.include ../cells/autsac_channel.spice
.include channel_tb.spice
.control
save v(xdut.xchain.xst3.az) v(xdut.xchain.xst3.tail) v(xdut.xchain.xst2.tail) v(az) v(xdut.xchain.g1p) v(xdut.xchain.g1n) v(xdut.xchain.o1p) v(xdut.xchain.o1n) v(xdut.xchain.g2p) v(xdut.xchain.g2n) v(xdut.xchain.o2p) v(xdut.xchain.o2n) v(xdut.xchain.g3p) v(xdut.xchain.g3n) v(xdut.outp) v(xdut.outn) v(xdut.tstep) v(xdut.tstepn) v(xdut.bpp) v(xdut.bpn) v(vramp) v(dout) v(en) v(xdut.azb1) v(xdut.azb2) v(xdut.azb3)
tran 0.2n 2500n
set wr_singlescale
set wr_vecnames
let d1=v(xdut.xchain.g1p)-v(xdut.xchain.g1n)
let e1=v(xdut.xchain.o1p)-v(xdut.xchain.o1n)
let d2=v(xdut.xchain.g2p)-v(xdut.xchain.g2n)
let e2=v(xdut.xchain.o2p)-v(xdut.xchain.o2n)
let d3=v(xdut.xchain.g3p)-v(xdut.xchain.g3n)
let e3=v(xdut.outp)-v(xdut.outn)
let tsd=v(xdut.tstep)-v(xdut.tstepn)
let bp=v(xdut.bpp)
let bn=v(xdut.bpn)
let rp=v(vramp)
let g1p=v(xdut.xchain.g1p)
let a1=v(xdut.azb1)
let a2=v(xdut.azb2)
let a3=v(xdut.azb3)
let dd=v(dout)
let g3p=v(xdut.xchain.g3p)
let g3n=v(xdut.xchain.g3n)
let o2p=v(xdut.xchain.o2p)
let o2n=v(xdut.xchain.o2n)
let o3p=v(xdut.outp)
let o3n=v(xdut.outn)
let az3=v(xdut.xchain.xst3.az)
let t3=v(xdut.xchain.xst3.tail)
let t2=v(xdut.xchain.xst2.tail)
wrdata dbg.txt d1 e1 d2 e2 d3 e3 tsd bp bn rp g1p a1 a2 a3 dd g3p g3n o2p o2n o3p o3n az3 t3 t2
.endc
.end
