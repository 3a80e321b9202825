* RC stage for the dcalc reference deck's hand calculation
.subckt rc_stage A Y VGND VPWR
r1 A Y 2k
c1 Y VGND 50f
.ends rc_stage
