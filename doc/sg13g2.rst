The line on SG13G2
==================

The stage and the line are generated for IHP SG13G2 (sg13_lv_nmos and
sg13_lv_pmos at 1.2 V) by the same code as for SKY130. kits/sg13g2.tcl holds
what differs: the PSP models and their compiled OSDI libraries, the corner
sections of cornerMOSlv.lib, the device lines (widths in metres and ``ng``
fingers), the operating-point names that the tables read, the xschem
symbols, Magic's generators and the layers of the row engine, the kit's
KLayout LVS deck, and the sizing constants below.

The stage is the starved stage that is signed off on SKY130. The restored
stage was held back (Restored stage: range and power on SKY130), so SG13G2
starts from the stage that the line has now.

Sizing
------

The specification's corners are tt at 27 C and 1.2 V, ss at 125 C and
1.08 V and ff at -40 C and 1.32 V. With VCN kept 0.35 V from either rail,
the tail sees at most 0.73 V at ss and the range check at ff sees 0.35 V.
SG13G2's low threshold leaves the tail a large current at 0.35 V, and its
low supply leaves the switches little overdrive at ss. Five constants of
the kit file differ from SKY130's.

.. list-table::
   :header-rows: 1

   * - Constant
     - SKY130
     - SG13G2
   * - Switch on-resistance times C_L, share of t_d at tt
     - 12 %
     - 9 %
   * - Source length
     - 1.0 um
     - 0.5 um
   * - Longest keeper that the mismatch search may take
     - any stored length
     - 0.13 um
   * - Largest C_L
     - 20 fF
     - 24 fF
   * - Device width grid
     - 5 nm
     - 10 nm, the generator's

We found them in this order.

- With SKY130's constants the k_d passes never matched. A stage with the
  switches of the 12 % share and an 8 um tail of 1.0 um delayed 161.9 ps at
  ss with VCN at 0.73 V (772 MHz for the line) and 451.7 ps at ff with VCN
  at 0.35 V (277 MHz), against the sizer's 792 and 300 MHz. Switches twice
  as wide gave 909 and 262 MHz.
- With 1.0 um sources the passes widened the tail past the width that locks
  at ff inside compliance, and the third pass was refused. At 0.5 um the
  tail's current at VCN 0.35 V and ff is 1/11 of that at 0.73 V and ss,
  against 1/7 at 1.0 um, and the passes matched in pass 2.
- The mismatch search then spent C_L up to 33 fF on wider switches (3.0/4.5
  um) and longer keepers (0.3/1.0 and 0.3/0.25). That line did not settle
  in the line bench. Run at a fixed VCN it lost its swing by tap 8 at VCN
  0.40 V at tt, where the stage delayed about 220 ps, so the loop could not
  reach the 250 ps lock. On the schematic line the same core with switches
  of 1.5/2.3 um and keepers of 0.3/0.13 still swung fully at 324 ps. Short
  keepers restore the swing, and narrow switches put less charge on hs and
  ts. The switches at 9 % keep k_d at the 400 MHz lock at ff at 0.45, where
  twice the width took it to 0.339, under its least of 0.35.
- The generator draws widths on a 10 nm grid, and the kit's KLayout LVS
  compares widths exactly. A sizing on 5 nm drew 2.955 um as 2.96 um and
  failed that deck.

The stage's own wiring (5.5 fF) and the mismatch weights were then taken
from the extracted SG13G2 line, as on SKY130.

Sign-off
--------

signoff/dll500_sg13g2.toml runs the line and range benches with SKY130's
limits on the project's rows, and the fault halved_starve against row
line_tap4. The kit's own KLayout LVS deck (run_lvs.py) runs on both cells
from the LVS-format netlist that xschem writes beside each cell's netlist
(``make klayout``). The deck exits 0 whether or not the netlists match, so
the step reads its outcome row. It runs in the deck's deep mode, because in
its flat mode the labels of the line's stage cells join the line's own on
every tap net, and the port check then fails on names such as
'inp,outp,tp3' although every net and device matches.

The first whole sign-off run of dll500_sg13g2 ended in SIGNOFF OPEN. DRC
(the kit's KLayout deck), LVS and extraction of both cells passed, and the
fault halved_starve was caught. The stage drew 216.3 um2 and the line
2446.3 um2.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Where
   * - line_tap4
     - within 5 deg
     - -0.229 to 0.097 deg
     - ff, tt
   * - line_tap4_mismatch
     - within 5 deg
     - -3.47 and +3.20 deg
     - tt, 40 samples
   * - line_tap4_sigma
     - at most 0.83 deg
     - 1.11 deg, not met
     - tt, 40 samples
   * - line_edge_match
     - within 8 ps
     - -9.42 and -8.87 ps, not met
     - ss, tt
   * - line_fmax
     - at least 720 MHz
     - 950.5 MHz
     - ss
   * - line_fmin
     - at most 330 MHz
     - 350.8 MHz, not met
     - ff
   * - delay_prediction (stretch)
     - at most 15 %
     - 25.8 %, missed
     - tt

The three unmet rows stay in signoff/pending with these figures.

- line_fmin. The sizer predicted 230 MHz at ff with VCN at 0.35 V, taking
  the least k_d that it stored at ff (0.432, at 0.37 V). Below the stored
  points k_d keeps falling on SG13G2, and the extracted line runs faster
  than the four-stage k_d deck, so the check passed a tail that is about
  6 % too strong at that end. fmax has 32 % to spare at ss, so a narrower
  tail should meet both ends. The k_d passes never narrow the tail below the
  stage that k_d was measured on, so the sizer needs a k_d point at the
  bottom of the compliance range at ff before it can choose that tail.
- line_edge_match. Tap 0 rises 9.42 ps faster than tap 8 at ss and
  8.87 ps faster at tt, and 1.30 ps slower at ff. The front stage carries a
  tap's load as on SKY130, where the row reads within 3.5 ps. We ran the
  sign-off tt deck with VCN held at its settled 0.4176 V and read the 20 to
  80 % rise of every tap on the 20th edge. Taps 0 to 7 run 281 to 303 ps
  in a pattern that repeats every four stages, and tap 8 reads 297.8 ps
  where tap 0 reads 288.9 ps. With 7 fF on each output of the dummy stage,
  like a tap's load, tap 8 read 287.6 ps and tap 0 290.7 ps. The dummy
  stage's unloaded outputs therefore slow tap 8's edge, although the dummy
  loads stage 8 like every other stage. Loading the dummy's outputs like a
  tap would change the line that the plan describes, so the row stays open
  until that is decided.
- line_tap4_sigma. The open line spreads 1.11 deg against the first share
  of 0.83 deg, less than SKY130's 1.56 deg. With the SG13G2 weights the
  sizer predicts 0.82 deg (a stage sigma of 1.29 %, mostly the NMOS keeper
  and the switches). The model carries threshold offsets only, while the
  kit's mismatch library also draws the mobility and the drawn width and
  length of every device, which the 40 samples include. With SKY130's
  weights the tail had carried the largest term (1.6 %), but its offset run
  on the extracted SG13G2 line moved tap 4 by about a twentieth of that.
- delay_prediction. The line bench reads the prediction on the edges before
  5.6 ns at the sizer's VCN, and reads 25.8 % at tt (1.9 % at ss). The
  range bench read 950.5 MHz at ss with VCN at 0.73 V where the sizer
  predicted 840 MHz, so the extracted line is faster than the four-stage
  k_d deck there too.
