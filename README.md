# Tulkin

Tulkin sizes and draws a delay-locked line (DLL) with a phase interpolator from a target that gives the reference frequency, the tap count and the interpolator bits. It characterises the kit's devices in ngspice, sizes every device from equations, emits schematics and testbenches through xschem and draws the layout through Magic. The first target is dll500 (500 MHz, 8 taps, 3 bits). This release builds the delay stage, the delay line and the loop's phase path (phase detector, charge pump and loop capacitor) on SKY130 and on IHP SG13G2 from the same code. The closed loop, its start-up cells and the interpolator follow.

## Use

On a fresh machine with the tools below and `PDK_ROOT` set:

```
make          # tables, sizing, schematics, testbenches, layout and offset runs of dll500 on both kits
make KITS=sg13g2   # one kit only
make test     # unit tests, ending in a line "N passed, N failed"
```

A failing test case that stays in is listed as `miss:NAME` in signoff/pending. The test runner counts it as failed but does not fail on it, and it fails when a listed case passes, so that its row is removed.

Each step can be run alone for either kit (sky130 or sg13g2), and writes under build/KIT/:

| Step | Command | Writes |
|---|---|---|
| Characterise | `tclsh bin/tulkin tables sky130` | tables/DEVICE_CORNER.tsv, tables/tables.list |
| Size | `tclsh bin/tulkin size dll500 sky130` | dll500/sizing.tcl and dll500/sizing.md, or dll500/proposal.tcl |
| Stage constant | `tclsh bin/tulkin kd dll500 sky130` | dll500/kd_CORNER.tsv, dll500/kd_stage.tcl |
| Schematics | `tclsh bin/tulkin schematic dll500 sky130` | dll500/xschem/, dll500/spice/ |
| Testbenches | `tclsh bin/tulkin benches dll500 sky130` | dll500/xschem/tb_*.sch, dll500/benches/ |
| Layout | `tclsh bin/tulkin layout dll500 sky130` | dll500/mag/, dll500/gds/ |
| Offset runs | `tclsh bin/tulkin offsets dll500 sky130` | dll500/layout/parasitic/, dll500/offsets_tt.tsv |
| Kit's KLayout LVS | `tclsh bin/tulkin klayout dll500 sg13g2` (or `make klayout`) | dll500/klayout_lvs/ |

k_d is measured on the stage that the sizer proposes. Until k_d has been measured on a stage that the sizing matches, the size step writes proposal.tcl instead of the sizing, and the k_d step measures k_d on that proposal. The first proposal takes a step input's k_d of 0.5, and every later one is at least as wide in its tail and head. `make` runs at most three passes of k_d and sizing, and fails with the reason if the third does not match.

The offset step extracts the line with its wiring capacitance and runs the line bench on it twenty times, with one device of stage 3 off by plus and minus its threshold sigma each time. The table gives each device's effect on tap 4 per mV. The sizer's mismatch model carries a term for every device of the stage, each a form of the device's role times the kit's threshold sigma and the kit's measured weight, and the tests hold each term to its offset run within 30 %.

The steps walk the cells that the target lists (targets/dll500.tcl has `cells {stage line pfd pump loopcap}`), in that order. Each cell has one generator file under lib/tulkin/cells/ with its sizing, schematic, layout and bench, so a new cell is one new file and one name in the target's list. A generator defines, in namespace tulkin::cells::NAME, the procedures size and report (the sizing step), views (the cells it emits), schematic, layout and benches. The sizing file keeps the devices, predictions and bench figures, and any other key of the design that a generator lists in its variable sizing_keys (the loop capacitor's `loopcap`).

The loop capacitor integrates the charge pump's current on vcn, with its bottom plate on vss. The pump's sizing puts C_LF in the design as `loop capacitance` (farads), and the capacitor's sizing draws it as equal MIM units in parallel with the least area, spacing included, that reaches it at tt, up to the largest array in the kit's `mim` block. It predicts the array at each corner from the kit's area and perimeter terms, which move with the slow and fast passives that sign-off runs at ss and ff. Its bench measures the extracted cell with a small AC voltage on vcn and prints `cap_pf` and `cap_error_pct` against the prediction of the corner it runs at, which the deck picks by its supply (`tulkin::benches::by_corner`).

