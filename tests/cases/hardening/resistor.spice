* resistor: an element that the switch model cannot read
.subckt resistor Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
R0 Y VDD 10k
.ends resistor
