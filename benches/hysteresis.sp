hysteresis: Schmitt trigger thresholds from DC sweeps, its supply current, VL from VPD ramps at two slopes and VH from a ramp at the charging slope
* The ramps load STO as in the pixel with the charging path's Mr gate and the
* delay cell, whose OUT drives the electrode.
* Step rule: each DC sweep crosses 0 to VDD in sweep_steps steps, and the flip
* is then bisected bisect_steps times between the points a step either side of
* it. Each VL ramp drops VPD from VDD to ramp_begin in a tenth of its time,
* then falls to ramp_end at its slope, and the largest time step is the
* fall's time over ramp_steps. The run that finds I0 at VH rises to its
* point in the same way and has the same step. The VH ramp rises straight
* from 0 V to ramp_end at the charging slope, and its largest step is the
* whole rise's time over ramp_steps.

* With ngspice's default truncation control the solver can land on the ST's
* other branch within one step, so the charge tolerance is far tighter.
.options trtol=1 chgtol=1e-18 reltol=1e-4
.param sweep_steps = 180
.param bisect_steps = 10
.param ramp_steps = 2000

* the pixel's C_total, and the VPD slopes of 1 and 30 nA on it (V/s)
.param c_total = 5.6p
.param slope_slow = 180
.param slope_fast = 5300

* set again by the control section: STO's branch, the ramp window, slope and lead
.param branch = {vdd}
.param ramp_rest = {vdd}
.param ramp_begin = {0.5 * vdd}
.param ramp_end = {0.1 * vdd}
.param slope = {slope_slow}

.param ramp_time = {abs(ramp_end - ramp_begin) / slope}
.param lead_time = {ramp_time / 10}
.csparam vdd = {vdd}
.csparam sweep_steps = {sweep_steps}
.csparam bisect_steps = {bisect_steps}
.csparam ramp_steps = {ramp_steps}
.csparam c_total = {c_total}
.csparam slope_fast = {slope_fast}
.csparam ramp_time = {ramp_time}
.csparam stop_time = {lead_time + ramp_time}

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
vpd vpd 0 pwl(0 {ramp_rest} {lead_time} {ramp_begin} {lead_time + ramp_time} {ramp_end})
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
let kept_i0 = 0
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
let vl_begin = vl_v + 0.15
let vl_end = vl_v - 0.05
alterparam ramp_begin = $&vl_begin
alterparam ramp_end = $&vl_end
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

* I0 at VH: VPD is brought up from 0 V as in a VL ramp at 5.3 mV/us, ends 1 mV
* under the DC VH and is held there for half the ramp's time, so STO stays
* on its high branch and OUTI follows it. An op at that VPD could land on
* either branch. STO sits some 20 mV under VDD there, which gives about 5%
* less I0 than both gates at VDD. A charging path of its own at VDD would
* avoid that, but any added device moves the other figures of this deck.
let vh_begin = kept_vh - 0.15
let vh_near = kept_vh - 0.001
alterparam ramp_rest = 0
alterparam ramp_begin = $&vh_begin
alterparam ramp_end = $&vh_near
reset
let step_time = ramp_time / ramp_steps
let hold_end = stop_time + ramp_time / 2
tran $&step_time $&hold_end 0 $&step_time
let last = length(time) - 1
let kept_i0[0] = i(vpd)[last]
let i0_vh_ua = 1e6 * kept_i0
let sto_i0_v = v(sto)[last]
let outi_i0_v = v(outi)[last]
let vh_slope = kept_i0 / c_total
let vh_slope_v_us = 1e-6 * vh_slope
print i0_vh_ua sto_i0_v outi_i0_v vh_slope_v_us

* VH ramp: VPD rises straight from 0 V to 300 mV over the DC VH at I0 over
* C_total. A lead of a tenth of the ramp's time, as in the VL ramps, kicks
* VPD at some 100 V/us and leaves the ST unsettled when it nears VH. The ST
* flips up to 150 mV late on this ramp (feedback devices shrunk, tt, 37 C),
* and a ramp that ends first voids the whole run.
let vh_end = kept_vh + 0.3
let vh_lead = (kept_vh - 0.15) / vh_slope
alterparam ramp_end = $&vh_end
alterparam slope = $&vh_slope
alterparam lead_time = $&vh_lead
reset
let step_time = stop_time / ramp_steps
tran $&step_time $&stop_time 0 $&step_time
meas tran vh_ramp_v find v(vpd) when v(sto)=half_vdd fall=1

* OUTI up to the flip, which the delay cell must hold high
meas tran vh_flip_time when v(sto)=half_vdd fall=1
meas tran outi_least_v min v(outi) from=0 to=$&vh_flip_time
let vh_ramp_shift_mv = 1000 * (vh_ramp_v - kept_vh)
print vh_ramp_v vh_ramp_shift_mv outi_least_v
.endc
.end
