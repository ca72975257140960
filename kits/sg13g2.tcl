# IHP SG13G2, 1.2 V core devices
set pdk [file join $::env(PDK_ROOT) ihp-sg13g2]

# The kit's models are PSP subcircuits whose compact model ngspice loads
# from compiled Verilog-A (OSDI) before it reads the deck.
#
# avt_mv_um gives the threshold mismatch that the kit's mismatch library
# draws: delvto has a sigma of avt_mv_um over the root of the gate area (m l w
# in um2), with no factor for short or narrow fingers.
#
# route_via_metal is the square pad of Metal1 and Metal2 on a lone Via1, the cut
# with the endcap enclosure (V1.c1, 0.05 um) all round. well_space is the
# n-well's spacing to NMOS diffusion (NW.d).
set kit [dict create \
    name sg13g2 \
    signoff_kit ihp-sg13g2 \
    vdd 1.2 \
    models [dict create \
        library [file join $pdk libs.tech ngspice models cornerMOSlv.lib] \
        sections {tt mos_tt ss mos_ss ff mos_ff} \
        mismatch_sections {tt mos_tt_mismatch ss mos_ss_mismatch ff mos_ff_mismatch}] \
    spice [dict create \
        init [list \
            "osdi [file join $pdk libs.tech ngspice osdi psp103.osdi]" \
            "osdi [file join $pdk libs.tech ngspice osdi psp103_nqs.osdi]"]] \
    corners {
        tt {process tt vdd 1.2 temp 27}
        ss {process ss vdd 1.08 temp 125}
        ff {process ff vdd 1.32 temp -40}
    } \
    devices {
        nmos {
            model sg13_lv_nmos
            table sg13_lv_nmos
            probe {@n.%s.nsg13_lv_nmos[%s]}
            instance {w={W}u l={l}u ng={nf} m=1}
            op {id ids gm gm gds gds vth vth gate {cgg cgsol cgdol} drain {cdd cgdol cjdbot cjdgat cjdsti}}
            polarity n
            lmin 0.13 wmin 0.15 grid 0.01
            avt_mv_um 3.9
        }
        pmos {
            model sg13_lv_pmos
            table sg13_lv_pmos
            probe {@n.%s.nsg13_lv_pmos[%s]}
            instance {w={W}u l={l}u ng={nf} m=1}
            op {id ids gm gm gds gds vth vth gate {cgg cgsol cgdol} drain {cdd cgdol cjdbot cjdgat cjdsti}}
            polarity p
            lmin 0.13 wmin 0.15 grid 0.01
            avt_mv_um 2.2
        }
    } \
    tables {
        lengths {0.13 0.25 0.5 1.0 2.0 3.0 4.0}
        width 2.0
        nf 1
        vgs_step 0.025
        vds {0.1 0.2 0.3 0.45 0.6 0.75 0.9 1.05 1.2 1.32}
    } \
    klayout [dict create \
        lvs [file join $pdk libs.tech klayout tech lvs run_lvs.py] \
        lvs_options {--run_mode=deep}] \
    xschem [dict create \
        rc [file join $pdk libs.tech xschem xschemrc] \
        nmos sg13g2_pr/sg13_lv_nmos.sym \
        pmos sg13g2_pr/sg13_lv_pmos.sym \
        properties {name={name} w={W}u l={l}u ng={nf} m=1 model={model} spiceprefix=X}] \
    \
    magic [dict create \
        rc [file join $pdk libs.tech magic ihp-sg13g2.magicrc] \
        tech ihp-sg13g2 \
        nmos sg13g2::sg13_lv_nmos \
        pmos sg13g2::sg13_lv_pmos \
        local {met1 met2} \
        straps {met3 met4} \
        vias {met1-met2 via1 met2-met3 via2 met3-met4 via3} \
        grid 0.005 \
        generator {guard 0 full_metal 1 viasrc 100 viadrn 100 viagate 100 doports 0 gate_to_polycont 0.27} \
        gates {nmos {topc 1 botc 0} pmos {topc 0 botc 1}} \
        split_length 0.3 \
        finger_vias 20 \
        finger_wmin 0.2 \
        layers {
            local metal1 route metal2 track metal3
            route_via via1 track_via via2 nwell nwell
            ptap psubdiff ptap_contact psubdiffcont
            ntap nsubdiff ntap_contact nsubdiffcont
        } \
        rules {
            tap_contact 0.16 route_via 0.2 track_via 0.2 track_via_metal 0.29
            route 0.2 track 0.2 label 0.1
            local_area 0.09 track_length 0.72
            strip 0.34 rail 0.48 contact_inset 0.2 well_margin 0.24
            pitch 0.5 side_pitch 1.0 track_margin 0.45 device_margin 0.5 strip_margin 0.4
            unit_gap 0.3 device_gap 0.6 channel_margin 0.5
            port_pitch 0.8 port_margin 0.6
            route_space 0.21 core_pitch 0.5 core_margin 0.3 strip_gap 0.7 finger_gap 0.8
            local_space 0.18 route_via_metal 0.29 track_space 0.21 well_space 0.31
        }] \
]

