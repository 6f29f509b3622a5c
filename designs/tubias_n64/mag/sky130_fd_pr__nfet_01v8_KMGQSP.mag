magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1460 1306 1460 1390
rect -1506 1302 1506 1306
rect -1518 -1333 1518 1302
rect -1506 -1337 1506 -1333
rect -1460 -1359 1460 -1337
<< nmos >>
rect -200 -73 200 11
<< ndiff >>
rect -258 -1 -200 11
rect -258 -61 -246 -1
rect -212 -61 -200 -1
rect -258 -73 -200 -61
rect 200 -1 258 11
rect 200 -61 212 -1
rect 246 -61 258 -1
rect 200 -73 258 -61
<< ndiffc >>
rect -246 -61 -212 -1
rect 212 -61 246 -1
<< poly >>
rect -200 83 200 99
rect -200 49 -184 83
rect 184 49 200 83
rect -200 11 200 49
rect -200 -99 200 -73
<< polycont >>
rect -184 49 184 83
<< locali >>
rect -200 49 -184 83
rect 184 49 200 83
rect -246 -1 -212 15
rect -246 -77 -212 -61
rect 212 -1 246 15
rect 212 -77 246 -61
<< viali >>
rect -184 49 184 83
rect -246 -61 -212 -1
rect 212 -61 246 -1
<< metal1 >>
rect -196 83 196 89
rect -196 49 -184 83
rect 184 49 196 83
rect -196 43 196 49
rect -252 -1 -206 11
rect -252 -61 -246 -1
rect -212 -61 -206 -1
rect -252 -73 -206 -61
rect 206 -1 252 11
rect 206 -61 212 -1
rect 246 -61 252 -1
rect 206 -73 252 -61
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.42 l 2.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
