# A pump-like set for the channel engine: long current sources, one of them
# with two fingers, diode-connected bias devices, series switches with their
# internal nets, an inverter, devices held on by a gate on the other rail, and
# dummies held off by a gate on their own rail.
# name role drain gate source bulk
set topology {
    mnb    nbias   nb   nb   vss vss
    mns    nsource sn   nb   vss vss
    mnsw   nswitch out  dn   sn  vss
    mnmir  nbias   pb   nb   vss vss
    mpb    pbias   pb   pb   vdd vdd
    mps    psource sp   pb   vdd vdd
    mpsw   pswitch out  upb  sp  vdd
    mninv  nlogic  upb  up   vss vss
    mpinv  plogic  upb  up   vdd vdd
    mnon   nswitch nb   vdd  ref vss
    mpon   pswitch ref  vss  vdd vdd
    mnst1  nlogic  hold dn   st  vss
    mnst2  nlogic  st   up   vss vss
    mplong plong   hold hold vdd vdd
    mnoff  nswitch out  vss  sn  vss
    mpoff  pswitch out  vdd  sp  vdd
}
set order {mnb mpb mns mps mnsw mpsw mnoff mpoff mninv mpinv mnmir mnon mpon mnst1 mnst2 mplong}
set ports {up dn out ref hold vdd vss}
set sizes {
    sky130 {
        nbias   {type nmos w 1.7 l 1.0 nf 1}
        nsource {type nmos w 2.7 l 4.0 nf 2}
        nswitch {type nmos w 1.0 l 0.15 nf 1}
        pbias   {type pmos w 1.7 l 1.0 nf 1}
        psource {type pmos w 6.9 l 1.0 nf 1}
        pswitch {type pmos w 1.0 l 0.15 nf 1}
        nlogic  {type nmos w 0.42 l 0.15 nf 1}
        plogic  {type pmos w 0.63 l 0.15 nf 1}
        plong   {type pmos w 1.0 l 2.0 nf 8}
    }
    sg13g2 {
        nbias   {type nmos w 1.5 l 0.5 nf 1}
        nsource {type nmos w 2.0 l 2.0 nf 2}
        nswitch {type nmos w 0.6 l 0.13 nf 1}
        pbias   {type pmos w 1.5 l 4.0 nf 1}
        psource {type pmos w 5.0 l 0.5 nf 1}
        pswitch {type pmos w 0.6 l 0.13 nf 1}
        nlogic  {type nmos w 0.3 l 0.13 nf 1}
        plogic  {type pmos w 0.45 l 0.13 nf 1}
        plong   {type pmos w 1.0 l 1.0 nf 8}
    }
}
