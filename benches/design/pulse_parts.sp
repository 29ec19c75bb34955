pulse_parts: the OUT pulse of the schematic pixel at 30 nA split at the edges of STO, tt 27 C
* A second look at the hand pulse of pallet_pixel.analysis.pixel_hand, which
* builds T_pulse from T_wait, Td_r, Td_f, the charge and STO's fall. The deck
* runs the whole pixel of make netlist with the models that signoff uses, and
* takes the second period's edges at VDD/2. charge_ns runs from OUTI rising to
* STO falling, so it holds the charge and the flip at VH, and sto_mean_v is
* STO, Mr's gate, averaged over that time. The largest time step is
* T / step_div of a 340 Hz/nA pixel.
* Run from the project root after make netlist: ngspice -b benches/design/pulse_parts.sp
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/spice/pfm_pixel.spice
.include benches/electrode.sp
.temp 27
* the ST's flips need a tight charge tolerance, or the solver jumps branches inside one step
.options trtol=1 chgtol=1e-18 reltol=1e-4
.param step_div = 20000
.csparam step_div = {step_div}

vdd vdd 0 1.8
iph vpd 0 30n
xpix vdd 0 out vpd pfm_pixel
xload out 0 electrode
.ic v(vpd)=1

.control
set num_threads=1
save vpd out xpix.sto xpix.outi
let period = 1 / (340e9 * 30e-9)
let step = period / step_div
let stop = 3.5 * period
tran $&step $&stop 0 $&step
meas tran sto_up when v(xpix.sto)=0.9 rise=2
meas tran sto_down when v(xpix.sto)=0.9 fall=2
meas tran outi_up when v(xpix.outi)=0.9 rise=2
meas tran out_up when v(out)=0.9 rise=2
meas tran out_down when v(out)=0.9 fall=2
meas tran out_next when v(out)=0.9 rise=3
meas tran sto_mean avg v(xpix.sto) from=outi_up to=sto_down
meas tran vpd_max max v(vpd) from=sto_up to=out_next
meas tran vpd_min min v(vpd) from=out_up to=out_next
let k_30na_hz_per_na = 1 / (out_next - out_up) / 30
let pulse_ns = 1e9 * (out_down - out_up)
let t_wait_ns = 1e9 * (outi_up - sto_up)
let td_r_ns = 1e9 * (out_up - sto_up)
let td_f_ns = 1e9 * (out_down - sto_down)
let charge_ns = 1e9 * (sto_down - outi_up)
let sto_mean_v = sto_mean
print k_30na_hz_per_na pulse_ns t_wait_ns td_r_ns td_f_ns charge_ns sto_mean_v vpd_max vpd_min
.endc
.end
