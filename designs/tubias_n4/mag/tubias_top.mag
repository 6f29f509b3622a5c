magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1340 10290 55184
rect -1128 -2020 7572 -1340
rect -1122 -2452 7572 -2020
rect -1122 -2484 4538 -2452
<< locali >>
rect 4966 -855 5000 -821
rect 5242 -855 5276 -821
rect 6162 -923 6196 -889
<< viali >>
rect 3635 -744 3669 -710
rect 3770 -855 3804 -821
rect 3862 -855 3896 -821
rect 4046 -855 4080 -821
rect 4138 -855 4172 -821
rect 4322 -855 4356 -821
rect 4414 -855 4448 -821
rect 4598 -855 4632 -821
rect 4690 -855 4724 -821
rect 3635 -1014 3669 -980
<< metal1 >>
rect 394 -574 3606 -552
rect 394 -626 466 -574
rect 518 -626 3026 -574
rect 3078 -626 3606 -574
rect 394 -648 3606 -626
rect 3623 -704 3681 -680
rect 3623 -756 3626 -704
rect 3678 -756 3681 -704
rect 3623 -790 3681 -756
rect 3758 -821 3908 -815
rect 3758 -855 3770 -821
rect 3804 -855 3862 -821
rect 3896 -855 3908 -821
rect 3758 -861 3908 -855
rect 4034 -821 4184 -815
rect 4034 -855 4046 -821
rect 4080 -855 4138 -821
rect 4172 -855 4184 -821
rect 4034 -861 4184 -855
rect 4310 -821 4460 -815
rect 4310 -855 4322 -821
rect 4356 -855 4414 -821
rect 4448 -855 4460 -821
rect 4310 -861 4460 -855
rect 4586 -821 4736 -815
rect 4586 -855 4598 -821
rect 4632 -855 4690 -821
rect 4724 -855 4736 -821
rect 4586 -861 4736 -855
rect 3623 -974 3681 -940
rect 3623 -1026 3626 -974
rect 3678 -1026 3681 -974
rect 3623 -1060 3681 -1026
rect 2314 -1118 3606 -1096
rect 2314 -1170 2386 -1118
rect 2438 -1170 2642 -1118
rect 2694 -1170 3606 -1118
rect 2314 -1192 3606 -1170
<< via1 >>
rect 466 -626 518 -574
rect 3026 -626 3078 -574
rect 3626 -710 3678 -704
rect 3626 -744 3635 -710
rect 3635 -744 3669 -710
rect 3669 -744 3678 -710
rect 3626 -756 3678 -744
rect 3626 -980 3678 -974
rect 3626 -1014 3635 -980
rect 3635 -1014 3669 -980
rect 3669 -1014 3678 -980
rect 3626 -1026 3678 -1014
rect 2386 -1170 2438 -1118
rect 2642 -1170 2694 -1118
<< metal2 >>
rect 388 -572 530 -570
rect 388 -628 400 -572
rect 456 -574 530 -572
rect 456 -626 466 -574
rect 518 -626 530 -574
rect 456 -628 530 -626
rect 388 -630 530 -628
rect 2948 -572 3090 -570
rect 2948 -628 2960 -572
rect 3016 -574 3090 -572
rect 3016 -626 3026 -574
rect 3078 -626 3090 -574
rect 3016 -628 3090 -626
rect 2948 -630 3090 -628
rect 132 -702 4886 -700
rect 132 -758 144 -702
rect 200 -704 4886 -702
rect 200 -756 3626 -704
rect 3678 -756 4886 -704
rect 200 -758 4886 -756
rect 132 -760 4886 -758
rect 3204 -972 4886 -970
rect 3204 -1028 3216 -972
rect 3272 -974 4886 -972
rect 3272 -1026 3626 -974
rect 3678 -1026 4886 -974
rect 3272 -1028 4886 -1026
rect 3204 -1030 4886 -1028
rect 2308 -1116 2450 -1114
rect 2308 -1172 2320 -1116
rect 2376 -1118 2450 -1116
rect 2376 -1170 2386 -1118
rect 2438 -1170 2450 -1118
rect 2376 -1172 2450 -1170
rect 2308 -1174 2450 -1172
rect 2564 -1116 2706 -1114
rect 2564 -1172 2576 -1116
rect 2632 -1118 2706 -1116
rect 2632 -1170 2642 -1118
rect 2694 -1170 2706 -1118
rect 2632 -1172 2706 -1170
rect 2564 -1174 2706 -1172
<< via2 >>
rect 400 -628 456 -572
rect 2960 -628 3016 -572
rect 144 -758 200 -702
rect 3216 -1028 3272 -972
rect 2320 -1172 2376 -1116
rect 2576 -1172 2632 -1116
<< metal3 >>
rect 138 68 206 136
rect 266 68 334 136
rect 394 68 462 136
rect 650 68 718 136
rect 2314 68 2382 136
rect 3210 68 3278 136
rect 138 -702 206 0
rect 138 -758 144 -702
rect 200 -758 206 -702
rect 138 -1224 206 -758
rect 394 -572 462 0
rect 394 -628 400 -572
rect 456 -628 462 -572
rect 394 -1224 462 -628
rect 2314 -1116 2382 0
rect 2314 -1172 2320 -1116
rect 2376 -1172 2382 -1116
rect 2314 -1224 2382 -1172
rect 2570 -1116 2638 0
rect 2570 -1172 2576 -1116
rect 2632 -1172 2638 -1116
rect 2570 -1224 2638 -1172
rect 2954 -572 3022 0
rect 2954 -628 2960 -572
rect 3016 -628 3022 -572
rect 2954 -1224 3022 -628
rect 3210 -972 3278 0
rect 3210 -1028 3216 -972
rect 3272 -1028 3278 -972
rect 3210 -1224 3278 -1028
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 3698 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_1
timestamp 0
transform 1 0 3974 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_2
timestamp 0
transform 1 0 4250 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_3
timestamp 0
transform 1 0 4526 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 3606 0 -1 -600
box -38 -48 130 592
use tubias_ota  tubias_ota_0
timestamp 0
transform 1 0 4802 0 -1 -600
box -38 -48 1510 592
use tubias_pair  tubias_pair_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -80 9030 53924
<< labels >>
rlabel metal3 3210 68 3278 136 0 VDD
port 1 nsew
rlabel metal3 138 68 206 136 0 VSS
port 2 nsew
rlabel metal3 266 68 334 136 0 IREF
port 3 nsew
rlabel metal3 650 68 718 136 0 VREF
port 4 nsew
rlabel metal3 2314 68 2382 136 0 VDDC
port 5 nsew
rlabel metal3 394 68 462 136 0 VSSC
port 6 nsew
rlabel locali 4966 -855 5000 -821 0 INP
port 7 nsew
rlabel locali 5242 -855 5276 -821 0 INN
port 8 nsew
rlabel locali 6162 -923 6196 -889 0 OUT
port 9 nsew
<< end >>
