charge: I0 of the charging path against VPD, both gates at VDD
* Both gates are held at VDD as in the pixel while it charges, and VPD is
* swept from 0 to VDD in sweep_steps steps. I0 is the current into VPD.
.param sweep_steps = 900
.param step = {vdd / sweep_steps}
.csparam vdd = {vdd}
.csparam step = {step}

vdd vdd 0 {vdd}
vpd vpd 0 0
xcp vdd vdd vdd vpd 0 charge_path

.control
set num_threads=1
dc vpd 0 $&vdd $&step
let i0 = i(vpd)
meas dc v_1ua_v find v(vpd) when i0=1e-6 fall=1
meas dc i0_mean avg i0 from=0.30 to=0.87
meas dc i0_0p8 find i0 at=0.8
meas dc i0_0v find i0 at=0
let i0_mean_ua = 1e6 * i0_mean
let i0_0p8_ua = 1e6 * i0_0p8
let i0_0v_ua = 1e6 * i0_0v
print v_1ua_v i0_mean_ua i0_0p8_ua i0_0v_ua
.endc
.end
