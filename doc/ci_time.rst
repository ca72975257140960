Simulation cost in CI
=====================

The CI budget follows from the cost of one simulated nanosecond of the
extracted line, measured rather than extrapolated from a small deck.

Measurement
-----------

We took the tt deck that ``signoff run signoff/dll500_sky130.toml`` wrote for
the line bench, with the extracted cells it includes (stacked-row layout with
the head in two rows, 226 devices and 352 parasitic capacitors), set VCN to
0.72 V and replaced the control block by one ``tran 5e-12 20n`` with one
thread. ngspice 45 ran it on the CI machine while other simulations shared
its cores.

.. list-table::
   :header-rows: 1

   * - Netlist
     - CPU time for 20 ns
     - CPU seconds per simulated ns
   * - Extracted line (tt)
     - 19.6 s
     - 0.98
   * - Schematic line (tt)
     - 9.0 s
     - 0.45

Extraction roughly doubles the cost, because every tap net and every stage's
hs and ts carry coupling capacitors.

Bench lengths
-------------

Before the loop bench below, one run of the line bench simulated about
410 ns: eight search steps of 5.6 ns, six settled trim runs and the settled run at the VCN found, each
45.6 ns (20 periods of settling and the measured period), the predicted run
of 5.6 ns, four runs at the line's own frequency at the fast end (about 27 ns
together) and 12.6 ns at the slow end. The bench steps by 10 ps. In a 45.6 ns
run of the extracted line at tt a 10 ps step took 25.3 CPU seconds against
38.5 s with 5 ps, and moved the crossings of taps 0, 4 and 8 by at most 2 ps.
A run of the bench therefore cost about 270 CPU seconds.

The dll500_sky130 configuration ran the bench at three corners, 40 mismatch
samples at tt and three corners again for the fault, about 46 runs or
12400 CPU seconds. signoff runs them side by side. The wall time that .ci/run
prints at its end is the figure to watch as benches are added. In the
thirteenth sign-off run of dll500_sky130, with the stage of finding B15, the
spec check took 504 s of wall time and the fault check 80 s. The
clean-clone CI run of the same code took 928 s from start to end, with 446 s
in the spec check.

After the generator was split into one file per cell, with the same decks and
the same figures, the clean-clone CI run took 1075 s from start to end, with
495 s in the spec check and 106 s in the fault check. The steps before the
sign-off were not timed one by one, so the cause of the 147 s more than the
earlier run is not known.

Loop and range benches
----------------------

The line bench now settles VCN in one transient run. A phase detector and an
integrator, both behavioural sources in the testbench, drive the line's vcn
port. The detector passes a current for the time between the rising
crossings of tap 8 and of the next edge of tap 0, in the half period where
tap 2 is low, so each period moves VCN by 0.11 mV per ps of error whatever
the edge rates. VCN is held at the sizer's value until 5.6 ns, so
delay_error_pct is taken on the same edge as before and gave the same
figure to seven digits at every corner. The figures are taken on the 22nd
rising edge, 45.6 ns into the run, and are printed only if tap 8 lies within
1 ps of the next edge of tap 0 on each of the last three edges. Otherwise
the bench prints residual_ps and a note, and the rows that need tap4_deg
fail.

The gain comes from a 95.6 ns run of the extracted line at a fixed VCN with a
5 mV step at 50 ns. The step moved the line delay by 65 ps at tt, 40 ps at
ss and 99 ps at ff, 40 to 65 % of it at once through the tails and the rest
through vcp with a time constant of about 6 ns. In 70 ns runs of the same
loop on the extracted line the error stayed within 0.2 ps from the 17th
rising edge on at every corner. With the loop started at 0.77 V or 0.90 V,
45 to 85 mV from lock, it still ended within 0.1 ps at ss and ff.

fmax_mhz and fmin_mhz moved unchanged to a range bench, which signoff runs
at the three corners only. fmin_mhz is not measured. At VCN 0.35 V neither
tap 0 nor tap 8 crosses within 10.5 ns of the second input edge at any
corner, so the bench prints the inverse of that window, 95.2 MHz, as an
upper bound and says so in a note.

The figures below compare the last sign-off run with the bisection bench
against the first sign-off run with the loop and range benches, both on the
extracted line.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, before
     - tt, now
     - ss, before
     - ss, now
     - ff, before
     - ff, now
   * - tap4_deg
     - 0.477
     - 0.476
     - 0.206
     - 0.209
     - 0.608
     - 0.603
   * - fmax_mhz
     - 1209.1
     - 1209.1
     - 820.6
     - 820.6
     - 1716.2
     - 1716.2
   * - fmin_mhz (bound)
     - 95.2
     - 95.2
     - 95.2
     - 95.2
     - 95.2
     - 95.2
   * - delay_error_pct
     - 12.60
     - 12.60
     - 6.49
     - 6.49
     - 21.17
     - 21.17
   * - delay_ps
     - 249.25
     - 250.00
     - 249.53
     - 250.00
     - 249.28
     - 250.00
   * - vcn_v
     - 0.8157
     - 0.8153
     - 0.8205
     - 0.8200
     - 0.8139
     - 0.8136
   * - rise_tap0_ps
     - 303.3
     - 305.1
     - 281.1
     - 282.0
     - 334.8
     - 336.6
   * - rise_tap8_ps
     - 342.3
     - 343.7
     - 314.7
     - 315.5
     - 398.0
     - 399.5

The bisection left the line up to 6 ps short of one period, on the fast side
of its last bracket. The loop ends within 0.03 ps over all corners and the
40 mismatch samples, so the line delay reads 250 ps, and at the slightly
lower VCN the edges rise 1 to 2 ps slower. Row
line_tap4_mismatch moved from -3.91 and +3.98 deg to -3.92 and +3.99 deg.

