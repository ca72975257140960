set devices {
    tail      {type nmos w 6.930 l 1.0 nf 4}
    head      {type pmos w 7.020 l 1.0 nf 8}
    switch_n  {type nmos w 1.550 l 0.15 nf 1}
    switch_p  {type pmos w 2.325 l 0.15 nf 1}
    keeper_n  {type nmos w 0.42 l 0.15 nf 1}
    keeper_p  {type pmos w 0.42 l 0.15 nf 1}
    replica_n {type nmos w 6.930 l 1.0 nf 8}
    replica_p {type pmos w 7.020 l 1.0 nf 16}
}
