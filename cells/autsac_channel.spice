* Autsac comparator channel
.include autsac_bias.spice
.include autsac_sampler.spice
.include autsac_chain.spice
.include autsac_stagger.spice
.include autsac_latch.spice

.subckt autsac_channel vpix vramp vref ibias clk az samp en dcode2 dcode1 dcode0 tsel1 tsel0 dout vdd vss

* Bias: ibias is the NMOS reference node, nbias for every tail
xbias ibias pbias vdd vss autsac_bias

xsampler samp tz3 vpix vramp vref bpp bpn vdd vss autsac_sampler

xstagger az tsel1 tsel0 dcode2 dcode1 dcode0 azb1 azb2 azb3 tz3 tstep tstepn vref ibias pbias vdd vss autsac_stagger

xchain bpp bpn vref tstep tstepn azb1 azb2 azb3 outp outn ibias pbias vdd vss autsac_chain

* dout is 1 once the ramp has fallen below the pixel level, when outn rises above outp
xlatch outn outp clk en ibias dout vdd vss autsac_latch

* Estimated wire loads
cw_clk clk vss 15f
cw_en en vss 5f
cw_az az vss 5f
cw_samp samp vss 5f
cw_tz3 tz3 vss 5f
cw_pbias pbias vss 10f
cw_nbias ibias vss 10f
cw_dout dout vss 5f
.ends autsac_channel
