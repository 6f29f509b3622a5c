magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1310 1464 1310 1548
rect -1356 1460 1356 1464
rect -1368 -1491 1368 1460
rect -1356 -1495 1356 -1491
rect -1310 -1517 1310 -1495
<< nmos >>
rect -50 -231 50 169
<< ndiff >>
rect -108 157 -50 169
rect -108 -219 -96 157
rect -62 -219 -50 157
rect -108 -231 -50 -219
rect 50 157 108 169
rect 50 -219 62 157
rect 96 -219 108 157
rect 50 -231 108 -219
<< ndiffc >>
rect -96 -219 -62 157
rect 62 -219 96 157
<< poly >>
rect -50 241 50 257
rect -50 207 -34 241
rect 34 207 50 241
rect -50 169 50 207
rect -50 -257 50 -231
<< polycont >>
rect -34 207 34 241
<< locali >>
rect -50 207 -34 241
rect 34 207 50 241
rect -96 157 -62 173
rect -96 -235 -62 -219
rect 62 157 96 173
rect 62 -235 96 -219
<< viali >>
rect -34 207 34 241
rect -96 -219 -62 157
rect 62 -219 96 157
<< metal1 >>
rect -46 241 46 247
rect -46 207 -34 241
rect 34 207 46 241
rect -46 201 46 207
rect -102 157 -56 169
rect -102 -219 -96 157
rect -62 -219 -56 157
rect -102 -231 -56 -219
rect 56 157 102 169
rect 56 -219 62 157
rect 96 -219 102 157
rect 56 -231 102 -219
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 2.0 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