| File | Holds |
|---|---|
| lib/tulkin/cells/stage.tcl | the delay stage: topology, sizing and its report, schematic, floorplan for the row, and the k_d characterisation deck |
| lib/tulkin/cells/line.tcl | the line: its row of stages and the replica, its sizing (replica, power, tap-4 budget), schematic, layout, the line bench with its loop and the range bench |
| lib/tulkin/cells/pfd.tcl | the phase detector: two primed flip-flops and the reset path, its predicted reset pulse at every corner, schematic, gate-row layout and the bench of the reset pulse with tap 8 on time, late and early |
| lib/tulkin/cells/pump.tcl | the charge pump: the tail's copy at 1/k, the mirrors sized for the offset sigma, k and C_LF from the loop check at nine points with the replica's pole, schematic, gate-row layout and the bench of current match and net charge |
| lib/tulkin/cells/loopcap.tcl | the loop capacitor C_LF on vcn: the MIM array, its predicted capacitance at each corner, schematic, layout through the kit's MIM generator and the capacitance bench |
| lib/tulkin/size.tcl, schematic.tcl, benches.tcl, layout.tcl | the steps, which walk the cells and write the views |
| lib/tulkin/devices.tcl, lookup.tcl, tables.tcl, kd.tcl | device models from the gm/ID tables, the table look-up and the characterisation runs |
| lib/tulkin/offsets.tcl | the offset runs on the extracted line |
| lib/tulkin/klayout.tcl | the kit's own KLayout LVS deck on the drawn cells, for kits whose file names one |
| lib/tulkin/xschem.tcl, netlist.tcl | xschem in batch, the netlist reader and SPICE device lines |
| lib/tulkin/magic/ | the procedures that run inside Magic: painting, the kit's device generators, the row engine for the stage and replica cells (row.tcl) and the channel engine for gate-level cells (channel.tcl) |
| kits/sky130.tcl, kits/sg13g2.tcl | everything that names a kit: models, corners, devices, table grid, symbols, Magic's generators and rules, and the kit's sizing constants |

### Channel cells

Gate-level cells such as the loop's detector and pump are drawn by the channel engine. A generator's layout procedure returns a composite, and its draw procedure calls `tulkin::magic::channel CELL SPEC`, which saves the cell and returns its width and height in Magic's internal units. SPEC holds three keys:

| Key | Holds |
|---|---|
| devices | the device list that tulkin::layout::devices returns: for each name its type (nmos or pmos), w per finger, l, nf, drain, gate and source |
| order | every device name, left to right |
| ports | the nets labelled as ports, in order, including vdd and vss |

NMOS devices sit in a row over the vss rail and its substrate tap strip, and PMOS devices in a row under the vdd rail and its n-well tap strip, each with its gates towards the channel between the rows. An NMOS and a PMOS that are listed next to each other start at the same x, so that a gate's two devices share their columns. The gate contacts of a device are joined on the local layer and leave through a via beside its left edge, so sources and drains rise on the route layer straight into the channel. Sources, drains and gates on a row's own rail go straight to that rail.

The channel has a zone of tracks for each row, each filled left-edge first. A terminal is free where the other row has nothing of another net facing it across the channel. A net on both rows whose terminals on one row are all free takes one track, in the other row's zone, and those terminals reach over to it. Any other net takes a track in each zone that it reaches and crosses the channel once, on a free terminal of its own, or else in a column right of the devices. An output whose NMOS and PMOS drains face each other, and nothing else, is joined by one straight wire. A rail net that ends in the channel, such as an NMOS gate held on by vdd, reaches its rail in such a column too. The engine refuses a spec whose order leaves out a device or names an unknown one, and stops with an error where two of its channel wires or track segments of different nets would come closer than the kit's spacing.

## Tools

Tcl 8.6 with tcltest, GNU make, ngspice (with OSDI, for the SG13G2 models), xschem, Magic, netgen, KLayout and the kits under `$PDK_ROOT/sky130A` and `$PDK_ROOT/ihp-sg13g2`. Sign-off needs the `signoff` command, once for each kit:

```
signoff run signoff/dll500_sky130.toml
signoff run signoff/dll500_sg13g2.toml
```

Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything still failing is listed in signoff/pending, which is the project's list of open items.

## Documents

- doc/design_review.rst holds the findings against the plan and the test or run that covers each.
- doc/ci_time.rst records the simulation cost of each testbench.
- studies/mismatch_weights.tcl works out the kit's mismatch weights from a sizing and its offset runs.
- doc/sg13g2.rst gives what differs on SG13G2, how its sizing constants were found, and its first sign-off figures.
- doc/restored_stage.rst gives the runs of restored lines that held the restored stage back (range and power on SKY130).
- studies/restored_range.tcl runs those lines: `tclsh studies/restored_range.tcl sky130 build/sky130/dll500/sizing.tcl build/studies/restored` prints each variant's stage delay, line frequency, pair delay, internal slew, tap spacing and skew, and power at ss and tt.
- studies/line_offsets.tcl runs the schematic line with a source in series with each gate of stage 3, for the findings on the stage's mismatch. For example, `tclsh studies/line_offsets.tcl sky130 tt build/sky130/dll500/kd_stage.tcl "0.851 {} 0.851 {mh 0.002}" 20 2e-9 build/studies/offsets` puts 2 mV on the head of the stage that k_d was last measured on.
