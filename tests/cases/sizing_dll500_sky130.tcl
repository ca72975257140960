# Hand-made sizing in the form that tulkin size writes, for tests that must not depend on the tables
set sizing {
    target dll500
    kit sky130
    fref 5e8
    taps 8
    bits 3
    vdd 1.8
    devices {
        tail      {type nmos w 2.0 l 0.5 nf 4}
        head      {type pmos w 2.0 l 0.5 nf 8}
        switch_n  {type nmos w 1.0 l 0.15 nf 1}
        switch_p  {type pmos w 2.0 l 0.15 nf 1}
        keeper_n  {type nmos w 0.42 l 0.15 nf 1}
        keeper_p  {type pmos w 0.84 l 0.15 nf 1}
        replica_n {type nmos w 2.0 l 0.5 nf 4}
        replica_p {type pmos w 2.0 l 0.5 nf 8}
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
