magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1554 -2158 1554 2160
<< nwell >>
rect -294 -898 294 864
<< pmoslvt >>
rect -200 -836 200 764
<< pdiff >>
rect -258 752 -200 764
rect -258 -824 -246 752
rect -212 -824 -200 752
rect -258 -836 -200 -824
rect 200 752 258 764
rect 200 -824 212 752
rect 246 -824 258 752
rect 200 -836 258 -824
<< pdiffc >>
rect -246 -824 -212 752
rect 212 -824 246 752
<< poly >>
rect -200 845 200 861
rect -200 811 -184 845
rect 184 811 200 845
rect -200 764 200 811
rect -200 -862 200 -836
<< polycont >>
rect -184 811 184 845
<< locali >>
rect -200 811 -184 845
rect 184 811 200 845
rect -246 752 -212 768
rect -246 -840 -212 -824
rect 212 752 246 768
rect 212 -840 246 -824
<< viali >>
rect -184 811 184 845
rect -246 -824 -212 752
rect 212 -824 246 752
<< metal1 >>
rect -196 845 196 851
rect -196 811 -184 845
rect 184 811 196 845
rect -196 805 196 811
rect -252 752 -206 764
rect -252 -824 -246 752
rect -212 -824 -206 752
rect -252 -836 -206 -824
rect 206 752 252 764
rect 206 -824 212 752
rect 246 -824 252 752
rect 206 -836 252 -824
<< properties >>
string gencell sky130_fd_pr__pfet_01v8_lvt
string library sky130
string parameters w 8.0 l 2.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.35 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
