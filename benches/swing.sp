* swing bench of the Daxel cells
* ------------------------------------------------------------------------------
* swing.sp : every input state entered from every other
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
* One block a cell: the instance, 5 fF on each output, and its probes. The post
* script finds the nodes by these names (xNAME.node and NAME_pin).
xxorxnor2_1 a b   xorxnor2_1_x xorxnor2_1_xn vdd 0 daxel_xorxnor2_1
xxorxnor2_1_load  xorxnor2_1_x xorxnor2_1_xn load2
.save v(xxorxnor2_1.core_xor) v(xxorxnor2_1.core_xnor) v(xorxnor2_1_x) v(xorxnor2_1_xn)

xfa_1       a b c fa_1_co      fa_1_s        vdd 0 daxel_fa_1
xfa_1_load        fa_1_co      fa_1_s        load2
.save v(xfa_1.core_xor) v(xfa_1.core_xnor) v(xfa_1.co_n) v(xfa_1.s_n) v(fa_1_co) v(fa_1_s)

xfa_2       a b c fa_2_co      fa_2_s        vdd 0 daxel_fa_2
xfa_2_load        fa_2_co      fa_2_s        load2
.save v(xfa_2.core_xor) v(xfa_2.core_xnor) v(xfa_2.co_n) v(xfa_2.s_n) v(fa_2_co) v(fa_2_s)

xha_1       a b   ha_1_co      ha_1_s        vdd 0 daxel_ha_1
xha_1_load        ha_1_co      ha_1_s        load2
.save v(xha_1.core_xor) v(xha_1.core_xnor) v(xha_1.co_n) v(ha_1_co) v(ha_1_s)

xmaj3_1     a b c maj3_1_co                  vdd 0 daxel_maj3_1
cmaj3_1_co        maj3_1_co    0             5f
.save v(xmaj3_1.core_xor) v(xmaj3_1.core_xnor) v(xmaj3_1.co_n) v(maj3_1_co)

.subckt load2 y1 y2
c1 y1 0 5f
c2 y2 0 5f
.ends load2

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The states (A B C read as a binary number) walk an Eulerian circuit of all
* eight, so each state is entered once from each other state:
*   0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 2 1 3 1 4 1 5 1 6 1 7 2 3 2 4 2 5 2 6 2 7
*   3 4 3 5 3 6 3 7 4 5 4 6 4 7 5 6 5 7 6 7 0
* A state lasts 2.5 ns and an edge ramps over 50 ps. Each line is one pulse.
vdd vdd 0 {vdd}
.save v(a) v(b) v(c)

va a 0 pwl(0 0
+   17.475n 0        17.525n {vdd}    19.975n {vdd}    20.025n 0
+   22.475n 0        22.525n {vdd}    24.975n {vdd}    25.025n 0
+   27.475n 0        27.525n {vdd}    29.975n {vdd}    30.025n 0
+   32.475n 0        32.525n {vdd}    34.975n {vdd}    35.025n 0
+   47.475n 0        47.525n {vdd}    49.975n {vdd}    50.025n 0
+   52.475n 0        52.525n {vdd}    54.975n {vdd}    55.025n 0
+   57.475n 0        57.525n {vdd}    59.975n {vdd}    60.025n 0
+   62.475n 0        62.525n {vdd}    64.975n {vdd}    65.025n 0
+   72.475n 0        72.525n {vdd}    74.975n {vdd}    75.025n 0
+   77.475n 0        77.525n {vdd}    79.975n {vdd}    80.025n 0
+   82.475n 0        82.525n {vdd}    84.975n {vdd}    85.025n 0
+   87.475n 0        87.525n {vdd}    89.975n {vdd}    90.025n 0
+   92.475n 0        92.525n {vdd}    94.975n {vdd}    95.025n 0
+   97.475n 0        97.525n {vdd}    99.975n {vdd}   100.025n 0
+  102.475n 0       102.525n {vdd}   104.975n {vdd}   105.025n 0
+  107.475n 0       107.525n {vdd}   139.975n {vdd}   140.025n 0
+ )

vb b 0 pwl(0 0
+    7.475n 0         7.525n {vdd}     9.975n {vdd}    10.025n 0
+   12.475n 0        12.525n {vdd}    14.975n {vdd}    15.025n 0
+   27.475n 0        27.525n {vdd}    29.975n {vdd}    30.025n 0
+   32.475n 0        32.525n {vdd}    34.975n {vdd}    35.025n 0
+   37.475n 0        37.525n {vdd}    39.975n {vdd}    40.025n 0
+   42.475n 0        42.525n {vdd}    44.975n {vdd}    45.025n 0
+   57.475n 0        57.525n {vdd}    59.975n {vdd}    60.025n 0
+   62.475n 0        62.525n {vdd}    72.475n {vdd}    72.525n 0
+   74.975n 0        75.025n {vdd}    77.475n {vdd}    77.525n 0
+   79.975n 0        80.025n {vdd}    92.475n {vdd}    92.525n 0
+   94.975n 0        95.025n {vdd}    97.475n {vdd}    97.525n 0
+   99.975n 0       100.025n {vdd}   109.975n {vdd}   110.025n 0
+  117.475n 0       117.525n {vdd}   119.975n {vdd}   120.025n 0
+  122.475n 0       122.525n {vdd}   124.975n {vdd}   125.025n 0
+  127.475n 0       127.525n {vdd}   129.975n {vdd}   130.025n 0
+  132.475n 0       132.525n {vdd}   139.975n {vdd}   140.025n 0
+ )

vc c 0 pwl(0 0
+    2.475n 0         2.525n {vdd}     4.975n {vdd}     5.025n 0
+   12.475n 0        12.525n {vdd}    14.975n {vdd}    15.025n 0
+   22.475n 0        22.525n {vdd}    24.975n {vdd}    25.025n 0
+   32.475n 0        32.525n {vdd}    37.475n {vdd}    37.525n 0
+   39.975n 0        40.025n {vdd}    47.475n {vdd}    47.525n 0
+   49.975n 0        50.025n {vdd}    57.475n {vdd}    57.525n 0
+   59.975n 0        60.025n {vdd}    64.975n {vdd}    65.025n 0
+   67.475n 0        67.525n {vdd}    69.975n {vdd}    70.025n 0
+   77.475n 0        77.525n {vdd}    79.975n {vdd}    80.025n 0
+   87.475n 0        87.525n {vdd}    92.475n {vdd}    92.525n 0
+   94.975n 0        95.025n {vdd}   102.475n {vdd}   102.525n 0
+  104.975n 0       105.025n {vdd}   109.975n {vdd}   110.025n 0
+  112.475n 0       112.525n {vdd}   114.975n {vdd}   115.025n 0
+  122.475n 0       122.525n {vdd}   127.475n {vdd}   127.525n 0
+  129.975n 0       130.025n {vdd}   134.975n {vdd}   135.025n 0
+  137.475n 0       137.525n {vdd}   139.975n {vdd}   140.025n 0
+ )

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The maximum step is set because ngspice would otherwise take the print step.
* At 10 ps the worst settle time at slow_1p08V_m40C is 0.5 ps from that of a
* 2 ps step, in a third of the run time.
.tran 10p 142.5n 0 10p

.control
set wr_singlescale
set wr_vecnames
run
wrdata waves.txt all
.endc

.end
