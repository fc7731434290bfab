Autsac offset change from -40 C to 105 C, first read at the corner's own temperature
.include ../cells/autsac_channel.spice
.include reading_tb.spice
.control
set vary = temperature
set conditions = ( corner -40 105 )
.endc
.include reading_control.spice
.end
