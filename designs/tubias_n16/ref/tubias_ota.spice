.subckt tubias_ota INP INN OUT VPWR VGND VPB VNB
xI1 INP VGND VNB VPB VPWR o1 sky130_fd_sc_hd__inv_12
xI2 INN VGND VNB VPB VPWR n2 sky130_fd_sc_hd__inv_12
xI3 n2 VGND VNB VPB VPWR n2 sky130_fd_sc_hd__inv_12
xI4 n2 VGND VNB VPB VPWR o1 sky130_fd_sc_hd__inv_12
xI5 o1 VGND VNB VPB VPWR OUT sky130_fd_sc_hd__inv_12
.ends tubias_ota