Under the fault halved_starve the loop settled at ss, where tap 4 read
-6.89 deg against -6.68 deg before. At tt and ff the faulty line stopped
passing every edge to tap 8 while the loop acquired, the bench printed no
tap4_deg, and row line_tap4 failed on the missing figure. The bisection
bench had read -34.5 and -40.2 deg there.

The cost per run was taken from the decks of the same two sign-off runs,
run again with the sign-off tool's ngspice start-up file and one thread
each, the three benches of a corner side by side, and timed with time(1).
Other simulations shared the machine (load average 7 to 9 on eight cores),
and two other sets of the same runs differed by up to 30 %.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated ns per run (tt, ss, ff)
     - CPU seconds per run (tt, ss, ff)
   * - Line, bisection
     - 406, 412, 402
     - 77.2, 70.1, 75.4
   * - Line, loop
     - 45.6 at every corner
     - 10.3, 12.3, 9.2
   * - Range
     - 36.5, 42.7, 32.7
     - 8.2, 7.7, 10.1

With 46 runs of the line bench and three of the range bench, the line's part
of the sign-off run falls from about 18900 to 2210 simulated ns, 12 % of
what it was. The sign-off run with the loop bench (spec and faults, four
cores) took 123 s in the spec check and 16 s in the fault check, and 487 CPU
seconds in all.

Simulated time per row
----------------------

The table gives the simulated time of every row of the specification and of
the project's own rows, for each condition and kit. Runs that serve several
rows are counted once, under the first row that needs them. The line and
range rows are measured on SKY130 (loop and range benches above). The
SG13G2 line rows take the same benches, so the same simulated time. The
loop's rows are planned from the forms that the plan's Specification and
Verification sections give, at the bounds below, since their benches are not
built yet.

- Acquire runs at most 220 reference cycles and stops once lock has held for
  20 cycles, once VCN has sat at a rail for 20 cycles, or as unlocked on the
  guard's second firing. The table counts the bound of 220 cycles.
- Track starts primed from the node voltages of a settled run. We plan 32
  cycles for the residual to settle below 1 ps and 16 measured cycles.
- Interp holds each of the 64 codes for three cycles after 8 cycles of
  start, 200 cycles in all.
- A fault simulates its own row only. Swapped-detector runs stop on the
  guard's second firing, which we plan at 20 cycles.

.. list-table::
   :header-rows: 1
   :widths: 22 12 30 10 12 14

   * - Row
     - Bench
     - Condition
     - Runs per kit
     - ns per run
     - ns per kit
   * - line_tap4, delay_prediction
     - line
     - tt, ss, ff
     - 3
     - 45.6
     - 137
   * - line_tap4_mismatch
     - line
     - tt, 40 samples
     - 40
     - 45.6
     - 1824
   * - line_fmax, line_fmin
     - range
     - tt, ss, ff
     - 3
     - 36.5, 42.7, 32.7
     - 112
   * - halved_starve on line_tap4
     - line
     - tt, ss, ff
     - 3
     - 45.6
     - 137
   * - Line rows, measured
     -
     -
     - 49
     -
     - 2210
   * - lock_range, lock_time
     - acquire
     - 400, 500 and 600 MHz, three corners
     - 9
     - 550, 440, 367
     - 4070
   * - static_phase_error, tap4_corners, power
     - track
     - 400, 500 and 600 MHz, three corners
     - 9
     - 120, 96, 80
     - 888
   * - tap4_mismatch
     - track
     - 500 MHz, tt, 40 samples
     - 40
     - 96
     - 3840
   * - dnl, inl
     - interp
     - 500 MHz, three corners
     - 3
     - 400
     - 1200
   * - jitter
     - jitter
     - 500 MHz, tt, 100 cycles
     - 1
     - 200
     - 200
   * - halved_starve on tap4_corners
     - track
     - 500 MHz, three corners
     - 3
     - 96
     - 288
   * - doubled_up_mirror on static_phase_error
     - track
     - 400, 500 and 600 MHz, three corners
     - 9
     - 120, 96, 80
     - 888
   * - swapped_detector on lock_range
     - acquire
     - 400 and 600 MHz, three corners
     - 6
     - 50, 33
     - 250
   * - Loop rows, planned
     -
     -
     - 80
     -
     - 11624

With the loop the halved_starve fault moves to row tap4_corners, so the
line's fault runs drop out and each kit comes to about 13,700 simulated ns.
The cases kept as misses add a pause of 10 us, simulated with a coarse
step while nothing switches, and a restart of at most 220 cycles (440 ns),
and a track case of about 30 cycles (60 ns) that moves a locked loop from
early to late.

Before the loop bench the line rows alone took about 18,900 simulated ns per
run of the SKY130 configuration (46 line runs of about 410 ns). They now take
2210 ns, 12 % of that.

The planned CPU time follows from the cost per simulated ns. The extracted
SKY130 line costs about 0.2 CPU seconds per ns at the benches' 10 ps step
(loop and range runs above). For the block, with the loop cells, the tap
buffers and the interpolator beside the line, we assume 0.5 s per ns until it
is measured, and 2.6 times that on SG13G2 (Tulkin architecture, section Verification). That gives
about 5,800 CPU seconds for the loop rows on SKY130 and 15,100 s on SG13G2,
and with the line rows of both kits about 22,500 s, 47 minutes on 8 cores
before the layout checks and the build. The
forms must therefore be shortened before the loop lands, most of all the 40
track samples and the acquire bound, or the budget of 45 minutes is not met.
