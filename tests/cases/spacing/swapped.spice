* t with Y1 and Y2 exchanged, so Y2 has the two NMOS that the sketch gives Y1
.subckt t VDD VSS Y1 Y2
XN0 VSS a Y2 VSS sg13_lv_nmos w=0.5u l=0.13u
XN1 Y2 b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XN2 VSS c Y1 VSS sg13_lv_nmos w=0.5u l=0.13u
.ends t
