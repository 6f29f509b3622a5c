magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 3692 40083 15242 58422
rect -1260 -1340 15242 40083
rect -1132 -1690 15242 -1340
rect -1122 -1752 15242 -1690
rect -1004 -1870 15242 -1752
rect -994 -1932 1594 -1870
rect 3692 -2484 15242 -1870
<< locali >>
rect 9790 -855 9824 -821
rect 10066 -855 10100 -821
rect 10986 -923 11020 -889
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
rect 5474 68 5542 136
rect 5858 68 5926 136
rect 7138 68 7206 136
rect 7650 -168 7718 136
rect 7650 -232 7652 -168
rect 7716 -232 7718 -168
rect 7650 -312 7718 -232
rect 5346 -592 5348 -528
rect 5412 -592 5414 -528
rect 5346 -672 5414 -592
<< via3 >>
rect 140 -412 204 -348
rect 396 -232 460 -168
rect 5220 -412 5284 -348
rect 268 -592 332 -528
rect 7652 -232 7716 -168
rect 5348 -592 5412 -528
<< metal4 >>
rect 384 -168 7728 -150
rect 384 -232 396 -168
rect 460 -232 7652 -168
rect 7716 -232 7728 -168
rect 384 -250 7728 -232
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
box 0 -1224 9030 57162
<< labels >>
rlabel metal4 384 -250 484 -150 0 VDD
port 1 nsew
rlabel metal4 128 -430 228 -330 0 VSS
port 2 nsew
rlabel metal3 5474 68 5542 136 0 VREF
port 3 nsew
rlabel metal3 7138 68 7206 136 0 VDDC
port 4 nsew
rlabel metal3 5858 68 5926 136 0 VSSC
port 5 nsew
rlabel locali 9790 -855 9824 -821 0 INP
port 6 nsew
rlabel locali 10066 -855 10100 -821 0 INN
port 7 nsew
rlabel locali 10986 -923 11020 -889 0 OUT
port 8 nsew
rlabel metal4 256 -610 356 -510 0 IREF
<< end >>