# SIZING
# Loads on each tap that the line does not hold yet. The stage's own wiring
# is the larger of the two outputs of tap 3 in the line's flat extraction
# (4.73 and 5.49 fF).
#
# The mismatch weights scale each stage device's sensitivity form (see the
# stage's mismatch model). They were measured by tulkin offsets on the
# extracted dll500 line of the stage with switches of 1.85/0.13 and
# 2.78/0.13, and worked out by studies/mismatch_weights.tcl.
#
# The switches' on-resistance times C_L is held to switch_share of the
# typical stage delay. At ss the stage's four devices in series leave the
# switches of a 1.08 V supply less overdrive than SKY130's. A stage with
# SKY130's share and an 8 um tail reached 772 MHz at ss with VCN at 0.73 V
# and 277 MHz at ff with VCN at 0.35 V, short of the sizer's 792 MHz, where
# switches twice as wide gave 909 and 262 MHz. Switches that wide put more
# charge on hs and ts, and k_d at the 400 MHz lock at ff fell to 0.339.
#
# Sources are 0.5 um long. SG13G2's tail at VCN 0.35 V and ff carries
# 2.8 uA/um at L 1.0 against 21 uA/um at VCN 0.73 V and ss, and 3.1 against
# 35 at L 0.5. With L 1.0 the k_d passes widened the tail past the range that
# locks at ff inside compliance, and the third pass was refused.
#
# The mismatch search may lengthen the keepers and widen the switches while
# C_L stays under max_load_ff. On the schematic line at tt a stage with
# switches of 3.0/4.5 um and keepers of 0.3/1.0 and 0.3/0.25 lost its swing
# by tap 8 at stage delays over about 220 ps, while switches of 1.5/2.3 um
# and keepers of 0.3/0.13 still swung fully at 324 ps. The keepers therefore
# keep their least length, and C_L stays under 24 fF.
#
# The power budget is the SG13G2 column of the plan's power table (Budgets),
# with the front stage's tap load apart from the line; the sizing report holds
# its total to the specification's 1.5 mW less the same 0.1 mW that SKY130's
# sizing keeps under its 2.0 mW.
dict set kit sizing {
    tap_buffer_ff 2.5
    multiplexer_ff 1.5
    tap_wire_ff 3.0
    stage_wire_ff 5.5
    max_load_ff 24.0
    finger_max_um 5.0
    p_to_n 1.5
    switch_share 0.09
    replica_scale 1
    source_lmin 0.5
    keeper {w 0.3 l 0.13}
    keeper_lmax 0.13
    source_lmax 0.5
    power_budget {line 0.49e-3 front 0.02e-3 interpolator 0.09e-3 buffers 0.10e-3 loop 0.13e-3}
    power_limit 1.4e-3
    logic {n 0.30 p 0.45}
    pump {power 0.035e-3 switch_n 0.3 switch_p 0.6}
    pump_mirror_l 2.0
    pump_mirror_wmax 80.0
    gate_sensitivity {tail -0.00894 head 0.115}
    mismatch_weights {
        mt    0.034
        mh    0.529
        mna   0.456
        mpa   0.0487
        mnb   0.105
        mpb   0.705
        mnka  0.00276
        mpka  0.0319
        mnkb  0.264
        mpkb  0.000765
    }
}

# MIM LOOP CAPACITOR
# The kit's cap_cmim subcircuit is a capacitor of model cmim_core with CJ of
# cap_carea per area and CJSW of 0.04 fF per um of perimeter. Its typical
# capacitor library sets cap_carea to 1.5 fF/um2, the worst-case one to 1.1
# times that and the best-case one to 0.9 times, and CJSW stays. Sign-off
# runs ss with the worst-case and ff with the best-case passives. The model's
# TC1 and TC2 move it with temperature, by 0.04 % at 125 C.
#
# Units are the generator's, one column of ny plates whose top plates are
# joined on TopMetal1 and bottom plates on Metal5. 'guard 1' would make it a
# cap_rfcmim. The plate takes 1.8 um more than its side in the column's
# pitch. The generator centres each plate on its origin, so a side on the
# 5 nm grid but not on 10 nm would be drawn 5 nm longer. The column stops at
# count_max units, 10.8 pF at 30 um, 255 um tall.
dict set kit mim [dict create \
    model cap_cmim \
    models [dict create \
        library [file join $pdk libs.tech ngspice models cornerCAP.lib] \
        sections {tt cap_typ ss cap_wcs ff cap_bcs}] \
    instance {w={w}u l={l}u m={count}} \
    symbol sg13g2_pr/cap_cmim.sym \
    pins {c0 c1} \
    properties {name={name} model=cap_cmim w={w}e-6 l={l}e-6 m={count} spiceprefix=X} \
    generator sg13g2::cap_cmim \
    parameters {nx 1 bconnect 1 tconnect 1 guard 0 doports 0 ccov 100} \
    count_parameter ny \
    layers {top metal6 bottom metal5 plate mimcap contact mimcapcontact} \
    capacitance {
        tt {area 1.5e-15 perimeter 0.04e-15}
        ss {area 1.65e-15 perimeter 0.04e-15}
        ff {area 1.35e-15 perimeter 0.04e-15}
    } \
    temperature {tc1 3.6e-6 tc2 2e-9 nominal 27} \
    side_min 2.0 \
    side_max 30.0 \
    grid 0.01 \
    spacing 1.8 \
    count_max 8]
