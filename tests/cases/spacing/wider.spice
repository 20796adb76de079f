* t with its nor_ab NMOS wider than drawn
.subckt t VDD VSS Y1
XN0 VSS a Y1 VSS sg13_lv_nmos w=0.5u l=0.13u
XN1 nor_ab b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
.ends t
