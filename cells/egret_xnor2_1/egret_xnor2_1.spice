* egret_xnor2_1 exclusive NOR, drive 1: a NAND2 (nand_ab) and an OAI21 output stage, Y = !((A | B) & nand_ab)
.subckt egret_xnor2_1 Y A B VDD VSS
* NAND2
XP0 nand_ab A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 nand_ab B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN0 nand_ab B nand_series VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 nand_series A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
* OAI21
XP2 Y nand_ab VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3 Y B or_series VDD sg13_lv_pmos w=2.24u l=0.13u ng=2
XP4 or_series A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN2 Y nand_ab pull_down VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 pull_down A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN4 pull_down B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
.ends egret_xnor2_1
