* carry ripple bench of the 8-bit adders
* ------------------------------------------------------------------------------
* rca8_delay.sp : carry ripple of rca8 and the kit adders
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Adders
* ------------------------------------------------------------------------------
.include rca8.inc

* ------------------------------------------------------------------------------
* Drivers and loads
* ------------------------------------------------------------------------------
* Each adder input is driven by a kit buffer and each output is loaded by a
* kit inverter, each group on its own supply as in the energy bench.
.subckt drivers in_a0 in_a1 in_a2 in_a3 in_a4 in_a5 in_a6 in_a7
+ in_b0 in_b1 in_b2 in_b3 in_b4 in_b5 in_b6 in_b7 in_ci
+ a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 ci vdrv
xa0 a0 in_a0 vdrv 0 sg13g2_buf_1
xa1 a1 in_a1 vdrv 0 sg13g2_buf_1
xa2 a2 in_a2 vdrv 0 sg13g2_buf_1
xa3 a3 in_a3 vdrv 0 sg13g2_buf_1
xa4 a4 in_a4 vdrv 0 sg13g2_buf_1
xa5 a5 in_a5 vdrv 0 sg13g2_buf_1
xa6 a6 in_a6 vdrv 0 sg13g2_buf_1
xa7 a7 in_a7 vdrv 0 sg13g2_buf_1
xb0 b0 in_b0 vdrv 0 sg13g2_buf_1
xb1 b1 in_b1 vdrv 0 sg13g2_buf_1
xb2 b2 in_b2 vdrv 0 sg13g2_buf_1
xb3 b3 in_b3 vdrv 0 sg13g2_buf_1
xb4 b4 in_b4 vdrv 0 sg13g2_buf_1
xb5 b5 in_b5 vdrv 0 sg13g2_buf_1
xb6 b6 in_b6 vdrv 0 sg13g2_buf_1
xb7 b7 in_b7 vdrv 0 sg13g2_buf_1
xci ci in_ci vdrv 0 sg13g2_buf_1
.ends drivers

.subckt loads s0 s1 s2 s3 s4 s5 s6 s7 co vload
xs0 s0_n s0 vload 0 sg13g2_inv_1
xs1 s1_n s1 vload 0 sg13g2_inv_1
xs2 s2_n s2 vload 0 sg13g2_inv_1
xs3 s3_n s3 vload 0 sg13g2_inv_1
xs4 s4_n s4 vload 0 sg13g2_inv_1
xs5 s5_n s5 vload 0 sg13g2_inv_1
xs6 s6_n s6 vload 0 sg13g2_inv_1
xs7 s7_n s7 vload 0 sg13g2_inv_1
xco co_n co vload 0 sg13g2_inv_1
.ends loads

* ------------------------------------------------------------------------------
* Adders under test
* ------------------------------------------------------------------------------
* Adder pins are named PREFIX_PIN. With a = 0xFF and b = 0x00 every bit
* propagates, and CI launches the ripple.
xfa_drive  vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv 0 0 0 0 0 0 0 0 launch
+          fa_a0 fa_a1 fa_a2 fa_a3 fa_a4 fa_a5 fa_a6 fa_a7
+          fa_b0 fa_b1 fa_b2 fa_b3 fa_b4 fa_b5 fa_b6 fa_b7 fa_ci vdrv drivers
xfa        fa_a0 fa_a1 fa_a2 fa_a3 fa_a4 fa_a5 fa_a6 fa_a7
+          fa_b0 fa_b1 fa_b2 fa_b3 fa_b4 fa_b5 fa_b6 fa_b7 fa_ci
+          fa_s0 fa_s1 fa_s2 fa_s3 fa_s4 fa_s5 fa_s6 fa_s7 fa_co vdd 0 rca8_fa
xfa_load   fa_s0 fa_s1 fa_s2 fa_s3 fa_s4 fa_s5 fa_s6 fa_s7 fa_co vload loads

xabc_drive vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv 0 0 0 0 0 0 0 0 launch
+          abc_a0 abc_a1 abc_a2 abc_a3 abc_a4 abc_a5 abc_a6 abc_a7
+          abc_b0 abc_b1 abc_b2 abc_b3 abc_b4 abc_b5 abc_b6 abc_b7 abc_ci vdrv drivers
xabc       abc_a0 abc_a1 abc_a2 abc_a3 abc_a4 abc_a5 abc_a6 abc_a7
+          abc_b0 abc_b1 abc_b2 abc_b3 abc_b4 abc_b5 abc_b6 abc_b7 abc_ci
+          abc_s0 abc_s1 abc_s2 abc_s3 abc_s4 abc_s5 abc_s6 abc_s7 abc_co vdd 0 kit_rca8_abc
xabc_load  abc_s0 abc_s1 abc_s2 abc_s3 abc_s4 abc_s5 abc_s6 abc_s7 abc_co vload loads

