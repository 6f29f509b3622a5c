magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 3692 40083 19752 44438
rect -1260 -1340 19752 40083
rect -1132 -1690 19752 -1340
rect -1122 -1752 19752 -1690
rect -1004 -1870 19752 -1752
rect -994 -1932 1594 -1870
rect 3692 -3028 19752 -1870
<< locali >>
rect 17502 -1399 17536 -1365
rect 16306 -1467 16340 -1433
rect 16582 -1467 16616 -1433
<< metal3 >>
rect 138 -348 206 68
rect 138 -412 140 -348
rect 204 -412 206 -348
rect 138 -492 206 -412
rect 266 -528 334 68
rect 394 -168 462 68
rect 394 -232 396 -168
rect 460 -232 462 -168
rect 394 -312 462 -232
rect 5218 -348 5286 136
rect 5218 -412 5220 -348
rect 5284 -412 5286 -348
rect 5218 -492 5286 -412
rect 266 -592 268 -528
rect 332 -592 334 -528
rect 266 -672 334 -592
rect 5346 -528 5414 136
rect 5474 -168 5542 136
rect 5858 68 5926 136
rect 6626 68 6694 136
rect 6882 68 6950 136
rect 5474 -232 5476 -168
rect 5540 -232 5542 -168
rect 5474 -312 5542 -232
rect 5346 -592 5348 -528
rect 5412 -592 5414 -528
rect 5346 -672 5414 -592
<< via3 >>
rect 140 -412 204 -348
rect 396 -232 460 -168
rect 5220 -412 5284 -348
rect 268 -592 332 -528
rect 5476 -232 5540 -168
rect 5348 -592 5412 -528
<< metal4 >>
rect 384 -168 5552 -150
rect 384 -232 396 -168
rect 460 -232 5476 -168
rect 5540 -232 5552 -168
rect 384 -250 5552 -232
rect 128 -348 5296 -330
rect 128 -412 140 -348
rect 204 -412 5220 -348
rect 5284 -412 5296 -348
rect 128 -430 5296 -412
rect 256 -528 5424 -510
rect 256 -592 268 -528
rect 332 -592 5348 -528
rect 5412 -592 5424 -528
rect 256 -610 5424 -592
use tubias_ptat  tubias_ptat_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -80 4552 38823
use tubias_top  tubias_top_0
timestamp 0
transform 1 0 4952 0 1 0
box 0 -1768 13540 43178
<< labels >>
rlabel metal4 384 -250 484 -150 0 VDD
port 1 nsew
rlabel metal4 128 -430 228 -330 0 VSS
port 2 nsew
rlabel metal3 5858 68 5926 136 0 VREF
port 3 nsew
rlabel metal3 6626 68 6694 136 0 VDDC
port 4 nsew
rlabel metal3 6882 68 6950 136 0 VSSC
port 5 nsew
rlabel locali 16306 -1467 16340 -1433 0 INP
port 6 nsew
rlabel locali 16582 -1467 16616 -1433 0 INN
port 7 nsew
rlabel locali 17502 -1399 17536 -1365 0 OUT
port 8 nsew
rlabel metal4 256 -610 356 -510 0 IREF
<< end >>
