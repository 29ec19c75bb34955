charge_path_scan: the schematic charging path's 1 uA point and its current near VH over a set of Mx and Mr sizes
* Design scan for the headroom attempts at 1.6 V (doc/attempts/headroom_1v6_*.md).
* Mx and Mr are kit nfet_01v8_lvt devices in series from VDD to VPD, both gates
* at VDD as in the charge bench, and VPD is swept from 0 to VDD in 900 steps.
* For each size set it prints the 1 uA point at 1.6 and 1.8 V and I0 at
* VPD = 0.787 and 0.870 V, the extracted ST's VH at fs, 27 C, 1.6 and 1.8 V.
* The corner is fs, the worst for the headroom; run again with another .lib
* line for the rest. A W of 16 um stands for the drawn cell's two fingers of
* 8 um. Schematic only: the drawn cells of the attempts came out within 5 mV
* of these points. Run from the project root: ngspice -b benches/design/charge_path_scan.sp
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice fs
.temp 27

.param supply = 1.8
.param wx = 4 lx = 0.5 wr = 2.2 lr = 1.5
.param step = {supply / 900}
.csparam step = {step}
.csparam supply = {supply}

vdd vdd 0 {supply}
vpd vpd 0 0
xmx vdd vdd mid 0 sky130_fd_pr__nfet_01v8_lvt w={wx} l={lx}
xmr mid vdd vpd 0 sky130_fd_pr__nfet_01v8_lvt w={wr} l={lr}

.control
set num_threads=1
* size sets: Mx W, Mx L, Mr W, Mr L (um)
compose wxs values 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 4 6 8 8 8 8 8 8 8 8 8 8 8 8 16 16 16 16 16 16 16 16
compose lxs values 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.15 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5
compose wrs values 2.2 3.3 4.4 6.6 8.8 2.2 2.2 2.2 1.1 0.6 3.3 5 4.4 6.6 8.8 8 4.4 5.5 6.6 8.8 10 2.2 6.6 2.2 4.4 3.3 4.4 6.6 8.8 3.3 4.4 2.2 4.4 5.5 6.6 3.3 4.4 4.8 5.3 5.5 6 6.6 3.3
compose lrs values 1.5 1.5 1.5 1.5 1.5 1 0.8 0.5 0.5 0.15 0.3 0.4 0.8 0.8 0.8 0.6 0.5 0.5 0.5 0.5 0.5 1.5 0.5 1.5 1.5 0.8 0.8 0.8 0.8 1 1 0.5 0.5 0.5 0.5 1 1 1.1 1.2 1.25 1.35 1.5 1.5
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
  foreach vdd_now 1.6 1.8
    alterparam supply = $vdd_now
    reset
    let sweep_step = $vdd_now / 900
    dc vpd 0 $vdd_now $&sweep_step
    let i0 = i(vpd)
    meas dc point find v(vpd) when i0=1e-6 fall=1
    meas dc i_low find i0 at=0.787
    meas dc i_high find i0 at=0.870
    let i_low_ua = 1e6 * i_low
    let i_high_ua = 1e6 * i_high
    echo "vdd $vdd_now mx $&mx_w/$&mx_l mr $&mr_w/$&mr_l point $&point i0_0p787_ua $&i_low_ua i0_0p870_ua $&i_high_ua"
    destroy
  end
  let index = index + 1
end
.endc
.end
