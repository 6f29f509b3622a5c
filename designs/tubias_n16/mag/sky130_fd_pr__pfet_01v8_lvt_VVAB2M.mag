magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2954 -2158 2954 2160
<< nwell >>
rect -1694 -898 1694 864
<< pmoslvt >>
rect -1600 -836 1600 764
<< pdiff >>
rect -1658 752 -1600 764
rect -1658 -824 -1646 752
rect -1612 -824 -1600 752
rect -1658 -836 -1600 -824
rect 1600 752 1658 764
rect 1600 -824 1612 752
rect 1646 -824 1658 752
rect 1600 -836 1658 -824
<< pdiffc >>
rect -1646 -824 -1612 752
rect 1612 -824 1646 752
<< poly >>
rect -1600 845 1600 861
rect -1600 811 -1584 845
rect 1584 811 1600 845
rect -1600 764 1600 811
rect -1600 -862 1600 -836
<< polycont >>
rect -1584 811 1584 845
<< locali >>
rect -1600 811 -1584 845
rect 1584 811 1600 845
rect -1646 752 -1612 768
rect -1646 -840 -1612 -824
rect 1612 752 1646 768
rect 1612 -840 1646 -824
<< viali >>
rect -1584 811 1584 845
rect -1646 -824 -1612 752
rect 1612 -824 1646 752
<< metal1 >>
rect -1596 845 1596 851
rect -1596 811 -1584 845
rect 1584 811 1596 845
rect -1596 805 1596 811
rect -1652 752 -1606 764
rect -1652 -824 -1646 752
rect -1612 -824 -1606 752
rect -1652 -836 -1606 -824
rect 1606 752 1652 764
rect 1606 -824 1612 752
rect 1646 -824 1652 752
rect 1606 -836 1652 -824
<< properties >>
string gencell sky130_fd_pr__pfet_01v8_lvt
string library sky130
string parameters w 8.0 l 16.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.35 wmin 0.42 class mosfet compatible {sky130_fd_pr__pfet_01v8  sky130_fd_pr__pfet_01v8_lvt sky130_fd_pr__pfet_01v8_hvt  sky130_fd_pr__pfet_g5v0d10v5} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
