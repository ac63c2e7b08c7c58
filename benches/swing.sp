* swing bench of the Daxel cells
* ------------------------------------------------------------------------------
* swing.sp : every input state entered from every other
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
.include cells.inc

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
