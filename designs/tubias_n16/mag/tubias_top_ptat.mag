magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 3692 40104 15436 69878
rect -1260 -1870 15436 40104
rect -1250 -1932 1338 -1870
rect 3692 -3028 15436 -1870
<< locali >>
rect 8187 -1467 8221 -1433
rect 9383 -1467 9417 -1433
rect 14075 -1467 14109 -1433
<< metal3 >>
rect 5218 68 5286 136
rect 10 -528 78 68
rect 138 -348 206 68
rect 394 -168 462 68
rect 394 -232 396 -168
rect 460 -232 462 -168
rect 394 -312 462 -232
rect 138 -412 140 -348
rect 204 -412 206 -348
rect 138 -492 206 -412
rect 10 -592 12 -528
rect 76 -592 78 -528
rect 10 -672 78 -592
rect 5346 -528 5414 136
rect 5474 68 5542 136
rect 6370 68 6438 136
rect 6626 -348 6694 136
rect 6882 -168 6950 136
rect 6882 -232 6884 -168
rect 6948 -232 6950 -168
rect 6882 -312 6950 -232
rect 6626 -412 6628 -348
rect 6692 -412 6694 -348
rect 6626 -492 6694 -412
rect 5346 -592 5348 -528
rect 5412 -592 5414 -528
rect 5346 -672 5414 -592
<< via3 >>
rect 396 -232 460 -168
rect 140 -412 204 -348
rect 12 -592 76 -528
rect 6884 -232 6948 -168
rect 6628 -412 6692 -348
rect 5348 -592 5412 -528
<< metal4 >>
rect 384 -168 6960 -150
rect 384 -232 396 -168
rect 460 -232 6884 -168
rect 6948 -232 6960 -168
rect 384 -250 6960 -232
rect 128 -348 6704 -330
rect 128 -412 140 -348
rect 204 -412 6628 -348
rect 6692 -412 6704 -348
rect 128 -430 6704 -412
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
box 0 -1768 9224 68618
<< labels >>
rlabel metal4 384 -250 484 -150 0 VDD
port 1 nsew
rlabel metal4 128 -430 228 -330 0 VSS
port 2 nsew
rlabel metal3 6370 68 6438 136 0 VREF
port 3 nsew
rlabel metal3 5218 68 5286 136 0 VDDC
port 4 nsew
rlabel metal3 5474 68 5542 136 0 VSSC
port 5 nsew
rlabel locali 8187 -1467 8221 -1433 0 INP
port 6 nsew
rlabel locali 9383 -1467 9417 -1433 0 INN
port 7 nsew
rlabel locali 14075 -1467 14109 -1433 0 OUT
port 8 nsew
rlabel metal4 0 -610 100 -510 0 IREF
<< end >>
