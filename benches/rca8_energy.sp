* rca8_energy bench of the Daxel and kit adders
* ------------------------------------------------------------------------------
* rca8_energy.sp : energy per addition of four 8-bit ripple adders
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Adders and stimulus
* ------------------------------------------------------------------------------
.include rca8.inc
.include rca8_stimulus.inc

* ------------------------------------------------------------------------------
* Drivers and loads
* ------------------------------------------------------------------------------
.subckt rca8_drivers in_a0 in_a1 in_a2 in_a3 in_a4 in_a5 in_a6 in_a7
+ in_b0 in_b1 in_b2 in_b3 in_b4 in_b5 in_b6 in_b7 in_ci
+ a0 a1 a2 a3 a4 a5 a6 a7 b0 b1 b2 b3 b4 b5 b6 b7 ci vdd vss
xa0 a0 in_a0 vdd vss sg13g2_buf_1
xa1 a1 in_a1 vdd vss sg13g2_buf_1
xa2 a2 in_a2 vdd vss sg13g2_buf_1
xa3 a3 in_a3 vdd vss sg13g2_buf_1
xa4 a4 in_a4 vdd vss sg13g2_buf_1
xa5 a5 in_a5 vdd vss sg13g2_buf_1
xa6 a6 in_a6 vdd vss sg13g2_buf_1
xa7 a7 in_a7 vdd vss sg13g2_buf_1
xb0 b0 in_b0 vdd vss sg13g2_buf_1
xb1 b1 in_b1 vdd vss sg13g2_buf_1
xb2 b2 in_b2 vdd vss sg13g2_buf_1
xb3 b3 in_b3 vdd vss sg13g2_buf_1
xb4 b4 in_b4 vdd vss sg13g2_buf_1
xb5 b5 in_b5 vdd vss sg13g2_buf_1
xb6 b6 in_b6 vdd vss sg13g2_buf_1
xb7 b7 in_b7 vdd vss sg13g2_buf_1
xci ci in_ci vdd vss sg13g2_buf_1
.ends rca8_drivers

* the load inverters' outputs are left open
.subckt rca8_loads s0 s1 s2 s3 s4 s5 s6 s7 co vdd vss
xs0 ys0 s0 vdd vss sg13g2_inv_1
xs1 ys1 s1 vdd vss sg13g2_inv_1
xs2 ys2 s2 vdd vss sg13g2_inv_1
xs3 ys3 s3 vdd vss sg13g2_inv_1
xs4 ys4 s4 vdd vss sg13g2_inv_1
xs5 ys5 s5 vdd vss sg13g2_inv_1
xs6 ys6 s6 vdd vss sg13g2_inv_1
xs7 ys7 s7 vdd vss sg13g2_inv_1
xco yco co vdd vss sg13g2_inv_1
.ends rca8_loads

* ------------------------------------------------------------------------------
* Supplies and charge integrators
* ------------------------------------------------------------------------------
* Each integrator copies its supply's current into 1 pF, so its voltage is the
* charge drawn in pC. A 1 F capacitor would sit below the voltage tolerance.
.subckt rca8_charge q vdd_in vdd_out
vsense vdd_in vdd_out 0
fcopy 0 q vsense 1
cstore q 0 1p
.ends rca8_charge

vdd vdd 0 {vdd}

xq_fa       q_fa       vdd add_fa       rca8_charge
xq_drv_fa   q_drv_fa   vdd drv_fa       rca8_charge
xq_hx       q_hx       vdd add_hx       rca8_charge
xq_drv_hx   q_drv_hx   vdd drv_hx       rca8_charge
xq_abc      q_abc      vdd add_abc      rca8_charge
xq_drv_abc  q_drv_abc  vdd drv_abc      rca8_charge
xq_mux      q_mux      vdd add_mux      rca8_charge
xq_drv_mux  q_drv_mux  vdd drv_mux      rca8_charge
xq_drv_none q_drv_none vdd drv_none     rca8_charge
vload load 0 {vdd}

.ic v(q_fa)=0 v(q_drv_fa)=0 v(q_hx)=0 v(q_drv_hx)=0 v(q_abc)=0 v(q_drv_abc)=0
+ v(q_mux)=0 v(q_drv_mux)=0 v(q_drv_none)=0

