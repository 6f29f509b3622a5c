magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1452 -1558 1452 1560
<< nwell >>
rect -192 -298 192 264
<< pmos >>
rect -98 -236 98 164
<< pdiff >>
rect -156 152 -98 164
rect -156 -224 -144 152
rect -110 -224 -98 152
rect -156 -236 -98 -224
rect 98 152 156 164
rect 98 -224 110 152
rect 144 -224 156 152
rect 98 -236 156 -224
<< pdiffc >>
rect -144 -224 -110 152
rect 110 -224 144 152
<< poly >>
rect -98 245 98 261
rect -98 211 -82 245
rect 82 211 98 245
rect -98 164 98 211
rect -98 -262 98 -236
<< polycont >>
rect -82 211 82 245
<< locali >>
rect -98 211 -82 245
rect 82 211 98 245
rect -144 152 -110 168
rect -144 -240 -110 -224
rect 110 152 144 168
rect 110 -240 144 -224
<< viali >>
rect -82 211 82 245
rect -144 -224 -110 152
rect 110 -224 144 152
<< metal1 >>
rect -94 245 94 251
rect -94 211 -82 245
rect 82 211 94 245
rect -94 205 94 211
rect -150 152 -104 164
rect -150 -224 -144 152
rect -110 -224 -104 152
rect -150 -236 -104 -224
rect 104 152 150 164
rect 104 -224 110 152
rect 144 -224 150 152
rect 104 -236 150 -224
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 2.0 l 0.98 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
