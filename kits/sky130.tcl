# SkyWater SKY130, 1.8 V core devices
set pdk [file join $::env(PDK_ROOT) sky130A]

# avt_mv_um and avt_shape give the threshold mismatch that the kit's models
# draw: avt_mv_um over the root of the gate area, and for nfet_01v8 times
# (0.992 + 0.064/L)(0.965 + 0.245/W)(0.999 + 0.056/(W L)) of each finger.
#
# route_via_metal is the square pad of metal on both sides of a lone mcon, the
# cut with met1's wider enclosure (0.06 um) all round. well_space is the n-well's
# spacing to NMOS diffusion (difftap.9).
set kit [dict create \
    name sky130 \
    signoff_kit sky130 \
    vdd 1.8 \
    spice [dict create init {}] \
    models [dict create \
        library [file join $pdk libs.tech combined sky130.lib.spice] \
        sections {tt tt ss ss ff ff} \
        mismatch_sections {tt tt_mm ss ss_mm ff ff_mm}] \
    corners {
        tt {process tt vdd 1.8 temp 27}
        ss {process ss vdd 1.62 temp 125}
        ff {process ff vdd 1.98 temp -40}
    } \
    devices {
        nmos {
            model sky130_fd_pr__nfet_01v8
            table nfet_01v8
            probe {@m.%s.msky130_fd_pr__nfet_01v8[%s]}
            instance {L={l} W={W} nf={nf} ad={ad} as={as} pd={pd} ps={ps} m=1}
            op {id id gm gm gds gds vth vth gate {cgg cgso cgdo cgbo} drain {cdd cgdo capbd}}
            polarity n
            lmin 0.15 wmin 0.42 grid 0.005
            avt_mv_um 3.356
            avt_shape {l {0.992 0.064} w {0.965 0.245} area {0.999 0.056}}
            diffusion_um 0.29
        }
        pmos {
            model sky130_fd_pr__pfet_01v8
            table pfet_01v8
            probe {@m.%s.msky130_fd_pr__pfet_01v8[%s]}
            instance {L={l} W={W} nf={nf} ad={ad} as={as} pd={pd} ps={ps} m=1}
            op {id id gm gm gds gds vth vth gate {cgg cgso cgdo cgbo} drain {cdd cgdo capbd}}
            polarity p
            lmin 0.15 wmin 0.42 grid 0.005
            avt_mv_um 5.856
            diffusion_um 0.29
        }
    } \
    tables {
        lengths {0.15 0.25 0.5 1.0 2.0 3.0 4.0}
        width 2.0
        nf 1
        vgs_step 0.025
        vds {0.1 0.2 0.35 0.5 0.7 0.9 1.2 1.5 1.8}
    } \
    xschem [dict create \
        rc [file join $pdk libs.tech xschem xschemrc] \
        nmos sky130_fd_pr/nfet_01v8.sym \
        pmos sky130_fd_pr/pfet_01v8.sym \
        properties {name={name} W={W} L={l} nf={nf} mult=1}] \
    magic [dict create \
        rc [file join $pdk libs.tech magic sky130A.magicrc] \
        tech sky130A \
        nmos sky130::sky130_fd_pr__nfet_01v8 \
        pmos sky130::sky130_fd_pr__pfet_01v8 \
        local {li1 met1} \
        straps {met2 met3} \
        vias {li1-met1 mcon met1-met2 via met2-met3 via2} \
        grid 0.005 \
        generator {guard 0 full_metal 1 viasrc 100 viadrn 100 viagate 100} \
        gates {nmos {topc 1 botc 0} pmos {topc 0 botc 1}} \
        split_length 0.26 \
        finger_vias 20 \
        finger_wmin 0.42 \
        layers {
            local locali route metal1 track metal2
            route_via viali track_via via1 nwell nwell
            ptap psubdiff ptap_contact psubdiffcont
            ntap nsubdiff ntap_contact nsubdiffcont
        } \
        rules {
            tap_contact 0.17 route_via 0.17 track_via 0.26 track_via_metal 0.36
            route 0.14 track 0.14 label 0.1
            local_area 0 track_length 0.5
            strip 0.34 rail 0.48 contact_inset 0.2 well_margin 0.18
            pitch 0.5 side_pitch 1.0 track_margin 0.45 device_margin 0.5 strip_margin 0.4
            unit_gap 0.3 device_gap 0.6 channel_margin 0.5
            port_pitch 0.8 port_margin 0.6
            route_space 0.14 core_pitch 0.5 core_margin 0.3 strip_gap 0.7 finger_gap 0.8
            local_space 0.17 route_via_metal 0.29 track_space 0.14 well_space 0.34
        }] \
]

