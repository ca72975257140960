# Hand-made SG13G2 sizing at the sizer's first proposal, for tests that must not depend on the tables
set sizing {
    target dll500
    kit sg13g2
    fref 5e8
    taps 8
    bits 3
    vdd 1.2
    devices {
        tail      {type nmos w 2.955 l 1.0 nf 1}
        head      {type pmos w 2.695 l 1.0 nf 4}
        switch_n  {type nmos w 1.130 l 0.13 nf 1}
        switch_p  {type pmos w 1.695 l 0.13 nf 1}
        keeper_n  {type nmos w 0.3 l 0.25 nf 1}
        keeper_p  {type pmos w 0.3 l 0.13 nf 1}
        replica_n {type nmos w 2.955 l 1.0 nf 1}
        replica_p {type pmos w 2.695 l 1.0 nf 4}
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
