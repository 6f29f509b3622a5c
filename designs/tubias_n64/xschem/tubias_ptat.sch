v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tubias PTAT reference: 8nA at 27 C} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=VDD}
C {iopin.sym} 0 40 0 1 {name=p1 lab=VSS}
C {iopin.sym} 0 80 0 1 {name=p2 lab=IOUT}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MP3
L=16
W=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 320 30 0 0 {name=l3 sig_type=std_logic lab=p3}
C {lab_pin.sym} 280 0 0 0 {name=l4 sig_type=std_logic lab=p}
C {lab_pin.sym} 320 -30 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 0 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 0 0 0 {name=MP3C
L=2
W=8
nf=1
mult=2
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 600 30 0 0 {name=l7 sig_type=std_logic lab=p}
C {lab_pin.sym} 560 0 0 0 {name=l8 sig_type=std_logic lab=p}
C {lab_pin.sym} 600 -30 0 0 {name=l9 sig_type=std_logic lab=p3}
C {lab_pin.sym} 600 0 0 0 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 860 0 0 0 {name=MP4
L=16
W=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 880 30 0 0 {name=l11 sig_type=std_logic lab=p4}
C {lab_pin.sym} 840 0 0 0 {name=l12 sig_type=std_logic lab=p}
C {lab_pin.sym} 880 -30 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1140 0 0 0 {name=MP4C
L=2
W=8
nf=1
mult=2
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1160 30 0 0 {name=l15 sig_type=std_logic lab=g}
C {lab_pin.sym} 1120 0 0 0 {name=l16 sig_type=std_logic lab=p}
C {lab_pin.sym} 1160 -30 0 0 {name=l17 sig_type=std_logic lab=p4}
C {lab_pin.sym} 1160 0 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1420 0 0 0 {name=MP5
L=16
W=8
nf=1
mult=1
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1440 30 0 0 {name=l19 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1400 0 0 0 {name=l20 sig_type=std_logic lab=p}
C {lab_pin.sym} 1440 -30 0 0 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1440 0 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 0 0 0 {name=MP5C
L=2
W=8
nf=1
mult=2
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1720 30 0 0 {name=l23 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 1680 0 0 0 {name=l24 sig_type=std_logic lab=p}
C {lab_pin.sym} 1720 -30 0 0 {name=l25 sig_type=std_logic lab=p5}
C {lab_pin.sym} 1720 0 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 220 0 0 {name=MN1
L=16
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 320 190 0 0 {name=l27 sig_type=std_logic lab=n1}
C {lab_pin.sym} 280 220 0 0 {name=l28 sig_type=std_logic lab=g}
C {lab_pin.sym} 320 250 0 0 {name=l29 sig_type=std_logic lab=e1}
C {lab_pin.sym} 320 220 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 220 0 0 {name=MN1C
L=2
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 600 190 0 0 {name=l31 sig_type=std_logic lab=g}
C {lab_pin.sym} 560 220 0 0 {name=l32 sig_type=std_logic lab=g}
C {lab_pin.sym} 600 250 0 0 {name=l33 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 220 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 220 0 0 {name=MN2
L=16
W=8
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 190 0 0 {name=l35 sig_type=std_logic lab=n2}
C {lab_pin.sym} 840 220 0 0 {name=l36 sig_type=std_logic lab=g}
C {lab_pin.sym} 880 250 0 0 {name=l37 sig_type=std_logic lab=a}
C {lab_pin.sym} 880 220 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1140 220 0 0 {name=MN2C
L=2
W=4
nf=1
mult=1
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1160 190 0 0 {name=l39 sig_type=std_logic lab=p}
C {lab_pin.sym} 1120 220 0 0 {name=l40 sig_type=std_logic lab=g}
C {lab_pin.sym} 1160 250 0 0 {name=l41 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1160 220 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1420 220 0 0 {name=R1
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 1420 250 0 0 {name=l43 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1420 190 0 0 {name=l44 sig_type=std_logic lab=a}
C {lab_pin.sym} 1400 220 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 220 0 0 {name=R2
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 1700 250 0 0 {name=l46 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1700 190 0 0 {name=l47 sig_type=std_logic lab=r1}
C {lab_pin.sym} 1680 220 0 0 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 440 0 0 {name=R3
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 300 470 0 0 {name=l49 sig_type=std_logic lab=r3}
C {lab_pin.sym} 300 410 0 0 {name=l50 sig_type=std_logic lab=r2}
C {lab_pin.sym} 280 440 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 440 0 0 {name=R4
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 580 470 0 0 {name=l52 sig_type=std_logic lab=r4}
C {lab_pin.sym} 580 410 0 0 {name=l53 sig_type=std_logic lab=r3}
C {lab_pin.sym} 560 440 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 860 440 0 0 {name=R5
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 860 470 0 0 {name=l55 sig_type=std_logic lab=r5}
C {lab_pin.sym} 860 410 0 0 {name=l56 sig_type=std_logic lab=r4}
C {lab_pin.sym} 840 440 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 440 0 0 {name=R6
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 1140 470 0 0 {name=l58 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1140 410 0 0 {name=l59 sig_type=std_logic lab=r5}
C {lab_pin.sym} 1120 440 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1420 440 0 0 {name=R7
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 1420 470 0 0 {name=l61 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1420 410 0 0 {name=l62 sig_type=std_logic lab=r6}
C {lab_pin.sym} 1400 440 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 440 0 0 {name=R8
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 1700 470 0 0 {name=l64 sig_type=std_logic lab=r8}
C {lab_pin.sym} 1700 410 0 0 {name=l65 sig_type=std_logic lab=r7}
C {lab_pin.sym} 1680 440 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 660 0 0 {name=R9
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 300 690 0 0 {name=l67 sig_type=std_logic lab=r9}
C {lab_pin.sym} 300 630 0 0 {name=l68 sig_type=std_logic lab=r8}
C {lab_pin.sym} 280 660 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 660 0 0 {name=R10
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 580 690 0 0 {name=l70 sig_type=std_logic lab=r10}
C {lab_pin.sym} 580 630 0 0 {name=l71 sig_type=std_logic lab=r9}
C {lab_pin.sym} 560 660 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 860 660 0 0 {name=R11
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 860 690 0 0 {name=l73 sig_type=std_logic lab=r11}
C {lab_pin.sym} 860 630 0 0 {name=l74 sig_type=std_logic lab=r10}
C {lab_pin.sym} 840 660 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 660 0 0 {name=R12
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 1140 690 0 0 {name=l76 sig_type=std_logic lab=r12}
C {lab_pin.sym} 1140 630 0 0 {name=l77 sig_type=std_logic lab=r11}
C {lab_pin.sym} 1120 660 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1420 660 0 0 {name=R13
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 1420 690 0 0 {name=l79 sig_type=std_logic lab=r13}
C {lab_pin.sym} 1420 630 0 0 {name=l80 sig_type=std_logic lab=r12}
C {lab_pin.sym} 1400 660 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 660 0 0 {name=R14
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 1700 690 0 0 {name=l82 sig_type=std_logic lab=r14}
C {lab_pin.sym} 1700 630 0 0 {name=l83 sig_type=std_logic lab=r13}
C {lab_pin.sym} 1680 660 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 880 0 0 {name=R15
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 300 910 0 0 {name=l85 sig_type=std_logic lab=r15}
C {lab_pin.sym} 300 850 0 0 {name=l86 sig_type=std_logic lab=r14}
C {lab_pin.sym} 280 880 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 880 0 0 {name=R16
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 580 910 0 0 {name=l88 sig_type=std_logic lab=r16}
C {lab_pin.sym} 580 850 0 0 {name=l89 sig_type=std_logic lab=r15}
C {lab_pin.sym} 560 880 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 860 880 0 0 {name=R17
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 860 910 0 0 {name=l91 sig_type=std_logic lab=r17}
C {lab_pin.sym} 860 850 0 0 {name=l92 sig_type=std_logic lab=r16}
C {lab_pin.sym} 840 880 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 880 0 0 {name=R18
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 1140 910 0 0 {name=l94 sig_type=std_logic lab=r18}
C {lab_pin.sym} 1140 850 0 0 {name=l95 sig_type=std_logic lab=r17}
C {lab_pin.sym} 1120 880 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1420 880 0 0 {name=R19
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 1420 910 0 0 {name=l97 sig_type=std_logic lab=r19}
C {lab_pin.sym} 1420 850 0 0 {name=l98 sig_type=std_logic lab=r18}
C {lab_pin.sym} 1400 880 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 880 0 0 {name=R20
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 1700 910 0 0 {name=l100 sig_type=std_logic lab=r20}
C {lab_pin.sym} 1700 850 0 0 {name=l101 sig_type=std_logic lab=r19}
C {lab_pin.sym} 1680 880 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 1100 0 0 {name=R21
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 300 1130 0 0 {name=l103 sig_type=std_logic lab=r21}
C {lab_pin.sym} 300 1070 0 0 {name=l104 sig_type=std_logic lab=r20}
C {lab_pin.sym} 280 1100 0 0 {name=l105 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 580 1100 0 0 {name=R22
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 580 1130 0 0 {name=l106 sig_type=std_logic lab=r22}
C {lab_pin.sym} 580 1070 0 0 {name=l107 sig_type=std_logic lab=r21}
C {lab_pin.sym} 560 1100 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 860 1100 0 0 {name=R23
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 860 1130 0 0 {name=l109 sig_type=std_logic lab=r23}
C {lab_pin.sym} 860 1070 0 0 {name=l110 sig_type=std_logic lab=r22}
C {lab_pin.sym} 840 1100 0 0 {name=l111 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1140 1100 0 0 {name=R24
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 1140 1130 0 0 {name=l112 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1140 1070 0 0 {name=l113 sig_type=std_logic lab=r23}
C {lab_pin.sym} 1120 1100 0 0 {name=l114 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1420 1100 0 0 {name=RD1
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 1420 1130 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1420 1070 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1100 0 0 {name=l117 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1700 1100 0 0 {name=RD2
L=39.92
model=res_xhigh_po_0p35
mult=1
spiceprefix=X
}
C {lab_pin.sym} 1700 1130 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 1070 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1100 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 300 1320 0 0 {name=Q1
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 1350 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1320 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1290 0 0 {name=l123 sig_type=std_logic lab=e1}
C {sky130_fd_pr/pnp_05v5.sym} 580 1320 0 0 {name=Q2_1
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 1350 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 1320 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1290 0 0 {name=l126 sig_type=std_logic lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 860 1320 0 0 {name=Q2_2
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 880 1350 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1320 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1290 0 0 {name=l129 sig_type=std_logic lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 1140 1320 0 0 {name=Q2_3
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1160 1350 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1320 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 1290 0 0 {name=l132 sig_type=std_logic lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 1420 1320 0 0 {name=Q2_4
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1440 1350 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1320 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1290 0 0 {name=l135 sig_type=std_logic lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 1700 1320 0 0 {name=Q2_5
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1720 1350 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1320 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1290 0 0 {name=l138 sig_type=std_logic lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 300 1540 0 0 {name=Q2_6
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 1570 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1540 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1510 0 0 {name=l141 sig_type=std_logic lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 580 1540 0 0 {name=Q2_7
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 1570 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 1540 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1510 0 0 {name=l144 sig_type=std_logic lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 860 1540 0 0 {name=Q2_8
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 880 1570 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1540 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1510 0 0 {name=l147 sig_type=std_logic lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 1140 1540 0 0 {name=QD1
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1160 1570 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1540 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 1510 0 0 {name=l150 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1420 1540 0 0 {name=QD2
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1440 1570 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1540 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1510 0 0 {name=l153 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1700 1540 0 0 {name=QD3
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1720 1570 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1540 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1510 0 0 {name=l156 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 300 1760 0 0 {name=QD4
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 1790 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1760 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1730 0 0 {name=l159 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 580 1760 0 0 {name=QD5
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 1790 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 1760 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1730 0 0 {name=l162 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 860 1760 0 0 {name=QD6
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 880 1790 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1760 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1730 0 0 {name=l165 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1140 1760 0 0 {name=QD7
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1160 1790 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1760 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 1730 0 0 {name=l168 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1420 1760 0 0 {name=QD8
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1440 1790 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1760 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1730 0 0 {name=l171 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1700 1760 0 0 {name=QD9
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1720 1790 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1760 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1730 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 300 1980 0 0 {name=QD10
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 2010 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 1980 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1950 0 0 {name=l177 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 580 1980 0 0 {name=QD11
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 600 2010 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 560 1980 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 600 1950 0 0 {name=l180 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 860 1980 0 0 {name=QD12
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 880 2010 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 1980 0 0 {name=l182 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1950 0 0 {name=l183 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1140 1980 0 0 {name=QD13
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1160 2010 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 1980 0 0 {name=l185 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 1950 0 0 {name=l186 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1420 1980 0 0 {name=QD14
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1440 2010 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1400 1980 0 0 {name=l188 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1440 1950 0 0 {name=l189 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1700 1980 0 0 {name=QD15
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 1720 2010 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1680 1980 0 0 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1720 1950 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 300 2200 0 0 {name=QD16
model=pnp_05v5_W0p68L0p68
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 2230 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 2200 0 0 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 2170 0 0 {name=l195 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 580 2200 0 0 {name=CS
W=5
L=5
MF=1
model=cap_mim_m3_1
spiceprefix=X
}
C {lab_pin.sym} 580 2170 0 0 {name=l196 sig_type=std_logic lab=s}
C {lab_pin.sym} 580 2230 0 0 {name=l197 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 860 2200 0 0 {name=MST
L=4
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 880 2170 0 0 {name=l198 sig_type=std_logic lab=p}
C {lab_pin.sym} 840 2200 0 0 {name=l199 sig_type=std_logic lab=s}
C {lab_pin.sym} 880 2230 0 0 {name=l200 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 2200 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1140 2200 0 0 {name=MSK
L=1
W=0.42
nf=1
mult=1
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1160 2170 0 0 {name=l202 sig_type=std_logic lab=s}
C {lab_pin.sym} 1120 2200 0 0 {name=l203 sig_type=std_logic lab=g}
C {lab_pin.sym} 1160 2230 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 2200 0 0 {name=l205 sig_type=std_logic lab=VSS}
