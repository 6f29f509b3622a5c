magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1340 9960 53977
rect -1256 -2290 6164 -1340
rect -1250 -2452 6164 -2290
rect -1250 -2484 2234 -2452
<< locali >>
rect 3558 -855 3592 -821
rect 3834 -855 3868 -821
rect 4754 -923 4788 -889
<< viali >>
rect 2227 -744 2261 -710
rect 2362 -855 2396 -821
rect 2454 -855 2488 -821
rect 2638 -855 2672 -821
rect 2730 -855 2764 -821
rect 2914 -855 2948 -821
rect 3006 -855 3040 -821
rect 3190 -855 3224 -821
rect 3282 -855 3316 -821
rect 2227 -1014 2261 -980
<< metal1 >>
rect 650 -574 2198 -552
rect 650 -626 722 -574
rect 774 -626 978 -574
rect 1030 -626 2198 -574
rect 650 -648 2198 -626
rect 2215 -704 2273 -680
rect 2215 -756 2218 -704
rect 2270 -756 2273 -704
rect 2215 -790 2273 -756
rect 2350 -821 2500 -815
rect 2350 -855 2362 -821
rect 2396 -855 2454 -821
rect 2488 -855 2500 -821
rect 2350 -861 2500 -855
rect 2626 -821 2776 -815
rect 2626 -855 2638 -821
rect 2672 -855 2730 -821
rect 2764 -855 2776 -821
rect 2626 -861 2776 -855
rect 2902 -821 3052 -815
rect 2902 -855 2914 -821
rect 2948 -855 3006 -821
rect 3040 -855 3052 -821
rect 2902 -861 3052 -855
rect 3178 -821 3328 -815
rect 3178 -855 3190 -821
rect 3224 -855 3282 -821
rect 3316 -855 3328 -821
rect 3178 -861 3328 -855
rect 2215 -974 2273 -940
rect 2215 -1026 2218 -974
rect 2270 -1026 2273 -974
rect 2215 -1060 2273 -1026
rect 522 -1118 2198 -1096
rect 522 -1170 594 -1118
rect 646 -1170 850 -1118
rect 902 -1170 2198 -1118
rect 522 -1192 2198 -1170
<< via1 >>
rect 722 -626 774 -574
rect 978 -626 1030 -574
rect 2218 -710 2270 -704
rect 2218 -744 2227 -710
rect 2227 -744 2261 -710
rect 2261 -744 2270 -710
rect 2218 -756 2270 -744
rect 2218 -980 2270 -974
rect 2218 -1014 2227 -980
rect 2227 -1014 2261 -980
rect 2261 -1014 2270 -980
rect 2218 -1026 2270 -1014
rect 594 -1170 646 -1118
rect 850 -1170 902 -1118
<< metal2 >>
rect 644 -572 786 -570
rect 644 -628 656 -572
rect 712 -574 786 -572
rect 712 -626 722 -574
rect 774 -626 786 -574
rect 712 -628 786 -626
rect 644 -630 786 -628
rect 900 -572 1042 -570
rect 900 -628 912 -572
rect 968 -574 1042 -572
rect 968 -626 978 -574
rect 1030 -626 1042 -574
rect 968 -628 1042 -626
rect 900 -630 1042 -628
rect 132 -702 3478 -700
rect 132 -758 144 -702
rect 200 -704 3478 -702
rect 200 -756 2218 -704
rect 2270 -756 3478 -704
rect 200 -758 3478 -756
rect 132 -760 3478 -758
rect 4 -972 3478 -970
rect 4 -1028 16 -972
rect 72 -974 3478 -972
rect 72 -1026 2218 -974
rect 2270 -1026 3478 -974
rect 72 -1028 3478 -1026
rect 4 -1030 3478 -1028
rect 516 -1116 658 -1114
rect 516 -1172 528 -1116
rect 584 -1118 658 -1116
rect 584 -1170 594 -1118
rect 646 -1170 658 -1118
rect 584 -1172 658 -1170
rect 516 -1174 658 -1172
rect 772 -1116 914 -1114
rect 772 -1172 784 -1116
rect 840 -1118 914 -1116
rect 840 -1170 850 -1118
rect 902 -1170 914 -1118
rect 840 -1172 914 -1170
rect 772 -1174 914 -1172
<< via2 >>
rect 656 -628 712 -572
rect 912 -628 968 -572
rect 144 -758 200 -702
rect 16 -1028 72 -972
rect 528 -1172 584 -1116
rect 784 -1172 840 -1116
<< metal3 >>
rect 10 68 78 136
rect 138 68 206 136
rect 266 68 334 136
rect 394 68 462 136
rect 522 68 590 136
rect 650 68 718 136
rect 10 -972 78 0
rect 10 -1028 16 -972
rect 72 -1028 78 -972
rect 10 -1224 78 -1028
rect 138 -702 206 0
rect 138 -758 144 -702
rect 200 -758 206 -702
rect 138 -1224 206 -758
rect 522 -1116 590 0
rect 522 -1172 528 -1116
rect 584 -1172 590 -1116
rect 522 -1224 590 -1172
rect 650 -572 718 0
rect 650 -628 656 -572
rect 712 -628 718 -572
rect 650 -1224 718 -628
rect 778 -1116 846 0
rect 778 -1172 784 -1116
rect 840 -1172 846 -1116
rect 778 -1224 846 -1172
rect 906 -572 974 0
rect 906 -628 912 -572
rect 968 -628 974 -572
rect 906 -1224 974 -628
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 2290 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_1
timestamp 0
transform 1 0 2566 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_2
timestamp 0
transform 1 0 2842 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_3
timestamp 0
transform 1 0 3118 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 2198 0 -1 -600
box -38 -48 130 592
use tubias_ota  tubias_ota_0
timestamp 0
transform 1 0 3394 0 -1 -600
box -38 -48 1510 592
use tubias_pair  tubias_pair_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -80 8700 52717
<< labels >>
rlabel metal3 10 68 78 136 0 VDD
port 1 nsew
rlabel metal3 138 68 206 136 0 VSS
port 2 nsew
rlabel metal3 266 68 334 136 0 IREF
port 3 nsew
rlabel metal3 394 68 462 136 0 VREF
port 4 nsew
rlabel metal3 522 68 590 136 0 VDDC
port 5 nsew
rlabel metal3 650 68 718 136 0 VSSC
port 6 nsew
rlabel locali 3558 -855 3592 -821 0 INP
port 7 nsew
rlabel locali 3834 -855 3868 -821 0 INN
port 8 nsew
rlabel locali 4754 -923 4788 -889 0 OUT
port 9 nsew
<< end >>
