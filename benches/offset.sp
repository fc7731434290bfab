Autsac residual offset after auto-zero, one coarse-then-fine reading
.include ../cells/autsac_channel.spice
.include reading_tb.spice
.control
set vary = none
set conditions = ( 0 )
set coarse_counts = 20
set follow = 0
.endc
.include reading_control.spice
.end
