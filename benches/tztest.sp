Autsac test step on TZ1 against TZ3, three readings with TSEL 00, 01 and 10
.include ../cells/autsac_channel.spice
.include reading_tb.spice
.control
set vary = select
set conditions = ( 0 1 2 )
* The TZ3 reading lies about 20 mV from the others, so the coarse window stays wide.
set coarse_counts = 64
set follow = 0
.endc
.include reading_control.spice
.end
