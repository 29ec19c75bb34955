st_feedback_shrunk: Schmitt trigger thresholds with M3 and M6 cut to 0.42/16, schematic, tt 27 C
* Design review DR4. The base sizes of variants/base.yaml except for the two
* feedback devices, which the planted fault narrows to 0.42 um and lengthens
* to 16 um. Same slow up and down sweep as benches/hysteresis.sp.
* Run from the project root: ngspice -b benches/review/st_feedback_shrunk.sp
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.temp 27
.param sweep_steps = 4000
.param step_time = 25n
.param sweep = {sweep_steps * step_time}
.param settle = {200 * step_time}
.csparam step_time = {step_time}
.csparam stop_time = {3 * settle + 2 * sweep}

vdd vdd 0 1.8
vin in 0 pwl(0 0 {settle} 0 {settle + sweep} 1.8 {2 * settle + sweep} 1.8
+ {2 * settle + 2 * sweep} 0 {3 * settle + 2 * sweep} 0)

xm1 x in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.8
xm2 out in x 0 sky130_fd_pr__nfet_01v8 w=1 l=0.8
xm3 vdd out x 0 sky130_fd_pr__nfet_01v8 w=0.42 l=16
xm4 y in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5
xm5 out in y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=5
xm6 0 out y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16

.control
set num_threads=1
tran $&step_time $&stop_time 0 $&step_time
meas tran shrunk_vh_v find v(in) when v(out)=0.9 fall=1
meas tran shrunk_vl_v find v(in) when v(out)=0.9 rise=1
let shrunk_vhys_v = shrunk_vh_v - shrunk_vl_v
print shrunk_vh_v shrunk_vl_v shrunk_vhys_v
.endc
.end
