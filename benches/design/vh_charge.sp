vh_charge: VH on a ramp at the charging slope against C_total charged through the charging path, schematic, tt 27 C
* A second estimate for the hysteresis bench's VH ramp, on the schematic cells.
* I0 is taken here with both gates of a charging path of its own at VDD and
* VPD at the DC VH. The ramp copy rises straight from 0 V at I0 / C_total, as
* in the bench. The charge copy is the pixel's charge without Iph: C_total
* from 0 V through the charging path, with STO and OUTI as in the pixel.
* Each shift is the VPD at which STO falls through VDD/2, less the DC VH, and
* charge_max_shift_mv is the charge copy's VPD maximum less the DC VH. The
* largest time step is the rise's time over rise_steps, a quarter of the
* bench's step.
* Run from the project root after make netlist: ngspice -b benches/design/vh_charge.sp
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include build/spice/schmitt.spice
.include build/spice/charge_path.spice
.include build/spice/delay_cell.spice
.include benches/electrode.sp
.temp 27
* the ST's flips need a tight charge tolerance, or the solver jumps branches inside one step
.options trtol=1 chgtol=1e-18 reltol=1e-4
.param c_total = 5.6p
.param rise_steps = 8000

* set again by the control section
.param slope = 3e6
.param rise_end = 1
.param rise_time = {rise_end / slope}
.csparam c_total = {c_total}
.csparam rise_steps = {rise_steps}
.csparam rise_time = {rise_time}

* DC VH: an ST alone, swept up from 0 V in 0.1 mV steps. Outside signoff's
* HSPICE compatibility each DC point starts from the last, so the sweep
* stays on the high branch up to the flip.
vst vst 0 1.8
vin in 0 0
xsweep in sweep_out vst 0 schmitt

* I0 with both gates at VDD
vdd vdd 0 1.8
vcharge charge 0 0
xcharge vdd vdd vdd charge 0 charge_path

* ramp copy
vramp ramp 0 pwl(0 0 {rise_time} {rise_end})
xst_ramp ramp sto_ramp vdd 0 schmitt
xcp_ramp vdd outi_ramp sto_ramp ramp 0 charge_path
xdelay_ramp sto_ramp out_ramp outi_ramp vdd 0 delay_cell
xload_ramp out_ramp 0 electrode

* charge copy
xst vpd sto vdd 0 schmitt
xcp vdd outi sto vpd 0 charge_path
xdelay sto out outi vdd 0 delay_cell
xload out 0 electrode
cpd vpd 0 {c_total}
.ic v(vpd)=0

.control
set num_threads=1
* set in the const plot, so that they outlast the analyses below
let kept_vh = 0
let kept_i0 = 0
dc vin 0 1.2 1e-4
meas dc vh_dc_v find v(in) when v(sweep_out)=0.9 fall=1
let kept_vh[0] = vh_dc_v
alter vcharge dc = $&kept_vh
op
let kept_i0[0] = i(vcharge)
let dc_vh_v = kept_vh
let i0_vdd_ua = 1e6 * kept_i0
let slope_v_us = 1e-6 * kept_i0 / c_total
print dc_vh_v i0_vdd_ua slope_v_us

* ramp from 0 V to 150 mV over VH at I0 / C_total
let rise = kept_vh + 0.15
let ramp_slope = kept_i0 / c_total
alterparam rise_end = $&rise
alterparam slope = $&ramp_slope
reset
alter vcharge dc = 0
let step_time = rise_time / rise_steps
tran $&step_time $&rise_time 0 $&step_time
meas tran vh_ramp_v find v(ramp) when v(sto_ramp)=0.9 fall=1
meas tran vh_charge_v find v(vpd) when v(sto)=0.9 fall=1
meas tran vpd_max_v max v(vpd)
let dv = deriv(v(vpd))
meas tran charge_slope find dv when v(vpd)=$&kept_vh rise=1
meas tran sto_at_vh_v find v(sto) when v(vpd)=$&kept_vh rise=1
let charge_slope_v_us = 1e-6 * charge_slope
let ramp_shift_mv = 1000 * (vh_ramp_v - kept_vh)
let charge_shift_mv = 1000 * (vh_charge_v - kept_vh)
let charge_max_shift_mv = 1000 * (vpd_max_v - kept_vh)
print ramp_shift_mv charge_shift_mv charge_max_shift_mv charge_slope_v_us sto_at_vh_v
.endc
.end
