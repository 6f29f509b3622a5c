magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 10290 57783
rect -1256 -2290 7188 -1260
rect -1250 -2452 7188 -2290
rect -1250 -2484 3514 -2452
<< locali >>
rect 4582 -855 4616 -821
rect 4858 -855 4892 -821
rect 5778 -923 5812 -889
<< viali >>
rect 3251 -744 3285 -710
rect 3386 -855 3420 -821
rect 3478 -855 3512 -821
rect 3662 -855 3696 -821
rect 3754 -855 3788 -821
rect 3938 -855 3972 -821
rect 4030 -855 4064 -821
rect 4214 -855 4248 -821
rect 4306 -855 4340 -821
rect 3251 -1014 3285 -980
<< metal1 >>
rect 1034 -574 3222 -552
rect 1034 -626 1106 -574
rect 1158 -626 2002 -574
rect 2054 -626 3222 -574
rect 1034 -648 3222 -626
rect 3239 -704 3297 -680
rect 3239 -756 3242 -704
rect 3294 -756 3297 -704
rect 3239 -790 3297 -756
rect 3374 -821 3524 -815
rect 3374 -855 3386 -821
rect 3420 -855 3478 -821
rect 3512 -855 3524 -821
rect 3374 -861 3524 -855
rect 3650 -821 3800 -815
rect 3650 -855 3662 -821
rect 3696 -855 3754 -821
rect 3788 -855 3800 -821
rect 3650 -861 3800 -855
rect 3926 -821 4076 -815
rect 3926 -855 3938 -821
rect 3972 -855 4030 -821
rect 4064 -855 4076 -821
rect 3926 -861 4076 -855
rect 4202 -821 4352 -815
rect 4202 -855 4214 -821
rect 4248 -855 4306 -821
rect 4340 -855 4352 -821
rect 4202 -861 4352 -855
rect 3239 -974 3297 -940
rect 3239 -1026 3242 -974
rect 3294 -1026 3297 -974
rect 3239 -1060 3297 -1026
rect 138 -1118 3222 -1096
rect 138 -1170 210 -1118
rect 262 -1170 2258 -1118
rect 2310 -1170 3222 -1118
rect 138 -1192 3222 -1170
<< via1 >>
rect 1106 -626 1158 -574
rect 2002 -626 2054 -574
rect 3242 -710 3294 -704
rect 3242 -744 3251 -710
rect 3251 -744 3285 -710
rect 3285 -744 3294 -710
rect 3242 -756 3294 -744
rect 3242 -980 3294 -974
rect 3242 -1014 3251 -980
rect 3251 -1014 3285 -980
rect 3285 -1014 3294 -980
rect 3242 -1026 3294 -1014
rect 210 -1170 262 -1118
rect 2258 -1170 2310 -1118
<< metal2 >>
rect 1028 -572 1170 -570
rect 1028 -628 1040 -572
rect 1096 -574 1170 -572
rect 1096 -626 1106 -574
rect 1158 -626 1170 -574
rect 1096 -628 1170 -626
rect 1028 -630 1170 -628
rect 1924 -572 2066 -570
rect 1924 -628 1936 -572
rect 1992 -574 2066 -572
rect 1992 -626 2002 -574
rect 2054 -626 2066 -574
rect 1992 -628 2066 -626
rect 1924 -630 2066 -628
rect 388 -702 4502 -700
rect 388 -758 400 -702
rect 456 -704 4502 -702
rect 456 -756 3242 -704
rect 3294 -756 4502 -704
rect 456 -758 4502 -756
rect 388 -760 4502 -758
rect 4 -972 4502 -970
rect 4 -1028 16 -972
rect 72 -974 4502 -972
rect 72 -1026 3242 -974
rect 3294 -1026 4502 -974
rect 72 -1028 4502 -1026
rect 4 -1030 4502 -1028
rect 132 -1116 274 -1114
rect 132 -1172 144 -1116
rect 200 -1118 274 -1116
rect 200 -1170 210 -1118
rect 262 -1170 274 -1118
rect 200 -1172 274 -1170
rect 132 -1174 274 -1172
rect 2180 -1116 2322 -1114
rect 2180 -1172 2192 -1116
rect 2248 -1118 2322 -1116
rect 2248 -1170 2258 -1118
rect 2310 -1170 2322 -1118
rect 2248 -1172 2322 -1170
rect 2180 -1174 2322 -1172
<< via2 >>
rect 1040 -628 1096 -572
rect 1936 -628 1992 -572
rect 400 -758 456 -702
rect 16 -1028 72 -972
rect 144 -1172 200 -1116
rect 2192 -1172 2248 -1116
<< metal3 >>
rect 10 68 78 136
rect 394 68 462 136
rect 522 68 590 136
rect 650 68 718 136
rect 1034 68 1102 136
rect 2186 68 2254 136
rect 10 -972 78 0
rect 10 -1028 16 -972
rect 72 -1028 78 -972
rect 10 -1224 78 -1028
rect 138 -1116 206 0
rect 138 -1172 144 -1116
rect 200 -1172 206 -1116
rect 138 -1224 206 -1172
rect 394 -702 462 0
rect 394 -758 400 -702
rect 456 -758 462 -702
rect 394 -1224 462 -758
rect 1034 -572 1102 0
rect 1034 -628 1040 -572
rect 1096 -628 1102 -572
rect 1034 -1224 1102 -628
rect 1930 -572 1998 0
rect 1930 -628 1936 -572
rect 1992 -628 1998 -572
rect 1930 -1224 1998 -628
rect 2186 -1116 2254 0
rect 2186 -1172 2192 -1116
rect 2248 -1172 2254 -1116
rect 2186 -1224 2254 -1172
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 3314 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_1
timestamp 0
transform 1 0 3590 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_2
timestamp 0
transform 1 0 3866 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_3
timestamp 0
transform 1 0 4142 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 3222 0 -1 -600
box -38 -48 130 592
use tubias_ota  tubias_ota_0
timestamp 0
transform 1 0 4418 0 -1 -600
box -38 -48 1510 592
use tubias_pair  tubias_pair_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 9030 56523
<< labels >>
rlabel metal3 10 68 78 136 0 VDD
port 1 nsew
rlabel metal3 394 68 462 136 0 VSS
port 2 nsew
rlabel metal3 522 68 590 136 0 IREF
port 3 nsew
rlabel metal3 650 68 718 136 0 VREF
port 4 nsew
rlabel metal3 2186 68 2254 136 0 VDDC
port 5 nsew
rlabel metal3 1034 68 1102 136 0 VSSC
port 6 nsew
rlabel locali 4582 -855 4616 -821 0 INP
port 7 nsew
rlabel locali 4858 -855 4892 -821 0 INN
port 8 nsew
rlabel locali 5778 -923 5812 -889 0 OUT
port 9 nsew
<< end >>
