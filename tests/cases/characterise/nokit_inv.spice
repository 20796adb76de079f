* inverter on models of the made-up kit nokit, which ngspice cannot find
.subckt egret_inv_2 Y A VDD VSS
XN0 Y A VSS VSS nokit_nmos w=1.48u l=0.13u ng=2
XP0 Y A VDD VDD nokit_pmos w=2.24u l=0.13u ng=2
.ends egret_inv_2
