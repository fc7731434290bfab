Autsac offset change from 1.62 V to 1.98 V
.include ../cells/autsac_channel.spice
.include reading_tb.spice
.control
set vary = supply
set conditions = ( 1.62 1.98 )
set coarse_counts = 20
set follow = 1
.endc
.include reading_control.spice
.end
