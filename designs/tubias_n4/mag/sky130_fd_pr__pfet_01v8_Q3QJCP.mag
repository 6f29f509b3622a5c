magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2154 -1408 2154 1410
<< nwell >>
rect -894 -148 894 114
<< pmos >>
rect -800 -86 800 14
<< pdiff >>
rect -858 2 -800 14
rect -858 -74 -846 2
rect -812 -74 -800 2
rect -858 -86 -800 -74
rect 800 2 858 14
rect 800 -74 812 2
rect 846 -74 858 2
rect 800 -86 858 -74
<< pdiffc >>
rect -846 -74 -812 2
rect 812 -74 846 2
<< poly >>
rect -800 95 800 111
rect -800 61 -784 95
rect 784 61 800 95
rect -800 14 800 61
rect -800 -112 800 -86
<< polycont >>
rect -784 61 784 95
<< locali >>
rect -800 61 -784 95
rect 784 61 800 95
rect -846 2 -812 18
rect -846 -90 -812 -74
rect 812 2 846 18
rect 812 -90 846 -74
<< viali >>
rect -784 61 784 95
rect -846 -74 -812 2
rect 812 -74 846 2
<< metal1 >>
rect -796 95 796 101
rect -796 61 -784 95
rect 784 61 796 95
rect -796 55 796 61
rect -852 2 -806 14
rect -852 -74 -846 2
rect -812 -74 -806 2
rect -852 -86 -806 -74
rect 806 2 852 14
rect 806 -74 812 2
rect 846 -74 852 2
rect 806 -86 852 -74
<< properties >>
string gencell sky130_fd_pr__pfet_01v8
string library sky130
string parameters w 0.5 l 8.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
