hysteresis: Schmitt trigger thresholds from slow up and down sweeps of its input
* Each sweep crosses 0 to VDD in sweep_steps steps of step_time, so the ramp
* is set by a count. The ST alone, OUT unloaded.
.param sweep_steps = 4000
.param step_time = 25n
.param sweep = {sweep_steps * step_time}
.param settle = {200 * step_time}
.csparam step_time = {step_time}
.csparam settle = {settle}
.csparam sweep = {sweep}

vdd vdd 0 {vdd}
vin in 0 pwl(0 0 {settle} 0 {settle + sweep} {vdd} {2 * settle + sweep} {vdd}
+ {2 * settle + 2 * sweep} 0 {3 * settle + 2 * sweep} 0)
xst in out vdd 0 schmitt

.control
set num_threads=1
let stop_time = 3 * settle + 2 * sweep
tran $&step_time $&stop_time 0 $&step_time
let idd = -i(vdd)
let half_vdd = 0.5 * v(vdd)[0]
meas tran vh_v find v(in) when v(out)=half_vdd fall=1
meas tran vl_v find v(in) when v(out)=half_vdd rise=1
let up_from = settle
let up_to = settle + sweep
let down_from = 2 * settle + sweep
let down_to = 2 * settle + 2 * sweep
meas tran idd_peak_up max idd from=$&up_from to=$&up_to
meas tran idd_mean_up avg idd from=$&up_from to=$&up_to
meas tran idd_peak_down max idd from=$&down_from to=$&down_to
meas tran idd_mean_down avg idd from=$&down_from to=$&down_to
meas tran out_low min v(out) from=$&up_to to=$&down_from
meas tran out_high max v(out) from=$&down_to
let vhys_v = vh_v - vl_v
let idd_peak_up_ua = 1e6 * idd_peak_up
let idd_mean_up_ua = 1e6 * idd_mean_up
let idd_peak_down_ua = 1e6 * idd_peak_down
let idd_mean_down_ua = 1e6 * idd_mean_down
let out_swing_v = out_high - out_low
print vh_v vl_v vhys_v
print idd_peak_up_ua idd_mean_up_ua idd_peak_down_ua idd_mean_down_ua
print out_swing_v
.endc
.end
