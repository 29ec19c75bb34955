cap: C_total of the pixel from a known current ramping VPD down from VDD, the charging path off
* VPD starts at VDD and i_ramp pulls it down. Above VL the Schmitt trigger
* holds STO low, so Mr and Mx are off and every charge taken from VPD comes
* off C_total. C is i_ramp times the time between the falling crossings of
* v_high and v_low over their difference. The run stops when VPD reaches
* v_end, just above the highest VH of the corners, or at c_bound.
* Step rule: the largest time step is the time of a ramp on c_bound from VDD
* to v_end over ramp_steps.
.param i_ramp = 30n
.param v_high = 1.6
.param v_low = 1.0
.param v_end = 0.95
.param c_bound = 8p
.param ramp_steps = 2000
.param stop_time = {c_bound * (vdd - v_end) / i_ramp}
.csparam i_ramp = {i_ramp}
.csparam v_high = {v_high}
.csparam v_low = {v_low}
.csparam v_end = {v_end}
.csparam stop_time = {stop_time}
.csparam ramp_steps = {ramp_steps}

vdd vdd 0 {vdd}
iramp vpd 0 {i_ramp}
xpix vdd 0 out vpd pfm_pixel
xload out 0 electrode
.ic v(vpd)={vdd}

.control
set num_threads=1
save vpd
let max_step = stop_time / ramp_steps
stop when v(vpd) < $&v_end
tran $&max_step $&stop_time 0 $&max_step
meas tran t_high when v(vpd)=$&v_high fall=1
meas tran t_low when v(vpd)=$&v_low fall=1
let c_total_pf = 1e12 * i_ramp * (t_low - t_high) / (v_high - v_low)
let vpd_end_v = v(vpd)[length(v(vpd)) - 1]
print c_total_pf vpd_end_v
.endc
.end
