* ------------------------------------------------------------------------------
* daxel_fa_1.spice : full adder, transmission-gate XOR/XNOR core
* ------------------------------------------------------------------------------

.subckt daxel_fa_1 A B CI CO S VDD VSS

* input inverters
XMNA   a_n       A         VSS       VSS sg13_lv_nmos w=0.62u l=0.13u ng=1 m=1
XMPA   a_n       A         VDD       VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XMNB   b_n       B         VSS       VSS sg13_lv_nmos w=0.72u l=0.13u ng=1 m=1
XMPB   b_n       B         VDD       VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
XMNC   ci_n      CI        VSS       VSS sg13_lv_nmos w=0.50u l=0.13u ng=1 m=1
XMPC   ci_n      CI        VDD       VDD sg13_lv_pmos w=0.70u l=0.13u ng=1 m=1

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

* carry pass stage
XMNK1  ci_n      core_xor  co_n      VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPK1  ci_n      core_xnor co_n      VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMNK2  a_n       core_xnor co_n      VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPK2  a_n       core_xor  co_n      VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* sum pass stage
XMNS1  core_xor  CI        s_n       VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPS1  core_xor  ci_n      s_n       VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMNS2  core_xnor ci_n      s_n       VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPS2  core_xnor CI        s_n       VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

* output inverters
XMNCO  CO        co_n      VSS       VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPCO  CO        co_n      VDD       VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1
XMNSO  S         s_n       VSS       VSS sg13_lv_nmos w=0.30u l=0.13u ng=1 m=1
XMPSO  S         s_n       VDD       VDD sg13_lv_pmos w=0.30u l=0.13u ng=1 m=1

.ends daxel_fa_1
