magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1340 9960 68287
rect -1256 -2578 9844 -1340
rect -1250 -2996 9844 -2578
rect -1250 -3028 2234 -2996
<< locali >>
rect 2595 -1467 2629 -1433
rect 3791 -1467 3825 -1433
rect 8483 -1467 8517 -1433
<< viali >>
rect 2227 -744 2261 -710
rect 4527 -744 4561 -710
rect 2362 -855 2396 -821
rect 2454 -855 2488 -821
rect 2638 -855 2672 -821
rect 2730 -855 2764 -821
rect 2914 -855 2948 -821
rect 3006 -855 3040 -821
rect 3190 -855 3224 -821
rect 3282 -855 3316 -821
rect 3466 -855 3500 -821
rect 3558 -855 3592 -821
rect 3742 -855 3776 -821
rect 3834 -855 3868 -821
rect 4018 -855 4052 -821
rect 4110 -855 4144 -821
rect 4294 -855 4328 -821
rect 4386 -855 4420 -821
rect 4662 -855 4696 -821
rect 4754 -855 4788 -821
rect 4938 -855 4972 -821
rect 5030 -855 5064 -821
rect 5214 -855 5248 -821
rect 5306 -855 5340 -821
rect 5490 -855 5524 -821
rect 5582 -855 5616 -821
rect 5766 -855 5800 -821
rect 5858 -855 5892 -821
rect 6042 -855 6076 -821
rect 6134 -855 6168 -821
rect 6318 -855 6352 -821
rect 6410 -855 6444 -821
rect 6594 -855 6628 -821
rect 6686 -855 6720 -821
rect 2227 -1014 2261 -980
rect 4527 -1014 4561 -980
rect 2227 -1308 2261 -1274
rect 2227 -1578 2261 -1544
<< metal1 >>
rect 650 -574 2198 -552
rect 650 -626 722 -574
rect 774 -626 2198 -574
rect 650 -648 2198 -626
rect 2215 -704 2273 -680
rect 2215 -756 2218 -704
rect 2270 -756 2273 -704
rect 2215 -790 2273 -756
rect 4515 -704 4573 -680
rect 4515 -756 4518 -704
rect 4570 -756 4573 -704
rect 4515 -790 4573 -756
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
rect 3454 -821 3604 -815
rect 3454 -855 3466 -821
rect 3500 -855 3558 -821
rect 3592 -855 3604 -821
rect 3454 -861 3604 -855
rect 3730 -821 3880 -815
rect 3730 -855 3742 -821
rect 3776 -855 3834 -821
rect 3868 -855 3880 -821
rect 3730 -861 3880 -855
rect 4006 -821 4156 -815
rect 4006 -855 4018 -821
rect 4052 -855 4110 -821
rect 4144 -855 4156 -821
rect 4006 -861 4156 -855
rect 4282 -821 4432 -815
rect 4282 -855 4294 -821
rect 4328 -855 4386 -821
rect 4420 -855 4432 -821
rect 4282 -861 4432 -855
rect 4650 -821 4800 -815
rect 4650 -855 4662 -821
rect 4696 -855 4754 -821
rect 4788 -855 4800 -821
rect 4650 -861 4800 -855
rect 4926 -821 5076 -815
rect 4926 -855 4938 -821
rect 4972 -855 5030 -821
rect 5064 -855 5076 -821
rect 4926 -861 5076 -855
rect 5202 -821 5352 -815
rect 5202 -855 5214 -821
rect 5248 -855 5306 -821
rect 5340 -855 5352 -821
rect 5202 -861 5352 -855
rect 5478 -821 5628 -815
rect 5478 -855 5490 -821
rect 5524 -855 5582 -821
rect 5616 -855 5628 -821
rect 5478 -861 5628 -855
rect 5754 -821 5904 -815
rect 5754 -855 5766 -821
rect 5800 -855 5858 -821
rect 5892 -855 5904 -821
rect 5754 -861 5904 -855
rect 6030 -821 6180 -815
rect 6030 -855 6042 -821
rect 6076 -855 6134 -821
rect 6168 -855 6180 -821
rect 6030 -861 6180 -855
rect 6306 -821 6456 -815
rect 6306 -855 6318 -821
rect 6352 -855 6410 -821
rect 6444 -855 6456 -821
rect 6306 -861 6456 -855
rect 6582 -821 6732 -815
rect 6582 -855 6594 -821
rect 6628 -855 6686 -821
rect 6720 -855 6732 -821
rect 6582 -861 6732 -855
rect 2215 -974 2273 -940
rect 2215 -1026 2218 -974
rect 2270 -1026 2273 -974
rect 2215 -1060 2273 -1026
rect 4515 -974 4573 -940
rect 4515 -1026 4518 -974
rect 4570 -1026 4573 -974
rect 4515 -1060 4573 -1026
rect 522 -1118 2198 -1096
rect 522 -1170 594 -1118
rect 646 -1170 850 -1118
rect 902 -1170 2198 -1118
rect 522 -1192 2198 -1170
rect 2215 -1262 2273 -1228
rect 2215 -1314 2218 -1262
rect 2270 -1314 2273 -1262
rect 2215 -1348 2273 -1314
rect 2215 -1532 2273 -1498
rect 2215 -1584 2218 -1532
rect 2270 -1584 2273 -1532
rect 2215 -1608 2273 -1584
rect 650 -1662 2198 -1640
rect 650 -1714 722 -1662
rect 774 -1714 978 -1662
rect 1030 -1714 2198 -1662
rect 650 -1736 2198 -1714
<< via1 >>
rect 722 -626 774 -574
rect 2218 -710 2270 -704
rect 2218 -744 2227 -710
rect 2227 -744 2261 -710
rect 2261 -744 2270 -710
rect 2218 -756 2270 -744
rect 4518 -710 4570 -704
rect 4518 -744 4527 -710
rect 4527 -744 4561 -710
rect 4561 -744 4570 -710
rect 4518 -756 4570 -744
rect 2218 -980 2270 -974
rect 2218 -1014 2227 -980
rect 2227 -1014 2261 -980
rect 2261 -1014 2270 -980
rect 2218 -1026 2270 -1014
rect 4518 -980 4570 -974
rect 4518 -1014 4527 -980
rect 4527 -1014 4561 -980
rect 4561 -1014 4570 -980
rect 4518 -1026 4570 -1014
rect 594 -1170 646 -1118
rect 850 -1170 902 -1118
rect 2218 -1274 2270 -1262
rect 2218 -1308 2227 -1274
rect 2227 -1308 2261 -1274
rect 2261 -1308 2270 -1274
rect 2218 -1314 2270 -1308
rect 2218 -1544 2270 -1532
rect 2218 -1578 2227 -1544
rect 2227 -1578 2261 -1544
rect 2261 -1578 2270 -1544
rect 2218 -1584 2270 -1578
rect 722 -1714 774 -1662
rect 978 -1714 1030 -1662
<< metal2 >>
rect 644 -572 786 -570
rect 644 -628 656 -572
rect 712 -574 786 -572
rect 712 -626 722 -574
rect 774 -626 786 -574
rect 712 -628 786 -626
rect 644 -630 786 -628
rect 132 -702 4582 -700
rect 132 -758 144 -702
rect 200 -704 4582 -702
rect 200 -756 2218 -704
rect 2270 -756 4518 -704
rect 4570 -756 4582 -704
rect 200 -758 4582 -756
rect 132 -760 4582 -758
rect 4 -972 4582 -970
rect 4 -1028 16 -972
rect 72 -974 4582 -972
rect 72 -1026 2218 -974
rect 2270 -1026 4518 -974
rect 4570 -1026 4582 -974
rect 72 -1028 4582 -1026
rect 4 -1030 4582 -1028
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
rect 4 -1260 2374 -1258
rect 4 -1316 16 -1260
rect 72 -1262 2374 -1260
rect 72 -1314 2218 -1262
rect 2270 -1314 2374 -1262
rect 72 -1316 2374 -1314
rect 4 -1318 2374 -1316
rect 132 -1530 2374 -1528
rect 132 -1586 144 -1530
rect 200 -1532 2374 -1530
rect 200 -1584 2218 -1532
rect 2270 -1584 2374 -1532
rect 200 -1586 2374 -1584
rect 132 -1588 2374 -1586
rect 644 -1660 786 -1658
rect 644 -1716 656 -1660
rect 712 -1662 786 -1660
rect 712 -1714 722 -1662
rect 774 -1714 786 -1662
rect 712 -1716 786 -1714
rect 644 -1718 786 -1716
rect 900 -1660 1042 -1658
rect 900 -1716 912 -1660
rect 968 -1662 1042 -1660
rect 968 -1714 978 -1662
rect 1030 -1714 1042 -1662
rect 968 -1716 1042 -1714
rect 900 -1718 1042 -1716
<< via2 >>
rect 656 -628 712 -572
rect 144 -758 200 -702
rect 16 -1028 72 -972
rect 528 -1172 584 -1116
rect 784 -1172 840 -1116
rect 16 -1316 72 -1260
rect 144 -1586 200 -1530
rect 656 -1716 712 -1660
rect 912 -1716 968 -1660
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
rect 10 -1260 78 -1028
rect 10 -1316 16 -1260
rect 72 -1316 78 -1260
rect 10 -1768 78 -1316
rect 138 -702 206 0
rect 138 -758 144 -702
rect 200 -758 206 -702
rect 138 -1530 206 -758
rect 138 -1586 144 -1530
rect 200 -1586 206 -1530
rect 138 -1768 206 -1586
rect 522 -1116 590 0
rect 522 -1172 528 -1116
rect 584 -1172 590 -1116
rect 522 -1768 590 -1172
rect 650 -572 718 0
rect 650 -628 656 -572
rect 712 -628 718 -572
rect 650 -1660 718 -628
rect 650 -1716 656 -1660
rect 712 -1716 718 -1660
rect 650 -1768 718 -1716
rect 778 -1116 846 0
rect 778 -1172 784 -1116
rect 840 -1172 846 -1116
rect 778 -1768 846 -1172
rect 906 -1660 974 0
rect 906 -1716 912 -1660
rect 968 -1716 974 -1660
rect 906 -1768 974 -1716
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
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_4
timestamp 0
transform 1 0 3394 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_5
timestamp 0
transform 1 0 3670 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_6
timestamp 0
transform 1 0 3946 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_7
timestamp 0
transform 1 0 4222 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_8
timestamp 0
transform 1 0 4590 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_9
timestamp 0
transform 1 0 4866 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_10
timestamp 0
transform 1 0 5142 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_11
timestamp 0
transform 1 0 5418 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_12
timestamp 0
transform 1 0 5694 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_13
timestamp 0
transform 1 0 5970 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_14
timestamp 0
transform 1 0 6246 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_15
timestamp 0
transform 1 0 6522 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 2198 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_1
timestamp 0
transform 1 0 4498 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_2
timestamp 0
transform 1 0 2198 0 1 -1688
box -38 -48 130 592
use tubias_ota  tubias_ota_0
timestamp 0
transform 1 0 2290 0 1 -1688
box -38 -48 6294 592
use tubias_pair  tubias_pair_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -80 8700 67027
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
rlabel locali 2595 -1467 2629 -1433 0 INP
port 7 nsew
rlabel locali 3791 -1467 3825 -1433 0 INN
port 8 nsew
rlabel locali 8483 -1467 8517 -1433 0 OUT
port 9 nsew
<< end >>
