magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1360 1306 1360 1390
rect -1406 1302 1406 1306
rect -1418 -1333 1418 1302
rect -1406 -1337 1406 -1333
rect -1360 -1359 1360 -1337
<< mvnmos >>
rect -100 -73 100 11
<< mvndiff >>
rect -158 -1 -100 11
rect -158 -61 -146 -1
rect -112 -61 -100 -1
rect -158 -73 -100 -61
rect 100 -1 158 11
rect 100 -61 112 -1
rect 146 -61 158 -1
rect 100 -73 158 -61
<< mvndiffc >>
rect -146 -61 -112 -1
rect 112 -61 146 -1
<< poly >>
rect -100 83 100 99
rect -100 49 -84 83
rect 84 49 100 83
rect -100 11 100 49
rect -100 -99 100 -73
<< polycont >>
rect -84 49 84 83
<< locali >>
rect -100 49 -84 83
rect 84 49 100 83
rect -146 -1 -112 15
rect -146 -77 -112 -61
rect 112 -1 146 15
rect 112 -77 146 -61
<< viali >>
rect -84 49 84 83
rect -146 -61 -112 -1
rect 112 -61 146 -1
<< metal1 >>
rect -96 83 96 89
rect -96 49 -84 83
rect 84 49 96 83
rect -96 43 96 49
rect -152 -1 -106 11
rect -152 -61 -146 -1
rect -112 -61 -106 -1
rect -152 -73 -106 -61
rect 106 -1 152 11
rect 106 -61 112 -1
rect 146 -61 152 -1
rect 106 -73 152 -61
<< properties >>
string gencell sky130_fd_pr__nfet_g5v0d10v5
string library sky130
string parameters w 0.42 l 1.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.50 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
