Design review findings
======================

The plan was read against the requirements before design work began, and a
second reading added four cases. This note keeps each finding with its failing
case, the fix that the design carries, and the test or run that covers it. A
finding whose part is not built yet names the part that will carry its test,
and its row stays in signoff/pending until that test exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Interpolator units drawn as starved inverters fight each other. The
       pull-ups of the late units source current into the falling node, the
       net discharge becomes (8 - 2w) I_U and the code steps read 2, 2, 2, 2,
       0, 0, 0, 0 LSB, so DNL is near 1 LSB at every corner.
     - serious
     - Each unit is a switched NMOS current sink. Two series PMOS switches,
       gated by both multiplexer outputs, precharge the node, so a late unit
       stays idle until its own edge.
     - Interpolator (not built yet): the interp bench on row dnl at every
       corner, and a unit test of the sizer's slew condition.
   * - DR2
     - Tap 0 taken from the CMOS splitter has a far faster edge than the
       starved taps. The PFD and the tap buffers then detect tap 0 and tap 8 at
       different points of their edges, and the loop nulls 25 to 40 ps into
       the static phase error.
     - serious
     - Tap 0 is the output of starved stage 0, and a dummy stage loads stage
       8, so taps 0 to 8 share driver, edge rate and load.
     - The line bench prints the 20 to 80 % rise times of tap 0 and tap 8
       (rise_tap0_ps, rise_tap8_ps). Loop (not built yet): the track bench on
       row static_phase_error at 400 and 600 MHz, ss and ff. See B3 below for
       the front stage that the first build added.
   * - DR3
     - The delay equation ignored the input ramp. At the slow corner the
       switch carries the full tail current only late in its input's swing,
       so t_d is 25 to 45 % above the step-input value and the range kept too
       little margin.
     - serious
     - k_d is measured for each corner over VCN, with one stage driving
       another at the period of a locked line, and stored beside the device
       tables. The range check keeps 20 % margin (720 MHz at ss, 330 MHz at
       ff). See B1 and B2 below.
     - Rows line_fmax and line_fmin at every corner, the stretch row
       delay_prediction, and a unit test that repeats one stored k_d point in
       a second simulation.
   * - DR4
     - After a pause of clk_ref, DN stays set, VCN drains and the line stops
       passing edges. Relock takes about as long as the pause.
     - serious
     - A missing-edge guard asserts the internal reset. Its clock is settled
       by case R2.1 below.
     - Loop (not built yet): an acquire case with a paused reference that
       relocks within 200 cycles of the restart.
   * - DR5
     - The tap-4 budget summed to exactly 5 deg and left out the charge pump
       offset and the switch thresholds, which bring it to 5.5 deg.
     - serious
     - The budget is split into 1.5 deg systematic, 3.0 deg random at three
       sigma and 0.5 deg margin, so a stage's delay sigma must stay within
       1.3 %.
     - The sizing report prints every term. The line rows line_tap4 and
       line_tap4_mismatch cover the line's own share now. Loop (not built
       yet): the track bench on rows tap4_corners and tap4_mismatch.
   * - DR6
     - SKY130 power did not close once every switching output, crowbar current
       and the buffers' internal load were counted (2.07 mW against 2.0 mW).
     - serious
     - Every output and the crowbar current are counted, C_L including tap
       wiring is held at or below 20 fF, and the prediction must stay at or
       below 1.75 mW.
     - The sizing report predicts the line's power from C_L and the total
       against 1.75 mW. Loop (not built yet): the track bench on row power,
       and a test of the predicted power against one simulation.
   * - DR7
     - A bench started near lock by .ic on VCN alone leaves the PFD unprimed,
       so about half of the Monte Carlo samples pair tap 0 with its own tap-8
       edge and run to D_min. A short run also leaves part of the starting
       error in the window at the lowest loop gain.
     - serious
     - Such benches also set the primed flip-flop state by .ic on labelled
       nets, and run long enough to leave under 1 ps of settling error.
     - Loop (not built yet): the track bench at both gain extremes (ss at
       600 MHz, ff at 400 MHz) and a case started on the wrong side of T.
   * - DR8
     - With the detector inputs exchanged the line stalls and tap 8 stops
       crossing. A failing measure voids the run, and a crash does not count
       as a catch.
     - serious
     - The acquire bench counts a cycle without a tap-8 crossing as unlocked
       and always prints locked and lock_cycles.
     - Loop (not built yet): the fault swapped_detector on row lock_range.
   * - DR9
     - The CI budget was a linear extrapolation from a small BSIM4 deck with
       no slack, while the PSP models and coupling capacitors cost more.
     - serious
     - Each bench's cost per simulated nanosecond on the extracted netlist is
       measured and recorded, and bench lengths follow from it.
     - Simulation cost in CI (section Measurement), and the wall time that
       .ci/run prints.
   * - DR10
     - The common-centroid order was written as a unit order, which places
       weight 1 two and a half pitches off centre.
     - minor
     - Unit i sits at position (3, 4, 2, 5, 1, 6, 0, 7)[i].
     - Interpolator (not built yet): a unit test of the placement against the
       centroid of every weight.
   * - DR11
     - The doubled-up-mirror fault is caught only when the mirror's output
       device is widened. Widening its diode halves the current instead.
     - minor
     - The fault names the output device.
     - Charge pump: the up output mpu is drawn from its own size, the
       diode's times up_ratio, so a one-line patch of up_ratio to 2 widens
       it alone. Its fault entry doubled_up_mirror on row
       static_phase_error comes with the closed loop.

Second review
-------------

