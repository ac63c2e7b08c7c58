* ------------------------------------------------------------------------------
* daxel_xorxnor2_1.spice : XOR and XNOR pair, transmission-gate core
* ------------------------------------------------------------------------------

.subckt daxel_xorxnor2_1 A B X XN VDD VSS

* input inverters
XMNA   a_n       A         VSS       VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPA   a_n       A         VDD       VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XMNB   b_n       B         VSS       VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPB   b_n       B         VDD       VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1

* core, core_xor legs
XMPX1  b_n       a_n       core_xor  VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XMNX1  b_n       A         core_xor  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMPX2  a_n       b_n       core_xor  VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XMNX2  a_n       B         core_xor  VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1

* core, core_xnor legs
XMNXN1 b_n       a_n       core_xnor VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMPXN1 b_n       A         core_xnor VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1
XMNXN2 a_n       b_n       core_xnor VSS sg13_lv_nmos w=0.40u l=0.13u ng=1 m=1
XMPXN2 a_n       B         core_xnor VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1

* holders
XMFP   core_xnor core_xor  VDD       VDD sg13_lv_pmos w=0.50u l=0.13u ng=1 m=1
XMFN   core_xor  core_xnor VSS       VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1

* output inverters, X from core_xnor and XN from core_xor
XMNXO  X         core_xnor VSS       VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPXO  X         core_xnor VDD       VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMNXNO XN        core_xor  VSS       VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPXNO XN        core_xor  VDD       VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

.ends daxel_xorxnor2_1
