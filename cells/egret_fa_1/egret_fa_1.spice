* egret_fa_1 full adder, drive 1: two mirror carry stages, one for CO's inverter (co_n) and one for the sum
* stage (cs_n), a mirror sum stage (s_n) and an inverter on each output. With one carry node for both, CO's
* load reached S through co_n (the isolation bench, python3 -m egret.isolation).
.subckt egret_fa_1 S CO A B CI VDD VSS
* CARRY FOR CO, co_n = !(A&B | CI&(A|B))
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
* CARRY FOR THE SUM STAGE, cs_n = co_n, at three quarters of the first: its node drives two gates of
* the sum stage only, and s_n stays the worst node (make sizing)
XN14 cs_n_or A VSS VSS sg13_lv_nmos w=0.555u l=0.13u ng=1
XN15 cs_n_or B VSS VSS sg13_lv_nmos w=0.555u l=0.13u ng=1
XN16 cs_n CI cs_n_or VSS sg13_lv_nmos w=0.555u l=0.13u ng=1
XN17 cs_n_and A VSS VSS sg13_lv_nmos w=0.555u l=0.13u ng=1
XN18 cs_n B cs_n_and VSS sg13_lv_nmos w=0.555u l=0.13u ng=1
XP14 cs_p_or A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XP15 cs_p_or B VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XP16 cs_n CI cs_p_or VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XP17 cs_p_and A VDD VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
XP18 cs_n B cs_p_and VDD sg13_lv_pmos w=0.84u l=0.13u ng=1
* SUM, s_n = !(A&B&CI | cs_n&(A|B|CI))
XN5 sum_n_or A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN6 sum_n_or B VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN7 sum_n_or CI VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN8 s_n cs_n sum_n_or VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN9 sum_n_a A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN10 sum_n_ab B sum_n_a VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XN11 s_n CI sum_n_ab VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP5 sum_p_or A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP6 sum_p_or B VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP7 sum_p_or CI VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP8 s_n cs_n sum_p_or VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP9 sum_p_a A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP10 sum_p_ab B sum_p_a VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
XP11 s_n CI sum_p_ab VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
* OUTPUT STAGES
* S's inverter is 1.25 times the CO one: its gate loads s_n, the worst node, enough to hold the critical
* charge two bisection steps above sg13g2_xor2_1's at the typical corner (make sizing).
XN12 S s_n VSS VSS sg13_lv_nmos w=0.925u l=0.13u ng=1
XP12 S s_n VDD VDD sg13_lv_pmos w=1.40u l=0.13u ng=1
XN13 CO co_n VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP13 CO co_n VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends egret_fa_1