These cases came from a reading of the plan and the specification. Each was
worked through against the plan's equations and timing. None could be
simulated yet, because the parts they concern are not built, so each rule below
is part of that part's description and its case is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Id
     - Case
     - Rule for the design
     - State
   * - R2.1
     - The missing-edge guard counts tap-0 edges, but tap 0 comes from stage
       0, which VCN starves like the rest. After a long pause VCN has drained,
       stage 0 no longer toggles, the count stays at zero and the block never
       leaves its dead state. A pause of a few cycles does not show this.
     - The guard is clocked from the buffered reference ahead of stage 0, and
       holds the internal reset for at least two reference cycles. The acquire
       bench gets a case with a 10 us pause at 500 MHz.
     - Holds for the plan. Loop not built yet; listed as miss:guard_long_pause.
   * - R2.2
     - In lock, tap 8 of one cycle meets tap 0 of the next. If tap 8 leads by
       10 ps in one cycle and lags by 50 ps in the next, two tap-0 edges pass
       between two tap-8 edges, and a two-edge guard resets a healthy loop.
     - The guard fires after three reference edges without a tap-8 edge. A
       case moves a locked loop from early to late and requires no reset.
     - Holds for the plan. Loop not built yet; listed as miss:guard_early_to_late.
   * - R2.3
     - code has no register. A step from 31 to 32 whose bit 5 arrives 200 ps
       before bits 4 and 3 fall shows k = 7 for a moment, while taps 7 and 8
       are low, so the node precharges and clk_out gets an extra edge. The DNL
       and INL rows look only at held codes and miss it.
     - code is registered on chip and applied only while the old and new taps
       are all low. The port table states set-up, hold and the largest step,
       and the interp bench counts clk_out edges per cycle.
     - Holds for the plan. Interpolator not built yet; listed as miss:code_glitch.
   * - R2.4
     - With t(64) = t(0) + T, a static phase error e falls whole on the step
       from code 63 to 0, DNL(63) = -(63/64) e / LSB. The static budget of
       12 ps before margin costs 0.38 LSB there, on top of the 0.40 LSB that
       the DNL budget already spends.
     - The DNL budget carries the wrap step, and the loop is designed for a
       static phase error of at most 3 ps at 500 MHz (0.1 LSB), so the DNL
       sum stays within the specification's 0.5 LSB.
     - Holds for the plan. Loop not built yet; listed as miss:dnl_wrap_step.

Findings from the first build
-----------------------------

These came up while the stage, the line and their benches were built and run.
Figures name the run that gave them. Sign-off runs of dll500_sky130 are
numbered in the order in which they were made during this build. Runs five to
eight were stopped early, when their first corners had shown a fault in the
bench.

