magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1404 -1558 1404 1560
<< nwell >>
rect -144 -298 144 264
<< pmos >>
rect -50 -236 50 164
<< pdiff >>
rect -108 152 -50 164
rect -108 -224 -96 152
rect -62 -224 -50 152
rect -108 -236 -50 -224
rect 50 152 108 164
rect 50 -224 62 152
rect 96 -224 108 152
rect 50 -236 108 -224
<< pdiffc >>
rect -96 -224 -62 152
rect 62 -224 96 152
<< poly >>
rect -50 245 50 261
rect -50 211 -34 245
rect 34 211 50 245
rect -50 164 50 211
rect -50 -262 50 -236
<< polycont >>
rect -34 211 34 245
<< locali >>
rect -50 211 -34 245
rect 34 211 50 245
rect -96 152 -62 168
rect -96 -240 -62 -224
rect 62 152 96 168
rect 62 -240 96 -224
<< viali >>
rect -34 211 34 245
rect -96 -224 -62 152
rect 62 -224 96 152
<< metal1 >>
rect -46 245 46 251
rect -46 211 -34 245
rect 34 211 46 245
rect -46 205 46 211
rect -102 152 -56 164
rect -102 -224 -96 152
rect -62 -224 -56 152
rect -102 -236 -56 -224
rect 56 152 102 164
rect 56 -224 62 152
rect 96 -224 102 152
rect 56 -236 102 -224
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 2.0 l 0.5 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
