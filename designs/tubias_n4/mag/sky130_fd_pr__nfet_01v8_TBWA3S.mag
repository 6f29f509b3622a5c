magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1293 1329 1293 1413
rect -1321 1325 1321 1329
rect -1333 -1356 1333 1325
rect -1321 -1360 1321 -1356
rect -1275 -1382 1275 -1360
<< nmos >>
rect -15 -96 15 34
<< ndiff >>
rect -73 22 -15 34
rect -73 -84 -61 22
rect -27 -84 -15 22
rect -73 -96 -15 -84
rect 15 22 73 34
rect 15 -84 27 22
rect 61 -84 73 22
rect 15 -96 73 -84
<< ndiffc >>
rect -61 -84 -27 22
rect 27 -84 61 22
<< poly >>
rect -33 106 33 122
rect -33 72 -17 106
rect 17 72 33 106
rect -33 56 33 72
rect -15 34 15 56
rect -15 -122 15 -96
<< polycont >>
rect -17 72 17 106
<< locali >>
rect -33 72 -17 106
rect 17 72 33 106
rect -61 22 -27 38
rect -61 -100 -27 -84
rect 27 22 61 38
rect 27 -100 61 -84
<< viali >>
rect -17 72 17 106
rect -61 -84 -27 22
rect 27 -84 61 22
<< metal1 >>
rect -29 106 29 112
rect -29 72 -17 106
rect 17 72 29 106
rect -29 66 29 72
rect -67 22 -21 34
rect -67 -84 -61 22
rect -27 -84 -21 22
rect -67 -96 -21 -84
rect 21 22 67 34
rect 21 -84 27 22
rect 61 -84 67 22
rect 21 -96 67 -84
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.65 l 0.15 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
