The line on SG13G2
==================

The stage and the line are generated for IHP SG13G2 (sg13_lv_nmos and
sg13_lv_pmos at 1.2 V) by the same code as for SKY130. kits/sg13g2.tcl holds
what differs: the PSP models and their compiled OSDI libraries, the corner
sections of cornerMOSlv.lib, the device lines (widths in metres and ``ng``
fingers), the operating-point names that the tables read, the xschem
symbols, Magic's generators and the layers of the row engine, the kit's
KLayout LVS deck, and the sizing constants below.

The stage is today's starved stage, the one that is signed off on SKY130.
The restored stage was held back on SKY130 (Restored stage: range and
power on SKY130), so SG13G2 starts from the stage that the line has now.

Sizing
------

The specification's corners are tt at 27 C and 1.2 V, ss at 125 C and
1.08 V and ff at -40 C and 1.32 V. With VCN kept 0.35 V from either rail,
the tail at ss sees at most 0.73 V and the range check at ff sees 0.35 V.
SG13G2's low threshold leaves the tail a large current at 0.35 V, and its
low supply leaves the switches little overdrive at ss, so three constants
differ from SKY130's.

.. list-table::
   :header-rows: 1

   * - Constant
     - SKY130
     - SG13G2
     - Why
   * - Switch on-resistance times C_L, share of t_d at tt
     - 12 %
     - 9 %
     - The stage reached only 772 MHz at ss with SKY130's share
   * - Source length
     - 1.0 um
     - 0.5 um
     - The current at VCN 0.35 V (ff) against 0.73 V (ss) is 1 to 11 at
       0.5 um and 1 to 7 at 1.0 um
   * - Largest C_L
     - 20 fF
     - 33 fF
     - A femtofarad at 1.2 V costs 0.44 of its power at 1.8 V

The first SG13G2 runs used SKY130's constants. With the switches of the
12 % share and an 8 um tail of 1.0 um the stage delayed 161.9 ps at ss with
VCN at 0.73 V (772 MHz for the line) and 451.7 ps at ff with VCN at 0.35 V
(277 MHz), against the sizer's 792 and 300 MHz. Switches twice as wide gave
909 and 262 MHz, but their charge on hs and ts took k_d at the 400 MHz lock
at ff to 0.339, under its least of 0.35. At 9 % k_d there is 0.360. With
1.0 um sources the k_d passes widened the tail beyond the width that locks
at ff inside compliance, and the third pass was refused. With 0.5 um sources
the passes matched in pass 2.

Sign-off
--------

signoff/dll500_sg13g2.toml runs the line and range benches with SKY130's
limits on the project's rows, and the fault halved_starve against row
line_tap4. The kit's own KLayout LVS deck (run_lvs.py) runs on both cells
from the LVS-format netlist that xschem writes beside each cell's netlist
(``make klayout``). The deck exits 0 whether or not the netlists match, so
the step reads its outcome row.
