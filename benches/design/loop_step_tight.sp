loop_step_tight: the schematic loop with the loop bench's truncation tolerances
* Four periods of the schematic loop at Iph = 1 nA are measured after the
* first, at a maximum step of T/1000 and T/4000 (T at 340 Hz/nA), tt 27 C.
* Run from the project root after make netlist: ngspice -b benches/design/loop_step_tight.sp
.lib $PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.include benches/design/loop_schematic.inc
.temp 27
iph vpd 0 1n
.options trtol=1 chgtol=1e-18 reltol=1e-4
.csparam coarse = {1 / 340 / 1000}
.csparam fine = {1 / 340 / 4000}
.csparam stop_time = {5.6 / 340}

.control
set num_threads=1
let k = vector(2)
let spread = vector(2)
let run = 0
foreach step $&coarse $&fine
  tran $step $&stop_time 0 $step
  meas tran r1 when v(out)=0.9 rise=1
  meas tran r2 when v(out)=0.9 rise=2
  meas tran r3 when v(out)=0.9 rise=3
  meas tran r4 when v(out)=0.9 rise=4
  meas tran r5 when v(out)=0.9 rise=5
  let periods = vector(4)
  let periods[0] = r2 - r1
  let periods[1] = r3 - r2
  let periods[2] = r4 - r3
  let periods[3] = r5 - r4
  let k[run] = 4 / (r5 - r1)
  let spread[run] = 100 * (maximum(periods) - minimum(periods)) / mean(periods)
  let run = run + 1
  destroy
end
let k_coarse = k[0]
let k_fine = k[1]
let spread_coarse_pct = spread[0]
let spread_fine_pct = spread[1]
print k_coarse k_fine spread_coarse_pct spread_fine_pct
.endc
.end