# SIZING
# Loads on each tap that the line does not hold yet. The stage's own wiring
# is the larger of the two outputs of tap 3 in the line's flat extraction,
# with the front stage loaded like a tap (4.25 and 4.77 fF).
#
# Sources longer than source_lmax took k_d under its least (0.325 at the
# typical lock with the tail at L 2) or were refused for the range at ss
# (the head at L 2) in the k_d passes (finding B18).
#
# The power budget is the split that the sizing report prints the line
# against; the other parts are counted at their budget.
#
# The mismatch weights scale each stage device's sensitivity form (see the
# stage's mismatch model). They were measured by tulkin offsets on the
# extracted dll500 line of the stage with its NMOS keepers at 0.42/0.25, and
# worked out by studies/mismatch_weights.tcl.
#
# The pump's pass gates take the kit's least NMOS and the PMOS of a logic
# finger. In schematic runs of the pump bench at tt with the mirrors that
# the offset sigma sizes, the net charge of equal up and down pulses read
# +26, +29 and +32 ps at 0.63, 0.84 and 1.1 um of PMOS, so the pass gates
# do not set it.
dict set kit sizing {
    tap_buffer_ff 2.5
    multiplexer_ff 1.5
    tap_wire_ff 3.0
    stage_wire_ff 4.8
    max_load_ff 20.0
    finger_max_um 8.0
    p_to_n 1.5
    switch_share 0.12
    replica_scale 1
    source_lmin 0.5
    keeper {w 0.42 l 0.15}
    keeper_lmax 4.0
    source_lmax 1.0
    power_budget {line 0.68e-3 front 0.03e-3 interpolator 0.20e-3 buffers 0.58e-3 loop 0.25e-3}
    power_limit 1.75e-3
    logic {n 0.42 p 0.63}
    pump {power 0.08e-3 switch_n 0.42 switch_p 0.63}
    pump_mirror_l 2.0
    pump_mirror_wmax 80.0
    gate_sensitivity {tail 0.118 head 0.207}
    mismatch_weights {
        mt    0.721
        mh    1.04
        mna   0.409
        mpa   0.222
        mnb   0.252
        mpb   1.0
        mnka  0.0159
        mpka  0.0735
        mnkb  0.212
        mpkb  0.0186
    }
}

# MIM LOOP CAPACITOR
# The kit's sky130_fd_pr__cap_mim_m3_1 subcircuit widens each plate side by
# sw_cap_mim_dw and takes sw_cap_mim_ca per area, C = ca (w + dw) (l + dw).
# Its nominal capacitor parameters give ca 2.0 fF/um2 and dw 0.15 um, the
# high ones 2.23 and 0.245 and the low ones 1.78 and 0.055. Sign-off swaps
# the high passives into ss and the low ones into ff, so each corner carries
# ca per area and ca dw / 2 per um of perimeter. The ca dw^2 left out is
# under 0.14 fF a unit. The models section of each corner holds the same
# passives, for runs outside sign-off.
#
# Units are the generator's, one column of ny plates whose top plates are
# joined on met4 and bottom plates on met3. The plate takes 1.6 um more than
# its side in the column's pitch. The generator centres each plate on its
# origin, so a side on the 5 nm grid but not on 10 nm would be drawn 5 nm
# longer. The column stops at count_max units, 14.5 pF at 30 um, 253 um
# tall.
#
# The top plate's contact and met4 cover a fifth of the plate's width (ccov
# 20). Magic extracts met4 over met3 as wiring, 0.084 fF/um2, though the
# capm between them is the top plate and the model already holds all that
# the plates store. With full coverage sign-off's extraction of a 2 pF cell
# put 88 fF (4.4 %) of wiring between vcn and vss, with a fifth 23 fF, and
# its bench then read 1.2 % over the prediction at tt.
dict set kit mim [dict create \
    model sky130_fd_pr__cap_mim_m3_1 \
    models [dict create \
        library [file join $pdk libs.tech combined sky130.lib.spice] \
        sections {tt tt ss hh ff ll}] \
    instance {W={w} L={l} m={count}} \
    symbol sky130_fd_pr/cap_mim_m3_1.sym \
    pins {c0 c1} \
    properties {name={name} model=cap_mim_m3_1 W={w} L={l} MF={count}} \
    generator sky130::sky130_fd_pr__cap_mim_m3_1 \
    parameters {nx 1 bconnect 1 tconnect 1 ccov 20} \
    count_parameter ny \
    layers {top metal4 bottom metal3 plate mimcap contact mimcapcontact} \
    capacitance {
        tt {area 2.0e-15 perimeter 0.15e-15}
        ss {area 2.23e-15 perimeter 0.2732e-15}
        ff {area 1.78e-15 perimeter 0.04895e-15}
    } \
    temperature {tc1 0 tc2 0 nominal 27} \
    side_min 2.0 \
    side_max 30.0 \
    grid 0.01 \
    spacing 1.6 \
    count_max 8]
