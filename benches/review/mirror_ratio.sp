mirror_ratio: a 7:10 pfet mirror read both ways, schematic, tt 27 C
* Case 1 of the second plan review. The sunlight mirror wants 10 input and
* 7 output units (gain 0.7). Read like 1:7 it gets 7 input and 10 output
* units. Iin = 20 nA out of the diode side, outputs held at 0.5 V.
* Run from the project root: ngspice -b benches/review/mirror_ratio.sp
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.temp 27
vdd vdd 0 1.8

* intended: 10 input units, 7 output units
iin_a ga 0 20n
xia0 ga ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xia1 ga ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xia2 ga ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xia3 ga ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xia4 ga ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xia5 ga ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xia6 ga ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xia7 ga ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xia8 ga ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xia9 ga ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
vout_a out_a 0 0.5
xoa0 out_a ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xoa1 out_a ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xoa2 out_a ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xoa3 out_a ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xoa4 out_a ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xoa5 out_a ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xoa6 out_a ga vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4

* inverted: 7 input units, 10 output units
iin_b gb 0 20n
xib0 gb gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xib1 gb gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xib2 gb gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xib3 gb gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xib4 gb gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xib5 gb gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xib6 gb gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
vout_b out_b 0 0.5
xob0 out_b gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xob1 out_b gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xob2 out_b gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xob3 out_b gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xob4 out_b gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xob5 out_b gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xob6 out_b gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xob7 out_b gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xob8 out_b gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4
xob9 out_b gb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4

.control
set num_threads=1
op
let gain_intended = i(vout_a) / 20n
let gain_inverted = i(vout_b) / 20n
let err_inverted_pct = 100 * (gain_inverted / 0.7 - 1)
print gain_intended gain_inverted err_inverted_pct
.endc
.end
