* The cells of bench rca8_energy
* tcell_inv, extracted by Magic
.subckt tcell_inv Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.25p pd=2.1u as=0.25p ps=2.1u w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.38p pd=2.9u as=0.38p ps=2.9u w=1.12u l=0.13u pre_layout=0
Cw0 A VDD 1.1e-16
Cw1 A VSS 1.8e-16
.ends tcell_inv

* tcell_buf schematic
.subckt tcell_buf X A VDD VSS
X0 n1 A VSS VSS sg13_lv_nmos ad=0.1p pd=1.2u as=0.1p ps=1.2u w=0.55u l=0.13u pre_layout=0
X1 n1 A VDD VDD sg13_lv_pmos ad=0.2p pd=1.8u as=0.2p ps=1.8u w=0.84u l=0.13u pre_layout=0
Cw0 n1 VSS 2.0e-16
.ends tcell_buf
