magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1298 -1308 2770 1852
<< locali >>
rect 1360 289 1394 323
rect 164 221 198 255
rect 440 221 474 255
<< viali >>
rect 29 380 63 414
rect 256 289 290 323
rect 532 289 566 323
rect 808 289 842 323
rect 1084 289 1118 323
rect 716 221 750 255
rect 992 221 1026 255
rect 1268 221 1302 255
rect 29 110 63 144
<< metal1 >>
rect 0 527 34 561
rect 17 426 75 460
rect 17 374 20 426
rect 72 374 75 426
rect 17 340 75 374
rect 523 345 575 357
rect 247 323 299 335
rect 247 289 256 323
rect 290 289 299 323
rect 17 156 75 190
rect 17 104 20 156
rect 72 104 75 156
rect 247 185 299 289
rect 523 289 532 293
rect 566 289 575 293
rect 523 277 575 289
rect 707 345 759 357
rect 707 255 759 293
rect 799 345 851 357
rect 799 289 808 293
rect 842 289 851 293
rect 799 277 851 289
rect 983 345 1035 357
rect 707 221 716 255
rect 750 221 759 255
rect 707 209 759 221
rect 983 255 1035 293
rect 983 221 992 255
rect 1026 221 1035 255
rect 983 209 1035 221
rect 1075 323 1127 335
rect 1075 289 1084 323
rect 1118 289 1127 323
rect 247 121 299 133
rect 1075 185 1127 289
rect 1075 121 1127 133
rect 1259 255 1311 267
rect 1259 221 1268 255
rect 1302 221 1311 255
rect 1259 185 1311 221
rect 1259 121 1311 133
rect 17 80 75 104
rect 0 -17 34 17
<< via1 >>
rect 20 414 72 426
rect 20 380 29 414
rect 29 380 63 414
rect 63 380 72 414
rect 20 374 72 380
rect 20 144 72 156
rect 20 110 29 144
rect 29 110 63 144
rect 63 110 72 144
rect 20 104 72 110
rect 523 323 575 345
rect 523 293 532 323
rect 532 293 566 323
rect 566 293 575 323
rect 707 293 759 345
rect 799 323 851 345
rect 799 293 808 323
rect 808 293 842 323
rect 842 293 851 323
rect 983 293 1035 345
rect 247 133 299 185
rect 1075 133 1127 185
rect 1259 133 1311 185
<< metal2 >>
rect 8 374 20 426
rect 72 374 84 426
rect 503 293 523 345
rect 575 293 707 345
rect 759 293 799 345
rect 851 293 983 345
rect 1035 293 1055 345
rect 8 104 20 156
rect 72 104 84 156
rect 227 133 247 185
rect 299 133 1075 185
rect 1127 133 1259 185
rect 1311 133 1331 185
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 92 0 1 0
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_1
timestamp 0
transform 1 0 368 0 1 0
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_2
timestamp 0
transform 1 0 644 0 1 0
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_3
timestamp 0
transform 1 0 920 0 1 0
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_4
timestamp 0
transform 1 0 1196 0 1 0
box -38 -48 314 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 0 0 1 0
box -38 -48 130 592
<< labels >>
rlabel locali 164 221 198 255 0 INP
port 1 nsew
rlabel locali 440 221 474 255 0 INN
port 2 nsew
rlabel locali 1360 289 1394 323 0 OUT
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
