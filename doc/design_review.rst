Design review
=============

The table below lists the findings of the plan's design review and of a
second review of the plan. Each row gives the case that failed, its severity,
the fix or the reason there is none, and the test or run that covers it. The
design review worked its cases with closed-form estimates and short
schematic ngspice runs, and no requirement of the specification was eased.
The second
review was a reading of the plan and the specification, with nothing
simulated, and both of its cases hold for the plan as written. Where a
covering test is not built yet, the last column names the pending signoff row
that will hold it by its key.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - An osc window of 12 / (100 Hz/nA * Iph) spans 36 periods of a
       300 Hz/nA pixel at any Iph, so the nine points of one run cost about
       315 periods. The 14 osc runs then take 31 to 56 CPU minutes by
       themselves, and CI runs past its 60 minute limit on two cores.
     - fatal
     - The window is now 10 / (300 Hz/nA * Iph), ten periods of the target
       pixel. Each bench is budgeted in periods (the plan, section 7),
       including the mirror, mos_drive and the layout faults that
       re-extract the pixel. The cost of one period is to be measured on the
       extracted pixel.
     - ``.ci/run`` prints the time of each CI step. The osc bench with its new
       window is pending in ``pfm_pixel:spec:oscillation`` and
       ``pfm_pixel:spec:oscillation_100na``, and the timed signoff run of
       the extracted pixel waits for ``pallet-pixel:cell:pfm_pixel``.
   * - DR2
     - The gates of Mx and Mr were on OUT, which carries 10 kOhm and 1 nF.
       With a 1 kOhm driver OUT sags to 1.64 V, and at ss, 37 C the I0 of a
       unit device at VH fell by a factor of 10 to 13 (0.37 uA down to
       37 nA). T_pulse at 30 nA grew from 0.9 to 4.3 us. At fs and 1.6 V the
       pull-up no longer reached VH for Iph of 20 nA and above, and OUT
       stayed high.
     - serious
     - Mr is gated by the ST output (STO) and Mx by OUTI, an unloaded copy
       of the second inverter (the plan, section 1). The charge bench drives
       the gates in the same way as the pixel does, with the electrode on
       OUT.
     - The charging path and the delay cell are drawn, wired by the router
       and signed off in ``signoff/pfm_pixel.toml``. The charge bench
       (``benches/charge.sp``) holds both gates at VDD, as the pixel does
       while it charges, at every corner, 27 and 37 C, and 1.8 and 1.6 V.
       The delay bench loads OUT with the electrode and OUTI with the gate
       of an Mx of the drawn size. Both are in ``doc/results.md``. The
       transfer bench at ss and fs waits for
       ``pallet-pixel:bench:iph_sweep`` and
       ``pallet-pixel:bench:pulse_duty``, oscillation at 100 nA for
       ``pfm_pixel:spec:oscillation_100na``, and the osc row at fs, 1.6 V
       for ``pallet-pixel:review:corner_crossings``.
   * - DR3
     - While charging ran until OUT fell, VPD went past VH by
       I0 * Td_f / C, about 50 mV or 10% of Vhys at tt. At 10 and 30 nA the
       edge-counted period came out 9% longer than
       C * Vhys / Iph + Td_r + T_pulse, so the planned 5% check could not
       pass, and k ended up near 258 Hz/nA against a target of 300 Hz/nA.
     - fatal
     - Charging stops when the ST flips (DR2), which keeps the overshoot
       under 2% of Vhys. The closed form takes dV from the VPD swing of the
       same transfer run, and the static Vhys is set against that swing
       (the plan, section 6).
     - The static Vhys comes from the hysteresis bench, which runs now
       (``vhys_v``). The closed-form period test at tt is pending in
       ``pallet-pixel:proof:closed_form_period``, and the VPD maximum and
       minimum of the transfer bench in ``pallet-pixel:bench:iph_sweep``.
       The gain itself is ``pfm_pixel:spec:gain``.
   * - DR4
     - The planted fault "ST feedback shrunk" narrowed M3 and M6, but both
       were already at the kit minimum of 0.42 um. A narrower device has no
       model and ngspice aborts, which does not count as a catch.
       Lengthening them to 20 um only moved k from 255 to about 390 Hz/nA,
       still inside the 400 Hz/nA limit.
     - fatal
     - M3 and M6 are drawn at least 1 um wide. The fault cuts them to
       0.42 um and lengthens them within the model's 20 um, so Vhys drops
       to about 0.2 V. Once DR2 is in, k goes as 1 / Vhys and rises about
       2.5 times, and the loop must still oscillate. With M3 now nfet
       7.2/1.5 um and M6 pfet 3/0.5 um, the fault cuts M3 to 0.42/1.6 um
       and M6 to 0.42/0.8 um. A schematic run at tt, 27 C (``make review``
       at 9c52f01, deck ``benches/review/st_feedback_shrunk.sp``) read the
       DC thresholds from slow ramps. The drawn sizes gave VH 0.841 V,
       VL 0.329 V and a Vhys of 0.512 V, and the fault VH 0.599 V,
       VL 0.392 V and a Vhys of 0.206 V. On the drawn and extracted cells
       (``make feedback-shrunk``, section "Schmitt trigger with shrunk
       feedback devices" of ``doc/results.md``) the same sizes give a Vhys
       of 0.205 V at 27 C and 0.199 V at 37 C, and the loop still
       oscillates, with k at 1 nA of 656 and 664 Hz/nA at a quarter of the
       loop bench's step (runs at 84a1b9f). At the bench's own step of
       T/2000 the 1 nA point at 27 C does not converge under the fault
       (712.6 Hz/nA, periods spread by 34.8%), so a check that reads this
       point under the fault needs the finer step.
     - The variant loader rejects M3 or M6 narrower than 1 um. The fault,
       which must fail ``pfm_pixel:spec:gain`` and prints the Vhys of the
       patched variant from the hysteresis bench, is pending in
       ``pallet-pixel:fault:st_feedback_shrunk``.
   * - DR5
     - The headroom budget was set at ss, but the kit's slowest nfet corner
       is fs (Vth0 +27 mV, u0 -5%). There VH was 0.91 V and I0 at VH was
       half of its ss value. Going to 1.6 V lowered the highest reachable
       VPD by about 0.16 V and VH by only 0.07 V.
     - serious
     - Headroom and I0 at VH are budgeted at the worst of the five corners,
       at 27 and 37 C, and at both 1.8 V and 1.6 V (the plan, section 2).
       With nfet_01v8 the 1 uA point sat at VH at fs, 1.8 V, so the charging
       path uses nfet_01v8_lvt and VH is moved down to about 0.8 V. The
       Schmitt trigger is now M1, M2 nfet 1/0.8 um, M3 nfet 1/13 um, M4, M5
       pfet 0.42/5 um and M6 pfet 1/0.45 um, all with one finger. The
       extracted cell gives VH 0.805 V and VL 0.234 V at tt, 27 C, and VH
       from 0.766 to 0.837 V over the five corners at 27 and 37 C
       (``doc/results.md``). The highest VH is at fs, so fs and not ss sets
       the NMOS headroom.
     - The hysteresis bench runs in signoff at tt, ss, ff, sf and fs, at 27
       and 37 C, and the hand calculation of VH and VL is compared with it
       at tt, 27 C. The extracted figures are in ``doc/results.md``. The
       mos_drive bench of the primitive gallery compares the drawn
       nfet_01v8_lvt with the kit device. The charge bench gives the 1 uA
       point of the extracted charging path at every corner, 27 and 37 C,
       at 1.8 and 1.6 V, and ``make headroom`` joins it with the VH of the
       same corner, temperature and VDD (section "Charging path" of
       ``doc/results.md``). The 1.8 V budget of 0.2 V is met at every
       corner. At 1.6 V the 0.15 V budget is missed at fs, and the miss is
       named there with its figure. The pulse bench waits for
       ``pallet-pixel:bench:pulse_duty``, and the 1.6 V transfer cases for
       ``pallet-pixel:bench:line`` and
       ``pallet-pixel:review:corner_crossings``.
   * - DR6
     - A 1 kOhm output driver sized at ss is about 1.09 kOhm at sf, the
       slowest pfet corner, before any contact resistance. OUT then peaks at
       0.903 to 0.907 VDD, only 5 to 13 mV above the 0.9 VDD level at which
       the osc bench counts a pulse, and a little series resistance takes
       the count to zero.
     - serious
     - The driver is budgeted at 300 Ohm or less at sf, 37 C after
       extraction, which keeps the OUT peak at 0.97 VDD or higher.
     - The delay bench prints the extracted driver's resistance and the OUT
       peak over VDD at the end of a 3 us pulse into the electrode, at every
       corner and both temperatures, as our stretch rows
       ``delay_driver_resistance`` (at most 300 Ohm) and ``delay_out_peak``
       (at least 0.97), in the section "Delay cell and output driver" of
       ``doc/results.md``. The lowest OUT peak of the osc bench waits for
       ``pfm_pixel:spec:oscillation``, and the electrode frequency for
       ``pallet-pixel:bench:electrode``.
   * - DR7
     - A dead-time budget of 3% at 30 nA was already spent by a T_pulse of
       up to 3 us before Td_r was counted. A least-squares line through the
       origin over the ten points keeps the error at 5% only up to about 7%
       dead time. A 1 us floor on T_pulse also forced a long Td_f, which
       made DR3 worse.
     - minor
     - Td_r + T_pulse may take up to 6% of the period at 30 nA. T_pulse has
       a ceiling of 3 us and no floor.
     - Pending in ``pfm_pixel:spec:linearity`` at each corner and in
       ``pallet-pixel:bench:pulse_duty`` for the ceiling. ``make pixel-hand``
       compares the hand T_pulse with the transfer bench's pulse width at 30
       nA and waits for that bench in ``pallet-pixel:proof:hand_sizing``.
       The dead time is not compared with ngspice yet.
   * - SR1
     - The 7:10 mirror can be built the wrong way round and still pass. If
       "7:10" is read like "1:7" (input units to output units), the mirror
       gets 7 input and 10 output units and a gain of 1.43 in place of 0.7.
       At Iin = 20 nA it then gives 28.6 nA instead of 14 nA, a mean error
       of +104%. The rows ``mirror_1to7_sigma`` and ``mirror_7to10_sigma``
       bound only the sigma, LVS passes because layout and netlist are made
       from the same parameters, and the dummy query does not look at the
       ratio. A systematic ratio error of any size passes in the same way.
       A schematic run at tt, 27 C (``make review``, deck
       ``benches/review/mirror_ratio.sp``) gave a gain of 0.713 with 10
       input and 7 output units and 1.453 with the units swapped, +108%
       against 0.7.
     - serious
     - Not built yet. The mirror parameters become input units and output
       units (1 and 7 for room light, 10 and 7 for sunlight). A project
       check bounds the mean ratio error of each mirror and has a test case
       with the ratio swapped.
     - Pending in ``pallet-pixel:primitive:ratioed_mirror``, whose reason
       names the mean ratio check with its swapped-ratio case. The locked
       pending list has no row of its own for a project check, so the check
       waits under the mirror it checks.
   * - SR2
     - A pfet mirror front end sources current into VPD, while the pixel
       needs it sunk. The photodiode (n+ in the p-well) can only sink
       current, which suits the diode side of the pfet mirror, and the
       mirror output then pushes current from VDD into VPD. At x7 and 10 nA
       of photocurrent, 70 nA flows into VPD, so VPD never falls to VL and
       OUT stays low under light. The mirror rows still pass, because they
       hold the output at 0.5 V. In a schematic run at tt, 27 C
       (``make review``, deck ``benches/review/front_end_sense.sp``) 10 nA
       through a 1:7 pfet mirror took a 1 pF stand-in for VPD from 1.2 V
       to the 1.8 V rail within 20 us, and the same mirror through a 1:1
       nfet mirror pulled it down by 0.95 V.
     - serious (fatal for the second release)
     - Not built yet. The whole front end is specified now. The photodiode
       feeds the pfet mirror input, and the pfet output drives a 1:1 nfet
       mirror that sinks current from VPD. Its area is reserved in the
       floorplan and its mismatch is counted in the ratio error.
     - Pending in ``pallet-pixel:release2:mirror_front_end``.

Points the first review found sound
------------------------------------

The first review also worked some points of the plan that needed no fix. The
ones that the photodiode, MiM array and guard-ring work touches are listed
here with the run that now holds them.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - id
     - point
     - covered by
   * - PS1
     - A stacked m3_1 + m3_2 array holds 6.5 to 7.2 pF in 70 x 50 um, while
       m3_1 alone holds about 3.6 pF.
     - Partly held. With the generator's ring spacing (1.82 um beside and
       1.48 um above and below the active units, for cap2m.2b and Magic's
       cap2m.11) and its tie strip, the core holds 7 x 10 stacked units of
       4.2 um beside the base photodiode. The hand formula gives 5.39 pF,
       inside the 5 to 7 pF budget but under the review's 6.5 pF. The
       figure comes from
       ``make results`` (section "MiM capacity of the pixel core" of
       ``doc/results.md``). The extracted base array is held to 5 to 7 pF
       by the row ``mim_c_pixel_array`` of ``signoff/primitives.toml``, and
       ``make mim-check`` compares each gallery array's extracted C with the
       hand value within 10%. The pixel's own C_total waits for
       ``pallet-pixel:cell:pfm_pixel``.
   * - PS2
     - The via-removal fault fails its item for the right reason.
     - The ``[[fault]]`` entry ``mim_via_removed`` of
       ``signoff/primitives.toml``: the patch drops every via3 and via4 of
       the array generator, and signoff's faults check finds
       ``lvs:mim_w4p2_l4p2_r7_c10_stacked`` failing on the copy, as listed
       in the section "Planted faults" of ``doc/results.md``.
   * - PS3
     - Extraction cannot see a missing guard ring (the plan, section 4), so
       an own check is the only guard.
     - ``make check-rings`` (``python -m pallet_pixel.checks.ring_check``) on
       every built Schmitt trigger and photodiode, with its tests in
       ``tests/test_ring_check.py``, and the ``[[fault]]`` entry
       ``guard_ring_gap`` of ``signoff/pfm_pixel.toml``, whose patch leaves
       one side of the ring out and which the check must name as open.

