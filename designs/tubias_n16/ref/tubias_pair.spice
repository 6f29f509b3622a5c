.subckt tubias_pair VDD VSS IREF VREF VDDC VSSC VDDS VSSS
XMCN IREF IREF bn VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=8
XMDN bn bn VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=8
XMNRP rp bn VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=48
XMCRP xp IREF rp VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=48
XMNDP rd bn VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 m=8
XMCDP pb IREF rd VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=8
XMNTP tp bn tq VSS sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 m=1
XMNTQ tq bn VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 m=1
XMDP pb pb VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 m=8
XMPRN xn pb VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1 m=192
XMPTN tn pb tr VDD sky130_fd_pr__pfet_01v8 L=8 W=0.5 nf=1 m=1
XMPTR tr pb VDD VDD sky130_fd_pr__pfet_01v8 L=8 W=0.5 nf=1 m=1
XMRP xp VREF VDDS VDD sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.0 nf=1 m=48
XMRN xn VREF VSSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=192
XMP1 d1p xp tp VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XMP2 gp VREF tp VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 m=1
XMP3 d1p d1p VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XMP4 gp d1p VDD VDD sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 m=1
XMPP VDDC gp VDD VDD sky130_fd_pr__pfet_01v8 L=0.50 W=4.00 nf=1 m=1
XMSP gp VREF xp VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 m=1
XMSQ d1p xp VREF VSS sky130_fd_pr__nfet_01v8 L=2 W=0.42 nf=1 m=2
XCP gp VDDC sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 m=4
XMN1 d1n xn tn VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 m=1
XMN2 gn VREF tn VDD sky130_fd_pr__pfet_01v8 L=1 W=1 nf=1 m=1
XMN3 d1n d1n VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
XMN4 gn d1n VSS VSS sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 m=1
XMNP VSSC gn VSS VSS sky130_fd_pr__nfet_01v8 L=0.50 W=4.00 nf=1 m=1
XMSN gn VREF xn VDD sky130_fd_pr__pfet_01v8 L=2 W=0.42 nf=1 m=1
XCN gn VSSC sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 m=4
XCDP VSS VDDC VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=8 nf=1 m=105
XCDM VDDC VSS sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 m=6
.ends tubias_pair
