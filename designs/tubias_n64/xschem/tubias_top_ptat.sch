v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tubias_n64: the served block with IREF from the PTAT reference} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=VDD}
C {iopin.sym} 0 40 0 1 {name=p1 lab=VSS}
C {iopin.sym} 0 80 0 1 {name=p2 lab=VREF}
C {iopin.sym} 0 120 0 1 {name=p3 lab=VDDC}
C {iopin.sym} 0 160 0 1 {name=p4 lab=VSSC}
C {iopin.sym} 0 200 0 1 {name=p5 lab=INP}
C {iopin.sym} 0 240 0 1 {name=p6 lab=INN}
C {iopin.sym} 0 280 0 1 {name=p7 lab=OUT}
C {tubias_ptat.sym} 300 0 0 0 {name=xXREF}
C {lab_pin.sym} 200 0 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 200 20 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 40 0 0 {name=l10 sig_type=std_logic lab=IREF}
C {tubias_top.sym} 580 0 0 0 {name=xXTOP}
C {lab_pin.sym} 480 0 0 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 480 20 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 40 0 0 {name=l13 sig_type=std_logic lab=IREF}
C {lab_pin.sym} 480 60 0 0 {name=l14 sig_type=std_logic lab=VREF}
C {lab_pin.sym} 480 80 0 0 {name=l15 sig_type=std_logic lab=VDDC}
C {lab_pin.sym} 480 100 0 0 {name=l16 sig_type=std_logic lab=VSSC}
C {lab_pin.sym} 480 120 0 0 {name=l17 sig_type=std_logic lab=INP}
C {lab_pin.sym} 480 140 0 0 {name=l18 sig_type=std_logic lab=INN}
C {lab_pin.sym} 480 160 0 0 {name=l19 sig_type=std_logic lab=OUT}
