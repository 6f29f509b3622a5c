magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1308 7554 1852
<< locali >>
rect 305 221 339 255
rect 1501 221 1535 255
rect 6193 221 6227 255
<< viali >>
rect 29 380 63 414
rect 1225 221 1259 255
rect 2421 221 2455 255
rect 2789 221 2823 255
rect 3709 221 3743 255
rect 3985 221 4019 255
rect 4905 221 4939 255
rect 5273 221 5307 255
rect 29 110 63 144
<< metal1 >>
rect 0 527 34 561
rect 17 426 75 460
rect 17 374 20 426
rect 72 374 75 426
rect 17 340 75 374
rect 2412 345 2464 357
rect 1216 255 1268 267
rect 1216 221 1225 255
rect 1259 221 1268 255
rect 17 156 75 190
rect 17 104 20 156
rect 72 104 75 156
rect 1216 185 1268 221
rect 2412 255 2464 293
rect 2412 221 2421 255
rect 2455 221 2464 255
rect 2412 209 2464 221
rect 2780 345 2832 357
rect 2780 255 2832 293
rect 2780 221 2789 255
rect 2823 221 2832 255
rect 2780 209 2832 221
rect 3700 345 3752 357
rect 3700 255 3752 293
rect 3700 221 3709 255
rect 3743 221 3752 255
rect 3700 209 3752 221
rect 3976 345 4028 357
rect 3976 255 4028 293
rect 3976 221 3985 255
rect 4019 221 4028 255
rect 3976 209 4028 221
rect 4896 255 4948 267
rect 4896 221 4905 255
rect 4939 221 4948 255
rect 1216 121 1268 133
rect 4896 185 4948 221
rect 4896 121 4948 133
rect 5264 255 5316 267
rect 5264 221 5273 255
rect 5307 221 5316 255
rect 5264 185 5316 221
rect 5264 121 5316 133
rect 17 80 75 104
rect 0 -17 34 17
<< via1 >>
rect 20 414 72 426
rect 20 380 29 414
rect 29 380 63 414
rect 63 380 72 414
rect 20 374 72 380
rect 2412 293 2464 345
rect 20 144 72 156
rect 20 110 29 144
rect 29 110 63 144
rect 63 110 72 144
rect 20 104 72 110
rect 2780 293 2832 345
rect 3700 293 3752 345
rect 3976 293 4028 345
rect 1216 133 1268 185
rect 4896 133 4948 185
rect 5264 133 5316 185
<< metal2 >>
rect 8 374 20 426
rect 72 374 84 426
rect 2392 293 2412 345
rect 2464 293 2780 345
rect 2832 293 3700 345
rect 3752 293 3976 345
rect 4028 293 4048 345
rect 8 104 20 156
rect 72 104 84 156
rect 1196 133 1216 185
rect 1268 133 4896 185
rect 4948 133 5264 185
rect 5316 133 5336 185
use sky130_fd_sc_hd__inv_12  sky130_fd_sc_hd__inv_12_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 92 0 1 0
box -38 -48 1234 592
use sky130_fd_sc_hd__inv_12  sky130_fd_sc_hd__inv_12_1
timestamp 0
transform 1 0 1288 0 1 0
box -38 -48 1234 592
use sky130_fd_sc_hd__inv_12  sky130_fd_sc_hd__inv_12_2
timestamp 0
transform 1 0 2576 0 1 0
box -38 -48 1234 592
use sky130_fd_sc_hd__inv_12  sky130_fd_sc_hd__inv_12_3
timestamp 0
transform 1 0 3772 0 1 0
box -38 -48 1234 592
use sky130_fd_sc_hd__inv_12  sky130_fd_sc_hd__inv_12_4
timestamp 0
transform 1 0 5060 0 1 0
box -38 -48 1234 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 0 0 1 0
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_1
timestamp 0
transform 1 0 2484 0 1 0
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_2
timestamp 0
transform 1 0 4968 0 1 0
box -38 -48 130 592
<< labels >>
rlabel locali 305 221 339 255 0 INP
port 1 nsew
rlabel locali 1501 221 1535 255 0 INN
port 2 nsew
rlabel locali 6193 221 6227 255 0 OUT
port 3 nsew
rlabel metal1 0 527 34 561 0 VPWR
port 4 nsew
rlabel metal1 0 -17 34 17 0 VGND
port 5 nsew
rlabel metal2 20 374 72 426 0 VPB
port 6 nsew
rlabel metal2 20 104 72 156 0 VNB
port 7 nsew
<< end >>
