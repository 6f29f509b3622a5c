.subckt tubias_ptat VDD VSS IOUT
XMP3 p3 p VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=8 nf=1 m=1
XMP3C p p p3 VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 m=2
XMP4 p4 p VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=8 nf=1 m=1
XMP4C g p p4 VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 m=2
XMP5 p5 p VDD VDD sky130_fd_pr__pfet_01v8_lvt L=16 W=8 nf=1 m=1
XMP5C IOUT p p5 VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=8 nf=1 m=2
XMN1 n1 g e1 VSS sky130_fd_pr__nfet_01v8 L=16 W=8 nf=1 m=1
XMN1C g g n1 VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 m=1
XMN2 n2 g a VSS sky130_fd_pr__nfet_01v8 L=16 W=8 nf=1 m=1
XMN2C p g n2 VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=4 nf=1 m=1
XR1 a r1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR2 r1 r2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR3 r2 r3 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR4 r3 r4 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR5 r4 r5 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR6 r5 r6 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR7 r6 r7 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR8 r7 r8 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR9 r8 r9 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR10 r9 r10 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR11 r10 r11 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR12 r11 r12 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR13 r12 r13 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR14 r13 r14 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR15 r14 r15 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR16 r15 r16 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR17 r16 r17 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR18 r17 r18 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR19 r18 r19 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR20 r19 r20 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR21 r20 r21 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR22 r21 r22 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR23 r22 r23 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XR24 r23 e2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XRD1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XRD2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_0p35 L=39.92 mult=1 m=1
XQ1 VSS VSS e1 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQ2_1 VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQ2_2 VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQ2_3 VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQ2_4 VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQ2_5 VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQ2_6 VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQ2_7 VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQ2_8 VSS VSS e2 sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQD1 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQD2 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQD3 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQD4 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQD5 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQD6 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQD7 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQD8 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQD9 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQD10 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQD11 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQD12 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQD13 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQD14 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQD15 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XQD16 VSS VSS VSS sky130_fd_pr__pnp_05v5_W0p68L0p68 m=1
XCS s VDD sky130_fd_pr__cap_mim_m3_1 W=5 L=5 m=1
XMST p s VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 m=1
XMSK s g VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=1 W=0.42 nf=1 m=1
.ends tubias_ptat
