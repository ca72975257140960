# Hand-made SG13G2 sizing with several multi-finger devices, for the row engine
set sizing {
    target dll500
    kit sg13g2
    fref 5e8
    taps 8
    bits 3
    vdd 1.2
    devices {
        tail      {type nmos w 2.0 l 0.5 nf 4}
        head      {type pmos w 2.5 l 1.0 nf 8}
        switch_n  {type nmos w 1.5 l 0.13 nf 2}
        switch_p  {type pmos w 2.0 l 0.13 nf 3}
        keeper_n  {type nmos w 0.3 l 0.25 nf 2}
        keeper_p  {type pmos w 0.5 l 0.13 nf 1}
        replica_n {type nmos w 2.0 l 0.5 nf 4}
        replica_p {type pmos w 2.5 l 1.0 nf 8}
    }
    predict {
        cl_ff 18.0
        it_ua 80.0
        td_ps 250.0
        kd 0.6
        vcn_v 0.85
    }
    bench {
        tap_load_ff 8.0
        td_ps 250.0
        vcn_predicted 0.85
        vcn_margin 0.35
    }
}
