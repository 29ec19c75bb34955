front_end_sense: which way a pfet mirror output drives VPD, schematic, tt 27 C
* Case 2 of the second plan review. A 1:7 pfet mirror takes 10 nA of
* photocurrent out of its diode side. Its output drives a 1 pF node that
* stands for VPD, once straight (the plan) and once through a 1:1 nfet
* mirror (the fix). The pixel needs VPD pulled down to VL.
* Run from the project root: ngspice -b benches/review/front_end_sense.sp
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.temp 27
vdd vdd 0 1.8

* straight: pfet mirror output on VPD
iph_a ga 0 10n
xia ga ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xoa0 vpd_a ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xoa1 vpd_a ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xoa2 vpd_a ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xoa3 vpd_a ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xoa4 vpd_a ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xoa5 vpd_a ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xoa6 vpd_a ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
cvpd_a vpd_a 0 1p

* fixed: pfet mirror output into a 1:1 nfet mirror that sinks from VPD
iph_b gb 0 10n
xib gb gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xob0 gn gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xob1 gn gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xob2 gn gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xob3 gn gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xob4 gn gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xob5 gn gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xob6 gn gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xnin gn gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
xnout vpd_b gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4
cvpd_b vpd_b 0 1p

.ic v(vpd_a)=1.2 v(vpd_b)=1.2
.control
set num_threads=1
tran 1u 20u uic
let straight_dv = v(vpd_a)[length(v(vpd_a)) - 1] - 1.2
let fixed_dv = v(vpd_b)[length(v(vpd_b)) - 1] - 1.2
print straight_dv fixed_dv
.endc
.end
