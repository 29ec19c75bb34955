* The schematic loop of variants/base.yaml for the loop_step decks: the Schmitt trigger,
* charging path, delay cell, photodiode and the 7 x 10 stacked MiM array as written by
* make netlist, an ideal Iph from VPD and OUT into the electrode. The decks set iph.
.include build/spice/schmitt.spice
.include build/spice/charge_path.spice
.include build/spice/delay_cell.spice
.include build/spice/photodiode.spice
.include build/spice/mim_w4p2_l4p2_r7_c10_stacked.spice
.include benches/electrode.sp

vdd vdd 0 1.8
xst vpd sto vdd 0 schmitt
xcp vdd outi sto vpd 0 charge_path
xdc sto out outi vdd 0 delay_cell
xpd vpd 0 photodiode
xmim vpd 0 mim_w4p2_l4p2_r7_c10_stacked
xload out 0 electrode
.ic v(vpd)=1.0
