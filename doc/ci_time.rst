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

The line bench settles VCN in one transient run. A phase detector and an
integrator, both behavioural sources in the testbench, drive the line's vcn
port. The detector passes a current for the time between the rising
crossings of tap 8 and of the next edge of tap 0, in the half period where
tap 2 is low, so each period moves VCN by 0.11 mV per ps of error whatever
the edge rates. VCN is held at the sizer's value until 5.6 ns, so
delay_error_pct is taken on the same edge as before. The figures are taken
on the 22nd rising edge of tap 0, 45.6 ns into the run, and are printed only
if tap 8 lies within 1 ps of the next edge of tap 0 on each of the last
three edges. Otherwise the bench prints residual_ps and a note, and the rows
that need tap4_deg fail.

The gain comes from a 95.6 ns run of the extracted line of the earlier build
at a fixed VCN with a 5 mV step at 50 ns. The step moved the line delay by
65 ps at tt, 40 ps at ss and 99 ps at ff, 40 to 65 % of it at once through
the tails and the rest through vcp with a time constant of about 6 ns. In
70 ns runs of the same loop on that line the error stayed within 0.2 ps from
the 17th rising edge on at every corner, and with the loop started at
0.77 V or 0.90 V, 45 to 85 mV from lock, it still ended within 0.1 ps at ss
and ff. On that build the loop bench matched the bisection bench within
0.01 deg of tap 4 and 0.1 MHz of fmax.

Against the bisection bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below compare the last sign-off run with the bisection bench
against the first sign-off run with the loop and range benches, both on the
extracted line of the earlier build (the stage of finding B15). Tap 4 agreed
within 0.006 deg and the range exactly, against the 0.5 deg and 2 % that the
change of bench was allowed.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, bisection
     - tt, loop
     - ss, bisection
     - ss, loop
     - ff, bisection
     - ff, loop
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

Lines that lose edges
~~~~~~~~~~~~~~~~~~~~~

Under halved_starve the loop first settled at ss only. At tt the loop pulled
VCN from 0.853 V to 0.808 V in two periods, the swing of the weak stage 3
died out at stage 4, and tap 8 rested at zero. The detector's two halves of
each period then cancelled, and VCN stayed at 0.808 V while the residual
measure found crossings of the noise on tap 8 225 ps to 450 ps off the edge
of tap 0. At ff tap 8 stopped crossing altogether and VCN fell, to 0.35 V in
an 80 ns run.

The bench now watches tap 8 with two timers, the time since its differential
voltage was last above a quarter of the supply and the time since it was last
below minus a quarter. When either exceeds one period, the detector is cut
off and a fixed current raises VCN by 20 mV each period until tap 8 swings
again. A fault-free line keeps both timers below 0.78 of a period (0.64,
0.58 and 0.77 at tt, ss and ff), so its loop is untouched. The timers also
count the stalls. From the second stall on, the loop steps by 0.007 mV per
ps instead of 0.11. At ff the faulty line settles 3 mV above the VCN where
it stalls, and its delay rises by about 35 ps per mV there, so the full step
overshoots into the stall again.

A line that has not settled by 45.6 ns is run again from the start to
145.6 ns, with its figures on the 72nd edge. Tap 8 is paired with the edge
of tap 0 by time rather than by count, because a lost edge would otherwise
shift every later pair, and the crossings are measured as differences to
tap 0, because a measured time keeps only seven digits (0.1 ps at 145 ns).

The faulty line was checked with ``signoff sim signoff/dll500_sky130.toml
line`` on a clone with tests/faults/halved_starve.patch applied and
``make cells`` run, and again by the fault check of the sign-off run below.

.. list-table::
   :header-rows: 1

   * - halved_starve
     - tt
     - ss
     - ff
   * - tap4_deg
     - -35.80
     - -9.16
     - -43.65
   * - vcn_v
     - 0.8752
     - 0.8799
     - 0.8728
   * - residual_ps
     - 0.20
     - 0.41
     - 0.08
   * - Stalls of tap 8
     - 1
     - 0
     - 2
   * - Simulated ns
     - 45.6
     - 45.6
     - 191.2 (second run)

Under the old loop at ss the faulty line read -9.165 deg on this build, the
same figure as now. On the earlier build the bisection bench had read
-34.5 deg at tt and -40.2 deg at ff.

Figures
~~~~~~~

