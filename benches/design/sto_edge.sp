st edge: STO rise and fall times, VPD ramped slowly through VL and VH, tt 27C
.lib /opt/pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include schmitt.spice
.temp 27
vdd vdd 0 1.8
vpd vpd 0 pwl(0 1.2 100u 0.2 200u 1.2)
xst vpd sto vdd 0 schmitt
* Mr gate load, mid VPD
vmid mid 0 0.5
xmr vdd sto mid 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=2
* delay cell input
xm7 n1 sto 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4
xm8 n1 sto vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=12
.control
set num_threads=1
tran 2n 200u 0 2n
meas tran tr10 when v(sto)=0.18 rise=1
meas tran tr90 when v(sto)=1.62 rise=1
meas tran tf90 when v(sto)=1.62 fall=1
meas tran tf10 when v(sto)=0.18 fall=1
let rise_ns = 1e9*(tr90-tr10)
let fall_ns = 1e9*(tf10-tf90)
print rise_ns fall_ns
meas tran vl find v(vpd) when v(sto)=0.9 rise=1
meas tran vh find v(vpd) when v(sto)=0.9 fall=1
.endc
.end
