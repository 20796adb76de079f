* egret_inv_2 inverter, drive 2
.subckt egret_inv_2 Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XP0 Y A VDD VDD sg13_lv_pmos w=2.58u l=0.13u ng=3
.ends egret_inv_2
