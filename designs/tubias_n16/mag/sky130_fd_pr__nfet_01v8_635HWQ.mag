magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2860 2064 2860 2148
rect -2906 2060 2906 2064
rect -2918 -2091 2918 2060
rect -2906 -2095 2906 -2091
rect -2860 -2117 2860 -2095
<< nmos >>
rect -1600 -831 1600 769
<< ndiff >>
rect -1658 757 -1600 769
rect -1658 -819 -1646 757
rect -1612 -819 -1600 757
rect -1658 -831 -1600 -819
rect 1600 757 1658 769
rect 1600 -819 1612 757
rect 1646 -819 1658 757
rect 1600 -831 1658 -819
<< ndiffc >>
rect -1646 -819 -1612 757
rect 1612 -819 1646 757
<< poly >>
rect -1600 841 1600 857
rect -1600 807 -1584 841
rect 1584 807 1600 841
rect -1600 769 1600 807
rect -1600 -857 1600 -831
<< polycont >>
rect -1584 807 1584 841
<< locali >>
rect -1600 807 -1584 841
rect 1584 807 1600 841
rect -1646 757 -1612 773
rect -1646 -835 -1612 -819
rect 1612 757 1646 773
rect 1612 -835 1646 -819
<< viali >>
rect -1584 807 1584 841
rect -1646 -819 -1612 757
rect 1612 -819 1646 757
<< metal1 >>
rect -1596 841 1596 847
rect -1596 807 -1584 841
rect 1584 807 1596 841
rect -1596 801 1596 807
rect -1652 757 -1606 769
rect -1652 -819 -1646 757
rect -1612 -819 -1606 757
rect -1652 -831 -1606 -819
rect 1606 757 1652 769
rect 1606 -819 1612 757
rect 1646 -819 1652 757
rect 1606 -831 1652 -819
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 8.0 l 16.0 m 1 nf 1 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
