magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 3692 40104 19752 44459
rect -1260 -1870 19752 40104
rect -1250 -1932 1338 -1870
rect 3692 -3028 19752 -1870
<< locali >>
rect 17502 -1399 17536 -1365
rect 16306 -1467 16340 -1433
rect 16582 -1467 16616 -1433
<< metal3 >>
rect 10 -528 78 68
rect 138 -348 206 68
rect 394 -168 462 68
rect 394 -232 396 -168
rect 460 -232 462 -168
rect 394 -312 462 -232
rect 138 -412 140 -348
rect 204 -412 206 -348
rect 138 -492 206 -412
rect 5218 -348 5286 136
rect 5218 -412 5220 -348
rect 5284 -412 5286 -348
rect 5218 -492 5286 -412
rect 10 -592 12 -528
rect 76 -592 78 -528
rect 10 -672 78 -592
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
rect 396 -232 460 -168
rect 140 -412 204 -348
rect 5220 -412 5284 -348
rect 12 -592 76 -528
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
rect 0 -528 5424 -510
rect 0 -592 12 -528
rect 76 -592 5348 -528
rect 5412 -592 5424 -528
rect 0 -610 5424 -592
use tubias_ptat  tubias_ptat_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 4552 38844
use tubias_top  tubias_top_0
timestamp 0
transform 1 0 4952 0 1 0
box 0 -1768 13540 43199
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
rlabel metal4 0 -610 100 -510 0 IREF
<< end >>
