magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2954 -1558 2954 1560
<< nwell >>
rect -1694 -298 1694 264
<< pmoslvt >>
rect -1600 -236 1600 164
<< pdiff >>
rect -1658 152 -1600 164
rect -1658 -224 -1646 152
rect -1612 -224 -1600 152
rect -1658 -236 -1600 -224
rect 1600 152 1658 164
rect 1600 -224 1612 152
rect 1646 -224 1658 152
rect 1600 -236 1658 -224
<< pdiffc >>
rect -1646 -224 -1612 152
rect 1612 -224 1646 152
<< poly >>
rect -1600 245 1600 261
rect -1600 211 -1584 245
rect 1584 211 1600 245
rect -1600 164 1600 211
rect -1600 -262 1600 -236
<< polycont >>
rect -1584 211 1584 245
<< locali >>
rect -1600 211 -1584 245
rect 1584 211 1600 245
rect -1646 152 -1612 168
rect -1646 -240 -1612 -224
rect 1612 152 1646 168
rect 1612 -240 1646 -224
<< viali >>
rect -1584 211 1584 245
rect -1646 -224 -1612 152
rect 1612 -224 1646 152
<< metal1 >>
rect -1596 245 1596 251
rect -1596 211 -1584 245
rect 1584 211 1596 245
rect -1596 205 1596 211
rect -1652 152 -1606 164
rect -1652 -224 -1646 152
rect -1612 -224 -1606 152
rect -1652 -236 -1606 -224
rect 1606 152 1652 164
rect 1606 -224 1612 152
rect 1646 -224 1652 152
rect 1606 -236 1652 -224
<< properties >>
string gencell sky130_fd_pr__pfet_01v8_lvt
string library sky130
string parameters w 2.0 l 16.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.35 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
