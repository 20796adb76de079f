* rc_hold: an output held at VDD by a resistor, for a critical charge by hand
.subckt rc_hold Y A VDD VSS
R1 Y VDD 10k
C1 Y VSS 20f
.ends rc_hold
