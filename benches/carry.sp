* carry delay of one daxel_fa_1
* ------------------------------------------------------------------------------
* carry.sp : carry delay of daxel_fa_1 inside a chain
* ------------------------------------------------------------------------------

* ------------------------------------------------------------------------------
* Cells
* ------------------------------------------------------------------------------
* The cell under test (xbit) sits as bits 1 to 6 of rca8_fa do. Its CI comes
* from the CO of a daxel_fa_1 and its CO drives the CI of another. Every cell
* has A = 1 and B = 0, and every S is loaded by a kit inverter.
vdd   vdd   0 {vdd}
vdrv  vdrv  0 {vdd}
vload vload 0 {vdd}

xdrive     prev_ci  launch vdrv  0 sg13g2_buf_1
xprev      vdrv 0   prev_ci ci       prev_s vdd 0 daxel_fa_1
xbit       vdrv 0   ci      co       s      vdd 0 daxel_fa_1
xnext      vdrv 0   co      next_co  next_s vdd 0 daxel_fa_1
xprev_load prev_s_n prev_s vload 0 sg13g2_inv_1
xbit_load  s_n      s      vload 0 sg13g2_inv_1
xnext_load next_s_n next_s vload 0 sg13g2_inv_1

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------
.param ramp    = 50p
.param hold    = 3n
.param rise_at = 1n
.param fall_at = {rise_at+hold}
.param stop_at = {fall_at+hold}

vlaunch launch 0 pwl(0 0 {rise_at-ramp/2} 0 {rise_at+ramp/2} {vdd} {fall_at-ramp/2} {vdd} {fall_at+ramp/2} 0)

* ------------------------------------------------------------------------------
* Measures
* ------------------------------------------------------------------------------
.param half = {vdd/2}

.meas tran carry_ci_rise_at when v(ci)=half rise=last from={rise_at} to={fall_at}
.meas tran carry_co_rise_at when v(co)=half rise=last from={rise_at} to={fall_at}
.meas tran carry_ci_fall_at when v(ci)=half fall=last from={fall_at} to={stop_at}
.meas tran carry_co_fall_at when v(co)=half fall=last from={fall_at} to={stop_at}
.meas tran carry_co_idle    find v(co)      at={rise_at-ramp}
.meas tran carry_co_risen   find v(co)      at={fall_at-ramp}
.meas tran carry_co_fallen  find v(co)      at={stop_at-ramp}

* The maximum step is set because ngspice would otherwise take the print step.
* At 2 ps this deck stops with 'timestep too small' on its last point, and
* 5 ps is within 0.1 ps of a 1 ps step.
.tran 5p {stop_at} 0 5p

.end
