* egret_xor2_1 exclusive OR, drive 1: a NOR2 (nor_ab) and an AOI21 output stage, X = !(A&B | nor_ab)
.subckt egret_xor2_1 X A B VDD VSS
* NOR2
XN0 nor_ab A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 nor_ab B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 nor_series A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 nor_ab B nor_series VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* AOI21
XN2 X nor_ab VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 X B and_series VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN4 and_series A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP2 pull_up A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3 pull_up B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP4 X nor_ab pull_up VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends egret_xor2_1
