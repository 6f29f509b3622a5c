magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1340 10290 58422
rect -1256 -2434 7444 -1340
rect -1250 -2452 7444 -2434
rect -1250 -2484 4026 -2452
<< locali >>
rect 4838 -855 4872 -821
rect 5114 -855 5148 -821
rect 6034 -923 6068 -889
<< viali >>
rect 3507 -744 3541 -710
rect 3642 -855 3676 -821
rect 3734 -855 3768 -821
rect 3918 -855 3952 -821
rect 4010 -855 4044 -821
rect 4194 -855 4228 -821
rect 4286 -855 4320 -821
rect 4470 -855 4504 -821
rect 4562 -855 4596 -821
rect 3507 -1014 3541 -980
<< metal1 >>
rect 906 -574 3478 -552
rect 906 -626 978 -574
rect 1030 -626 2002 -574
rect 2054 -626 3478 -574
rect 906 -648 3478 -626
rect 3495 -704 3553 -680
rect 3495 -756 3498 -704
rect 3550 -756 3553 -704
rect 3495 -790 3553 -756
rect 3630 -821 3780 -815
rect 3630 -855 3642 -821
rect 3676 -855 3734 -821
rect 3768 -855 3780 -821
rect 3630 -861 3780 -855
rect 3906 -821 4056 -815
rect 3906 -855 3918 -821
rect 3952 -855 4010 -821
rect 4044 -855 4056 -821
rect 3906 -861 4056 -855
rect 4182 -821 4332 -815
rect 4182 -855 4194 -821
rect 4228 -855 4286 -821
rect 4320 -855 4332 -821
rect 4182 -861 4332 -855
rect 4458 -821 4608 -815
rect 4458 -855 4470 -821
rect 4504 -855 4562 -821
rect 4596 -855 4608 -821
rect 4458 -861 4608 -855
rect 3495 -974 3553 -940
rect 3495 -1026 3498 -974
rect 3550 -1026 3553 -974
rect 3495 -1060 3553 -1026
rect 10 -1118 3478 -1096
rect 10 -1170 82 -1118
rect 134 -1170 2258 -1118
rect 2310 -1170 3478 -1118
rect 10 -1192 3478 -1170
<< via1 >>
rect 978 -626 1030 -574
rect 2002 -626 2054 -574
rect 3498 -710 3550 -704
rect 3498 -744 3507 -710
rect 3507 -744 3541 -710
rect 3541 -744 3550 -710
rect 3498 -756 3550 -744
rect 3498 -980 3550 -974
rect 3498 -1014 3507 -980
rect 3507 -1014 3541 -980
rect 3541 -1014 3550 -980
rect 3498 -1026 3550 -1014
rect 82 -1170 134 -1118
rect 2258 -1170 2310 -1118
<< metal2 >>
rect 900 -572 1042 -570
rect 900 -628 912 -572
rect 968 -574 1042 -572
rect 968 -626 978 -574
rect 1030 -626 1042 -574
rect 968 -628 1042 -626
rect 900 -630 1042 -628
rect 1924 -572 2066 -570
rect 1924 -628 1936 -572
rect 1992 -574 2066 -572
rect 1992 -626 2002 -574
rect 2054 -626 2066 -574
rect 1992 -628 2066 -626
rect 1924 -630 2066 -628
rect 260 -702 4758 -700
rect 260 -758 272 -702
rect 328 -704 4758 -702
rect 328 -756 3498 -704
rect 3550 -756 4758 -704
rect 328 -758 4758 -756
rect 260 -760 4758 -758
rect 2692 -972 4758 -970
rect 2692 -1028 2704 -972
rect 2760 -974 4758 -972
rect 2760 -1026 3498 -974
rect 3550 -1026 4758 -974
rect 2760 -1028 4758 -1026
rect 2692 -1030 4758 -1028
rect 4 -1116 146 -1114
rect 4 -1172 16 -1116
rect 72 -1118 146 -1116
rect 72 -1170 82 -1118
rect 134 -1170 146 -1118
rect 72 -1172 146 -1170
rect 4 -1174 146 -1172
rect 2180 -1116 2322 -1114
rect 2180 -1172 2192 -1116
rect 2248 -1118 2322 -1116
rect 2248 -1170 2258 -1118
rect 2310 -1170 2322 -1118
rect 2248 -1172 2322 -1170
rect 2180 -1174 2322 -1172
<< via2 >>
rect 912 -628 968 -572
rect 1936 -628 1992 -572
rect 272 -758 328 -702
rect 2704 -1028 2760 -972
rect 16 -1172 72 -1116
rect 2192 -1172 2248 -1116
<< metal3 >>
rect 266 68 334 136
rect 394 68 462 136
rect 522 68 590 136
rect 906 68 974 136
rect 2186 68 2254 136
rect 2698 68 2766 136
rect 10 -1116 78 0
rect 10 -1172 16 -1116
rect 72 -1172 78 -1116
rect 10 -1224 78 -1172
rect 266 -702 334 0
rect 266 -758 272 -702
rect 328 -758 334 -702
rect 266 -1224 334 -758
rect 906 -572 974 0
rect 906 -628 912 -572
rect 968 -628 974 -572
rect 906 -1224 974 -628
rect 1930 -572 1998 0
rect 1930 -628 1936 -572
rect 1992 -628 1998 -572
rect 1930 -1224 1998 -628
rect 2186 -1116 2254 0
rect 2186 -1172 2192 -1116
rect 2248 -1172 2254 -1116
rect 2186 -1224 2254 -1172
rect 2698 -972 2766 0
rect 2698 -1028 2704 -972
rect 2760 -1028 2766 -972
rect 2698 -1224 2766 -1028
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 3570 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_1
timestamp 0
transform 1 0 3846 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_2
timestamp 0
transform 1 0 4122 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_3
timestamp 0
transform 1 0 4398 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 3478 0 -1 -600
box -38 -48 130 592
use tubias_ota  tubias_ota_0
timestamp 0
transform 1 0 4674 0 -1 -600
box -38 -48 1510 592
use tubias_pair  tubias_pair_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -80 9030 57162
<< labels >>
rlabel metal3 2698 68 2766 136 0 VDD
port 1 nsew
rlabel metal3 266 68 334 136 0 VSS
port 2 nsew
rlabel metal3 394 68 462 136 0 IREF
port 3 nsew
rlabel metal3 522 68 590 136 0 VREF
port 4 nsew
rlabel metal3 2186 68 2254 136 0 VDDC
port 5 nsew
rlabel metal3 906 68 974 136 0 VSSC
port 6 nsew
rlabel locali 4838 -855 4872 -821 0 INP
port 7 nsew
rlabel locali 5114 -855 5148 -821 0 INN
port 8 nsew
rlabel locali 6034 -923 6068 -889 0 OUT
port 9 nsew
<< end >>