The figures below compare ``signoff sim ... line --corner tt,ss,ff`` with the
loop bench as merged against the first sign-off run with stall recovery,
both on the current build (the stage sized by k_d passes) and on the
extracted line. Tap 4 moved by at most 0.0011 deg, which comes from taking
the crossings as differences. The other figures are unchanged.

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
     - 0.3231
     - 0.3220
     - 0.1026
     - 0.1029
     - 0.7326
     - 0.7336
   * - delay_error_pct
     - 13.52
     - 13.52
     - 5.30
     - 5.30
     - 26.08
     - 26.08
   * - delay_ps
     - 250.01
     - 250.01
     - 250.01
     - 250.01
     - 250.00
     - 250.00
   * - vcn_v
     - 0.8327
     - 0.8327
     - 0.8434
     - 0.8434
     - 0.8251
     - 0.8251
   * - rise_tap0_ps
     - 258.9
     - 258.9
     - 238.8
     - 238.8
     - 304.0
     - 304.0
   * - rise_tap8_ps
     - 292.4
     - 292.4
     - 267.8
     - 267.8
     - 352.2
     - 352.2

Row line_tap4_mismatch reads -3.55 and +3.52 deg in both (mean -0.015 deg,
sigma 1.18 deg over the 40 samples), and no sample needed the second run. In
the sign-off run the range bench gave fmax_mhz 1221.5, 823.8 and 1734.8 MHz
at tt, ss and ff, and fmin_mhz stays at its bound of 95.2 MHz. At VCN 0.35 V
neither tap 0 nor tap 8 crosses within 10.5 ns of the second input edge at
any corner, so the bench prints the inverse of that window as an upper bound
and says so in a note.

Note that the ff corner with mismatch is not in the specification. In the
``signoff sim`` run of the merged bench with 40 samples at each corner, ff
samples 18 and 34 did not settle within 45.6 ns (by 13.7 ps and 1.03 ps). In
a ``signoff sim ... line --corner ff`` run with stall recovery both settled
in the second run, and all 40 samples gave tap 4 from -3.40 to +2.85 deg.

Cost
~~~~

The cost per run was taken from the decks of the sign-off run above, run
again with the sign-off tool's ngspice start-up file and one thread each,
three decks side by side, and timed with time(1).

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated ns per run (tt, ss, ff)
     - CPU seconds per run (tt, ss, ff)
   * - Line, fault-free
     - 45.6 at every corner
     - 9.9, 10.2, 10.1
   * - Line, halved_starve
     - 45.6, 45.6, 191.2
     - 11.3, 11.1, 48.6

The sign-off run (spec and faults, three cores) took 207 s in the spec check
and 50 s in the fault check, and 678 CPU seconds in all. The earlier figures
of 123 s and 16 s were taken on the earlier build with four cores.

Simulated time per row
----------------------

The table gives the simulated time of every row of the specification and of
the project's own rows, for each condition and kit. Runs that serve several
rows are counted once, under the first row that needs them. The line and
range rows are measured on SKY130 (loop and range benches above). The
SG13G2 line rows take the same benches, and in the first SG13G2 sign-off run
every line run settled within its first 45.6 ns, so they take the same
simulated time (section SG13G2 below). The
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
     - 45.6, 45.6, 191.2
     - 282
   * - line_tap4_sigma, line_edge_match
     - line
     - the runs of the rows above
     - 0
     -
     - 0
   * - Line rows, measured
     -
     -
     - 49
     -
     - 2355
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
2355 ns, 12.5 % of that.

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

Whole sign-off run
------------------

We timed ``signoff run signoff/dll500_sky130.toml`` with time(1) on a build
of the commit that brought the stall recovery and the k_d passes together,
with nothing else running on the eight cores. The run took 116 s of wall
time and 580 CPU seconds (569 s user, 10 s system). The spec check took 68 s
and the fault check 47 s, against 504 s and 80 s in the thirteenth sign-off
run with the bisection bench. The line rows of that run read as before the
merge: tap 4 at 0.322, 0.103 and 0.734 deg at tt, ss and ff, and -3.55 and
+3.52 deg at three sigma over the 40 samples.

In the first whole sign-off run of issue 8, with the rows line_tap4_sigma
and line_edge_match added, the spec check took 140 s and the fault check
81 s while other simulations shared the machine. Its run folders hold one
set of 40 samples, which serves both mismatch rows, so the new rows add no
runs.

Offset runs
-----------

The build runs the line bench 20 times on the extracted line at tt, with
one device of stage 3 off by plus and minus its threshold sigma in each run
(tulkin offsets). Each run is 45.6 ns, so the step costs about 912 simulated
ns per kit before CI's sign-off run. With eight runs side by side the
first offset step took 2 minutes 40 seconds of wall time and 6.4 CPU
minutes, while a sign-off simulation shared the machine.

SG13G2
------

