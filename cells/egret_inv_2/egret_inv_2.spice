* egret_inv_2: inverter, drive 2. Schematic written by hand with the kit's device names;
* never derived from the layout. Two fingers each, as sg13g2_inv_2 (NMOS 1.48u, PMOS 2.24u).
.subckt egret_inv_2 A Y VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u ng=2
XP0 Y A VDD VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
.ends egret_inv_2
