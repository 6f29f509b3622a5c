magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1660 1306 1660 1390
rect -1706 1302 1706 1306
rect -1718 -1333 1718 1302
rect -1706 -1337 1706 -1333
rect -1660 -1359 1660 -1337
<< nmos >>
rect -400 -73 400 11
<< ndiff >>
rect -458 -1 -400 11
rect -458 -61 -446 -1
rect -412 -61 -400 -1
rect -458 -73 -400 -61
rect 400 -1 458 11
rect 400 -61 412 -1
rect 446 -61 458 -1
rect 400 -73 458 -61
<< ndiffc >>
rect -446 -61 -412 -1
rect 412 -61 446 -1
<< poly >>
rect -400 83 400 99
rect -400 49 -384 83
rect 384 49 400 83
rect -400 11 400 49
rect -400 -99 400 -73
<< polycont >>
rect -384 49 384 83
<< locali >>
rect -400 49 -384 83
rect 384 49 400 83
rect -446 -1 -412 15
rect -446 -77 -412 -61
rect 412 -1 446 15
rect 412 -77 446 -61
<< viali >>
rect -384 49 384 83
rect -446 -61 -412 -1
rect 412 -61 446 -1
<< metal1 >>
rect -396 83 396 89
rect -396 49 -384 83
rect 384 49 396 83
rect -396 43 396 49
rect -452 -1 -406 11
rect -452 -61 -446 -1
rect -412 -61 -406 -1
rect -452 -73 -406 -61
rect 406 -1 452 11
rect 406 -61 412 -1
rect 446 -61 452 -1
rect 406 -73 452 -61
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 0.42 l 4.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
