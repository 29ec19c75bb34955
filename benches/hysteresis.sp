hysteresis: Schmitt trigger thresholds from DC sweeps, its supply current, and VL from VPD ramps at two slopes
* The ramps load STO as in the pixel with the charging path's Mr gate and the
* delay cell, whose OUT drives the electrode.
* Step rule: each DC sweep crosses 0 to VDD in sweep_steps steps, and the flip
* is then bisected bisect_steps times between the points a step either side of
* it. Each ramp drops from VDD to ramp_top in a tenth of its time, then falls
* to ramp_bottom at its slope, and the largest time step is the fall's time
* over ramp_steps.

* With ngspice's default truncation control the solver can land on the ST's
* other branch within one step, so the charge tolerance is far tighter.
.options trtol=1 chgtol=1e-18 reltol=1e-4
.param sweep_steps = 180
.param bisect_steps = 10
.param ramp_steps = 2000

* VPD slopes of 1 and 30 nA on the pixel's 5.6 pF (V/s)
.param slope_slow = 180
.param slope_fast = 5300

* set again by the control section: STO's branch, the ramp window and slope
.param branch = {vdd}
.param ramp_top = {0.5 * vdd}
.param ramp_bottom = {0.1 * vdd}
.param slope = {slope_slow}

.param ramp_time = {(ramp_top - ramp_bottom) / slope}
.param drop_time = {ramp_time / 10}
.csparam vdd = {vdd}
.csparam sweep_steps = {sweep_steps}
.csparam bisect_steps = {bisect_steps}
.csparam ramp_steps = {ramp_steps}
.csparam slope_fast = {slope_fast}
.csparam ramp_time = {ramp_time}
.csparam stop_time = {drop_time + ramp_time}

* DC sweeps: an ST alone on a supply of its own. Its load in the pixel is
* gates only, so the sweeps leave it out.
vst vst 0 {vdd}
vin in 0 0
xsweep in sweep_out vst 0 schmitt

* Under HSPICE compatibility ngspice solves every DC point afresh rather than
* from the last one, so this nodeset holds each sweep on its branch.
.nodeset v(sweep_out)={branch}

* ramps: an ST loaded as in the pixel
vdd vdd 0 {vdd}
vpd vpd 0 pwl(0 {vdd} {drop_time} {ramp_top} {drop_time + ramp_time} {ramp_bottom})
xst vpd sto vdd 0 schmitt
xcp vdd outi sto vpd 0 charge_path
xdelay sto out outi vdd 0 delay_cell
xload out 0 electrode

.control
set num_threads=1
let half_vdd = 0.5 * vdd
let sweep_step = vdd / sweep_steps

* Figures needed after a reset or a later analysis are copied into these,
* which live in the const plot and so outlast the plot that found them.
let kept_vh = 0
let kept_vl_slow = 0
let kept_idd = 0
let candidates = vector(2)
let below = 0
let above = 0
let middle = 0

* up sweep, STO high: VH and the ST current below it
dc vin 0 $&vdd $&sweep_step
meas dc vh_sweep find v(in) when v(sweep_out)=half_vdd fall=1
let idd = -i(vst)
let candidates[0] = vecmax(idd * (v(in) lt vh_sweep))
let below[0] = vh_sweep - sweep_step
let above[0] = vh_sweep + sweep_step
repeat $&bisect_steps
  let middle[0] = 0.5 * (below + above)
  alter vin dc = $&middle
  op
  if v(sweep_out) gt half_vdd
    let below[0] = middle
    let kept_idd[0] = -i(vst)
  else
    let above[0] = middle
  end
end
let candidates[1] = kept_idd
let vh_v = 0.5 * (below + above)
let kept_vh[0] = vh_v
let idd_rise_max_ua = 1e6 * vecmax(candidates)
print vh_v idd_rise_max_ua

* down sweep, STO low: VL and the ST current between VL and VH
alterparam branch = 0
reset
let down_step = -sweep_step
dc vin $&vdd 0 $&down_step
meas dc vl_sweep find v(in) when v(sweep_out)=half_vdd rise=1
let idd = -i(vst)
let inside = (v(in) gt vl_sweep) and (v(in) lt kept_vh)
let candidates[0] = vecmax(idd * inside)
let idd_fall_mean_ua = 1e6 * mean(idd * inside) / mean(inside)
print idd_fall_mean_ua
let below[0] = vl_sweep - sweep_step
let above[0] = vl_sweep + sweep_step
let kept_idd[0] = 0
repeat $&bisect_steps
  let middle[0] = 0.5 * (below + above)
  alter vin dc = $&middle
  op
  if v(sweep_out) lt half_vdd
    let above[0] = middle
    let kept_idd[0] = -i(vst)
  else
    let below[0] = middle
  end
end
let candidates[1] = kept_idd
let vl_v = 0.5 * (below + above)
let vhys_v = kept_vh - vl_v
let idd_fall_max_ua = 1e6 * vecmax(candidates)
print vl_v vhys_v idd_fall_max_ua

* ramps from 150 mV above the DC VL to 50 mV below it
let top = vl_v + 0.15
let bottom = vl_v - 0.05
alterparam ramp_top = $&top
alterparam ramp_bottom = $&bottom
reset
let step_time = ramp_time / ramp_steps
tran $&step_time $&stop_time 0 $&step_time
meas tran vl_slow_v find v(vpd) when v(sto)=half_vdd rise=1
let kept_vl_slow[0] = vl_slow_v
print vl_slow_v

alterparam slope = $&slope_fast
reset
let step_time = ramp_time / ramp_steps
tran $&step_time $&stop_time 0 $&step_time
meas tran vl_fast_v find v(vpd) when v(sto)=half_vdd rise=1
let vl_shift_mv = 1000 * (kept_vl_slow - vl_fast_v)
print vl_fast_v vl_shift_mv
.endc
.end