The first whole sign-off run of dll500_sg13g2 (the stage of 0.5 um sources,
switches of 1.61/0.13 and 2.42/0.13 and keepers of 0.3/0.13) took 3 minutes
47 seconds of wall time and 12.1 CPU minutes, with 147 s in the spec check
and 79 s in the fault check, while a SKY130 build shared the machine. No
line run of the three corners, the 40 samples or the fault needed the second
run.

We ran its tt, ss and ff decks again with the kit's OSDI start-up lines and
one thread each, three side by side, and timed them with time(1).

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated ns per run (tt, ss, ff)
     - CPU seconds per run (tt, ss, ff)
   * - Line
     - 45.6 at every corner
     - 10.3, 10.2, 10.3
   * - Range
     - about 33, 40, 29
     - 8.4, 9.7, 7.5

The extracted SG13G2 line (184 devices and 395 parasitic capacitors) costs
0.22 CPU seconds per simulated ns, close to SKY130's 9.9 to 10.1 s per
45.6 ns run in the table above. The kit notes give the PSP models 2.6 times
the cost of SKY130's BSIM4 on an inverter chain, and we have not found why
the line does not show it. The SG13G2 line rows add about 2,355 simulated
ns and 9 CPU minutes to CI. The loop's rows on SG13G2 stay planned at 2.6
times SKY130's cost until their own benches are measured.

The SG13G2 build adds its own k_d passes (two on dll500, about 4 minutes of
wall time each with eight decks side by side), the offset runs (20 runs of
45.6 ns) and the kit's KLayout LVS of both cells (16 s).

``.ci/run`` on a clean clone of commit 4b54ce7 with an empty HOME, building
and signing off both kits, took 691 s from start to end on the 8 cores,
against 675 s for SKY130 alone at commit 89bb14d. Both sign-off runs ended
in SIGNOFF OPEN, the SKY130 spec check in 34 s and the SG13G2 one in 64 s.
We did not time the steps before the sign-off one by one, so we cannot say
why the second kit added so little, beyond that the two runs shared the
machine with different loads.

Loop capacitor
--------------

The loop capacitor's bench is one operating point and one AC point at
1 MHz on the extracted cell, so its cost is counted per run. We ran the
decks of ``signoff sim signoff/dll500_KIT.toml loopcap --corner tt,ss,ff``
again with the sign-off tool's ngspice start-up file and one thread, ten
times each, and timed them with time(1). The cell held two MIM units for a
2 pF stub of the loop capacitance, since the pump's sizing had not set it
yet.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs per kit
     - CPU seconds per run (tt, ss, ff)
   * - Loop capacitor, SKY130
     - 3
     - 0.11, 0.11, 0.11
   * - Loop capacitor, SG13G2
     - 3
     - 0.11, 0.11, 0.11

Almost all of it is ngspice's start and the reading of the models, and the
bench adds under a second to each kit's sign-off run. The same runs read
cap_error_pct 1.24, 1.11 and 1.40 % on SKY130 and 0.51, 0.47 and 0.57 % on
SG13G2 at tt, ss and ff, the extracted wiring on vcn.

Phase detector and charge pump
------------------------------

The detector's bench runs three transients of 15.5 ns at a 1 ps step, one
for each case, and the pump's bench two DC sweeps of VCN, two operating
points and a transient of 13 ns. Both run at every corner, and the pump's
also for the 40 samples of row pump_sigma. We timed each deck once at tt
with time(1) on the schematic netlists of dll500 on SKY130, with one
thread.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs per kit
     - Simulated ns per run
     - CPU seconds per run at tt, SKY130
   * - Phase detector
     - 3
     - 46.5
     - 9.7
   * - Charge pump
     - 43
     - 13 and two sweeps
     - 4.5

The detector costs about 0.21 CPU seconds per simulated ns at its 1 ps
step, and the pump's 43 runs add about 3 CPU minutes to each kit's
sign-off run, most of it the samples. With the three loop cells on both
kits, .ci/run on a clean clone with an empty HOME took 972 s of wall time
on 8 cores shared with other simulations (commit 8d7366e, before
this note). The CPU seconds of that run were not recorded.

k_d passes
----------

The build measures k_d before the sizing, once for each pass. A pass runs
21 decks of four stages on the schematic netlist, seven at each corner:
five delays that VCN is searched for (13 bisection runs and the measured
run, each 7.5 periods of eight stage delays) and two points at a fixed VCN
(five runs at the line's own period). That is about 3,000 simulated ns per
pass, and dll500 takes two passes on SKY130. With eight decks side by side
and other simulations sharing the machine, the two passes took 4.5 minutes
of wall time and 12 CPU minutes, so on 8 cores a pass costs about 2 minutes
of the build.
