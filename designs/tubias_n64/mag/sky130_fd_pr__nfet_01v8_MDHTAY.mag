magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2860 1314 2860 1398
rect -2906 1310 2906 1314
rect -2918 -1341 2918 1310
rect -2906 -1345 2906 -1341
rect -2860 -1367 2860 -1345
<< nmos >>
rect -1600 -81 1600 19
<< ndiff >>
rect -1658 7 -1600 19
rect -1658 -69 -1646 7
rect -1612 -69 -1600 7
rect -1658 -81 -1600 -69
rect 1600 7 1658 19
rect 1600 -69 1612 7
rect 1646 -69 1658 7
rect 1600 -81 1658 -69
<< ndiffc >>
rect -1646 -69 -1612 7
rect 1612 -69 1646 7
<< poly >>
rect -1600 91 1600 107
rect -1600 57 -1584 91
rect 1584 57 1600 91
rect -1600 19 1600 57
rect -1600 -107 1600 -81
<< polycont >>
rect -1584 57 1584 91
<< locali >>
rect -1600 57 -1584 91
rect 1584 57 1600 91
rect -1646 7 -1612 23
rect -1646 -85 -1612 -69
rect 1612 7 1646 23
rect 1612 -85 1646 -69
<< viali >>
rect -1584 57 1584 91
rect -1646 -69 -1612 7
rect 1612 -69 1646 7
<< metal1 >>
rect -1596 91 1596 97
rect -1596 57 -1584 91
rect 1584 57 1596 91
rect -1596 51 1596 57
rect -1652 7 -1606 19
rect -1652 -69 -1646 7
rect -1612 -69 -1606 7
rect -1652 -81 -1606 -69
rect 1606 7 1652 19
rect 1606 -69 1612 7
rect 1646 -69 1652 7
rect 1606 -81 1652 -69
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.5 l 16.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
