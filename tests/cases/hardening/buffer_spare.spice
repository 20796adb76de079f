* buffer_spare: two inverters, and a net held low that reaches no gate
.subckt buffer_spare Y A VDD VSS
XN0 inner A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP0 inner A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN1 Y inner VSS VSS sg13_lv_nmos w=0.74u l=0.13u
XP1 Y inner VDD VDD sg13_lv_pmos w=1.12u l=0.13u
XN2 spare VDD VSS VSS sg13_lv_nmos w=0.74u l=0.13u
Cw0 Y VSS 0.1f
.ends buffer_spare