xmux_drive vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv 0 0 0 0 0 0 0 0 launch
+          mux_a0 mux_a1 mux_a2 mux_a3 mux_a4 mux_a5 mux_a6 mux_a7
+          mux_b0 mux_b1 mux_b2 mux_b3 mux_b4 mux_b5 mux_b6 mux_b7 mux_ci vdrv drivers
xmux       mux_a0 mux_a1 mux_a2 mux_a3 mux_a4 mux_a5 mux_a6 mux_a7
+          mux_b0 mux_b1 mux_b2 mux_b3 mux_b4 mux_b5 mux_b6 mux_b7 mux_ci
+          mux_s0 mux_s1 mux_s2 mux_s3 mux_s4 mux_s5 mux_s6 mux_s7 mux_co vdd 0 kit_rca8_mux
xmux_load  mux_s0 mux_s1 mux_s2 mux_s3 mux_s4 mux_s5 mux_s6 mux_s7 mux_co vload loads

* rca8_hx has no carry in, so a0 launches its ripple, with a1 to a7 high and
* b = 0x01. Bit 0 then carries a0, and bits 1 to 7 propagate it. Its CI pin
* is driven low.
xhx_drive  launch vdrv vdrv vdrv vdrv vdrv vdrv vdrv vdrv 0 0 0 0 0 0 0 0
+          hx_a0 hx_a1 hx_a2 hx_a3 hx_a4 hx_a5 hx_a6 hx_a7
+          hx_b0 hx_b1 hx_b2 hx_b3 hx_b4 hx_b5 hx_b6 hx_b7 hx_ci vdrv drivers
xhx        hx_a0 hx_a1 hx_a2 hx_a3 hx_a4 hx_a5 hx_a6 hx_a7
+          hx_b0 hx_b1 hx_b2 hx_b3 hx_b4 hx_b5 hx_b6 hx_b7 hx_ci
+          hx_s0 hx_s1 hx_s2 hx_s3 hx_s4 hx_s5 hx_s6 hx_s7 hx_co vdd 0 rca8_hx
xhx_load   hx_s0 hx_s1 hx_s2 hx_s3 hx_s4 hx_s5 hx_s6 hx_s7 hx_co vload loads

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
* The launching input rises at rise_at and falls one hold later. A hold is
* twice the slowest ripple (3.0 ns, rca8_fa at slow_1p08V_m40C), and a 10 ns
* hold moves no ripple by more than 2.5 ps.
.param ramp    = 50p
.param hold    = 6n
.param rise_at = 1n
.param fall_at = {rise_at+hold}
.param stop_at = {fall_at+hold}

vdd   vdd   0 {vdd}
vdrv  vdrv  0 {vdd}
vload vload 0 {vdd}

vlaunch launch 0 pwl(0 0 {rise_at-ramp/2} 0 {rise_at+ramp/2} {vdd} {fall_at-ramp/2} {vdd} {fall_at+ramp/2} 0)

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
* Measures are named after the launching edge, so S7 falls in the rise hold.
* The last mid-rail crossing in each hold is taken, so a glitch that crosses
* and returns is not read as the ripple. Levels are read at the end of every
* state to show that each output settled on its rail.
.param half = {vdd/2}

.meas tran fa_ci_rise_at    when v(fa_ci)=half   rise=last from={rise_at} to={fall_at}
.meas tran fa_co_rise_at    when v(fa_co)=half   rise=last from={rise_at} to={fall_at}
.meas tran fa_s7_rise_at    when v(fa_s7)=half   fall=last from={rise_at} to={fall_at}
.meas tran fa_ci_fall_at    when v(fa_ci)=half   fall=last from={fall_at} to={stop_at}
.meas tran fa_co_fall_at    when v(fa_co)=half   fall=last from={fall_at} to={stop_at}
.meas tran fa_s7_fall_at    when v(fa_s7)=half   rise=last from={fall_at} to={stop_at}
.meas tran fa_co_idle       find v(fa_co)        at={rise_at-ramp}
.meas tran fa_s7_idle       find v(fa_s7)        at={rise_at-ramp}
.meas tran fa_co_risen      find v(fa_co)        at={fall_at-ramp}
.meas tran fa_s7_risen      find v(fa_s7)        at={fall_at-ramp}
.meas tran fa_co_fallen     find v(fa_co)        at={stop_at-ramp}
.meas tran fa_s7_fallen     find v(fa_s7)        at={stop_at-ramp}

