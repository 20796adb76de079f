* swapped: an inverter whose transistors are exchanged, so it disagrees with Y = !A
.subckt swapped Y A VDD VSS
XN0 Y A VDD VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 Y A VSS VDD sg13_lv_pmos w=1.12u l=0.13u
.ends swapped
