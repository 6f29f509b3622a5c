magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2860 1464 2860 1548
rect -2906 1460 2906 1464
rect -2918 -1491 2918 1460
rect -2906 -1495 2906 -1491
rect -2860 -1517 2860 -1495
<< nmos >>
rect -1600 -231 1600 169
<< ndiff >>
rect -1658 157 -1600 169
rect -1658 -219 -1646 157
rect -1612 -219 -1600 157
rect -1658 -231 -1600 -219
rect 1600 157 1658 169
rect 1600 -219 1612 157
rect 1646 -219 1658 157
rect 1600 -231 1658 -219
<< ndiffc >>
rect -1646 -219 -1612 157
rect 1612 -219 1646 157
<< poly >>
rect -1600 241 1600 257
rect -1600 207 -1584 241
rect 1584 207 1600 241
rect -1600 169 1600 207
rect -1600 -257 1600 -231
<< polycont >>
rect -1584 207 1584 241
<< locali >>
rect -1600 207 -1584 241
rect 1584 207 1600 241
rect -1646 157 -1612 173
rect -1646 -235 -1612 -219
rect 1612 157 1646 173
rect 1612 -235 1646 -219
<< viali >>
rect -1584 207 1584 241
rect -1646 -219 -1612 157
rect 1612 -219 1646 157
<< metal1 >>
rect -1596 241 1596 247
rect -1596 207 -1584 241
rect 1584 207 1596 241
rect -1596 201 1596 207
rect -1652 157 -1606 169
rect -1652 -219 -1646 157
rect -1612 -219 -1606 157
rect -1652 -231 -1606 -219
rect 1606 157 1652 169
rect 1606 -219 1612 157
rect 1646 -219 1652 157
rect 1606 -231 1652 -219
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 2.0 l 16.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