.. list-table::
   :header-rows: 1
   :widths: 6 40 34 20

   * - Id
     - Case
     - Fix
     - Test or run
   * - B1
     - The stage delay follows the input period, because hs and ts hold
       charge between edges. At tt and VCN 0.684 V one stage delayed 240 ps
       at a 2.00 ns period and 227 ps at 1.92 ns (k_d deck of the first
       build). A k_d taken at another period than the locked line's does
       not apply to the line.
     - The k_d deck searches VCN until a stage delays one eighth of its input
       period. The search takes 13 bisection steps, so the stored delay stays
       within 0.3 % of its target and the period is eight times the stored
       delay.
     - kd-simulation-1 repeats the stored point nearest 250 ps at its VCN
       with no search. It failed by 8 % with a 10-step search.
   * - B2
     - From the operating point no current flows and every head sits in the
       linear region. The first edges move the heads into saturation, and
       their channel charge pulls vcp down by about 25 mV in a four-stage
       chain at tt. The replica restores vcp over some 30 periods there, and
       over more in the line, where eleven heads share one replica.
     - The k_d deck feeds the heads from the replica through a unity buffer
       and takes its edge after six periods.
     - kd-simulation-2 repeats the stored point with the replica on vcp
       directly after 60 periods: 251.9 ps against 248.9 ps stored. A 100 ns
       run of the schematic line at tt and VCN 0.677 V gave 138 ps per stage
       in the second period and 150 ps after 45 periods, so the line bench
       trims and measures the line on settled runs (B8). Still open: from the tables,
       eleven heads on one replica give vcp a time constant of about 11 ns
       at tt and 14 ns at ss, five to seven reference periods, which the
       loop must allow for or the replica must shorten.
   * - B3
     - The front dummy had tied inputs, so stage 0 was driven by the input's
       50 ps edge. Tap 0 rose in 163 ps and tap 8 in 311 ps (tt, extracted,
       first sign-off run), and tap 4 read -6.6 deg at ff.
     - The front stage takes the line input and drives stage 0, so tap 0 is
       the output of a stage driven by a starved edge.
     - Line bench: tap 0 and tap 8 rose in 251 ps and 279 ps at tt, and tap 4
       read -3.5 deg at ff (second sign-off run, before the layout rework).
   * - B4
     - fmax was measured with the input still at 500 MHz, so the stage nodes
       rested for most of each period. It read 697 MHz at ss.
     - The fast end runs at the line's own frequency, with the input period
       set to the last measured line delay four times over.
     - Row line_fmax: 723 MHz at ss in the second sign-off run, before the
       layout rework.
   * - B5
     - The first layout ran every output across the whole cell beside hs and
       ts. Extraction put 15 to 17 fF of wiring on each tap net, against the
       4 fF that the sizer counts for the stage's own wiring.
     - The stage is drawn in stacked rows with the switches and keepers in a
       core between the tail and the head, and the head splits into two rows
       when one row would be wider than the core.
     - PEX netlist of the layout-only sign-off runs: 4.35 fF on tp and 4.87 fF
       on tn with the head in two rows. tn runs beside the next stage's inn
       track, which couples neighbouring tn nets by 0.26 fF each. The kit's
       stage wiring estimate is the measured worst, 4.9 fF.
   * - B6
     - The halved_starve patch halved the tail's finger width to 1.7325 um,
       off the 0.005 um grid, so the layout step refused it and the fault's
       build failed, which is no catch.
     - The patch halves the tail's finger count.
     - The fault entry in the sign-off run.
   * - B7
     - The sizer's mismatch model counts the tail, the head and the switch
       thresholds. The 40 samples of line_tap4_mismatch gave a sigma of
       1.26 deg at tap 4 (second sign-off run), against 0.76 deg predicted
       for the open line. The minimum-size keepers and the slower edges of
       the extracted line are not in the model.
     - For the stage of B15 the head term was checked against the
       schematic line at the predicted VCN. An offset on the head gate of
       stage 3 moved tap 4 as much as a stage slower by 0.39 % per mV,
       against 0.36 % predicted (gm/ID / 2 of the head at lock). Its slower
       edge also slows stage 4 and speeds later stages, so the whole line
       moves less than tap 4 does. The tail term is pessimistic, since 2 mV
       on the tail gate moved tap 4 by well under half of what 2 mV on the
       head did. The keepers are still not in the model.
     - Row line_tap4_mismatch measures the line. Test stage-sigma-1 runs
       the head offset and compares its effect on tap 4 with the sizer's
       gm/ID / 2 within 30 %.
   * - B8
     - With the stacked-row layout the line bench still took its edges in the
       second period, while vcp and the head and tail nodes settled. Tap 4
       read +7.5 deg at ss and -15.6 deg at ff, and tap 8 rose in 360 ps
       against 174 ps at tap 0 at tt (third sign-off run), because tap 8 is
       taken a period later than tap 0 in a line that is still changing.
     - A short search of eight steps finds the VCN that gives one period in
       the second period. A bisection of six settled runs of 20 periods
       then takes VCN from 5 mV under to 30 mV over it, and the line's
       figures are taken after 20 periods at the fast end of the last
       bracket. The settled delay falls steeply just below lock (at tt 280 ps
       per stage at 0.674 V, 266 ps at 0.682 V, 216 ps at 0.686 V and 186 ps
       at 0.692 V), so a secant step overshot. A line longer than one period
       runs with uneven stage delays (67 to 451 ps at tt, 0.675 V), so the
       trim ends on the fast side. Tap 4 is taken against the measured delay
       of taps 0 to 8, so the trim's residue does not enter it.
     - Rows line_tap4 and line_tap4_mismatch.
   * - B9
     - With a 4 ps step ngspice 45 stopped on the 17th edge of the input
       pulses, at 32.1 ns, with a timestep too small on the input source. It
       hung on the behavioural line and aborted on the extracted line, so
       every settled figure of the fourth sign-off run was missing.
     - The bench steps by 5 ps. A 65.6 ns run of the extracted line at tt
       passed the same edge with 5 ps and with 3 ps.
     - Every run of the line bench in the sign-off run.
   * - B10
     - With the replica at half a stage the settled, trimmed line ran with
       uneven stage delays near lock. At tt and VCN 0.6847 V they ranged from
       199 to 368 ps, the last stage slowest, and tap 4 read -16.9 deg. A
       10 pF capacitor from vcp to vdd changed little (tap 4 at -15.5 deg),
       while an ideal source on vcp gave 255 to 279 ps and +2.5 deg. The
       stages push charge into vcp at every edge, and the replica's
       conductance sets how far that moves it.
     - The replica carries twice the fingers of the tail and of the head
       (kit key replica_scale), four times its former strength. On the same
       extracted line that gave 212 to 235 ps and -0.7 deg, and a replica of
       one stage gave 208 to 254 ps and -2.6 deg. The replica then draws
       0.15 mW at tt, inside the loop's 0.25 mW budget.
     - Rows line_tap4 and line_tap4_mismatch.
   * - B11
     - In the trimmed, settled line at tt and ff tap 8 never fell below 20 %
       of the supply between its edges, so its 20 to 80 % rise time could
       not be taken, and the failed measure voided every run of the ninth
       sign-off run. Tap 0 rose in 293 ps at tt.
     - The bench prints an edge time only for a tap that swings from 20 to
       80 % of the supply, and notes the tap that does not.
     - With the stage of B13 every tap swings fully. In the thirteenth
       sign-off run tap 0 rose in 303, 281 and 335 ps and tap 8 in 342, 315
       and 398 ps at tt, ss and ff. Still open for DR2: tap 0 is 11 to 16 %
       faster, likely because the front stage's outputs carry no tap load,
       so stage 0 gets a faster input edge than stage 8.
   * - B12
     - With four settled trim steps, 2.2 mV apart, the mismatch samples of
       the tenth sign-off run gave a tap-4 sigma of 3.5 deg (35 samples read,
       -9.4 to +6.6 deg), while the three corners read within 0.7 deg. Near
       lock the settled delay falls by some 14 ps per stage and mV, so each
       sample's line could sit at a different distance from one period.
     - Six settled trim steps, 0.55 mV apart. The 40 samples of the eleventh
       sign-off run still spanned -14.0 to +12.3 deg at three sigma about
       the mean, so the trim was not the cause (B13).
     - Row line_tap4_mismatch, not met.
   * - B13
     - k_d at lock was 0.26 to 0.28, so a stage's current over half a
       period, 4 k_d C_L VDD, only just replaced the charge of one full
       swing. The tail (27.7 um, L 1) and the head (56.2 um, L 1) put about
       38 fF on ts and 46 fF on hs, twice C_L, by the sizer's capacitance
       tables. The charge stored there between edges set the edge, the
       nodes recovered barely in time, and the settled delay fell steeply
       with current near lock. In a study of the schematic line at tt
       (line offset study, 2026-12-20), the line delay fell from 2337 to
       1701 ps between VCN 0.678 and 0.690 V, and 2 mV on the head or the tail
       gate of stage 3 moved tap 4 by up to 1.5 deg.
     - The stage is resized into the current-starved regime, with the tail
       at 8 um and the head at 24 um, so that ts and hs carry about 13 and
       21 fF by the same tables. Current sources take lengths of 0.5 um and
       up (kit key source_lmin). The sizer refuses a lock point at any
       corner with k_d under 0.35 and a stage whose hs or ts differs by
       more than 10 % from the k_d reference stage. The switches' mismatch share falls to
       0.8 %. In the same study a stage with the head at L 0.5 gave k_d
       0.51 at lock, the line delay fell from 2795 to 1560 ps between 0.80
       and 0.90 V, and 2 mV on the head gate of stage 3 moved tap 4 by
       0.3 deg, on the tail gate by 0.05 deg, and 5 mV on a switch gate by
       at most 0.1 deg. See B15 for the head's length.
     - Row line_tap4_mismatch; unit tests size-12 to size-18b.
   * - B14
     - Without the charge on hs, the top of the range at ss is held back by
       the head and the switches in series at 1.62 V. A stage with a 4 um
       tail and a 12 um head at L 0.5 ran at 209 ps per stage at VCN 1.27 V
       (597 MHz) where the line must reach 720 MHz. A first sizing from an
       8 um reference picked a 6.29 um tail, and the k_d table measured on
       that stage then refused every tail in the stored lengths, because
       k_d rises steeply with current once the stack limits the edge.
     - The tail and the head are never narrower than the reference's, and
       the sized stage must match it (reference_match), so the reference
       is the design point that the sizer checks. The replica goes back to
       one stage's fingers (replica_scale 1): the heads now kick vcp through
       a gate-drain capacitance less than half the former, and in the study
       a replica of one and of two stages gave the same line delay within
       1 ps and the same tap 4 within 0.03 deg at tt. The replica draws half
       the former current from the loop's power budget.
     - Rows line_fmax and line_tap4; unit tests size-12 to size-16.
   * - B16
     - The range check held the stage current to what the head carries with
       VCP 0.35 V above ground. Nothing holds VCP there, because the charge
       pump works on VCN, and at the top of the range the replica takes VCP
       lower. The check then refused a head of 24 um at L 1 (118 uA at ss
       by the tables), while the schematic line with that head ran at
       838 MHz at ss and VCN 1.27 V in the offset study.
     - The range check takes the tail's current and the k_d of the
       reference stage, which holds the head's limit as measured. The
       sized stage must match the reference (B14).
     - Row line_fmax.
   * - B15
     - With the head at L 0.5 the stage of B13 met row line_tap4_mismatch
       with little margin. The 40 samples of the twelfth sign-off run
       spanned -4.73 to +4.61 deg at three sigma about the mean, where the
       sizer predicted 2.23 deg for the open line, and the block's tap-4
       row will add the output buffers and the charge pump. In the offset
       study at tt (schematic line, VCN 0.832 V) the head term dominated.
       Per mV on one stage, tap 4 moved 0.19 deg for the head, 0.016 deg
       for an NMOS switch, under 0.01 deg for a keeper and about 0.005 deg
       for the tail. With the kit's A_VT that is about 0.32 deg per stage
       from the head against 0.1 deg from each NMOS switch and keeper.
     - The head keeps its 24 um at L 1, twice the area at a lower gm/ID,
       and its mismatch share goes back to 0.5 %. In the study a 2 mV
       offset on that head moved tap 4 by 0.11 deg per mV, and the line
       still ran at 838 MHz at ss and VCN 1.27 V (B16). The thirteenth
       sign-off run spanned -3.91 to +3.98 deg over the 40 samples. This is
       still about twice the sizer's 2.01 deg for the open line, and the
       keepers and the extracted edges are not in its model (B7), so the
       finding stays open for the block's tap-4 row.
     - Row line_tap4_mismatch.
   * - B17
     - The line bench searched VCN over 15 runs, about 410 ns of simulation,
       and the sign-off run ran it 46 times, so it was the largest cost of
       CI. Its search also stopped up to 6 ps short of one period. The first
       loop bench that replaced it held a false balance under halved_starve
       at tt and ff, where tap 8 stopped swinging while the loop acquired, so
       the fault was caught there only by a missing figure.
     - A behavioural phase detector and integrator in the testbench settle
       VCN in one run of 45.6 ns. The line's figures are printed only when
       tap 8 lies within 1 ps of the next edge of tap 0 on the last three
       edges. fmax and fmin moved to the range bench, which runs at the
       corners only. When tap 8 has not passed a quarter of the supply
       either way for a period, the detector is cut off and VCN rises by
       20 mV each period until tap 8 swings again. From the second stall
       the loop steps by 0.007 mV per ps, and a run that has not settled is
       run again to 145.6 ns. Under halved_starve tap 4 now reads -35.80,
       -9.16 and -43.65 deg at tt, ss and ff (Simulation cost in CI, section
       Lines that lose edges).
     - Rows line_tap4, line_tap4_mismatch, line_fmax and line_fmin and the
       fault check in the first sign-off run with stall recovery. Its
       fault-free figures are within 0.0011 deg of the loop bench as merged,
       on the same build. Unit tests benches-16 to benches-24, where
       benches-20c starts the model line below the VCN at which it passes
       edges, benches-22b pairs a tap 8 that lacks its first edge, and
       benches-24 repeats the bisection on the schematic line at tt.
   * - B18
     - Longer sources, to give the tail and the head their mismatch
       shares, broke the k_d passes. With the head at L 2 the first pass
       refused the range at ss and widened the head to 43.8 um, where k_d at
       the typical lock fell to 0.301, under its least of 0.35. With the head
       at L 3 the ff delay fell as VCN fell. The tail at L 2 alone took k_d
       at tt to 0.325 and the slew at the lock from 3.11 to 2.89 mV/ps
       (k_d decks at tt on the pass-2 stage of issue 7 with one source
       changed).
     - The kit's source_lmax of 1 um. The tail and the head take that
       length and are sized by compliance and range alone, and the sizing
       report gives their terms against their shares. Sized by the share
       instead, the first proposal's tail was 74 um wide at L 1, near weak
       inversion with VCN at 0.64 V, for a term of 0.52 % against 0.71 % at
       6.9 um.
     - Tests size-19 to size-21b on the source lengths, passes-1 to
       passes-26 and every build of the sizing.
   * - B19
     - The kit's nfet_01v8 mismatch is larger than A_VT over the root of
       the area. The models multiply it by (0.992 + 0.064/L)(0.965 +
       0.245/W)(0.999 + 0.056/(W L)) of each finger, 4.15 for the
       0.42/0.15 keeper (55.4 mV against 13.4 mV) and 1.99 for the
       1.51/0.15 switch. The pfet has no such factor.
     - threshold_sigma carries the kit's avt_shape. The kit's A_VT are the
       models' 3.356 and 5.856 mV um.
     - Tests size-35 and size-36 against a hand calculation, and
       mismatch-nmos and mismatch-pmos against 40 instances of the kit's
       mismatch models at 1 uA (45.7 mV for 55.4 mV predicted, and 17.3 mV
       for 23.3 mV). A run of 200 pfets of that size gave 20.0 mV, so the
       model's pfet terms are about 15 % high.
   * - B20
     - Loading the front stage like a tap (R3.1) made tap 0 rise like tap 8,
       but the open line's spread grew from 1.18 to 1.83 deg sigma over the
       40 samples at tt. The offset runs on the extracted line showed why:
       per threshold sigma the tail of stage 3 moved tap 4 by 0.19 deg
       where it had moved it by 0.01 deg, and the NMOS keeper by 0.31 deg
       against 0.08 deg. With the front unloaded the edge still steepened
       along the line and hid those terms. line_tap4_mismatch was missed
       at 5.97 deg.
     - The NMOS keepers at 0.42/0.25, which cuts their threshold sigma from
       55.4 to 30.7 mV for 0.23 fF of C_L. The same stage with only that
       change spread 1.35 deg sigma (signoff sim of the line bench at tt,
       40 samples). The keepers start each pass as they were on the
       measured stage.
     - Offset runs of every build (tulkin offsets), tests stage-sigma-mt to
       stage-sigma-mpkb, and row line_tap4_mismatch.
   * - B21
     - The open line's share of 2.5 deg at three sigma is out of reach
       with C_L held at 20 fF. The four switches of a stage alone give the
       open line 1.0 deg sigma (0.29, 0.16, 0.10 and 0.07 deg at tap 4 per
       threshold sigma of the PMOS and NMOS switch on each side), against
       0.83 deg. Halving their variance takes twice their gate area, about
       6 fF more on each output. C_L is at 19.96 fF with the NMOS keepers
       at 0.25, and every other way of spending the last 0.26 fF came to
       between 1.29 and 1.31 deg in the sizer's model.
     - Row line_tap4_sigma stays in signoff/pending with its best figure,
       and its three attempts are recorded in its out_of_reach entry.
     - Rows line_tap4_sigma and line_tap4_mismatch in every sign-off run.