* ------------------------------------------------------------------------------
* Adders under test
* ------------------------------------------------------------------------------
xdrv_fa in_a0 in_a1 in_a2 in_a3 in_a4 in_a5 in_a6 in_a7
+ in_b0 in_b1 in_b2 in_b3 in_b4 in_b5 in_b6 in_b7 in_ci
+ fa_a0 fa_a1 fa_a2 fa_a3 fa_a4 fa_a5 fa_a6 fa_a7
+ fa_b0 fa_b1 fa_b2 fa_b3 fa_b4 fa_b5 fa_b6 fa_b7 fa_ci
+ drv_fa 0 rca8_drivers
xfa fa_a0 fa_a1 fa_a2 fa_a3 fa_a4 fa_a5 fa_a6 fa_a7
+ fa_b0 fa_b1 fa_b2 fa_b3 fa_b4 fa_b5 fa_b6 fa_b7 fa_ci
+ fa_s0 fa_s1 fa_s2 fa_s3 fa_s4 fa_s5 fa_s6 fa_s7 fa_co
+ add_fa 0 rca8_fa
xload_fa fa_s0 fa_s1 fa_s2 fa_s3 fa_s4 fa_s5 fa_s6 fa_s7 fa_co load 0 rca8_loads

xdrv_hx in_a0 in_a1 in_a2 in_a3 in_a4 in_a5 in_a6 in_a7
+ in_b0 in_b1 in_b2 in_b3 in_b4 in_b5 in_b6 in_b7 in_ci
+ hx_a0 hx_a1 hx_a2 hx_a3 hx_a4 hx_a5 hx_a6 hx_a7
+ hx_b0 hx_b1 hx_b2 hx_b3 hx_b4 hx_b5 hx_b6 hx_b7 hx_ci
+ drv_hx 0 rca8_drivers
xhx hx_a0 hx_a1 hx_a2 hx_a3 hx_a4 hx_a5 hx_a6 hx_a7
+ hx_b0 hx_b1 hx_b2 hx_b3 hx_b4 hx_b5 hx_b6 hx_b7 hx_ci
+ hx_s0 hx_s1 hx_s2 hx_s3 hx_s4 hx_s5 hx_s6 hx_s7 hx_co
+ add_hx 0 rca8_hx
xload_hx hx_s0 hx_s1 hx_s2 hx_s3 hx_s4 hx_s5 hx_s6 hx_s7 hx_co load 0 rca8_loads

xdrv_abc in_a0 in_a1 in_a2 in_a3 in_a4 in_a5 in_a6 in_a7
+ in_b0 in_b1 in_b2 in_b3 in_b4 in_b5 in_b6 in_b7 in_ci
+ abc_a0 abc_a1 abc_a2 abc_a3 abc_a4 abc_a5 abc_a6 abc_a7
+ abc_b0 abc_b1 abc_b2 abc_b3 abc_b4 abc_b5 abc_b6 abc_b7 abc_ci
+ drv_abc 0 rca8_drivers
xabc abc_a0 abc_a1 abc_a2 abc_a3 abc_a4 abc_a5 abc_a6 abc_a7
+ abc_b0 abc_b1 abc_b2 abc_b3 abc_b4 abc_b5 abc_b6 abc_b7 abc_ci
+ abc_s0 abc_s1 abc_s2 abc_s3 abc_s4 abc_s5 abc_s6 abc_s7 abc_co
+ add_abc 0 kit_rca8_abc
xload_abc abc_s0 abc_s1 abc_s2 abc_s3 abc_s4 abc_s5 abc_s6 abc_s7 abc_co load 0 rca8_loads

xdrv_mux in_a0 in_a1 in_a2 in_a3 in_a4 in_a5 in_a6 in_a7
+ in_b0 in_b1 in_b2 in_b3 in_b4 in_b5 in_b6 in_b7 in_ci
+ mux_a0 mux_a1 mux_a2 mux_a3 mux_a4 mux_a5 mux_a6 mux_a7
+ mux_b0 mux_b1 mux_b2 mux_b3 mux_b4 mux_b5 mux_b6 mux_b7 mux_ci
+ drv_mux 0 rca8_drivers
xmux mux_a0 mux_a1 mux_a2 mux_a3 mux_a4 mux_a5 mux_a6 mux_a7
+ mux_b0 mux_b1 mux_b2 mux_b3 mux_b4 mux_b5 mux_b6 mux_b7 mux_ci
+ mux_s0 mux_s1 mux_s2 mux_s3 mux_s4 mux_s5 mux_s6 mux_s7 mux_co
+ add_mux 0 kit_rca8_mux
xload_mux mux_s0 mux_s1 mux_s2 mux_s3 mux_s4 mux_s5 mux_s6 mux_s7 mux_co load 0 rca8_loads

