magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1554 -1558 1554 1560
<< nwell >>
rect -294 -298 294 264
<< pmoslvt >>
rect -200 -236 200 164
<< pdiff >>
rect -258 152 -200 164
rect -258 -224 -246 152
rect -212 -224 -200 152
rect -258 -236 -200 -224
rect 200 152 258 164
rect 200 -224 212 152
rect 246 -224 258 152
rect 200 -236 258 -224
<< pdiffc >>
rect -246 -224 -212 152
rect 212 -224 246 152
<< poly >>
rect -200 245 200 261
rect -200 211 -184 245
rect 184 211 200 245
rect -200 164 200 211
rect -200 -262 200 -236
<< polycont >>
rect -184 211 184 245
<< locali >>
rect -200 211 -184 245
rect 184 211 200 245
rect -246 152 -212 168
rect -246 -240 -212 -224
rect 212 152 246 168
rect 212 -240 246 -224
<< viali >>
rect -184 211 184 245
rect -246 -224 -212 152
rect 212 -224 246 152
<< metal1 >>
rect -196 245 196 251
rect -196 211 -184 245
rect 184 211 196 245
rect -196 205 196 211
rect -252 152 -206 164
rect -252 -224 -246 152
rect -212 -224 -206 152
rect -252 -236 -206 -224
rect 206 152 252 164
rect 206 -224 212 152
rect 246 -224 252 152
rect 206 -236 252 -224
<< properties >>
string gencell sky130_fd_pr__pfet_01v8_lvt
string library sky130
string parameters w 2.0 l 2.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.35 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