Third review
------------

The plan was read again after the first build, against the requirements and
the changed plan (Design review of the architecture, section Third reading).
The findings below are in our words. A finding whose part is not built yet
names the part that will carry its test, and its row stays in
signoff/pending until that test exists.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R3.1
     - Tap 0 still rises faster than tap 8 (303 against 342 ps at tt, B11).
       Through a two-inverter tap buffer the difference becomes 8.5 ps of
       static phase error at tt and 12.9 ps at ss. With the pump's 7 ps and
       2 ps of injection that is 21.9 ps against the 20 ps limit.
     - serious
     - The front stage's outputs carry exactly a tap's load: a tap buffer
       input, a multiplexer dummy input and tap-length wiring.
     - Row line_edge_match in every sign-off run: tap 0 rose 3.5 to 4.2 ps
       slower than tap 8 over the three corners in the first sign-off run of
       issue 8, where it had risen 29 to 48 ps faster (B20). The line bench
       prints edge_match_ps. Loop (not built yet): the track bench on row
       static_phase_error.
   * - R3.2
     - The tap-4 budget does not close. The open line alone spread 3.95 deg
       at three sigma over 40 samples (sigma 7.3 ps) where the plan allowed
       4.6 ps. With the buffers and the pump that is 4.2 deg, and with the
       1.4 deg systematic part 5.6 deg against 5 deg.
     - serious
     - The open line gets its own share, three sigma at most 2.5 deg. Each
       mismatch term is measured by an offset on one gate of the extracted
       line, the sizer's model carries every term, and the devices that
       dominate get the area.
     - The offset step of every build runs the extracted line with each
       device of stage 3 off by its threshold sigma (B19, B20). Tests
       stage-sigma-mt to stage-sigma-mpkb hold each of the sizer's terms to
       its run within 30 %, and stage-sigma-sum and stage-sigma-runs hold
       the predicted spread to the sum of its terms and of the runs. Row
       line_tap4_sigma holds the open line to sigma 0.83 deg over the 40
       samples. It read 1.56 deg against 1.35 deg from the sizer's model,
       and stays pending as out of reach (B21). Loop (not built yet): the
       track bench on row tap4_mismatch.
   * - R3.3
     - The CI budget does not close. The shortest forms of the loop's
       benches come to about 9,200 simulated ns per kit, 39 minutes on 8
       cores for both kits before the layout checks. A swapped-detector run
       cannot stop at a rail while the guard keeps resetting, and a 10 us
       pause at a 5 ps step costs about 10,000 CPU seconds.
     - serious
     - The simulated ns of every row are planned in a table. The line bench
       settles in one run. Track and Monte Carlo runs start primed from the
       node voltages of a settled run. Acquire stops as unlocked on the
       guard's second firing, and a pause is simulated with a coarse step.
     - The table of simulated ns per row in Simulation cost in CI, the
       one-run line bench and the range bench (tests benches-16 and on),
       and the wall time that .ci/run prints. The loop's forms are carried
       by the loop's benches (not built yet).
   * - R3.4
     - The k_d passes can fail to converge. A first sizing from an 8 um
       stage picked a 6.29 um tail, and k_d measured on it refused every
       tail, because at the top of the range at ss the head and the
       switches in series hold the edge back (B14).
     - serious
     - k_d is measured on the stage that the sizer proposes. The first
       proposal takes a step input's k_d of 0.5, a pass may only widen the
       tail and the head relative to the stage that k_d was measured on, a
       refused proposal widens the next one by the square of its shortfall
       in fmax, and the Makefile runs at most three passes and fails with
       the reason. This replaces the kit's reference stage of B14 and B16.
     - Tests passes-1 to passes-22 on the two passes that dll500 took
       (narrow first proposal refused and widened, match on the second
       pass, failures on the third), and every build of the sizing.
   * - R3.5
     - VCP follows VCN through the replica's pole (about 11 ns at tt and
       14 ns at ss), so the loop is of second order. At ss, 600 MHz and
       G = 0.5 its damping is 0.29 to 0.34, 32 to 38 % overshoot. No row
       fails, but a bound on G alone does not bound the ringing.
     - minor
     - The loop check includes the pole and holds the damping at 0.5 or
       more.
     - The pump's sizing prints G, the pole and the damping at tt, ss and
       ff and 400, 500 and 600 MHz, and stops the build with the corner and
       frequency of a G outside 0.05 to 0.5 or a damping under 0.5 (tests
       pump-5 to pump-11). On SKY130 the nine points give G 0.066 to 0.263
       and damping 0.69 to 1.18 (sizing report of dll500). The acquire
       bench comes with the closed loop.
   * - R3.6
     - The layout paragraph still drew a tied-input dummy in front of
       stage 0.
     - minor
     - The row starts with the front stage.
     - The line layout (front stage xdf first in the row, B3) and its LVS in
       every sign-off run.
   * - R3.7
     - The power table counted nine output buffers where there are ten.
     - minor
     - Ten buffers. The SKY130 design value is 1.74 mW.
     - Loop (not built yet): the track bench on row power.
   * - R3.8
     - The order of work built the loop cells before the second kit existed.
     - minor
     - SG13G2 comes before the loop cells, and every later cell is generated
       for both kits.
     - The order of work. SG13G2 follows the line's budgets on SKY130.

