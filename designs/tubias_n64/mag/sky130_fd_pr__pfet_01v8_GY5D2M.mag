magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2954 -1408 2954 1410
<< nwell >>
rect -1694 -148 1694 114
<< pmos >>
rect -1600 -86 1600 14
<< pdiff >>
rect -1658 2 -1600 14
rect -1658 -74 -1646 2
rect -1612 -74 -1600 2
rect -1658 -86 -1600 -74
rect 1600 2 1658 14
rect 1600 -74 1612 2
rect 1646 -74 1658 2
rect 1600 -86 1658 -74
<< pdiffc >>
rect -1646 -74 -1612 2
rect 1612 -74 1646 2
<< poly >>
rect -1600 95 1600 111
rect -1600 61 -1584 95
rect 1584 61 1600 95
rect -1600 14 1600 61
rect -1600 -112 1600 -86
<< polycont >>
rect -1584 61 1584 95
<< locali >>
rect -1600 61 -1584 95
rect 1584 61 1600 95
rect -1646 2 -1612 18
rect -1646 -90 -1612 -74
rect 1612 2 1646 18
rect 1612 -90 1646 -74
<< viali >>
rect -1584 61 1584 95
rect -1646 -74 -1612 2
rect 1612 -74 1646 2
<< metal1 >>
rect -1596 95 1596 101
rect -1596 61 -1584 95
rect 1584 61 1596 95
rect -1596 55 1596 61
rect -1652 2 -1606 14
rect -1652 -74 -1646 2
rect -1612 -74 -1606 2
rect -1652 -86 -1606 -74
rect 1606 2 1652 14
rect 1606 -74 1612 2
rect 1646 -74 1652 2
rect 1606 -86 1652 -74
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 0.5 l 16.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
