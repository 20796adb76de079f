* t with an NMOS that lacks its source and bulk
.subckt t VDD VSS Y1
XN0 VSS a sg13_lv_nmos w=0.5u l=0.13u
.ends t