Fourth and fifth reviews
------------------------

The plan was read a fourth time after the line was resized within 20 fF,
and a fifth time when the restored stage was drafted (Design review of the
architecture, sections Fourth reading and Fifth reading). Their parts are
not built yet, so each finding keeps its row in signoff/pending. The
restored stage that carries most of them was stopped by the sixth review
below.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R4.1
     - The power table counted 18 outputs at C_L where the front stage adds
       two, and predicted ss and ff at their own supplies while the power
       row is at 1.8 V.
     - serious
     - Twenty outputs at C_L, every part predicted at 1.8 V with each
       corner's devices.
     - Restored stage (not built yet): the sizing report's power table at
       every corner. Loop: the track bench on row power.
   * - R4.2
     - A reset pulse of 60 to 120 ps cannot be held by gate delays, which
       spread 2.4 to 2.5 between ss and ff on both kits.
     - serious
     - t_rst between 50 and 150 ps, with the pump's mismatch term at 9 ps.
     - Phase detector: row pfd_reset at every corner on both kits, and
       the sizer's prediction against the schematic bench (test pfd-2).
   * - R4.3
     - The stage could reach its share only through head area, which loads
       VCP and slows the replica's pole until no G from 0.05 up keeps a
       damping of 0.5.
     - serious
     - Head area is priced by the loop's damping or by the replica's
       current.
     - Tap buffer and power trade (not built yet): the trade study and the
       loop table.
   * - R4.4
     - The sizer's 2.12 % stage put the block at 5.8 deg, and the
       systematic part left out the open line's own deviation.
     - serious
     - The sizer stops a block predicted over 5 deg, with the open line's
       deviation in the systematic part.
     - Restored stage (not built yet): the tap-4 gate with cases just
       inside and just past.
   * - R4.5
     - A 6 % pump mismatch over the whole compliance range cannot be met,
       because the tail carries nanoamperes at the compliance edges.
     - serious
     - Mismatch is held over the lock points' VCN widened by 0.1 V.
     - Charge pump: rows pump_mismatch and pump_lock_mismatch on both kits.
   * - R4.6
     - A hand check of the line's power against N C_L VDD^2 f with N = 8 is
       2.4 times off.
     - minor
     - The hand check counts 20 outputs, the dummy's load and the crowbar.
     - Restored stage (not built yet): the power test.
   * - R4.7
     - The CI note said 47 minutes where its own numbers give 43.5, and
       counted on the acquire bound as a lever.
     - minor
     - The arithmetic is corrected and the acquire bound is no lever.
     - Simulation cost in CI, section Loop rows.
   * - R4.8
     - A tap buffer small enough for the tap load reads the raw starved
       ramp with 5 ps or more of delay sigma, so the block misses 5 deg
       whatever the line does.
     - serious
     - The restored stage, and a tap buffer sized for its mismatch against
       the tap's slew.
     - Restored stage and tap buffer (not built yet): row tapbuf_sigma.
   * - R5.1
     - A long first inverter makes the pair's delay t_r longer than a
       stage's share at ss and 600 MHz.
     - serious
     - A short first inverter, and t_r at ss counted in the range check.
     - Restored stage (not built yet). See R6.7.
   * - R5.2
     - The power table left out most of what the restoring pairs draw.
     - serious
     - Every node of each pair and the first inverter's crowbar are
       counted, only the listed taps are pinned out, and the sizer holds
       1.9 mW.
     - Restored stage (not built yet). See R6.2.
   * - R5.3
     - A 2.7 fF buffer first stage spreads 1.4 ps on a restored tap at ss.
     - minor
     - About 5 fF of buffer input in the tap load.
     - Tap buffer (not built yet): row tapbuf_sigma.
   * - R5.4
     - The pair's rising and falling delays differ, so single-ended taps
       alternate by about 0.11 LSB of DNL.
     - minor
     - The sizer balances the pair, and the line bench prints the
       single-ended intervals.
     - Restored stage (not built yet): row line_tap_spacing. See R6.1.
   * - R5.5
     - A sigma test on one edge passes while the other spreads 1.4 times
       more.
     - minor
     - The first inverter's predicted sigma is tested on both edges.
     - Restored stage (not built yet): the pair's Monte Carlo test.

