loop_overshoot_scan: the schematic loop's VPD maximum against the ST's DC VH over a set of Mx and Mr sizes
* Design scan for the headroom attempts at 1.6 V (doc/attempts/headroom_1v6_*.md).
* The Schmitt trigger, delay cell, photodiode and MiM array are the schematic
* netlists of make netlist (variants/base.yaml); Mx and Mr are kit
* nfet_01v8_lvt devices whose sizes the control section sets. A second ST on a
* supply of its own gives the DC VH from a sweep up in 1800 steps. Each size
* set runs Iph = 1 nA for 6 periods of the target pixel (340 Hz/nA) at a
* maximum step of T / 2000, with the loop bench's solver options, and prints
* the highest VPD over the 4 periods after the first rising OUT less VH, and k.
* At 30 nA the maximum of the first size sets came within 1 mV of the 1 nA one.
* The corner and temperature are fs, 37 C, where the drawn loop's maximum lies
* furthest above VH. The records also quote sf, 27 C, where it lies lowest:
*   sed 's/spice fs$/spice sf/; s/^.temp 37/.temp 27/' benches/design/loop_overshoot_scan.sp > build/sf.sp
* Schematic only: the drawn cells' maxima differ by up to 25 mV, so the scan
* ranks sizes and the attempts measure them.
* Run from the project root after make netlist: ngspice -b benches/design/loop_overshoot_scan.sp
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice fs
.temp 37
.options trtol=1 chgtol=1e-18 reltol=1e-4
.include build/spice/schmitt.spice
.include build/spice/delay_cell.spice
.include build/spice/photodiode.spice
.include build/spice/mim_array.spice
.include benches/electrode.sp

.param wx = 4 lx = 0.5 wr = 2.2 lr = 1.5

vdd vdd 0 1.8
xst vpd sto vdd 0 schmitt
xmx vdd outi mid 0 sky130_fd_pr__nfet_01v8_lvt w={wx} l={lx}
xmr mid sto vpd 0 sky130_fd_pr__nfet_01v8_lvt w={wr} l={lr}
xdelay sto out outi vdd 0 delay_cell
xpd vpd 0 photodiode
xmim vpd 0 mim_array
iph vpd 0 1n
xload out 0 electrode
.ic v(vpd)=1.0

vst vst 0 1.8
vin in 0 0
xsweep in sweep_out vst 0 schmitt

.control
set num_threads=1
save vpd out in sweep_out
* kept in the const plot, which outlasts each analysis's own
let kept_vh = 0
let iph_value = 0
let period = 0
let step_time = 0
let stop_time = 0
dc vin 0 1.8 1m
meas dc vh find v(in) when v(sweep_out)=0.9 fall=1
let kept_vh[0] = vh
destroy
* size sets: Mx W, Mx L, Mr W, Mr L (um)
compose wxs values 4 4 4 8 4 4 4 4 4 4 8 8 8 8 8 8 8 16 16 16 16 16 16 16 16
compose lxs values 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5
compose wrs values 2.2 4.4 6.6 4.4 2.2 4.4 6.6 8.8 5 6.6 4.4 5.5 6.6 3.3 4.4 3.3 4.4 3.3 4.4 4.8 5.3 5.5 6 6.6 3.3
compose lrs values 1.5 1.5 1.5 1.5 0.8 0.8 0.8 0.8 0.4 0.5 0.5 0.5 0.5 0.8 0.8 1 1 1 1 1.1 1.2 1.25 1.35 1.5 1.5
let count = length(wxs)
let index = 0
while index < count
  let mx_w = wxs[index]
  let mx_l = lxs[index]
  let mr_w = wrs[index]
  let mr_l = lrs[index]
  alterparam wx = $&mx_w
  alterparam lx = $&mx_l
  alterparam wr = $&mr_w
  alterparam lr = $&mr_l
  reset
  foreach iph_na 1
    let iph_value[0] = $iph_na * 1e-9
    alter iph dc = $&iph_value
    let period[0] = 1 / (340e9 * iph_value)
    let step_time[0] = period / 2000
    let stop_time[0] = 6 * period
    tran $&step_time $&stop_time 0 $&step_time
    meas tran first when v(out)=0.9 rise=1
    meas tran last when v(out)=0.9 rise=5
    meas tran vpd_max max v(vpd) from=$&first to=$&last
    let over_mv = 1000 * (vpd_max - kept_vh)
    let k = 4 / (last - first) / iph_value * 1e-9
    echo "mx $&mx_w/$&mx_l mr $&mr_w/$&mr_l iph $iph_na nA vh $&kept_vh vpd_max $&vpd_max over_mv $&over_mv k $&k"
    destroy
  end
  let index = index + 1
end
.endc
.end
