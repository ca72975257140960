# Gates for the channel engine: inverters, NAND2, NAND3 and NOR2 that share
# inputs and feed each other, with one two-finger inverter.
# name role drain gate source bulk
set topology {
    mn1  n      an  a   vss vss
    mp1  p      an  a   vdd vdd
    mn2a n      x1  an  n2  vss
    mp2a p      x1  an  vdd vdd
    mn2b n      n2  b   vss vss
    mp2b p      x1  b   vdd vdd
    mn3a n      x2  x1  n3a vss
    mp3a p      x2  x1  vdd vdd
    mn3b n      n3a b   n3b vss
    mp3b p      x2  b   vdd vdd
    mn3c n      n3b c   vss vss
    mp3c p      x2  c   vdd vdd
    mn4a n      x3  x2  vss vss
    mp4a pwide  p4  x2  vdd vdd
    mn4b n      x3  a   vss vss
    mp4b pwide  x3  a   p4  vdd
    mn5  n      y   x3  vss vss
    mp5  p      y   x3  vdd vdd
    mn6a n      z   y   n6  vss
    mp6a p      z   y   vdd vdd
    mn6b n      n6  x1  vss vss
    mp6b p      z   x1  vdd vdd
    mn7a n      w   z   vss vss
    mp7a pwide  p7  z   vdd vdd
    mn7b n      w   c   vss vss
    mp7b pwide  w   c   p7  vdd
    mn8  n2f    out w   vss vss
    mp8  p2f    out w   vdd vdd
    mn9a n      q   out n9a vss
    mp9a p      q   out vdd vdd
    mn9b n      n9a a   n9b vss
    mp9b p      q   a   vdd vdd
    mn9c n      n9b x3  vss vss
    mp9c p      q   x3  vdd vdd
}
set order {
    mn1 mp1 mn2a mp2a mn2b mp2b mn3a mp3a mn3b mp3b mn3c mp3c mn4a mp4a mn4b mp4b
    mn5 mp5 mn6a mp6a mn6b mp6b mn7a mp7a mn7b mp7b mn8 mp8 mn9a mp9a mn9b mp9b mn9c mp9c
}
set ports {a b c out q vdd vss}
set sizes {
    sky130 {
        n     {type nmos w 0.42 l 0.15 nf 1}
        p     {type pmos w 0.63 l 0.15 nf 1}
        pwide {type pmos w 1.26 l 0.15 nf 1}
        n2f   {type nmos w 0.42 l 0.15 nf 2}
        p2f   {type pmos w 0.63 l 0.15 nf 2}
    }
    sg13g2 {
        n     {type nmos w 0.3 l 0.13 nf 1}
        p     {type pmos w 0.45 l 0.13 nf 1}
        pwide {type pmos w 0.9 l 0.13 nf 1}
        n2f   {type nmos w 0.3 l 0.13 nf 2}
        p2f   {type pmos w 0.45 l 0.13 nf 2}
    }
}
