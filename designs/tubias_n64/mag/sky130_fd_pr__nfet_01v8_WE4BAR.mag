magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2060 1314 2060 1398
rect -2106 1310 2106 1314
rect -2118 -1341 2118 1310
rect -2106 -1345 2106 -1341
rect -2060 -1367 2060 -1345
<< nmos >>
rect -800 -81 800 19
<< ndiff >>
rect -858 7 -800 19
rect -858 -69 -846 7
rect -812 -69 -800 7
rect -858 -81 -800 -69
rect 800 7 858 19
rect 800 -69 812 7
rect 846 -69 858 7
rect 800 -81 858 -69
<< ndiffc >>
rect -846 -69 -812 7
rect 812 -69 846 7
<< poly >>
rect -800 91 800 107
rect -800 57 -784 91
rect 784 57 800 91
rect -800 19 800 57
rect -800 -107 800 -81
<< polycont >>
rect -784 57 784 91
<< locali >>
rect -800 57 -784 91
rect 784 57 800 91
rect -846 7 -812 23
rect -846 -85 -812 -69
rect 812 7 846 23
rect 812 -85 846 -69
<< viali >>
rect -784 57 784 91
rect -846 -69 -812 7
rect 812 -69 846 7
<< metal1 >>
rect -796 91 796 97
rect -796 57 -784 91
rect 784 57 796 91
rect -796 51 796 57
rect -852 7 -806 19
rect -852 -69 -846 7
rect -812 -69 -806 7
rect -852 -81 -806 -69
rect 806 7 852 19
rect 806 -69 812 7
rect 846 -69 852 7
rect 806 -81 852 -69
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.5 l 8.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
