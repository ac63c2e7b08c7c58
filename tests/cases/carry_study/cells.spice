* carry study case: two adders, the first with both carry inverters and inverter A
.subckt daxel_fa_1 A B CI CO S VDD VSS
X1 VSS CI ci_n VSS sg13_lv_nmos ad=0.1995p pd=1.52u as=0.2325p ps=1.93u w=0.5u l=0.13u pre_layout=0
X2 VDD CI ci_n VDD sg13_lv_pmos ad=0.258p pd=1.8u as=0.3255p ps=2.33u w=0.7u l=0.13u pre_layout=0
X3 CO co_n VDD VDD sg13_lv_pmos ad=0.1395p pd=1.53u as=0.258p ps=1.8u w=0.3u l=0.13u pre_layout=0
X4 CO co_n VSS VSS sg13_lv_nmos ad=0.1395p pd=1.53u as=0.258p ps=1.8u w=0.3u l=0.13u pre_layout=0
X5 ci_n core_xor co_n VSS sg13_lv_nmos ad=0.1395p pd=1.53u as=94.5f ps=0.93u w=0.3u l=0.13u pre_layout=0
X6 core_xor CI s_n VSS sg13_lv_nmos ad=94.5f pd=0.93u as=94.5f ps=0.93u w=0.3u l=0.13u pre_layout=0
X7 VSS A a_n VSS sg13_lv_nmos ad=0.2395p pd=1.69u as=0.1375p ps=1.13u w=0.5u l=0.13u pre_layout=0
X8 VDD A a_n VDD sg13_lv_pmos ad=0.3125p pd=1.97u as=0.2205p ps=1.33u w=0.7u l=0.13u pre_layout=0
X9 core_xor A b_n VSS sg13_lv_nmos ad=0.126p pd=1.03u as=0.101p ps=0.905u w=0.4u l=0.13u pre_layout=0
C1 ci_n VSS 1.2f
.ends daxel_fa_1
.subckt daxel_fa_2 A B CI CO S VDD VSS
X1 VSS CI ci_n VSS sg13_lv_nmos ad=0.1995p pd=1.52u as=0.2325p ps=1.93u w=0.6u l=0.13u pre_layout=0
.ends daxel_fa_2
