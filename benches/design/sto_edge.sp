sto_edge: the Schmitt trigger's output edges that the delay bench copies, schematic, tt 27 C
* The Schmitt trigger of variants/base.yaml with STO loaded as in the pixel, by
* the gate of Mr (5.3/1.2) and the delay cell's inverter 1 (M7 0.42/2, M8 1/0.5).
* VPD ramps down through VL and back up through VH at 10 mV/us. rise_ns and
* fall_ns are the 10-90% times of STO, which the delay bench takes as the
* 10-90% part of its linear IN ramps (RISE_STEPS and FALL_STEPS in cells/delay_cell.py).
* Run from the project root: ngspice -b benches/design/sto_edge.sp
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.temp 27
* the ST's flips need a tight charge tolerance, or the solver jumps branches inside one step
.options trtol=1 chgtol=1e-18 reltol=1e-4
.param step_time = 2n
.param ramp_steps = 50000
.param ramp = {ramp_steps * step_time}
.csparam step_time = {step_time}
.csparam stop_time = {2 * ramp}

vdd vdd 0 1.8
vpd vpd 0 pwl(0 1.2 {ramp} 0.2 {2 * ramp} 1.2)

* Schmitt trigger
xm1 x vpd 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xm2 sto vpd x 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5
xm3 vdd sto x 0 sky130_fd_pr__nfet_01v8 w=7.2 l=1.5
xm4 y vpd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2
xm5 sto vpd y vdd sky130_fd_pr__pfet_01v8 w=6 l=0.5
xm6 0 sto y vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5

* loads on STO: Mr at a mid VPD, and inverter 1
vmid mid 0 0.5
xmr vdd sto mid 0 sky130_fd_pr__nfet_01v8_lvt w=5.3 l=1.2
xm7 n1 sto 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2
xm8 n1 sto vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5

.control
set num_threads=1
tran $&step_time $&stop_time 0 $&step_time
meas tran rise10 when v(sto)=0.18 rise=1
meas tran rise90 when v(sto)=1.62 rise=1
meas tran fall90 when v(sto)=1.62 fall=1
meas tran fall10 when v(sto)=0.18 fall=1
let rise_ns = 1e9 * (rise90 - rise10)
let fall_ns = 1e9 * (fall10 - fall90)
print rise_ns fall_ns
.endc
.end
