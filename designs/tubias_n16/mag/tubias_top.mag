magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 164 9960 69878
rect -1260 -1260 10484 164
rect -1256 -2434 10484 -1260
rect -1250 -2996 10484 -2434
rect -1250 -3028 3258 -2996
<< locali >>
rect 3235 -1467 3269 -1433
rect 4431 -1467 4465 -1433
rect 9123 -1467 9157 -1433
<< viali >>
rect 2867 -744 2901 -710
rect 5167 -744 5201 -710
rect 3002 -855 3036 -821
rect 3094 -855 3128 -821
rect 3278 -855 3312 -821
rect 3370 -855 3404 -821
rect 3554 -855 3588 -821
rect 3646 -855 3680 -821
rect 3830 -855 3864 -821
rect 3922 -855 3956 -821
rect 4106 -855 4140 -821
rect 4198 -855 4232 -821
rect 4382 -855 4416 -821
rect 4474 -855 4508 -821
rect 4658 -855 4692 -821
rect 4750 -855 4784 -821
rect 4934 -855 4968 -821
rect 5026 -855 5060 -821
rect 5302 -855 5336 -821
rect 5394 -855 5428 -821
rect 5578 -855 5612 -821
rect 5670 -855 5704 -821
rect 5854 -855 5888 -821
rect 5946 -855 5980 -821
rect 6130 -855 6164 -821
rect 6222 -855 6256 -821
rect 6406 -855 6440 -821
rect 6498 -855 6532 -821
rect 6682 -855 6716 -821
rect 6774 -855 6808 -821
rect 6958 -855 6992 -821
rect 7050 -855 7084 -821
rect 7234 -855 7268 -821
rect 7326 -855 7360 -821
rect 2867 -1014 2901 -980
rect 5167 -1014 5201 -980
rect 2867 -1308 2901 -1274
rect 2867 -1578 2901 -1544
<< metal1 >>
rect 522 -574 2838 -552
rect 522 -626 594 -574
rect 646 -626 2838 -574
rect 522 -648 2838 -626
rect 2855 -704 2913 -680
rect 2855 -756 2858 -704
rect 2910 -756 2913 -704
rect 2855 -790 2913 -756
rect 5155 -704 5213 -680
rect 5155 -756 5158 -704
rect 5210 -756 5213 -704
rect 5155 -790 5213 -756
rect 2990 -821 3140 -815
rect 2990 -855 3002 -821
rect 3036 -855 3094 -821
rect 3128 -855 3140 -821
rect 2990 -861 3140 -855
rect 3266 -821 3416 -815
rect 3266 -855 3278 -821
rect 3312 -855 3370 -821
rect 3404 -855 3416 -821
rect 3266 -861 3416 -855
rect 3542 -821 3692 -815
rect 3542 -855 3554 -821
rect 3588 -855 3646 -821
rect 3680 -855 3692 -821
rect 3542 -861 3692 -855
rect 3818 -821 3968 -815
rect 3818 -855 3830 -821
rect 3864 -855 3922 -821
rect 3956 -855 3968 -821
rect 3818 -861 3968 -855
rect 4094 -821 4244 -815
rect 4094 -855 4106 -821
rect 4140 -855 4198 -821
rect 4232 -855 4244 -821
rect 4094 -861 4244 -855
rect 4370 -821 4520 -815
rect 4370 -855 4382 -821
rect 4416 -855 4474 -821
rect 4508 -855 4520 -821
rect 4370 -861 4520 -855
rect 4646 -821 4796 -815
rect 4646 -855 4658 -821
rect 4692 -855 4750 -821
rect 4784 -855 4796 -821
rect 4646 -861 4796 -855
rect 4922 -821 5072 -815
rect 4922 -855 4934 -821
rect 4968 -855 5026 -821
rect 5060 -855 5072 -821
rect 4922 -861 5072 -855
rect 5290 -821 5440 -815
rect 5290 -855 5302 -821
rect 5336 -855 5394 -821
rect 5428 -855 5440 -821
rect 5290 -861 5440 -855
rect 5566 -821 5716 -815
rect 5566 -855 5578 -821
rect 5612 -855 5670 -821
rect 5704 -855 5716 -821
rect 5566 -861 5716 -855
rect 5842 -821 5992 -815
rect 5842 -855 5854 -821
rect 5888 -855 5946 -821
rect 5980 -855 5992 -821
rect 5842 -861 5992 -855
rect 6118 -821 6268 -815
rect 6118 -855 6130 -821
rect 6164 -855 6222 -821
rect 6256 -855 6268 -821
rect 6118 -861 6268 -855
rect 6394 -821 6544 -815
rect 6394 -855 6406 -821
rect 6440 -855 6498 -821
rect 6532 -855 6544 -821
rect 6394 -861 6544 -855
rect 6670 -821 6820 -815
rect 6670 -855 6682 -821
rect 6716 -855 6774 -821
rect 6808 -855 6820 -821
rect 6670 -861 6820 -855
rect 6946 -821 7096 -815
rect 6946 -855 6958 -821
rect 6992 -855 7050 -821
rect 7084 -855 7096 -821
rect 6946 -861 7096 -855
rect 7222 -821 7372 -815
rect 7222 -855 7234 -821
rect 7268 -855 7326 -821
rect 7360 -855 7372 -821
rect 7222 -861 7372 -855
rect 2855 -974 2913 -940
rect 2855 -1026 2858 -974
rect 2910 -1026 2913 -974
rect 2855 -1060 2913 -1026
rect 5155 -974 5213 -940
rect 5155 -1026 5158 -974
rect 5210 -1026 5213 -974
rect 5155 -1060 5213 -1026
rect 10 -1118 2838 -1096
rect 10 -1170 82 -1118
rect 134 -1170 338 -1118
rect 390 -1170 2838 -1118
rect 10 -1192 2838 -1170
rect 2855 -1262 2913 -1228
rect 2855 -1314 2858 -1262
rect 2910 -1314 2913 -1262
rect 2855 -1348 2913 -1314
rect 2855 -1532 2913 -1498
rect 2855 -1584 2858 -1532
rect 2910 -1584 2913 -1532
rect 2855 -1608 2913 -1584
rect 522 -1662 2838 -1640
rect 522 -1714 594 -1662
rect 646 -1714 978 -1662
rect 1030 -1714 2838 -1662
rect 522 -1736 2838 -1714
<< via1 >>
rect 594 -626 646 -574
rect 2858 -710 2910 -704
rect 2858 -744 2867 -710
rect 2867 -744 2901 -710
rect 2901 -744 2910 -710
rect 2858 -756 2910 -744
rect 5158 -710 5210 -704
rect 5158 -744 5167 -710
rect 5167 -744 5201 -710
rect 5201 -744 5210 -710
rect 5158 -756 5210 -744
rect 2858 -980 2910 -974
rect 2858 -1014 2867 -980
rect 2867 -1014 2901 -980
rect 2901 -1014 2910 -980
rect 2858 -1026 2910 -1014
rect 5158 -980 5210 -974
rect 5158 -1014 5167 -980
rect 5167 -1014 5201 -980
rect 5201 -1014 5210 -980
rect 5158 -1026 5210 -1014
rect 82 -1170 134 -1118
rect 338 -1170 390 -1118
rect 2858 -1274 2910 -1262
rect 2858 -1308 2867 -1274
rect 2867 -1308 2901 -1274
rect 2901 -1308 2910 -1274
rect 2858 -1314 2910 -1308
rect 2858 -1544 2910 -1532
rect 2858 -1578 2867 -1544
rect 2867 -1578 2901 -1544
rect 2901 -1578 2910 -1544
rect 2858 -1584 2910 -1578
rect 594 -1714 646 -1662
rect 978 -1714 1030 -1662
<< metal2 >>
rect 516 -572 658 -570
rect 516 -628 528 -572
rect 584 -574 658 -572
rect 584 -626 594 -574
rect 646 -626 658 -574
rect 584 -628 658 -626
rect 516 -630 658 -628
rect 1668 -702 5222 -700
rect 1668 -758 1680 -702
rect 1736 -704 5222 -702
rect 1736 -756 2858 -704
rect 2910 -756 5158 -704
rect 5210 -756 5222 -704
rect 1736 -758 5222 -756
rect 1668 -760 5222 -758
rect 1924 -972 5222 -970
rect 1924 -1028 1936 -972
rect 1992 -974 5222 -972
rect 1992 -1026 2858 -974
rect 2910 -1026 5158 -974
rect 5210 -1026 5222 -974
rect 1992 -1028 5222 -1026
rect 1924 -1030 5222 -1028
rect 4 -1116 146 -1114
rect 4 -1172 16 -1116
rect 72 -1118 146 -1116
rect 72 -1170 82 -1118
rect 134 -1170 146 -1118
rect 72 -1172 146 -1170
rect 4 -1174 146 -1172
rect 260 -1116 402 -1114
rect 260 -1172 272 -1116
rect 328 -1118 402 -1116
rect 328 -1170 338 -1118
rect 390 -1170 402 -1118
rect 328 -1172 402 -1170
rect 260 -1174 402 -1172
rect 1924 -1260 3014 -1258
rect 1924 -1316 1936 -1260
rect 1992 -1262 3014 -1260
rect 1992 -1314 2858 -1262
rect 2910 -1314 3014 -1262
rect 1992 -1316 3014 -1314
rect 1924 -1318 3014 -1316
rect 1668 -1530 3014 -1528
rect 1668 -1586 1680 -1530
rect 1736 -1532 3014 -1530
rect 1736 -1584 2858 -1532
rect 2910 -1584 3014 -1532
rect 1736 -1586 3014 -1584
rect 1668 -1588 3014 -1586
rect 516 -1660 658 -1658
rect 516 -1716 528 -1660
rect 584 -1662 658 -1660
rect 584 -1714 594 -1662
rect 646 -1714 658 -1662
rect 584 -1716 658 -1714
rect 516 -1718 658 -1716
rect 900 -1660 1042 -1658
rect 900 -1716 912 -1660
rect 968 -1662 1042 -1660
rect 968 -1714 978 -1662
rect 1030 -1714 1042 -1662
rect 968 -1716 1042 -1714
rect 900 -1718 1042 -1716
<< via2 >>
rect 528 -628 584 -572
rect 1680 -758 1736 -702
rect 1936 -1028 1992 -972
rect 16 -1172 72 -1116
rect 272 -1172 328 -1116
rect 1936 -1316 1992 -1260
rect 1680 -1586 1736 -1530
rect 528 -1716 584 -1660
rect 912 -1716 968 -1660
<< metal3 >>
rect 266 68 334 136
rect 394 68 462 136
rect 522 68 590 136
rect 1418 68 1486 136
rect 1674 68 1742 136
rect 1930 68 1998 136
rect 10 -1116 78 0
rect 10 -1172 16 -1116
rect 72 -1172 78 -1116
rect 10 -1768 78 -1172
rect 266 -1116 334 0
rect 266 -1172 272 -1116
rect 328 -1172 334 -1116
rect 266 -1768 334 -1172
rect 522 -572 590 0
rect 522 -628 528 -572
rect 584 -628 590 -572
rect 522 -1660 590 -628
rect 522 -1716 528 -1660
rect 584 -1716 590 -1660
rect 522 -1768 590 -1716
rect 906 -1660 974 0
rect 906 -1716 912 -1660
rect 968 -1716 974 -1660
rect 906 -1768 974 -1716
rect 1674 -702 1742 0
rect 1674 -758 1680 -702
rect 1736 -758 1742 -702
rect 1674 -1530 1742 -758
rect 1674 -1586 1680 -1530
rect 1736 -1586 1742 -1530
rect 1674 -1768 1742 -1586
rect 1930 -972 1998 0
rect 1930 -1028 1936 -972
rect 1992 -1028 1998 -972
rect 1930 -1260 1998 -1028
rect 1930 -1316 1936 -1260
rect 1992 -1316 1998 -1260
rect 1930 -1768 1998 -1316
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 2930 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_1
timestamp 0
transform 1 0 3206 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_2
timestamp 0
transform 1 0 3482 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_3
timestamp 0
transform 1 0 3758 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_4
timestamp 0
transform 1 0 4034 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_5
timestamp 0
transform 1 0 4310 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_6
timestamp 0
transform 1 0 4586 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_7
timestamp 0
transform 1 0 4862 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_8
timestamp 0
transform 1 0 5230 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_9
timestamp 0
transform 1 0 5506 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_10
timestamp 0
transform 1 0 5782 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_11
timestamp 0
transform 1 0 6058 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_12
timestamp 0
transform 1 0 6334 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_13
timestamp 0
transform 1 0 6610 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_14
timestamp 0
transform 1 0 6886 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_15
timestamp 0
transform 1 0 7162 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 2838 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_1
timestamp 0
transform 1 0 5138 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_2
timestamp 0
transform 1 0 2838 0 1 -1688
box -38 -48 130 592
use tubias_ota  tubias_ota_0
timestamp 0
transform 1 0 2930 0 1 -1688
box -38 -48 6294 592
use tubias_pair  tubias_pair_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 8700 68618
<< labels >>
rlabel metal3 1930 68 1998 136 0 VDD
port 1 nsew
rlabel metal3 1674 68 1742 136 0 VSS
port 2 nsew
rlabel metal3 394 68 462 136 0 IREF
port 3 nsew
rlabel metal3 1418 68 1486 136 0 VREF
port 4 nsew
rlabel metal3 266 68 334 136 0 VDDC
port 5 nsew
rlabel metal3 522 68 590 136 0 VSSC
port 6 nsew
rlabel locali 3235 -1467 3269 -1433 0 INP
port 7 nsew
rlabel locali 4431 -1467 4465 -1433 0 INN
port 8 nsew
rlabel locali 9123 -1467 9157 -1433 0 OUT
port 9 nsew
<< end >>
