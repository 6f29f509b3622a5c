magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1554 -1400 1554 1402
<< nwell >>
rect -294 -140 294 106
<< pmos >>
rect -200 -78 200 6
<< pdiff >>
rect -258 -6 -200 6
rect -258 -66 -246 -6
rect -212 -66 -200 -6
rect -258 -78 -200 -66
rect 200 -6 258 6
rect 200 -66 212 -6
rect 246 -66 258 -6
rect 200 -78 258 -66
<< pdiffc >>
rect -246 -66 -212 -6
rect 212 -66 246 -6
<< poly >>
rect -200 87 200 103
rect -200 53 -184 87
rect 184 53 200 87
rect -200 6 200 53
rect -200 -104 200 -78
<< polycont >>
rect -184 53 184 87
<< locali >>
rect -200 53 -184 87
rect 184 53 200 87
rect -246 -6 -212 10
rect -246 -82 -212 -66
rect 212 -6 246 10
rect 212 -82 246 -66
<< viali >>
rect -184 53 184 87
rect -246 -66 -212 -6
rect 212 -66 246 -6
<< metal1 >>
rect -196 87 196 93
rect -196 53 -184 87
rect 184 53 196 87
rect -196 47 196 53
rect -252 -6 -206 6
rect -252 -66 -246 -6
rect -212 -66 -206 -6
rect -252 -78 -206 -66
rect 206 -6 252 6
rect 206 -66 212 -6
rect 246 -66 252 -6
rect 206 -78 252 -66
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 0.42 l 2.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
