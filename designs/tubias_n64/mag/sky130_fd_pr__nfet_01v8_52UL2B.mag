magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1358 1464 1358 1548
rect -1404 1460 1404 1464
rect -1416 -1491 1416 1460
rect -1404 -1495 1404 -1491
rect -1358 -1517 1358 -1495
<< nmos >>
rect -98 -231 98 169
<< ndiff >>
rect -156 157 -98 169
rect -156 -219 -144 157
rect -110 -219 -98 157
rect -156 -231 -98 -219
rect 98 157 156 169
rect 98 -219 110 157
rect 144 -219 156 157
rect 98 -231 156 -219
<< ndiffc >>
rect -144 -219 -110 157
rect 110 -219 144 157
<< poly >>
rect -98 241 98 257
rect -98 207 -82 241
rect 82 207 98 241
rect -98 169 98 207
rect -98 -257 98 -231
<< polycont >>
rect -82 207 82 241
<< locali >>
rect -98 207 -82 241
rect 82 207 98 241
rect -144 157 -110 173
rect -144 -235 -110 -219
rect 110 157 144 173
rect 110 -235 144 -219
<< viali >>
rect -82 207 82 241
rect -144 -219 -110 157
rect 110 -219 144 157
<< metal1 >>
rect -94 241 94 247
rect -94 207 -82 241
rect 82 207 94 241
rect -94 201 94 207
rect -150 157 -104 169
rect -150 -219 -144 157
rect -110 -219 -104 157
rect -150 -231 -104 -219
rect 104 157 150 169
rect 104 -219 110 157
rect 144 -219 150 157
rect 104 -231 150 -219
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 2.0 l 0.98 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
