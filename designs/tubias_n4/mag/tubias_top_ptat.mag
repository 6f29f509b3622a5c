magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect 3692 40104 15242 57783
rect -1260 -1870 15242 40104
rect -1250 -1932 1338 -1870
rect 3692 -2484 15242 -1870
<< locali >>
rect 9534 -855 9568 -821
rect 9810 -855 9844 -821
rect 10730 -923 10764 -889
<< metal3 >>
rect 10 -528 78 68
rect 138 -348 206 68
rect 394 -168 462 68
rect 394 -232 396 -168
rect 460 -232 462 -168
rect 394 -312 462 -232
rect 4962 -168 5030 136
rect 4962 -232 4964 -168
rect 5028 -232 5030 -168
rect 4962 -312 5030 -232
rect 138 -412 140 -348
rect 204 -412 206 -348
rect 138 -492 206 -412
rect 5346 -348 5414 136
rect 5346 -412 5348 -348
rect 5412 -412 5414 -348
rect 5346 -492 5414 -412
rect 10 -592 12 -528
rect 76 -592 78 -528
rect 10 -672 78 -592
rect 5474 -528 5542 136
rect 5602 68 5670 136
rect 5986 68 6054 136
rect 7138 68 7206 136
rect 5474 -592 5476 -528
rect 5540 -592 5542 -528
rect 5474 -672 5542 -592
<< via3 >>
rect 396 -232 460 -168
rect 4964 -232 5028 -168
rect 140 -412 204 -348
rect 5348 -412 5412 -348
rect 12 -592 76 -528
rect 5476 -592 5540 -528
<< metal4 >>
rect 384 -168 5040 -150
rect 384 -232 396 -168
rect 460 -232 4964 -168
rect 5028 -232 5040 -168
rect 384 -250 5040 -232
rect 128 -348 5424 -330
rect 128 -412 140 -348
rect 204 -412 5348 -348
rect 5412 -412 5424 -348
rect 128 -430 5424 -412
rect 0 -528 5552 -510
rect 0 -592 12 -528
rect 76 -592 5476 -528
rect 5540 -592 5552 -528
rect 0 -610 5552 -592
use tubias_ptat  tubias_ptat_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 4552 38844
use tubias_top  tubias_top_0
timestamp 0
transform 1 0 4952 0 1 0
box 0 -1224 9030 56523
<< labels >>
rlabel metal4 384 -250 484 -150 0 VDD
port 1 nsew
rlabel metal4 128 -430 228 -330 0 VSS
port 2 nsew
rlabel metal3 5602 68 5670 136 0 VREF
port 3 nsew
rlabel metal3 7138 68 7206 136 0 VDDC
port 4 nsew
rlabel metal3 5986 68 6054 136 0 VSSC
port 5 nsew
rlabel locali 9534 -855 9568 -821 0 INP
port 6 nsew
rlabel locali 9810 -855 9844 -821 0 INN
port 7 nsew
rlabel locali 10730 -923 10764 -889 0 OUT
port 8 nsew
rlabel metal4 0 -610 100 -510 0 IREF
<< end >>
