line_tap4_sigma, attempt 1: NMOS keepers at 0.25 um
====================================================

The offset runs on the extracted line of the issue-7 stage, with the front
stage loaded like a tap, named the NMOS keeper on the output that rises at
tap 4 as the largest term: 0.31 deg at tap 4 per threshold sigma, because
the kit's models give a 0.42/0.15 nfet 55.4 mV. The sizer now spends what
C_L leaves on the step that takes the most variance off per fF, and with
C_L at 19.74 fF that step was the NMOS keepers at 0.42/0.25 (30.7 mV,
0.23 fF more on each output).

- The same change alone on the issue-7 stage spread 1.35 deg sigma over
  the 40 samples at tt (signoff sim of the line bench), against 1.83 deg
  without it.
- The stage that the k_d passes then sized (tail 6.925 um, head 38.9 um,
  switches 1.53 and 2.295 um, C_L 19.96 fF) spread 1.56 deg sigma in the
  sign-off run of the issue-8 build, with mean and three sigma at -4.58 and
  +4.80 deg, so row line_tap4_mismatch still holds.
- The sizer's model predicts 1.35 deg sigma for that stage, and the sum of
  its offset runs gives 1.34 deg.

Best figure: 1.56 deg against 0.83 deg.
