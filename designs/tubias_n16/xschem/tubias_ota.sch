v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {two-stage inverter OTA demonstrator} 0 -160 0 0 0.6 0.6 {}
C {iopin.sym} 0 0 0 1 {name=p0 lab=INP}
C {iopin.sym} 0 40 0 1 {name=p1 lab=INN}
C {iopin.sym} 0 80 0 1 {name=p2 lab=OUT}
C {iopin.sym} 0 120 0 1 {name=p3 lab=VPWR}
C {iopin.sym} 0 160 0 1 {name=p4 lab=VGND}
C {iopin.sym} 0 200 0 1 {name=p5 lab=VPB}
C {iopin.sym} 0 240 0 1 {name=p6 lab=VNB}
C {sky130_stdcells/inv_12.sym} 300 0 0 0 {name=xI1 VGND=VGND VNB=VNB VPB=VPB VPWR=VPWR prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 0 0 0 {name=l7 sig_type=std_logic lab=INP}
C {lab_pin.sym} 340 0 0 0 {name=l8 sig_type=std_logic lab=o1}
C {sky130_stdcells/inv_12.sym} 580 0 0 0 {name=xI2 VGND=VGND VNB=VNB VPB=VPB VPWR=VPWR prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 540 0 0 0 {name=l9 sig_type=std_logic lab=INN}
C {lab_pin.sym} 620 0 0 0 {name=l10 sig_type=std_logic lab=n2}
C {sky130_stdcells/inv_12.sym} 860 0 0 0 {name=xI3 VGND=VGND VNB=VNB VPB=VPB VPWR=VPWR prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 820 0 0 0 {name=l11 sig_type=std_logic lab=n2}
C {lab_pin.sym} 900 0 0 0 {name=l12 sig_type=std_logic lab=n2}
C {sky130_stdcells/inv_12.sym} 1140 0 0 0 {name=xI4 VGND=VGND VNB=VNB VPB=VPB VPWR=VPWR prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1100 0 0 0 {name=l13 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1180 0 0 0 {name=l14 sig_type=std_logic lab=o1}
C {sky130_stdcells/inv_12.sym} 1420 0 0 0 {name=xI5 VGND=VGND VNB=VNB VPB=VPB VPWR=VPWR prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 1380 0 0 0 {name=l15 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1460 0 0 0 {name=l16 sig_type=std_logic lab=OUT}
