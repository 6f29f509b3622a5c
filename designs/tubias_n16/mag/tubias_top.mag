magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 164 9972 69878
rect -1260 -1340 10996 164
rect -1256 -2434 10996 -1340
rect -1250 -2996 10996 -2434
rect -1250 -3028 3898 -2996
<< locali >>
rect 3747 -1467 3781 -1433
rect 4943 -1467 4977 -1433
rect 9635 -1467 9669 -1433
<< viali >>
rect 3379 -744 3413 -710
rect 5679 -744 5713 -710
rect 3514 -855 3548 -821
rect 3606 -855 3640 -821
rect 3790 -855 3824 -821
rect 3882 -855 3916 -821
rect 4066 -855 4100 -821
rect 4158 -855 4192 -821
rect 4342 -855 4376 -821
rect 4434 -855 4468 -821
rect 4618 -855 4652 -821
rect 4710 -855 4744 -821
rect 4894 -855 4928 -821
rect 4986 -855 5020 -821
rect 5170 -855 5204 -821
rect 5262 -855 5296 -821
rect 5446 -855 5480 -821
rect 5538 -855 5572 -821
rect 5814 -855 5848 -821
rect 5906 -855 5940 -821
rect 6090 -855 6124 -821
rect 6182 -855 6216 -821
rect 6366 -855 6400 -821
rect 6458 -855 6492 -821
rect 6642 -855 6676 -821
rect 6734 -855 6768 -821
rect 6918 -855 6952 -821
rect 7010 -855 7044 -821
rect 7194 -855 7228 -821
rect 7286 -855 7320 -821
rect 7470 -855 7504 -821
rect 7562 -855 7596 -821
rect 7746 -855 7780 -821
rect 7838 -855 7872 -821
rect 3379 -1014 3413 -980
rect 5679 -1014 5713 -980
rect 3379 -1308 3413 -1274
rect 3379 -1578 3413 -1544
<< metal1 >>
rect 522 -574 3350 -552
rect 522 -626 594 -574
rect 646 -626 3350 -574
rect 522 -648 3350 -626
rect 3367 -704 3425 -680
rect 3367 -756 3370 -704
rect 3422 -756 3425 -704
rect 3367 -790 3425 -756
rect 5667 -704 5725 -680
rect 5667 -756 5670 -704
rect 5722 -756 5725 -704
rect 5667 -790 5725 -756
rect 3502 -821 3652 -815
rect 3502 -855 3514 -821
rect 3548 -855 3606 -821
rect 3640 -855 3652 -821
rect 3502 -861 3652 -855
rect 3778 -821 3928 -815
rect 3778 -855 3790 -821
rect 3824 -855 3882 -821
rect 3916 -855 3928 -821
rect 3778 -861 3928 -855
rect 4054 -821 4204 -815
rect 4054 -855 4066 -821
rect 4100 -855 4158 -821
rect 4192 -855 4204 -821
rect 4054 -861 4204 -855
rect 4330 -821 4480 -815
rect 4330 -855 4342 -821
rect 4376 -855 4434 -821
rect 4468 -855 4480 -821
rect 4330 -861 4480 -855
rect 4606 -821 4756 -815
rect 4606 -855 4618 -821
rect 4652 -855 4710 -821
rect 4744 -855 4756 -821
rect 4606 -861 4756 -855
rect 4882 -821 5032 -815
rect 4882 -855 4894 -821
rect 4928 -855 4986 -821
rect 5020 -855 5032 -821
rect 4882 -861 5032 -855
rect 5158 -821 5308 -815
rect 5158 -855 5170 -821
rect 5204 -855 5262 -821
rect 5296 -855 5308 -821
rect 5158 -861 5308 -855
rect 5434 -821 5584 -815
rect 5434 -855 5446 -821
rect 5480 -855 5538 -821
rect 5572 -855 5584 -821
rect 5434 -861 5584 -855
rect 5802 -821 5952 -815
rect 5802 -855 5814 -821
rect 5848 -855 5906 -821
rect 5940 -855 5952 -821
rect 5802 -861 5952 -855
rect 6078 -821 6228 -815
rect 6078 -855 6090 -821
rect 6124 -855 6182 -821
rect 6216 -855 6228 -821
rect 6078 -861 6228 -855
rect 6354 -821 6504 -815
rect 6354 -855 6366 -821
rect 6400 -855 6458 -821
rect 6492 -855 6504 -821
rect 6354 -861 6504 -855
rect 6630 -821 6780 -815
rect 6630 -855 6642 -821
rect 6676 -855 6734 -821
rect 6768 -855 6780 -821
rect 6630 -861 6780 -855
rect 6906 -821 7056 -815
rect 6906 -855 6918 -821
rect 6952 -855 7010 -821
rect 7044 -855 7056 -821
rect 6906 -861 7056 -855
rect 7182 -821 7332 -815
rect 7182 -855 7194 -821
rect 7228 -855 7286 -821
rect 7320 -855 7332 -821
rect 7182 -861 7332 -855
rect 7458 -821 7608 -815
rect 7458 -855 7470 -821
rect 7504 -855 7562 -821
rect 7596 -855 7608 -821
rect 7458 -861 7608 -855
rect 7734 -821 7884 -815
rect 7734 -855 7746 -821
rect 7780 -855 7838 -821
rect 7872 -855 7884 -821
rect 7734 -861 7884 -855
rect 3367 -974 3425 -940
rect 3367 -1026 3370 -974
rect 3422 -1026 3425 -974
rect 3367 -1060 3425 -1026
rect 5667 -974 5725 -940
rect 5667 -1026 5670 -974
rect 5722 -1026 5725 -974
rect 5667 -1060 5725 -1026
rect 10 -1118 3350 -1096
rect 10 -1170 82 -1118
rect 134 -1170 2130 -1118
rect 2182 -1170 3350 -1118
rect 10 -1192 3350 -1170
rect 3367 -1262 3425 -1228
rect 3367 -1314 3370 -1262
rect 3422 -1314 3425 -1262
rect 3367 -1348 3425 -1314
rect 3367 -1532 3425 -1498
rect 3367 -1584 3370 -1532
rect 3422 -1584 3425 -1532
rect 3367 -1608 3425 -1584
rect 522 -1662 3350 -1640
rect 522 -1714 594 -1662
rect 646 -1714 1618 -1662
rect 1670 -1714 3350 -1662
rect 522 -1736 3350 -1714
<< via1 >>
rect 594 -626 646 -574
rect 3370 -710 3422 -704
rect 3370 -744 3379 -710
rect 3379 -744 3413 -710
rect 3413 -744 3422 -710
rect 3370 -756 3422 -744
rect 5670 -710 5722 -704
rect 5670 -744 5679 -710
rect 5679 -744 5713 -710
rect 5713 -744 5722 -710
rect 5670 -756 5722 -744
rect 3370 -980 3422 -974
rect 3370 -1014 3379 -980
rect 3379 -1014 3413 -980
rect 3413 -1014 3422 -980
rect 3370 -1026 3422 -1014
rect 5670 -980 5722 -974
rect 5670 -1014 5679 -980
rect 5679 -1014 5713 -980
rect 5713 -1014 5722 -980
rect 5670 -1026 5722 -1014
rect 82 -1170 134 -1118
rect 2130 -1170 2182 -1118
rect 3370 -1274 3422 -1262
rect 3370 -1308 3379 -1274
rect 3379 -1308 3413 -1274
rect 3413 -1308 3422 -1274
rect 3370 -1314 3422 -1308
rect 3370 -1544 3422 -1532
rect 3370 -1578 3379 -1544
rect 3379 -1578 3413 -1544
rect 3413 -1578 3422 -1544
rect 3370 -1584 3422 -1578
rect 594 -1714 646 -1662
rect 1618 -1714 1670 -1662
<< metal2 >>
rect 516 -572 658 -570
rect 516 -628 528 -572
rect 584 -574 658 -572
rect 584 -626 594 -574
rect 646 -626 658 -574
rect 584 -628 658 -626
rect 516 -630 658 -628
rect 260 -702 5734 -700
rect 260 -758 272 -702
rect 328 -704 5734 -702
rect 328 -756 3370 -704
rect 3422 -756 5670 -704
rect 5722 -756 5734 -704
rect 328 -758 5734 -756
rect 260 -760 5734 -758
rect 2564 -972 5734 -970
rect 2564 -1028 2576 -972
rect 2632 -974 5734 -972
rect 2632 -1026 3370 -974
rect 3422 -1026 5670 -974
rect 5722 -1026 5734 -974
rect 2632 -1028 5734 -1026
rect 2564 -1030 5734 -1028
rect 4 -1116 146 -1114
rect 4 -1172 16 -1116
rect 72 -1118 146 -1116
rect 72 -1170 82 -1118
rect 134 -1170 146 -1118
rect 72 -1172 146 -1170
rect 4 -1174 146 -1172
rect 2052 -1116 2194 -1114
rect 2052 -1172 2064 -1116
rect 2120 -1118 2194 -1116
rect 2120 -1170 2130 -1118
rect 2182 -1170 2194 -1118
rect 2120 -1172 2194 -1170
rect 2052 -1174 2194 -1172
rect 2564 -1260 3526 -1258
rect 2564 -1316 2576 -1260
rect 2632 -1262 3526 -1260
rect 2632 -1314 3370 -1262
rect 3422 -1314 3526 -1262
rect 2632 -1316 3526 -1314
rect 2564 -1318 3526 -1316
rect 260 -1530 3526 -1528
rect 260 -1586 272 -1530
rect 328 -1532 3526 -1530
rect 328 -1584 3370 -1532
rect 3422 -1584 3526 -1532
rect 328 -1586 3526 -1584
rect 260 -1588 3526 -1586
rect 516 -1660 658 -1658
rect 516 -1716 528 -1660
rect 584 -1662 658 -1660
rect 584 -1714 594 -1662
rect 646 -1714 658 -1662
rect 584 -1716 658 -1714
rect 516 -1718 658 -1716
rect 1540 -1660 1682 -1658
rect 1540 -1716 1552 -1660
rect 1608 -1662 1682 -1660
rect 1608 -1714 1618 -1662
rect 1670 -1714 1682 -1662
rect 1608 -1716 1682 -1714
rect 1540 -1718 1682 -1716
<< via2 >>
rect 528 -628 584 -572
rect 272 -758 328 -702
rect 2576 -1028 2632 -972
rect 16 -1172 72 -1116
rect 2064 -1172 2120 -1116
rect 2576 -1316 2632 -1260
rect 272 -1586 328 -1530
rect 528 -1716 584 -1660
rect 1552 -1716 1608 -1660
<< metal3 >>
rect 266 68 334 136
rect 394 68 462 136
rect 522 68 590 136
rect 906 68 974 136
rect 2058 68 2126 136
rect 2570 68 2638 136
rect 10 -1116 78 0
rect 10 -1172 16 -1116
rect 72 -1172 78 -1116
rect 10 -1768 78 -1172
rect 266 -702 334 0
rect 266 -758 272 -702
rect 328 -758 334 -702
rect 266 -1530 334 -758
rect 266 -1586 272 -1530
rect 328 -1586 334 -1530
rect 266 -1768 334 -1586
rect 522 -572 590 0
rect 522 -628 528 -572
rect 584 -628 590 -572
rect 522 -1660 590 -628
rect 522 -1716 528 -1660
rect 584 -1716 590 -1660
rect 522 -1768 590 -1716
rect 1546 -1660 1614 0
rect 1546 -1716 1552 -1660
rect 1608 -1716 1614 -1660
rect 1546 -1768 1614 -1716
rect 2058 -1116 2126 0
rect 2058 -1172 2064 -1116
rect 2120 -1172 2126 -1116
rect 2058 -1768 2126 -1172
rect 2570 -972 2638 0
rect 2570 -1028 2576 -972
rect 2632 -1028 2638 -972
rect 2570 -1260 2638 -1028
rect 2570 -1316 2576 -1260
rect 2632 -1316 2638 -1260
rect 2570 -1768 2638 -1316
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 3442 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_1
timestamp 0
transform 1 0 3718 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_2
timestamp 0
transform 1 0 3994 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_3
timestamp 0
transform 1 0 4270 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_4
timestamp 0
transform 1 0 4546 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_5
timestamp 0
transform 1 0 4822 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_6
timestamp 0
transform 1 0 5098 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_7
timestamp 0
transform 1 0 5374 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_8
timestamp 0
transform 1 0 5742 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_9
timestamp 0
transform 1 0 6018 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_10
timestamp 0
transform 1 0 6294 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_11
timestamp 0
transform 1 0 6570 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_12
timestamp 0
transform 1 0 6846 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_13
timestamp 0
transform 1 0 7122 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_14
timestamp 0
transform 1 0 7398 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_15
timestamp 0
transform 1 0 7674 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 3350 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_1
timestamp 0
transform 1 0 5650 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_2
timestamp 0
transform 1 0 3350 0 1 -1688
box -38 -48 130 592
use tubias_ota  tubias_ota_0
timestamp 0
transform 1 0 3442 0 1 -1688
box -38 -48 6294 592
use tubias_pair  tubias_pair_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -80 8712 68618
<< labels >>
rlabel metal3 2570 68 2638 136 0 VDD
port 1 nsew
rlabel metal3 266 68 334 136 0 VSS
port 2 nsew
rlabel metal3 394 68 462 136 0 IREF
port 3 nsew
rlabel metal3 906 68 974 136 0 VREF
port 4 nsew
rlabel metal3 2058 68 2126 136 0 VDDC
port 5 nsew
rlabel metal3 522 68 590 136 0 VSSC
port 6 nsew
rlabel locali 3747 -1467 3781 -1433 0 INP
port 7 nsew
rlabel locali 4943 -1467 4977 -1433 0 INN
port 8 nsew
rlabel locali 9635 -1467 9669 -1433 0 OUT
port 9 nsew
<< end >>
