* t with nor_ab pulled up by a PMOS, where the sketch pulls it down to VSS
.subckt t VDD VSS Y1
XN0 VSS a Y1 VSS sg13_lv_nmos w=0.5u l=0.13u
XP0 nor_ab b VDD VDD sg13_lv_pmos w=0.5u l=0.13u
.ends t
