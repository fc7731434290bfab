Autsac offset change from -40 C to 105 C
.include ../cells/autsac_channel.spice
.include reading_tb.spice
.control
set vary = temperature
set conditions = ( -40 105 )
set coarse_counts = 20
set follow = 1
.endc
.include reading_control.spice
.end
