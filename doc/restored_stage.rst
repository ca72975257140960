Restored stage: range and power on SKY130
=========================================

The restored stage puts two inverters in series behind each internal node of
today's starved core, so that every tap is a fast edge (Design review of the
architecture, section Fifth reading). Before its sizer was finished we ran
restored lines in ngspice to see whether the stage can meet the line's range
and the block's power. It cannot, on SKY130 and with the plan's tap load, so
the restored stage is held back and today's stage stays in the build. This
note gives the runs. The findings are R6.1, R6.2 and R6.7 in the design
review note.

Runs
----

``tclsh studies/restored_range.tcl sky130 build/sky130/dll500/sizing.tcl
FOLDER`` builds the line as the line cell does (front stage, stages 0 to 8
and the dummy) from restored stages, holds VCN, and runs 2 ns periods for
seven periods before it measures. Every tap carries the plan's tap load, a
5 fF buffer input (finding R5.3), the 1.5 fF multiplexer input and 3 fF of
tap wire, and every node carries the wiring that a trial layout of the
restored stage gave in its flat extraction (3.5 fF on each tap and internal
node, 3.7 fF on each middle node). The core is today's sized stage: a tail
of 6.925/1.0, a head of 6 x 6.48/1.0, switches of 1.53/0.15 and
2.295/0.15, and keepers of 0.42/0.25 and 0.42/0.15.

.. list-table::
   :header-rows: 1

   * - Variant
     - Pair and core
   * - plan
     - First inverter 1.5/0.15 with a 4.5/0.15 PMOS, second 1.0/0.15 with
       3.0/0.15, today's core
   * - latch
     - As plan, with a 0.42/0.15 latch between the two middle nodes
   * - strong
     - As latch, second inverter 2.0/6.0, switches 2.3/0.15 and
       6.8/0.15, a tail of 2 x 7.65/0.5 and a head of 8 x 7.85/0.5
   * - unloaded
     - As strong, with no tap buffer, multiplexer or tap wire on the taps

The figures below are from the run on the sizing of commit 4e7fe9e. The
stage delay is the mean over eight stages of the differential crossings.
The pair's delay runs from the differential crossing of stage 4's internal
nodes to tap 4's, and their slew is taken from -60 to +60 % of the supply
between them. Spacing is the largest deviation of a single-ended interval
from the stage delay, and skew the largest time between a stage's rising
and falling tap. Power is what the line draws from the corner's supply,
its replica left out.

.. list-table::
   :header-rows: 1

   * - Variant
     - Corner, VCN
     - Stage delay (ps)
     - Line (MHz)
     - Pair (ps)
     - Internal slew (mV/ps)
     - Spacing (ps)
     - Skew (ps)
     - Power (mW)
   * - plan
     - ss, 1.27 V
     - 231.6
     - 540
     - 141.9
     - 10.7
     - 2.0
     - 3.5
     - 1.49
   * - plan
     - tt, 0.80 V
     - 241.7
     - 517
     - 125.0
     - 3.0
     - 1735
     - 5736
     - 1.83
   * - latch
     - ss, 1.27 V
     - 240.2
     - 520
     - 150.7
     - 10.7
     - 2.2
     - 5.9
     - 1.61
   * - latch
     - tt, 0.80 V
     - 227.6
     - 549
     - 139.6
     - 4.0
     - 26.9
     - 69.9
     - 1.98
   * - strong
     - ss, 1.27 V
     - 180.2
     - 694
     - 125.9
     - 21.8
     - 2.5
     - 7.5
     - 2.11
   * - unloaded
     - ss, 1.27 V
     - 159.9
     - 782
     - 112.1
     - 23.4
     - 1.5
     - 5.0
     - 1.85

At tt the plan's and the latch's lines do not swing every tap past half the
supply with VCN at 0.70 V, nor the plan's at 0.75 V. The study prints those
points as such, and the other tt points as well.

What the runs show
------------------

- **Range.** Row line_fmax asks 720 MHz at ss with VCN 0.35 V below the
  supply, and the sizer's range check asks 792 MHz with its 10 % design
  margin. The plan's stage reaches 540 MHz, short even of the
  specification's 600 MHz. The pair alone takes 142 ps at ss in the plan's
  line, where the plan counted about 105 ps, because the internal nodes
  slew at only 10.7 mV/ps with VCN at the top of its range. A core with a
  tail of 2 x 7.65/0.5, a head of 8 x 7.85/0.5 and switches of 2.3 and
  6.8 um slews at 21.8 mV/ps and reaches 694 MHz, and only with no tap
  load besides the wiring does a stage reach 782 MHz.
- **Complementary taps.** Without the latch the two taps of a stage drift
  apart at tt until a stage's inputs are both high for most of a period, as
  R6.1 predicted from the charge that hs shares with a rising internal node.
  A 0.42/0.15 latch keeps them together at ss, but the spacing is 13.5 ps
  at tt with VCN 0.85 V and 26.9 ps at 0.80 V, near the lock, against the
  12.5 ps of row line_tap_spacing, and grows as the current falls.
- **Power.** The plan's and the latch's lines draw 1.83 and 1.98 mW at tt
  with VCN 0.80 V, near the lock, against the plan's 1.15 mW for the line
  and 1.9 mW for the whole block. The edge model of the unfinished sizer
  (on the branch named below) gave 1.47 mW for the leanest pair that it
  tried (first 1.0/3.0, second 0.8/2.4, switches 0.8/1.2), which puts the
  block near 2.2 mW with the parts that are not built yet at their budget.

The sizer's range check and the power gate that the restored stage brings
would therefore stop every build. The plan needs a decision on the stage
(its topology, the range margin or the power split) before the restored
stage can be built. The unfinished work (the sizer with an edge model of the
pair, the layout of the restored stage, which passed DRC and LVS in a trial,
and the line bench's spacing figure) is kept on the branch
restored-stage-attempt.