Review of the work for steps 3 and 4
------------------------------------

Before the router, the pixel and its benches were started, one more reading
of the plan, the locked specification, signoff's rules and the project as
built broke five of the planned work orders. Each was taken into the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - WR1
     - signoff runs a bench only where a spec row uses its figures, and a
       condition such as VDD = 1.6 V exists only in a row's ``at`` table.
       The charge bench at 1.6 V would never have run, the electrode bench
       had no row, and the hysteresis bench runs at 1.8 V only. A headroom
       join at 1.6 V would then find no VH, or would fall back on the 1.8 V
       VH of 0.837 V at fs and understate the headroom by about 0.07 V.
     - serious
     - Every bench and condition gets a row, our own stretch rows where the
       specification has none: the charge figures at 1.8 and 1.6 V, the
       ST's VH at 1.6 V, the delay figures and the electrode frequency. The
       headroom join is keyed by corner, temperature and VDD, and never
       takes a VH from another VDD.
     - Our stretch rows ``charge_1ua_point``, ``charge_mean_current`` and
       ``charge_current_0p8v`` at 1.8 and 1.6 V, and
       ``st_high_threshold_1v6``, in ``signoff/pfm_pixel.toml``. The join
       is ``make headroom`` (``python -m pallet_pixel.analysis.headroom``),
       and ``tests/test_headroom.py`` fails it on a corner, temperature or
       VDD missing from either bench. The delay figures have their own
       stretch rows. The electrode frequency waits for
       ``pallet-pixel:bench:electrode``.
   * - WR2
     - The dead-time budget (6% of the 30 nA period, DR7) had been set on
       the delay cell, but a period and a pulse exist only in the whole
       pixel, and one bench can't read another bench's figures.
     - serious
     - The transfer bench prints the VPD fall and rise times and the swing
       dV at 30 nA, from the VPD port. Our analysis code takes the dead time
       as T minus the fall time scaled by Vhys / dV, with the Vhys of the
       same corner and temperature, and holds it against 6% of the period.
     - The transfer bench prints the VPD fall and rise times and the VPD
       extremes at 30 nA at every corner, and ``make transfer``
       (``python -m pallet_pixel.analysis.transfer check``, tests in
       ``tests/test_transfer.py``) joins them with the static Vhys of the
       same corner and temperature against 2% of the period (the budget
       that LR5 set). In the CI run at 591c2ff (``doc/results.md``) the dead
       time reached 3.61% at fs, 37 C and 3.07% at fs, 27 C, and met 2%
       elsewhere. VPD stops falling for only 0.074 to 0.095% of the period.
       The rest is the 30 nA swing over the static Vhys (up to +18.9 mV at
       fs), which the formula counts as dead time. The miss is printed and
       gates nothing, and section "Transfer of the whole pixel" of
       ``doc/results.md`` gives it with its run.
   * - WR3
     - The transfer bench was to take Td_r from STO, an inner net. Under
       the layout faults that must fail ``spec:gain`` (MiM cut to 40%,
       feedback shrunk) only nets labelled in the top cell can be probed,
       so both faulty runs would have crashed, and a crash is no catch.
     - serious (fatal for the faults)
     - The transfer, gain and osc benches probe only VDD, VSS, OUT and VPD.
       The delays come from the delay bench of the delay cell.
     - The delay bench of the delay cell prints Td_r, Td_f, T_wait and the
       falling OUTI delay at every corner (section "Delay cell and output
       driver" of ``doc/results.md``). The transfer bench
       (``pallet_pixel.transfer_bench``) saves and measures only v(out),
       v(vpd) and i(vdd) of the extracted pixel, and ``tests/test_transfer_bench.py``
       holds its deck to those probes. The two gain faults still wait for
       ``pallet-pixel:fault:mim_cut`` and
       ``pallet-pixel:fault:st_feedback_shrunk``.
   * - WR4
     - The closed form T = C_total * dV / Iph + Td_r + T_pulse counts the
       delays twice. Charging stops at the ST flip (DR2), so dV already
       holds the drop during T_wait, and the Td_f tail of the pulse overlaps
       the next integration. At 30 nA, tt (T = 111 us, Td_r 0.5 us, Td_f
       1.5 us) it is 1.8% short before any real error, and near 5% at the
       6.7 us dead time that DR7 allows. Its sign is opposite to the
       overshoot error of DR3, so it could hide an error of the same size.
     - serious
     - T = C_total * Vhys / Iph + T_wait + C_total * Vhys / (I0_avg - Iph)
       with the measured thresholds (the plan, section 1), and the swing
       form T = C_total * dV / Iph + C_total * dV / (I0_avg - Iph) printed
       beside it.
     - T_wait, the rising OUTI delay, is measured by the delay bench now
       (row ``delay_t_wait``). The check of the closed form at every
       transfer point waits for ``pallet-pixel:proof:closed_form_period``.
   * - WR5
     - The plan's 0.5 s per simulated period came from a schematic with an
       ideal capacitor. An extracted pixel with about 280 MiM devices and
       split plate nets could cost 1.5 s a period, which takes CI to about
       60 minutes before the charge, delay and electrode runs, and the
       sample counts may not be cut.
     - serious
     - The whole-pixel work measures the cost of a period and brings it
       under 1 s, with the levers of the plan's section 7 in order, before
       the mismatch and start-up benches are built. The planted metal
       spacing cut must put met1 wires of different nets closer than m1.2
       on adjacent tracks, because a track pitch set by via pads could
       leave a cut spacing legal.
     - Extracted with "rc", the whole pixel cost 1.59 s a period at tt,
       27 C (1 and 30 nA at T / 2000); with "c", the first lever, 0.39 s,
       with k within 0.35% of the "rc" run. ``make pixel-parasitics`` keeps
       the two runs in ``doc/studies/pixel_parasitics.tsv``. In CI the
       transfer bench's row ``transfer_time_per_period`` (at most 1 s)
       holds it at every corner, and ``doc/results.md`` gives it with its
       run (at most 0.52 s in the CI run at 591c2ff). The
       spacing cut is the ``[[fault]]`` entry ``metal_spacing_cut`` of both
       configurations: the patch halves the router's met1 spacing, and on
       the 0.46 um pitch (set by the via1 pads of met2) the met1 wires grow
       to 0.39 um and stand 0.07 um apart. signoff's faults check must see
       DRC fail on the copy, as listed in the section "Planted faults" of
       ``doc/results.md``.

Review of the loop assembled from the drawn cells
-------------------------------------------------

Before the whole pixel was laid out, the loop was put together at review from
the cells that signoff had extracted (Schmitt trigger, charging path, delay
cell, photodiode and the base MiM array), with Iph as an ideal source from
VPD and OUT into the electrode. It oscillated at every point tried, and the
rows below are what failed. Our answer is a resized Schmitt trigger,
charging path and inverter 1, a hysteresis bench that measures what the loop
meets, and a loop bench of the extracted cells in ``signoff/pfm_pixel.toml``.
The figures in the last two columns come from our run of ``make
signoff-pfm_pixel`` and ``make loop`` on the tree of a4127c3 (sections
"Schmitt trigger", "Charging path" and "Loop of the drawn cells" of
``doc/results.md``) unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - PX1
     - The Schmitt trigger's lower switching point followed the slope of
       VPD, because its flip at VL started in subthreshold and took 15 to
       80 us. The loop turned at 0.332 V at 0.5 nA and 0.251 V at 30 nA,
       and k fell from 429 Hz/nA at 1 nA to 359 at 30 nA, so the 1 nA
       point lay about 17% above a fit through the origin.
     - fatal
     - The input pair M1, M2 is nfet_01v8_lvt 8/0.5 um, so it still
       conducts at VL and the flip there starts at a higher current. M3 is
       7.2/1.5 um, M4 0.42/2 um, M5 6/0.5 um and M6 3/0.5 um. Inverter 1
       is M7 0.42/2 um and M8 1/0.5 um, about 5 um2 less gate on STO than
       before. The sizes were found in schematic runs of the Schmitt
       trigger and the loop at every corner, made with scripts that were
       not kept, and then held by the extracted runs below.
     - Our rows ``st_vl_shift`` (at most 10 mV) and ``st_fall_current``
       (at most 4 uA). The shift between 0.18 and 5.3 mV/us is 4.1 to
       7.8 mV (worst at ss, 27 C) and the falling-branch current at most
       2.73 uA (ff, 37 C). In the loop bench k runs from 347.5 Hz/nA at
       1 nA to 341.1 at 30 nA at tt, 27 C, and the worst fit through the
       origin over the four points is 2.22% (ss, 27 C). Our row
       ``loop_k_spread`` (largest k over smallest, less 1, at most 4%) is
       at most 2.43% (ss, 27 C). The linearity row itself waits for
       ``pfm_pixel:spec:linearity``.
   * - PX2
     - The hysteresis bench swept its input at 18 mV/us, far faster than
       VPD falls in the pixel, and read VL at 0.234 V on the extracted
       Schmitt trigger against 0.309 V at 1.8 mV/us, so the hand check and
       any closed form built on it compared with the wrong figure.
     - serious
     - VH and VL come from DC sweeps up and down, each held on its branch
       by a nodeset (signoff's ngspice solves every DC point afresh), and
       VL also from ramps at the 1 and 30 nA slopes with STO loaded by the
       drawn charging path and delay cell.
     - ``benches/hysteresis.sp`` and our rows ``st_low_threshold_slow`` and
       ``st_low_threshold_fast``, with the ramps run again at tt with four
       times the steps (the shift moved by 0.009 mV). The hand check of VH
       and VL (``make hand``) now compares with the DC figures and models
       each threshold at its fold.
   * - PX3
     - The Schmitt trigger's output sagged as VPD climbed, Mr lost its
       overdrive and the charge stalled 60 mV under VH. The charge bench,
       which holds both gates at VDD, overstated what the loop gets.
     - serious
     - M4 and M5 hold STO up, and M3 was sized so that the loop's VPD
       maximum sits within 20 mV of the DC VH at every corner. Mx is
       8/0.5 um in two fingers and Mr 5.3/1.2 um, the third of three
       recorded attempts at the 1.6 V headroom (``doc/attempts``,
       headroom_1v6_1 to headroom_1v6_3). Mx, whose gate is not on STO,
       carries most of the lift of the 1 uA point, and Mr's length keeps
       the loop from stopping under VH at the slow-nfet corners.
     - ``make loop`` joins the loop's VPD maximum with the DC VH per corner
       and temperature: -12.2 mV (sf, 27 C, the lowest of the four
       points' maxima) to +15.5 mV (fs, 37 C). ``make
       headroom`` gives +0.257 V at fs, 27 C, 1.8 V (budget 0.2 V) and
       +0.162 V at fs, 27 C, 1.6 V (budget 0.15 V). The 10 nA point also
       runs alone at 1.6 V at every corner, and ``make loop`` joins its
       VPD maximum with VH at 1.6 V: -39.4 mV at sf, 27 C and -31.5 mV at
       sf, 37 C, past 20 mV, and between -20.0 mV (tt, 27 C) and +2.4 mV
       (fs, 37 C) at the other corners. The plan states the 20 mV at
       1.8 V, so the miss is printed and gates nothing. Before the
       charging path was resized the same point read -29.2 mV at sf,
       27 C. The other benches at the corner crossings wait for
       ``pallet-pixel:review:corner_crossings``.
   * - PX4
     - With a faster Schmitt trigger the loop at 1 nA fired part-way: the
       output crept above inverter 1's threshold before the flip, so OUT
       and OUTI pulsed and the periods ran from 1.8 to 3.9 ms.
     - serious
     - Inverter 1's pfet is stronger than its nfet (1/0.5 um against
       0.42/2 um), so it switches well above the creep, and the flip itself
       ends sooner (PX1).
     - Our rows of the loop bench: the worst period spread is 0.351%
       (ss, 27 C, budget 1%), and the smallest VPD swing of any single
       period is 0.494 V, so no period ended early. The spread was 0.060%
       with Mr 2.2/1.5 um, and the quarter-step run gives the same figure,
       so it belongs to the circuit and not to the step. Its cause has not
       been found.
   * - PX5
     - The time step set the answer: at a maximum step of T/1000 k came
       out at 674 Hz/nA against 429 at T/3000, because a large step landed
       past the charge pulse.
     - serious
     - The cause was the truncation error control, not the step alone.
       ngspice's charge tolerance (chgtol 1e-14 C, times trtol 7) does not
       see the few-fF nodes of the Schmitt trigger, and the solver jumps to
       its other branch inside one step. The loop bench sets
       ``.options trtol=1 chgtol=1e-18 reltol=1e-4`` and a maximum step of
       T/2000. In the schematic loop at 1 nA, tt, 27 C, the default options
       gave 378.8 and 420.1 Hz/nA at T/1000 and T/4000 with periods spread
       by 5.0% and 47.8%, and these options gave 363.35 and 363.26 Hz/nA
       with 0.03% and 0.02% (``benches/design/loop_step_default.sp`` and
       ``loop_step_tight.sp``, run at f6ce4b5).
     - The quarter-step rows at tt and ``make loop``: k moves at most
       0.008% between T/2000 and T/8000 at 1 and 30 nA, the period spread
       at most 0.004 points and the VPD extremes at most 0.025 mV. T/1000
       was tried first, in a run not kept, and its quarter-step run missed
       the 0.1-point bound on the period spread at 1 nA, so the step is
       T/2000.
   * - PX6
     - CI took 1602 s on two cores before any pixel bench, and each planted
       fault redrew all 163 cells.
     - serious
     - A fault's build redraws only the cells its check needs
       (``make gds-cells CELLS=...``), and make times gds, pytest and each
       signoff run into the step table of ``doc/results.md``.
     - The four ``[[fault]]`` entries of both configurations, each caught
       in the ``make test`` run at 17c2e1b, and the section "CI time" of
       ``doc/results.md``.

Review of the loop plan
-----------------------

A second reading of the plan as changed by PX1 to PX6 ran the loop of
extracted cells at steps from T/3000 to T/48000, with the drawn Schmitt
trigger and with a probe of new sizes.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 28 23

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - LR1
     - A closed form built on the DC Vhys missed the edge-counted period by
       6.3% at 30 nA with the probe, because VPD overshot VH and VL followed
       the slope.
     - serious
     - The closed form will take its thresholds as the loop meets them: VL
       from a ramp at each point's own slope (the hysteresis bench now
       prints VL at the 1 and 30 nA slopes), VH from a ramp at the
       charging slope.
     - Pending in ``pallet-pixel:proof:closed_form_period``. The loop
       bench's VPD extremes show what the closed form must meet: at tt,
       27 C the loop swings from 0.3230 to 0.8443 V against a DC Vhys of
       0.513 V. The hysteresis bench now gives VH on a ramp at the
       charging slope (our row ``st_high_threshold_ramp``), 66 to 96 mV
       over the DC VH (37 to 43 mV before the charging path was resized). That overstates what the loop meets, because in
       the pixel Mr turns off as STO starts to fall and VPD stops rising,
       while the ramp's ideal source keeps going. A schematic deck at tt,
       27 C (``benches/design/vh_charge.sp``) charged 5.6 pF through the
       loaded path to 10.1 mV over VH against 30.3 mV on the ramp (with
       Mr 2.2/1.5 um), and the loop bench's VPD maximum sits 2.5 mV over
       VH. The closed form must
       settle which VH it takes before it is built.
   * - LR2
     - One convergence point could not vouch for the rest: at T/3000 the
       probe's k at 30 nA moved 4 to 6% and its period spread read up to
       9.1%.
     - serious
     - The quarter-step rows cover both ends of the loop bench's range, 1
       and 30 nA, at tt, 27 and 37 C, and compare k, the period spread and
       the VPD extremes (PX5).
     - ``make loop`` in CI at tt. The same pair at ff and fs, 27 C, was
       run once outside CI (``make loop-steps``, section "Convergence at ff
       and fs" of ``doc/results.md``, at a4127c3): k moved at most 0.008%,
       the period spread at most 0.012 points and the VPD extremes at most
       0.078 mV.
   * - LR3
     - The step the probe needed broke the budget: T/12000 cost 2.5 to
       2.7 s a period and still missed 0.5%.
     - serious
     - With the tight tolerances T/2000 converges (PX5), so the lever of a
       smaller I0, which would have cost the headroom, is not needed.
     - Our row ``loop_time_per_period``: 0.66 to 0.86 s a period at T/2000
       in our 6-core run, inside the 1 s budget and over the plan's 0.5 s
       target. ngspice counts the time in wall-clock seconds, and the same
       deck read 0.59 to 1.00 s in two-core CI runs as other work loaded
       the machine, so the figure can be judged only to about a third. The
       CI run gives its own in ``doc/results.md``.
   * - LR4
     - The plan's capacity figures did not fit the array as built (70
       units, 5.59 pF extracted), so C_total * Vhys landed under its first
       budget, and the probe missed five budgets.
     - serious
     - The budget is C_total * dV of 2.7 to 3.3 pC at tt (k 300 to 370
       Hz/nA). The resized cells meet the probe's five misses: the VL
       shift, the Schmitt trigger's current, the headroom at 1.8 V and the
       overshoot (PX1, PX3).
     - The loop bench's k at tt, 27 C is 341.1 to 347.5 Hz/nA, that is
       C_total * dV of 2.88 to 2.93 pC, and 329.0 to 360.9 Hz/nA over every
       corner. The gain row waits for ``pfm_pixel:spec:gain``.
   * - LR5
     - A dead time of 6% and a VL shift of 10 mV together took a fit
       through the origin past 5%.
     - minor
     - The dead-time budget is 2% of the 30 nA period.
     - The dead time comes with the transfer bench, pending in
       ``pallet-pixel:bench:iph_sweep``. The loop's worst fit through the
       origin is 2.22%.