Sixth review
------------

Before the restored stage was designed, one reviewer read the requirements
of the issue that builds it and the changed plan, and ran small SKY130
decks of a restored pair and of a restored line on the pass-0 core. R6.1 to
R6.6 are that reviewer's findings in our words. R6.7 came from the line runs
of the study in the note Restored stage: range and power on SKY130, which
also holds the figures below that name no other run. The plan is not
corrected yet, so every finding is open and the restored stage is held back
until it is. signoff/pending has no row for them, because the locked list
of open items has none for this reading and the project may add only
'tool:' rows to it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R6.1
     - The taps of a restored stage drift apart. A switch that turns on
       shares the charge of hs with its low internal node, and hs holds
       about three times that node's capacitance once the tap load has
       moved to the pair, so XP steps past the first inverter's threshold
       within 50 ps while XN ramps at about 2 mV/ps. In the reviewer's line
       the front stage's OUTP rose 176 ps before its OUTN fell, the next
       stage then had both inputs high, and the overlap grew to 460 to
       665 ps down the line, with single-ended taps paired within 1 ps and
       about 13 deg at tap 4.
     - serious
     - A bound on the step that hs and ts put on an internal node, and a
       sized means to keep the two taps complementary. A 0.42/0.15 latch
       between the middle nodes keeps them together at ss but leaves
       26.9 ps of spacing at tt near the lock in the study.
     - The study's plan and latch variants. Restored stage (held back):
       row line_tap_spacing, and the line bench's skew between the taps of
       a stage.
   * - R6.2
     - The line cannot fit its 1.15 mW share. The reviewer's restored line
       drew 1.57 mW at tt, and a hand count of its nodes gave 1.40 mW, so
       the block would be about 2.1 mW against the 1.9 mW gate and the
       2.0 mW limit.
     - serious
     - Split the power table anew from the count of nodes, and shrink the
       tap node (the stage wiring, the switches that a smaller internal
       node allows, no second inverters in the dummy).
     - The study's power column: 1.83 to 1.98 mW for the line at tt near
       the lock. Restored stage (held back): the sizer's power gate and the
       track bench on row power.
   * - R6.3
     - Row line_tap_spacing takes the whole 0.05 LSB that the DNL budget
       gives tap spacing and unit mismatch, while random spacing at the
       stage's 1.75 % share is already 13 ps at three sigma.
     - minor
     - Split the 0.05 LSB between systematic and random spacing, or take
       the stage's share as the smaller of its tap-4 and DNL limits.
     - Restored stage (held back): the sizing report's random spacing.
   * - R6.4
     - The tap-4 gate would read the open line's own deviation from a kit
       figure, which no run checks.
     - minor
     - Store the figure from a run of the loaded line beside k_d, and
       refuse to gate without it.
     - Restored stage (held back): line_tap4 at tt against the stored
       figure.
   * - R6.5
     - t_r follows the internal node's slew and so part of VCN: at ss the
       reviewer's pair took 95 ps for a 50 mV/ps edge and 158 ps for a
       4 mV/ps edge, so K_DL from t_d - t_r can be off by about 2.
     - minor
     - Take the loop gain from the measured slope of the stage delay
       against VCN, and state the slew of every t_r figure.
     - Charge pump: the loop table takes K_DL as the slope of the delay
       that the measured k_d gives, and prints t_r as the rest of t_d
       (tests pump-3 and pump-4). Restored stage (held back): the t_r test
       at the lock's slew and at the top of the range.
   * - R6.6
     - One mismatch form cannot serve both first inverters, because the
       stepping side passes its threshold at about 16 mV/ps and the ramping
       side at about 2 mV/ps, 5 and 1.45 times off the form's one slew.
     - minor
     - Each first inverter takes its own node's slew at its threshold.
     - Restored stage (held back): offset runs on the first inverters and
       the 40-instance Monte Carlo on both edges.
   * - R6.7
     - The restored stage cannot reach the line's range at ss. With VCN
       0.35 V below the supply the plan's stage delays 231.6 ps (540 MHz),
       because its pair takes 141.9 ps where the plan counted about 105 ps,
       against 720 MHz for row line_fmax, 792 MHz for the sizer's range
       check and 600 MHz for the specification. A core with about four
       times today's tail current reaches 694 MHz, and a stage with no tap
       load besides its wiring 782 MHz.
     - serious
     - A decision on the stage: its topology, the range margin or the
       power split. Until then today's stage stays in the build.
     - The study's ss rows. A sizer on the branch restored-stage-attempt
       measured k_d on its first restored proposal and found no delay
       under 269 ps at ss.

