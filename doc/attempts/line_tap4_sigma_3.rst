line_tap4_sigma, attempt 3: the PMOS keepers as well, within C_L
=================================================================

With the NMOS keepers at 0.25 um C_L is at 19.96 fF. Lengthening the PMOS
keepers too adds 0.14 fF, so the NMOS switch was narrowed to 1.42 um to hold
C_L at 19.94 fF. The sizer's model gave 1.31 deg sigma for it, and every
other way of spending the last 0.26 fF gave between 1.29 and 1.31 deg.

- On the issue-7 stage with both keepers at 0.42/0.25 and the NMOS switch at
  1.42 um, tap 4 read -4.61 deg without mismatch, and tap 0 rose 9.8 ps
  slower than tap 8 (signoff sim of the line bench at tt).
- Over the 40 samples the mean less three sigma reached -9.08 deg, so row
  line_tap4_mismatch was missed.

The weaker PMOS keepers leave the outputs' crossing to drift along the line.
With C_L held at 20 fF the four switches alone give the open line 1.0 deg
sigma, against 0.83 deg (finding B21).
