* daxel_fa_1, hand-written in the style of Magic, one device or more of each role
.subckt daxel_fa_1 A B CI CO S VDD VSS
X0 a_n A VSS VSS sg13_lv_nmos ad=0.303p pd=2.21u as=0.141p ps=1.31u w=0.6u l=0.13u pre_layout=0
X1 VDD CI ci_n VDD sg13_lv_pmos ad=0.212p pd=1.51u as=0.404p ps=2.61u w=0.8u l=0.13u pre_layout=0
X2 b_n B VSS VSS sg13_lv_nmos ad=0.165p pd=1.31u as=0.213p ps=1.31u w=0.45u l=0.13u pre_layout=0
X3 core_xor A b_n VSS sg13_lv_nmos ad=0.142p pd=1.11u as=0.165p ps=1.31u w=0.4u l=0.13u pre_layout=0
X4 b_n a_n core_xor VDD sg13_lv_pmos ad=0.404p pd=2.61u as=0.284p ps=1.51u w=0.8u l=0.13u pre_layout=0
X5 core_xor core_xnor VSS VSS sg13_lv_nmos ad=0.1065p pd=1.01u as=0.141p ps=1.31u w=0.3u l=0.13u pre_layout=0
X6 VDD core_xor core_xnor VDD sg13_lv_pmos ad=0.1295p pd=1.21u as=0.212p ps=1.51u w=0.5u l=0.13u pre_layout=0
X7 co_n core_xor ci_n VSS sg13_lv_nmos ad=0.1065p pd=1.01u as=0.1515p ps=1.61u w=0.3u l=0.13u pre_layout=0
X8 a_n core_xor co_n VDD sg13_lv_pmos ad=0.1515p pd=1.61u as=0.1065p ps=1.01u w=0.3u l=0.13u pre_layout=0
X9 s_n CI core_xor VSS sg13_lv_nmos ad=0.1065p pd=1.01u as=0.1065p ps=1.01u w=0.3u l=0.13u pre_layout=0
X10 core_xnor CI s_n VDD sg13_lv_pmos ad=0.1065p pd=1.01u as=0.1295p ps=1.21u w=0.5u l=0.13u pre_layout=0
X11 CO co_n VSS VSS sg13_lv_nmos ad=0.1515p pd=1.61u as=0.1065p ps=1.01u w=0.3u l=0.13u pre_layout=0
X12 VDD s_n S VDD sg13_lv_pmos ad=0.1065p pd=1.01u
+ as=0.1515p ps=1.61u w=0.3u l=0.13u pre_layout=0
Cw0 core_xor core_xnor 1.0e-15
Cw1 a_n core_xor 4.0e-16
Cw2 VDD core_xnor 3.0e-16
Cw3 A b_n 2.5e-16
Cw4 co_n s_n 1.5e-16
Cw5 core_xnor b_n 7.5e-17
C0 S VSS 5.0e-16
.ends daxel_fa_1
