st_feedback_shrunk: Schmitt trigger thresholds as drawn and with M3 and M6 cut to 0.42 um wide, schematic, tt 27 C
* Design review DR4. Two copies of the Schmitt trigger of variants/base.yaml:
* one at its own sizes (straight) and one with the feedback devices M3 and M6
* narrowed to 0.42 um and lengthened to fault_m3_l and fault_m6_l, as the
* planted fault does.
* Each input falls from VDD to VSS and rises back in ramp_steps steps of
* step_time each way (0.05 mV/us), slow enough to read the DC thresholds: a
* ramp four times slower moves no figure by more than 0.2 mV. A DC sweep is no
* use here, because ngspice restarts from gmin stepping at nearly every point
* and lands on the other branch.
* Run from the project root: ngspice -b benches/review/st_feedback_shrunk.sp
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.temp 27
.options trtol=1 chgtol=1e-18 reltol=1e-4
.param fault_m3_l = 1.6
.param fault_m6_l = 0.8
.param step_time = 1u
.param ramp_steps = 36000
.param ramp = {ramp_steps * step_time}
.csparam step_time = {step_time}
.csparam stop_time = {2 * ramp}

vdd vdd 0 1.8
vin in 0 pwl(0 1.8 {ramp} 0 {2 * ramp} 1.8)

* straight: the sizes of variants/base.yaml
xm1 x in 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xm2 out in x 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xm3 vdd out x 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.5
xm4 y in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2
xm5 out in y vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5
xm6 0 out y vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5

* shrunk: M3 and M6 of the planted fault
xs1 xs in 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xs2 outs in xs 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xs3 vdd outs xs 0 sky130_fd_pr__nfet_01v8 w=0.42 l={fault_m3_l}
xs4 ys in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2
xs5 outs in ys vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5
xs6 0 outs ys vdd sky130_fd_pr__pfet_01v8 w=0.42 l={fault_m6_l}

.control
set num_threads=1
tran $&step_time $&stop_time 0 $&step_time
meas tran straight_vl_v find v(in) when v(out)=0.9 rise=1
meas tran straight_vh_v find v(in) when v(out)=0.9 fall=1
meas tran shrunk_vl_v find v(in) when v(outs)=0.9 rise=1
meas tran shrunk_vh_v find v(in) when v(outs)=0.9 fall=1
let straight_vhys_v = straight_vh_v - straight_vl_v
let shrunk_vhys_v = shrunk_vh_v - shrunk_vl_v
print straight_vh_v straight_vl_v straight_vhys_v
print shrunk_vh_v shrunk_vl_v shrunk_vhys_v
.endc
.end