* The bank without an adder is the drivers' own charge, the same for every
* adder because the stimulus is shared.
xdrv_none in_a0 in_a1 in_a2 in_a3 in_a4 in_a5 in_a6 in_a7
+ in_b0 in_b1 in_b2 in_b3 in_b4 in_b5 in_b6 in_b7 in_ci
+ none_a0 none_a1 none_a2 none_a3 none_a4 none_a5 none_a6 none_a7
+ none_b0 none_b1 none_b2 none_b3 none_b4 none_b5 none_b6 none_b7 none_ci
+ drv_none 0 rca8_drivers

* ------------------------------------------------------------------------------
* Saved vectors
* ------------------------------------------------------------------------------
.save v(q_fa) v(q_drv_fa) v(q_hx) v(q_drv_hx) v(q_abc) v(q_drv_abc) v(q_mux) v(q_drv_mux) v(q_drv_none)
.save v(in_a0) v(in_a1) v(in_a2) v(in_a3) v(in_a4) v(in_a5) v(in_a6) v(in_a7)
+ v(in_b0) v(in_b1) v(in_b2) v(in_b3) v(in_b4) v(in_b5) v(in_b6) v(in_b7) v(in_ci)
.save v(fa_s0) v(fa_s1) v(fa_s2) v(fa_s3) v(fa_s4) v(fa_s5) v(fa_s6) v(fa_s7) v(fa_co)
.save v(hx_s0) v(hx_s1) v(hx_s2) v(hx_s3) v(hx_s4) v(hx_s5) v(hx_s6) v(hx_s7) v(hx_co)
.save v(abc_s0) v(abc_s1) v(abc_s2) v(abc_s3) v(abc_s4) v(abc_s5) v(abc_s6) v(abc_s7) v(abc_co)
.save v(mux_s0) v(mux_s1) v(mux_s2) v(mux_s3) v(mux_s4) v(mux_s5) v(mux_s6) v(mux_s7) v(mux_co)

* ------------------------------------------------------------------------------
* Analysis
* ------------------------------------------------------------------------------
* The maximum step is set because ngspice would otherwise take the print step.
* Halving it from 40 ps moves no energy by more than 2% (doc/energy.rst).
* Gear integration is used because the trapezoidal rule stopped with 'timestep
* too small' at the 131.975 ns edge when the step was halved to 20 ps.
.option method=gear
.param max_step = 40p
.tran 100p 164n 0 {max_step}

.control
run

* Charge of each supply over the 40 vector periods. A period starts 0.1 ns
* before its vector, so the last addition settles inside the window.
foreach supply fa drv_fa hx drv_hx abc drv_abc mux drv_mux drv_none
  meas tran q_{$supply}_start find v(q_{$supply}) at=3.9n
  meas tran q_{$supply}_end find v(q_{$supply}) at=163.9n
  let charge_{$supply} = q_{$supply}_end - q_{$supply}_start
  print charge_{$supply}
end

* inputs and sums on the print grid, for the logic check
linearize v(in_a0) v(in_a1) v(in_a2) v(in_a3) v(in_a4) v(in_a5) v(in_a6) v(in_a7)
+ v(in_b0) v(in_b1) v(in_b2) v(in_b3) v(in_b4) v(in_b5) v(in_b6) v(in_b7) v(in_ci)
+ v(fa_s0) v(fa_s1) v(fa_s2) v(fa_s3) v(fa_s4) v(fa_s5) v(fa_s6) v(fa_s7) v(fa_co)
+ v(hx_s0) v(hx_s1) v(hx_s2) v(hx_s3) v(hx_s4) v(hx_s5) v(hx_s6) v(hx_s7) v(hx_co)
+ v(abc_s0) v(abc_s1) v(abc_s2) v(abc_s3) v(abc_s4) v(abc_s5) v(abc_s6) v(abc_s7) v(abc_co)
+ v(mux_s0) v(mux_s1) v(mux_s2) v(mux_s3) v(mux_s4) v(mux_s5) v(mux_s6) v(mux_s7) v(mux_co)
set wr_singlescale
set wr_vecnames
wrdata sums.txt all
.endc

.end
