* daxel_fa_1, cut short while it was written
.subckt daxel_fa_1 A B CI CO S VDD VSS
X0 a_n A VSS VSS sg13_lv_nmos ad=0.303p pd=2.21u as=0.141p ps=1.31u w=0.6u l=0.13u pre_layout=0
X1 VDD CI ci_n VDD sg13_lv_pmos ad=0.212p pd=1.51u as=0.4