.meas tran hx_a0_rise_at    when v(hx_a0)=half   rise=last from={rise_at} to={fall_at}
.meas tran hx_co_rise_at    when v(hx_co)=half   rise=last from={rise_at} to={fall_at}
.meas tran hx_s7_rise_at    when v(hx_s7)=half   fall=last from={rise_at} to={fall_at}
.meas tran hx_a0_fall_at    when v(hx_a0)=half   fall=last from={fall_at} to={stop_at}
.meas tran hx_co_fall_at    when v(hx_co)=half   fall=last from={fall_at} to={stop_at}
.meas tran hx_s7_fall_at    when v(hx_s7)=half   rise=last from={fall_at} to={stop_at}
.meas tran hx_co_idle       find v(hx_co)        at={rise_at-ramp}
.meas tran hx_s7_idle       find v(hx_s7)        at={rise_at-ramp}
.meas tran hx_co_risen      find v(hx_co)        at={fall_at-ramp}
.meas tran hx_s7_risen      find v(hx_s7)        at={fall_at-ramp}
.meas tran hx_co_fallen     find v(hx_co)        at={stop_at-ramp}
.meas tran hx_s7_fallen     find v(hx_s7)        at={stop_at-ramp}

.meas tran abc_ci_rise_at   when v(abc_ci)=half  rise=last from={rise_at} to={fall_at}
.meas tran abc_co_rise_at   when v(abc_co)=half  rise=last from={rise_at} to={fall_at}
.meas tran abc_s7_rise_at   when v(abc_s7)=half  fall=last from={rise_at} to={fall_at}
.meas tran abc_ci_fall_at   when v(abc_ci)=half  fall=last from={fall_at} to={stop_at}
.meas tran abc_co_fall_at   when v(abc_co)=half  fall=last from={fall_at} to={stop_at}
.meas tran abc_s7_fall_at   when v(abc_s7)=half  rise=last from={fall_at} to={stop_at}
.meas tran abc_co_idle      find v(abc_co)       at={rise_at-ramp}
.meas tran abc_s7_idle      find v(abc_s7)       at={rise_at-ramp}
.meas tran abc_co_risen     find v(abc_co)       at={fall_at-ramp}
.meas tran abc_s7_risen     find v(abc_s7)       at={fall_at-ramp}
.meas tran abc_co_fallen    find v(abc_co)       at={stop_at-ramp}
.meas tran abc_s7_fallen    find v(abc_s7)       at={stop_at-ramp}

.meas tran mux_ci_rise_at   when v(mux_ci)=half  rise=last from={rise_at} to={fall_at}
.meas tran mux_co_rise_at   when v(mux_co)=half  rise=last from={rise_at} to={fall_at}
.meas tran mux_s7_rise_at   when v(mux_s7)=half  fall=last from={rise_at} to={fall_at}
.meas tran mux_ci_fall_at   when v(mux_ci)=half  fall=last from={fall_at} to={stop_at}
.meas tran mux_co_fall_at   when v(mux_co)=half  fall=last from={fall_at} to={stop_at}
.meas tran mux_s7_fall_at   when v(mux_s7)=half  rise=last from={fall_at} to={stop_at}
.meas tran mux_co_idle      find v(mux_co)       at={rise_at-ramp}
.meas tran mux_s7_idle      find v(mux_s7)       at={rise_at-ramp}
.meas tran mux_co_risen     find v(mux_co)       at={fall_at-ramp}
.meas tran mux_s7_risen     find v(mux_s7)       at={fall_at-ramp}
.meas tran mux_co_fallen    find v(mux_co)       at={stop_at-ramp}
.meas tran mux_s7_fallen    find v(mux_s7)       at={stop_at-ramp}

* A 1 TOhm shunt from every node to ground gives the operating point a path where
* gmin and source stepping found none (slow_1p08V_m40C with the hand-wired
* daxel_xorxnor2_1); it draws 1 pA per volt, far below any device current here.
.option rshunt=1e12

* The maximum step is set because ngspice would otherwise take the print step.
* At 20 ps every ripple at slow_1p08V_m40C is within 3.5 ps of that of a 2 ps
* step, in a sixth of the run time.
.tran 20p {stop_at} 0 20p

.end
