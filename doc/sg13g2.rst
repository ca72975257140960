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
the step reads its outcome row.