Loop cells
----------

The phase detector, the charge pump and the loop capacitor were built on
both kits from the changed plan (sections Loop and Budgets). These are the
failing cases that we met on the way, in the schematic runs of each cell at
tt, ss and ff, and what the cells do about them.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - A flip-flop of six NAND gates with the reset through its clear input
       puts four to six gate delays in the reset path. On SKY130 the reset
       pulse read 340 ps at tt and 510 ps at ss.
     - serious
     - Each half is a precharged stage that its own output disarms, and
       the NAND of both outputs pulls the half's internal node straight
       back. The path is three gates, sized for the middle of the window.
     - Row pfd_reset; tests pfd-2 and pfd-3.
   * - L2
     - A pump whose switches sit at the sources of its mirrors needs its
       source nodes recharged at every edge. With 4/2 um mirrors and equal
       90 ps pulses its net charge was 81 ps of the pump current at tt.
     - serious
     - Both sources conduct always and steer their current into a node
       that a second copy of the tail holds near VCN while their pulse is
       off.
     - Row pump_offset.
   * - L3
     - A long and narrow PMOS diode needs so much source-gate voltage that
       the replica leaves saturation: the pump gave 7.06 uA where the
       sizer predicted 9.84 uA.
     - serious
     - The mirror search keeps the replica 0.1 V beyond saturation at the
       top of the span at ss.
     - Test pump-1.
   * - L4
     - The net charge of equal pulses follows the drains of the mirror
       outputs and the steering node, which sits about 10 mV below VCN.
       On SKY130 it read +26 to +32 ps at tt in schematic runs whatever the
       pass gates, 0.41 ps on the first extracted pump and 11.9 ps on the
       extracted pump with the wider mirrors that the sigma row needed.
     - serious
     - Open. A unity-gain buffer that holds the steering node at VCN, or a
       cascode that hides the large drains, would remove it.
     - Row pump_offset, listed in signoff/pending.
   * - L5
     - The extracted detector is slower than its schematic (105 against
       83 ps at tt on SKY130), because the gate row's tracks add about
       10 fF to each node of the reset path. Its late and early figures
       also shrink, to 4.6 and -1.1 ps at tt for 5 ps of skew.
     - serious
     - Open. The predictor carries 8 fF of wiring on each node, and the
       tap-8 half is drawn as the mirror image of the tap-0 half. A
       shorter reset path in the layout is still needed.
     - Rows pfd_reset, pfd_late and pfd_early, listed in signoff/pending.
   * - L6
     - The extracted detector loses its pairing when the reset ends before
       the output has disarmed its half, so the half sets again. This
       happens on SG13G2 at ff with tap 8 on time (the bench reads -407 ps
       of reset pulse), and on SKY130 at ff with tap 8 early by 100 or
       300 ps and at tt at 400 MHz with the pump on its outputs.
     - serious
     - Open. The disarm must finish inside the shortest reset pulse, or
       the reset must also disarm the half.
     - Rows pfd_reset, pfd_late and pfd_early on SG13G2 and row lock_range
       on SKY130, listed in signoff/pending.
   * - L7
     - On SG13G2 the up current is 5.4 % under the down current at the
       typical lock and 10.3 % at ss over the span (extracted pump), where
       SKY130's pump stays within 2.4 %.
     - serious
     - Open. The mirrors of SG13G2 need their own drain voltages matched,
       for example by a cascode or a replica of the output's drain.
     - Rows pump_mismatch and pump_lock_mismatch on SG13G2, listed in
       signoff/pending.
   * - L8
     - The sizer takes K_DL as the slope of the delay that k_d gives, but
       k_d is measured with the input period at eight stage delays, so that
       slope also carries how the period moves the delay. With the
       reference period held, the schematic line on SKY130 gives a G of
       0.086 at tt and 500 MHz where the sizer predicts 0.15.
     - serious
     - Open. K_DL must come from delays at the reference period, for
       example k_d points at a fixed period beside each lock point.
     - Test pump-4, listed as miss:pump-4.
