v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tubias regulator pair: tubias_n64} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=VDD}
C {iopin.sym} 0 40 0 1 {name=p1 lab=VSS}
C {iopin.sym} 0 80 0 1 {name=p2 lab=IREF}
C {iopin.sym} 0 120 0 1 {name=p3 lab=VREF}
C {iopin.sym} 0 160 0 1 {name=p4 lab=VDDC}
C {iopin.sym} 0 200 0 1 {name=p5 lab=VSSC}
C {iopin.sym} 0 240 0 1 {name=p6 lab=VDDS}
C {iopin.sym} 0 280 0 1 {name=p7 lab=VSSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MCN
L=1
W=1
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l8 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 280 0 0 0 {name=l9 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 320 30 0 0 {name=l10 sig_type=std_logic lab=bn}
C {lab_pin.sym} 320 0 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 0 0 0 {name=MDN
L=4
W=2
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 -30 0 0 {name=l12 sig_type=std_logic lab=bn}
C {lab_pin.sym} 560 0 0 0 {name=l13 sig_type=std_logic lab=bn}
C {lab_pin.sym} 600 30 0 0 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 0 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=MNRP
L=4
W=2
nf=1
mult=48
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 -30 0 0 {name=l16 sig_type=std_logic lab=rp}
C {lab_pin.sym} 840 0 0 0 {name=l17 sig_type=std_logic lab=bn}
C {lab_pin.sym} 880 30 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 0 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 0 0 0 {name=MCRP
L=1
W=1
nf=1
mult=48
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 -30 0 0 {name=l20 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1120 0 0 0 {name=l21 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1160 30 0 0 {name=l22 sig_type=std_logic lab=rp}
C {lab_pin.sym} 1160 0 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 0 0 0 {name=MNDP
L=4
W=2
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1440 -30 0 0 {name=l24 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1400 0 0 0 {name=l25 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1440 30 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 0 0 0 {name=l27 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 0 0 0 {name=MCDP
L=1
W=1
nf=1
mult=8
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 -30 0 0 {name=l28 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1680 0 0 0 {name=l29 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 1720 30 0 0 {name=l30 sig_type=std_logic lab=rd}
C {lab_pin.sym} 1720 0 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=MNTP
L=8
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 190 0 0 {name=l32 sig_type=std_logic lab=tp}
C {lab_pin.sym} 280 220 0 0 {name=l33 sig_type=std_logic lab=bn}
C {lab_pin.sym} 320 250 0 0 {name=l34 sig_type=std_logic lab=tq}
C {lab_pin.sym} 320 220 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 220 0 0 {name=MNTQ
L=8
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 190 0 0 {name=l36 sig_type=std_logic lab=tq}
C {lab_pin.sym} 560 220 0 0 {name=l37 sig_type=std_logic lab=bn}
C {lab_pin.sym} 600 250 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 220 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 860 220 0 0 {name=MDP
L=4
W=2
nf=1
mult=8
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 250 0 0 {name=l40 sig_type=std_logic lab=pb}
C {lab_pin.sym} 840 220 0 0 {name=l41 sig_type=std_logic lab=pb}
C {lab_pin.sym} 880 190 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 220 0 0 {name=l43 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1140 220 0 0 {name=MPRN
L=4
W=2
nf=1
mult=192
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 250 0 0 {name=l44 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1120 220 0 0 {name=l45 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1160 190 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1160 220 0 0 {name=l47 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1420 220 0 0 {name=MPTN
L=8
W=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1440 250 0 0 {name=l48 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1400 220 0 0 {name=l49 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1440 190 0 0 {name=l50 sig_type=std_logic lab=tr}
C {lab_pin.sym} 1440 220 0 0 {name=l51 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 220 0 0 {name=MPTR
L=8
W=0.5
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 250 0 0 {name=l52 sig_type=std_logic lab=tr}
C {lab_pin.sym} 1680 220 0 0 {name=l53 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1720 190 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 220 0 0 {name=l55 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 300 440 0 0 {name=MRP
L=0.15
W=1.0
nf=1
mult=48
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 320 470 0 0 {name=l56 sig_type=std_logic lab=xp}
C {lab_pin.sym} 280 440 0 0 {name=l57 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 320 410 0 0 {name=l58 sig_type=std_logic lab=VDDS}
C {lab_pin.sym} 320 440 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 440 0 0 {name=MRN
L=0.15
W=0.65
nf=1
mult=192
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 410 0 0 {name=l60 sig_type=std_logic lab=xn}
C {lab_pin.sym} 560 440 0 0 {name=l61 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 600 470 0 0 {name=l62 sig_type=std_logic lab=VSSS}
C {lab_pin.sym} 600 440 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 440 0 0 {name=MP1
L=1
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 410 0 0 {name=l64 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 840 440 0 0 {name=l65 sig_type=std_logic lab=xp}
C {lab_pin.sym} 880 470 0 0 {name=l66 sig_type=std_logic lab=tp}
C {lab_pin.sym} 880 440 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1140 440 0 0 {name=MP2
L=1
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 410 0 0 {name=l68 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1120 440 0 0 {name=l69 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1160 470 0 0 {name=l70 sig_type=std_logic lab=tp}
C {lab_pin.sym} 1160 440 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1420 440 0 0 {name=MP3
L=2
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1440 470 0 0 {name=l72 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 1400 440 0 0 {name=l73 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 1440 410 0 0 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 440 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 440 0 0 {name=MP4
L=2
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 470 0 0 {name=l76 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1680 440 0 0 {name=l77 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 1720 410 0 0 {name=l78 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1720 440 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 660 0 0 {name=MPP
L=0.98
W=8.00
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 690 0 0 {name=l80 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 280 660 0 0 {name=l81 sig_type=std_logic lab=gp}
C {lab_pin.sym} 320 630 0 0 {name=l82 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 660 0 0 {name=l83 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 580 660 0 0 {name=MSP
L=2
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 630 0 0 {name=l84 sig_type=std_logic lab=gp}
C {lab_pin.sym} 560 660 0 0 {name=l85 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 600 690 0 0 {name=l86 sig_type=std_logic lab=xp}
C {lab_pin.sym} 600 660 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 660 0 0 {name=MSQ
L=2
W=0.42
nf=1
mult=2
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 630 0 0 {name=l88 sig_type=std_logic lab=d1p}
C {lab_pin.sym} 840 660 0 0 {name=l89 sig_type=std_logic lab=xp}
C {lab_pin.sym} 880 690 0 0 {name=l90 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 880 660 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 660 0 0 {name=CP
W=22.21
L=22.21
MF=4
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 1140 630 0 0 {name=l92 sig_type=std_logic lab=gp}
C {lab_pin.sym} 1140 690 0 0 {name=l93 sig_type=std_logic lab=VDDC}
C {sky130_fd_pr/pfet_01v8.sym} 1420 660 0 0 {name=MN1
L=1
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1440 690 0 0 {name=l94 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 1400 660 0 0 {name=l95 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1440 630 0 0 {name=l96 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1440 660 0 0 {name=l97 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1700 660 0 0 {name=MN2
L=1
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 690 0 0 {name=l98 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1680 660 0 0 {name=l99 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1720 630 0 0 {name=l100 sig_type=std_logic lab=tn}
C {lab_pin.sym} 1720 660 0 0 {name=l101 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=MN3
L=2
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 850 0 0 {name=l102 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 280 880 0 0 {name=l103 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 320 910 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 880 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 580 880 0 0 {name=MN4
L=2
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 600 850 0 0 {name=l106 sig_type=std_logic lab=gn}
C {lab_pin.sym} 560 880 0 0 {name=l107 sig_type=std_logic lab=d1n}
C {lab_pin.sym} 600 910 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 880 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 880 0 0 {name=MNP
L=0.98
W=8.00
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 850 0 0 {name=l110 sig_type=std_logic lab=VSSC}
C {lab_pin.sym} 840 880 0 0 {name=l111 sig_type=std_logic lab=gn}
C {lab_pin.sym} 880 910 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 880 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1140 880 0 0 {name=MSN
L=2
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1160 910 0 0 {name=l114 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1120 880 0 0 {name=l115 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 1160 850 0 0 {name=l116 sig_type=std_logic lab=xn}
C {lab_pin.sym} 1160 880 0 0 {name=l117 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 880 0 0 {name=CN
W=22.21
L=22.21
MF=4
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 1420 850 0 0 {name=l118 sig_type=std_logic lab=gn}
C {lab_pin.sym} 1420 910 0 0 {name=l119 sig_type=std_logic lab=VSSC}
C {sky130_fd_pr/nfet_01v8.sym} 1700 880 0 0 {name=CDP
L=8
W=8
nf=1
mult=99
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1720 850 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 880 0 0 {name=l121 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 1720 910 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 880 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1100 0 0 {name=CDM
W=22.21
L=22.21
MF=6
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 300 1070 0 0 {name=l124 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 300 1130 0 0 {name=l125 sig_type=std_logic lab=VSS}
