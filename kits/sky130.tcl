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
