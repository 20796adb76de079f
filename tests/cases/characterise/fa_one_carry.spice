* FA_1's first schematic, one carry node for CO's inverter and the sum stage: the isolation bench must fail it
.subckt egret_fa_1 S CO A B CI VDD VSS
* CARRY, co_n = !(A&B | CI&(A|B))
XN0 carry_n_or A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN1 carry_n_or B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN2 co_n CI carry_n_or VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN3 carry_n_and A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN4 co_n B carry_n_and VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 carry_p_or A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP1 carry_p_or B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP2 co_n CI carry_p_or VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP3 carry_p_and A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP4 co_n B carry_p_and VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* SUM, s_n = !(A&B&CI | co_n&(A|B|CI))
XN5 sum_n_or A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN6 sum_n_or B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN7 sum_n_or CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN8 s_n co_n sum_n_or VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN9 sum_n_a A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN10 sum_n_ab B sum_n_a VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN11 s_n CI sum_n_ab VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP5 sum_p_or A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP6 sum_p_or B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP7 sum_p_or CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP8 s_n co_n sum_p_or VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP9 sum_p_a A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP10 sum_p_ab B sum_p_a VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP11 s_n CI sum_p_ab VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* OUTPUT STAGES
XN12 S s_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP12 S s_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XN13 CO co_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP13 CO co_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends egret_fa_1
