magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1660 1464 1660 1548
rect -1706 1460 1706 1464
rect -1718 -1491 1718 1460
rect -1706 -1495 1706 -1491
rect -1660 -1517 1660 -1495
<< nmos >>
rect -400 -231 400 169
<< ndiff >>
rect -458 157 -400 169
rect -458 -219 -446 157
rect -412 -219 -400 157
rect -458 -231 -400 -219
rect 400 157 458 169
rect 400 -219 412 157
rect 446 -219 458 157
rect 400 -231 458 -219
<< ndiffc >>
rect -446 -219 -412 157
rect 412 -219 446 157
<< poly >>
rect -400 241 400 257
rect -400 207 -384 241
rect 384 207 400 241
rect -400 169 400 207
rect -400 -257 400 -231
<< polycont >>
rect -384 207 384 241
<< locali >>
rect -400 207 -384 241
rect 384 207 400 241
rect -446 157 -412 173
rect -446 -235 -412 -219
rect 412 157 446 173
rect 412 -235 446 -219
<< viali >>
rect -384 207 384 241
rect -446 -219 -412 157
rect 412 -219 446 157
<< metal1 >>
rect -396 241 396 247
rect -396 207 -384 241
rect 384 207 396 241
rect -396 201 396 207
rect -452 157 -406 169
rect -452 -219 -446 157
rect -412 -219 -406 157
rect -452 -231 -406 -219
rect 406 157 452 169
rect 406 -219 412 157
rect 446 -219 452 157
rect 406 -231 452 -219
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 2.0 l 4.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
