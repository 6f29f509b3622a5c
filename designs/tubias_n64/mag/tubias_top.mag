magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1340 14800 44724
rect -1256 -2434 14660 -1340
rect -1250 -2452 14660 -2434
rect -1250 -2996 13832 -2452
rect -1250 -3028 3514 -2996
<< locali >>
rect 12422 -1399 12456 -1365
rect 11226 -1467 11260 -1433
rect 11502 -1467 11536 -1433
<< viali >>
rect 2995 -744 3029 -710
rect 5295 -744 5329 -710
rect 7595 -744 7629 -710
rect 9895 -744 9929 -710
rect 12195 -744 12229 -710
rect 3130 -855 3164 -821
rect 3222 -855 3256 -821
rect 3406 -855 3440 -821
rect 3498 -855 3532 -821
rect 3682 -855 3716 -821
rect 3774 -855 3808 -821
rect 3958 -855 3992 -821
rect 4050 -855 4084 -821
rect 4234 -855 4268 -821
rect 4326 -855 4360 -821
rect 4510 -855 4544 -821
rect 4602 -855 4636 -821
rect 4786 -855 4820 -821
rect 4878 -855 4912 -821
rect 5062 -855 5096 -821
rect 5154 -855 5188 -821
rect 5430 -855 5464 -821
rect 5522 -855 5556 -821
rect 5706 -855 5740 -821
rect 5798 -855 5832 -821
rect 5982 -855 6016 -821
rect 6074 -855 6108 -821
rect 6258 -855 6292 -821
rect 6350 -855 6384 -821
rect 6534 -855 6568 -821
rect 6626 -855 6660 -821
rect 6810 -855 6844 -821
rect 6902 -855 6936 -821
rect 7086 -855 7120 -821
rect 7178 -855 7212 -821
rect 7362 -855 7396 -821
rect 7454 -855 7488 -821
rect 7730 -855 7764 -821
rect 7822 -855 7856 -821
rect 8006 -855 8040 -821
rect 8098 -855 8132 -821
rect 8282 -855 8316 -821
rect 8374 -855 8408 -821
rect 8558 -855 8592 -821
rect 8650 -855 8684 -821
rect 8834 -855 8868 -821
rect 8926 -855 8960 -821
rect 9110 -855 9144 -821
rect 9202 -855 9236 -821
rect 9386 -855 9420 -821
rect 9478 -855 9512 -821
rect 9662 -855 9696 -821
rect 9754 -855 9788 -821
rect 10030 -855 10064 -821
rect 10122 -855 10156 -821
rect 10306 -855 10340 -821
rect 10398 -855 10432 -821
rect 10582 -855 10616 -821
rect 10674 -855 10708 -821
rect 10858 -855 10892 -821
rect 10950 -855 10984 -821
rect 11134 -855 11168 -821
rect 11226 -855 11260 -821
rect 11410 -855 11444 -821
rect 11502 -855 11536 -821
rect 11686 -855 11720 -821
rect 11778 -855 11812 -821
rect 11962 -855 11996 -821
rect 12054 -855 12088 -821
rect 12330 -855 12364 -821
rect 12422 -855 12456 -821
rect 12606 -855 12640 -821
rect 12698 -855 12732 -821
rect 12882 -855 12916 -821
rect 12974 -855 13008 -821
rect 13158 -855 13192 -821
rect 13250 -855 13284 -821
rect 2995 -1014 3029 -980
rect 5295 -1014 5329 -980
rect 7595 -1014 7629 -980
rect 9895 -1014 9929 -980
rect 12195 -1014 12229 -980
rect 2995 -1308 3029 -1274
rect 5295 -1308 5329 -1274
rect 7595 -1308 7629 -1274
rect 9895 -1308 9929 -1274
rect 3130 -1467 3164 -1433
rect 3222 -1467 3256 -1433
rect 3406 -1467 3440 -1433
rect 3498 -1467 3532 -1433
rect 3682 -1467 3716 -1433
rect 3774 -1467 3808 -1433
rect 3958 -1467 3992 -1433
rect 4050 -1467 4084 -1433
rect 4234 -1467 4268 -1433
rect 4326 -1467 4360 -1433
rect 4510 -1467 4544 -1433
rect 4602 -1467 4636 -1433
rect 4786 -1467 4820 -1433
rect 4878 -1467 4912 -1433
rect 5062 -1467 5096 -1433
rect 5154 -1467 5188 -1433
rect 5430 -1467 5464 -1433
rect 5522 -1467 5556 -1433
rect 5706 -1467 5740 -1433
rect 5798 -1467 5832 -1433
rect 5982 -1467 6016 -1433
rect 6074 -1467 6108 -1433
rect 6258 -1467 6292 -1433
rect 6350 -1467 6384 -1433
rect 6534 -1467 6568 -1433
rect 6626 -1467 6660 -1433
rect 6810 -1467 6844 -1433
rect 6902 -1467 6936 -1433
rect 7086 -1467 7120 -1433
rect 7178 -1467 7212 -1433
rect 7362 -1467 7396 -1433
rect 7454 -1467 7488 -1433
rect 7730 -1467 7764 -1433
rect 7822 -1467 7856 -1433
rect 8006 -1467 8040 -1433
rect 8098 -1467 8132 -1433
rect 8282 -1467 8316 -1433
rect 8374 -1467 8408 -1433
rect 8558 -1467 8592 -1433
rect 8650 -1467 8684 -1433
rect 8834 -1467 8868 -1433
rect 8926 -1467 8960 -1433
rect 9110 -1467 9144 -1433
rect 9202 -1467 9236 -1433
rect 9386 -1467 9420 -1433
rect 9478 -1467 9512 -1433
rect 9662 -1467 9696 -1433
rect 9754 -1467 9788 -1433
rect 10030 -1467 10064 -1433
rect 10122 -1467 10156 -1433
rect 10306 -1467 10340 -1433
rect 10398 -1467 10432 -1433
rect 10582 -1467 10616 -1433
rect 10674 -1467 10708 -1433
rect 10858 -1467 10892 -1433
rect 10950 -1467 10984 -1433
rect 2995 -1578 3029 -1544
rect 5295 -1578 5329 -1544
rect 7595 -1578 7629 -1544
rect 9895 -1578 9929 -1544
<< metal1 >>
rect 1802 -574 2966 -552
rect 1802 -626 1874 -574
rect 1926 -626 2966 -574
rect 1802 -648 2966 -626
rect 2983 -704 3041 -680
rect 2983 -756 2986 -704
rect 3038 -756 3041 -704
rect 2983 -790 3041 -756
rect 5283 -704 5341 -680
rect 5283 -756 5286 -704
rect 5338 -756 5341 -704
rect 5283 -790 5341 -756
rect 7583 -704 7641 -680
rect 7583 -756 7586 -704
rect 7638 -756 7641 -704
rect 7583 -790 7641 -756
rect 9883 -704 9941 -680
rect 9883 -756 9886 -704
rect 9938 -756 9941 -704
rect 9883 -790 9941 -756
rect 12183 -704 12241 -680
rect 12183 -756 12186 -704
rect 12238 -756 12241 -704
rect 12183 -790 12241 -756
rect 3118 -821 3268 -815
rect 3118 -855 3130 -821
rect 3164 -855 3222 -821
rect 3256 -855 3268 -821
rect 3118 -861 3268 -855
rect 3394 -821 3544 -815
rect 3394 -855 3406 -821
rect 3440 -855 3498 -821
rect 3532 -855 3544 -821
rect 3394 -861 3544 -855
rect 3670 -821 3820 -815
rect 3670 -855 3682 -821
rect 3716 -855 3774 -821
rect 3808 -855 3820 -821
rect 3670 -861 3820 -855
rect 3946 -821 4096 -815
rect 3946 -855 3958 -821
rect 3992 -855 4050 -821
rect 4084 -855 4096 -821
rect 3946 -861 4096 -855
rect 4222 -821 4372 -815
rect 4222 -855 4234 -821
rect 4268 -855 4326 -821
rect 4360 -855 4372 -821
rect 4222 -861 4372 -855
rect 4498 -821 4648 -815
rect 4498 -855 4510 -821
rect 4544 -855 4602 -821
rect 4636 -855 4648 -821
rect 4498 -861 4648 -855
rect 4774 -821 4924 -815
rect 4774 -855 4786 -821
rect 4820 -855 4878 -821
rect 4912 -855 4924 -821
rect 4774 -861 4924 -855
rect 5050 -821 5200 -815
rect 5050 -855 5062 -821
rect 5096 -855 5154 -821
rect 5188 -855 5200 -821
rect 5050 -861 5200 -855
rect 5418 -821 5568 -815
rect 5418 -855 5430 -821
rect 5464 -855 5522 -821
rect 5556 -855 5568 -821
rect 5418 -861 5568 -855
rect 5694 -821 5844 -815
rect 5694 -855 5706 -821
rect 5740 -855 5798 -821
rect 5832 -855 5844 -821
rect 5694 -861 5844 -855
rect 5970 -821 6120 -815
rect 5970 -855 5982 -821
rect 6016 -855 6074 -821
rect 6108 -855 6120 -821
rect 5970 -861 6120 -855
rect 6246 -821 6396 -815
rect 6246 -855 6258 -821
rect 6292 -855 6350 -821
rect 6384 -855 6396 -821
rect 6246 -861 6396 -855
rect 6522 -821 6672 -815
rect 6522 -855 6534 -821
rect 6568 -855 6626 -821
rect 6660 -855 6672 -821
rect 6522 -861 6672 -855
rect 6798 -821 6948 -815
rect 6798 -855 6810 -821
rect 6844 -855 6902 -821
rect 6936 -855 6948 -821
rect 6798 -861 6948 -855
rect 7074 -821 7224 -815
rect 7074 -855 7086 -821
rect 7120 -855 7178 -821
rect 7212 -855 7224 -821
rect 7074 -861 7224 -855
rect 7350 -821 7500 -815
rect 7350 -855 7362 -821
rect 7396 -855 7454 -821
rect 7488 -855 7500 -821
rect 7350 -861 7500 -855
rect 7718 -821 7868 -815
rect 7718 -855 7730 -821
rect 7764 -855 7822 -821
rect 7856 -855 7868 -821
rect 7718 -861 7868 -855
rect 7994 -821 8144 -815
rect 7994 -855 8006 -821
rect 8040 -855 8098 -821
rect 8132 -855 8144 -821
rect 7994 -861 8144 -855
rect 8270 -821 8420 -815
rect 8270 -855 8282 -821
rect 8316 -855 8374 -821
rect 8408 -855 8420 -821
rect 8270 -861 8420 -855
rect 8546 -821 8696 -815
rect 8546 -855 8558 -821
rect 8592 -855 8650 -821
rect 8684 -855 8696 -821
rect 8546 -861 8696 -855
rect 8822 -821 8972 -815
rect 8822 -855 8834 -821
rect 8868 -855 8926 -821
rect 8960 -855 8972 -821
rect 8822 -861 8972 -855
rect 9098 -821 9248 -815
rect 9098 -855 9110 -821
rect 9144 -855 9202 -821
rect 9236 -855 9248 -821
rect 9098 -861 9248 -855
rect 9374 -821 9524 -815
rect 9374 -855 9386 -821
rect 9420 -855 9478 -821
rect 9512 -855 9524 -821
rect 9374 -861 9524 -855
rect 9650 -821 9800 -815
rect 9650 -855 9662 -821
rect 9696 -855 9754 -821
rect 9788 -855 9800 -821
rect 9650 -861 9800 -855
rect 10018 -821 10168 -815
rect 10018 -855 10030 -821
rect 10064 -855 10122 -821
rect 10156 -855 10168 -821
rect 10018 -861 10168 -855
rect 10294 -821 10444 -815
rect 10294 -855 10306 -821
rect 10340 -855 10398 -821
rect 10432 -855 10444 -821
rect 10294 -861 10444 -855
rect 10570 -821 10720 -815
rect 10570 -855 10582 -821
rect 10616 -855 10674 -821
rect 10708 -855 10720 -821
rect 10570 -861 10720 -855
rect 10846 -821 10996 -815
rect 10846 -855 10858 -821
rect 10892 -855 10950 -821
rect 10984 -855 10996 -821
rect 10846 -861 10996 -855
rect 11122 -821 11272 -815
rect 11122 -855 11134 -821
rect 11168 -855 11226 -821
rect 11260 -855 11272 -821
rect 11122 -861 11272 -855
rect 11398 -821 11548 -815
rect 11398 -855 11410 -821
rect 11444 -855 11502 -821
rect 11536 -855 11548 -821
rect 11398 -861 11548 -855
rect 11674 -821 11824 -815
rect 11674 -855 11686 -821
rect 11720 -855 11778 -821
rect 11812 -855 11824 -821
rect 11674 -861 11824 -855
rect 11950 -821 12100 -815
rect 11950 -855 11962 -821
rect 11996 -855 12054 -821
rect 12088 -855 12100 -821
rect 11950 -861 12100 -855
rect 12318 -821 12468 -815
rect 12318 -855 12330 -821
rect 12364 -855 12422 -821
rect 12456 -855 12468 -821
rect 12318 -861 12468 -855
rect 12594 -821 12744 -815
rect 12594 -855 12606 -821
rect 12640 -855 12698 -821
rect 12732 -855 12744 -821
rect 12594 -861 12744 -855
rect 12870 -821 13020 -815
rect 12870 -855 12882 -821
rect 12916 -855 12974 -821
rect 13008 -855 13020 -821
rect 12870 -861 13020 -855
rect 13146 -821 13296 -815
rect 13146 -855 13158 -821
rect 13192 -855 13250 -821
rect 13284 -855 13296 -821
rect 13146 -861 13296 -855
rect 2983 -974 3041 -940
rect 2983 -1026 2986 -974
rect 3038 -1026 3041 -974
rect 2983 -1060 3041 -1026
rect 5283 -974 5341 -940
rect 5283 -1026 5286 -974
rect 5338 -1026 5341 -974
rect 5283 -1060 5341 -1026
rect 7583 -974 7641 -940
rect 7583 -1026 7586 -974
rect 7638 -1026 7641 -974
rect 7583 -1060 7641 -1026
rect 9883 -974 9941 -940
rect 9883 -1026 9886 -974
rect 9938 -1026 9941 -974
rect 9883 -1060 9941 -1026
rect 12183 -974 12241 -940
rect 12183 -1026 12186 -974
rect 12238 -1026 12241 -974
rect 12183 -1060 12241 -1026
rect 10 -1118 2966 -1096
rect 10 -1170 82 -1118
rect 134 -1170 1618 -1118
rect 1670 -1170 2966 -1118
rect 10 -1192 2966 -1170
rect 2983 -1262 3041 -1228
rect 2983 -1314 2986 -1262
rect 3038 -1314 3041 -1262
rect 2983 -1348 3041 -1314
rect 5283 -1262 5341 -1228
rect 5283 -1314 5286 -1262
rect 5338 -1314 5341 -1262
rect 5283 -1348 5341 -1314
rect 7583 -1262 7641 -1228
rect 7583 -1314 7586 -1262
rect 7638 -1314 7641 -1262
rect 7583 -1348 7641 -1314
rect 9883 -1262 9941 -1228
rect 9883 -1314 9886 -1262
rect 9938 -1314 9941 -1262
rect 9883 -1348 9941 -1314
rect 3118 -1433 3268 -1427
rect 3118 -1467 3130 -1433
rect 3164 -1467 3222 -1433
rect 3256 -1467 3268 -1433
rect 3118 -1473 3268 -1467
rect 3394 -1433 3544 -1427
rect 3394 -1467 3406 -1433
rect 3440 -1467 3498 -1433
rect 3532 -1467 3544 -1433
rect 3394 -1473 3544 -1467
rect 3670 -1433 3820 -1427
rect 3670 -1467 3682 -1433
rect 3716 -1467 3774 -1433
rect 3808 -1467 3820 -1433
rect 3670 -1473 3820 -1467
rect 3946 -1433 4096 -1427
rect 3946 -1467 3958 -1433
rect 3992 -1467 4050 -1433
rect 4084 -1467 4096 -1433
rect 3946 -1473 4096 -1467
rect 4222 -1433 4372 -1427
rect 4222 -1467 4234 -1433
rect 4268 -1467 4326 -1433
rect 4360 -1467 4372 -1433
rect 4222 -1473 4372 -1467
rect 4498 -1433 4648 -1427
rect 4498 -1467 4510 -1433
rect 4544 -1467 4602 -1433
rect 4636 -1467 4648 -1433
rect 4498 -1473 4648 -1467
rect 4774 -1433 4924 -1427
rect 4774 -1467 4786 -1433
rect 4820 -1467 4878 -1433
rect 4912 -1467 4924 -1433
rect 4774 -1473 4924 -1467
rect 5050 -1433 5200 -1427
rect 5050 -1467 5062 -1433
rect 5096 -1467 5154 -1433
rect 5188 -1467 5200 -1433
rect 5050 -1473 5200 -1467
rect 5418 -1433 5568 -1427
rect 5418 -1467 5430 -1433
rect 5464 -1467 5522 -1433
rect 5556 -1467 5568 -1433
rect 5418 -1473 5568 -1467
rect 5694 -1433 5844 -1427
rect 5694 -1467 5706 -1433
rect 5740 -1467 5798 -1433
rect 5832 -1467 5844 -1433
rect 5694 -1473 5844 -1467
rect 5970 -1433 6120 -1427
rect 5970 -1467 5982 -1433
rect 6016 -1467 6074 -1433
rect 6108 -1467 6120 -1433
rect 5970 -1473 6120 -1467
rect 6246 -1433 6396 -1427
rect 6246 -1467 6258 -1433
rect 6292 -1467 6350 -1433
rect 6384 -1467 6396 -1433
rect 6246 -1473 6396 -1467
rect 6522 -1433 6672 -1427
rect 6522 -1467 6534 -1433
rect 6568 -1467 6626 -1433
rect 6660 -1467 6672 -1433
rect 6522 -1473 6672 -1467
rect 6798 -1433 6948 -1427
rect 6798 -1467 6810 -1433
rect 6844 -1467 6902 -1433
rect 6936 -1467 6948 -1433
rect 6798 -1473 6948 -1467
rect 7074 -1433 7224 -1427
rect 7074 -1467 7086 -1433
rect 7120 -1467 7178 -1433
rect 7212 -1467 7224 -1433
rect 7074 -1473 7224 -1467
rect 7350 -1433 7500 -1427
rect 7350 -1467 7362 -1433
rect 7396 -1467 7454 -1433
rect 7488 -1467 7500 -1433
rect 7350 -1473 7500 -1467
rect 7718 -1433 7868 -1427
rect 7718 -1467 7730 -1433
rect 7764 -1467 7822 -1433
rect 7856 -1467 7868 -1433
rect 7718 -1473 7868 -1467
rect 7994 -1433 8144 -1427
rect 7994 -1467 8006 -1433
rect 8040 -1467 8098 -1433
rect 8132 -1467 8144 -1433
rect 7994 -1473 8144 -1467
rect 8270 -1433 8420 -1427
rect 8270 -1467 8282 -1433
rect 8316 -1467 8374 -1433
rect 8408 -1467 8420 -1433
rect 8270 -1473 8420 -1467
rect 8546 -1433 8696 -1427
rect 8546 -1467 8558 -1433
rect 8592 -1467 8650 -1433
rect 8684 -1467 8696 -1433
rect 8546 -1473 8696 -1467
rect 8822 -1433 8972 -1427
rect 8822 -1467 8834 -1433
rect 8868 -1467 8926 -1433
rect 8960 -1467 8972 -1433
rect 8822 -1473 8972 -1467
rect 9098 -1433 9248 -1427
rect 9098 -1467 9110 -1433
rect 9144 -1467 9202 -1433
rect 9236 -1467 9248 -1433
rect 9098 -1473 9248 -1467
rect 9374 -1433 9524 -1427
rect 9374 -1467 9386 -1433
rect 9420 -1467 9478 -1433
rect 9512 -1467 9524 -1433
rect 9374 -1473 9524 -1467
rect 9650 -1433 9800 -1427
rect 9650 -1467 9662 -1433
rect 9696 -1467 9754 -1433
rect 9788 -1467 9800 -1433
rect 9650 -1473 9800 -1467
rect 10018 -1433 10168 -1427
rect 10018 -1467 10030 -1433
rect 10064 -1467 10122 -1433
rect 10156 -1467 10168 -1433
rect 10018 -1473 10168 -1467
rect 10294 -1433 10444 -1427
rect 10294 -1467 10306 -1433
rect 10340 -1467 10398 -1433
rect 10432 -1467 10444 -1433
rect 10294 -1473 10444 -1467
rect 10570 -1433 10720 -1427
rect 10570 -1467 10582 -1433
rect 10616 -1467 10674 -1433
rect 10708 -1467 10720 -1433
rect 10570 -1473 10720 -1467
rect 10846 -1433 10996 -1427
rect 10846 -1467 10858 -1433
rect 10892 -1467 10950 -1433
rect 10984 -1467 10996 -1433
rect 10846 -1473 10996 -1467
rect 2983 -1532 3041 -1498
rect 2983 -1584 2986 -1532
rect 3038 -1584 3041 -1532
rect 2983 -1608 3041 -1584
rect 5283 -1532 5341 -1498
rect 5283 -1584 5286 -1532
rect 5338 -1584 5341 -1532
rect 5283 -1608 5341 -1584
rect 7583 -1532 7641 -1498
rect 7583 -1584 7586 -1532
rect 7638 -1584 7641 -1532
rect 7583 -1608 7641 -1584
rect 9883 -1532 9941 -1498
rect 9883 -1584 9886 -1532
rect 9938 -1584 9941 -1532
rect 9883 -1608 9941 -1584
rect 778 -1662 2966 -1640
rect 778 -1714 850 -1662
rect 902 -1714 1874 -1662
rect 1926 -1714 2966 -1662
rect 778 -1736 2966 -1714
<< via1 >>
rect 1874 -626 1926 -574
rect 2986 -710 3038 -704
rect 2986 -744 2995 -710
rect 2995 -744 3029 -710
rect 3029 -744 3038 -710
rect 2986 -756 3038 -744
rect 5286 -710 5338 -704
rect 5286 -744 5295 -710
rect 5295 -744 5329 -710
rect 5329 -744 5338 -710
rect 5286 -756 5338 -744
rect 7586 -710 7638 -704
rect 7586 -744 7595 -710
rect 7595 -744 7629 -710
rect 7629 -744 7638 -710
rect 7586 -756 7638 -744
rect 9886 -710 9938 -704
rect 9886 -744 9895 -710
rect 9895 -744 9929 -710
rect 9929 -744 9938 -710
rect 9886 -756 9938 -744
rect 12186 -710 12238 -704
rect 12186 -744 12195 -710
rect 12195 -744 12229 -710
rect 12229 -744 12238 -710
rect 12186 -756 12238 -744
rect 2986 -980 3038 -974
rect 2986 -1014 2995 -980
rect 2995 -1014 3029 -980
rect 3029 -1014 3038 -980
rect 2986 -1026 3038 -1014
rect 5286 -980 5338 -974
rect 5286 -1014 5295 -980
rect 5295 -1014 5329 -980
rect 5329 -1014 5338 -980
rect 5286 -1026 5338 -1014
rect 7586 -980 7638 -974
rect 7586 -1014 7595 -980
rect 7595 -1014 7629 -980
rect 7629 -1014 7638 -980
rect 7586 -1026 7638 -1014
rect 9886 -980 9938 -974
rect 9886 -1014 9895 -980
rect 9895 -1014 9929 -980
rect 9929 -1014 9938 -980
rect 9886 -1026 9938 -1014
rect 12186 -980 12238 -974
rect 12186 -1014 12195 -980
rect 12195 -1014 12229 -980
rect 12229 -1014 12238 -980
rect 12186 -1026 12238 -1014
rect 82 -1170 134 -1118
rect 1618 -1170 1670 -1118
rect 2986 -1274 3038 -1262
rect 2986 -1308 2995 -1274
rect 2995 -1308 3029 -1274
rect 3029 -1308 3038 -1274
rect 2986 -1314 3038 -1308
rect 5286 -1274 5338 -1262
rect 5286 -1308 5295 -1274
rect 5295 -1308 5329 -1274
rect 5329 -1308 5338 -1274
rect 5286 -1314 5338 -1308
rect 7586 -1274 7638 -1262
rect 7586 -1308 7595 -1274
rect 7595 -1308 7629 -1274
rect 7629 -1308 7638 -1274
rect 7586 -1314 7638 -1308
rect 9886 -1274 9938 -1262
rect 9886 -1308 9895 -1274
rect 9895 -1308 9929 -1274
rect 9929 -1308 9938 -1274
rect 9886 -1314 9938 -1308
rect 2986 -1544 3038 -1532
rect 2986 -1578 2995 -1544
rect 2995 -1578 3029 -1544
rect 3029 -1578 3038 -1544
rect 2986 -1584 3038 -1578
rect 5286 -1544 5338 -1532
rect 5286 -1578 5295 -1544
rect 5295 -1578 5329 -1544
rect 5329 -1578 5338 -1544
rect 5286 -1584 5338 -1578
rect 7586 -1544 7638 -1532
rect 7586 -1578 7595 -1544
rect 7595 -1578 7629 -1544
rect 7629 -1578 7638 -1544
rect 7586 -1584 7638 -1578
rect 9886 -1544 9938 -1532
rect 9886 -1578 9895 -1544
rect 9895 -1578 9929 -1544
rect 9929 -1578 9938 -1544
rect 9886 -1584 9938 -1578
rect 850 -1714 902 -1662
rect 1874 -1714 1926 -1662
<< metal2 >>
rect 1796 -572 1938 -570
rect 1796 -628 1808 -572
rect 1864 -574 1938 -572
rect 1864 -626 1874 -574
rect 1926 -626 1938 -574
rect 1864 -628 1938 -626
rect 1796 -630 1938 -628
rect 260 -702 12250 -700
rect 260 -758 272 -702
rect 328 -704 12250 -702
rect 328 -756 2986 -704
rect 3038 -756 5286 -704
rect 5338 -756 7586 -704
rect 7638 -756 9886 -704
rect 9938 -756 12186 -704
rect 12238 -756 12250 -704
rect 328 -758 12250 -756
rect 260 -760 12250 -758
rect 2180 -972 12250 -970
rect 2180 -1028 2192 -972
rect 2248 -974 12250 -972
rect 2248 -1026 2986 -974
rect 3038 -1026 5286 -974
rect 5338 -1026 7586 -974
rect 7638 -1026 9886 -974
rect 9938 -1026 12186 -974
rect 12238 -1026 12250 -974
rect 2248 -1028 12250 -1026
rect 2180 -1030 12250 -1028
rect 4 -1116 146 -1114
rect 4 -1172 16 -1116
rect 72 -1118 146 -1116
rect 72 -1170 82 -1118
rect 134 -1170 146 -1118
rect 72 -1172 146 -1170
rect 4 -1174 146 -1172
rect 1540 -1116 1682 -1114
rect 1540 -1172 1552 -1116
rect 1608 -1118 1682 -1116
rect 1608 -1170 1618 -1118
rect 1670 -1170 1682 -1118
rect 1608 -1172 1682 -1170
rect 1540 -1174 1682 -1172
rect 2180 -1260 11146 -1258
rect 2180 -1316 2192 -1260
rect 2248 -1262 11146 -1260
rect 2248 -1314 2986 -1262
rect 3038 -1314 5286 -1262
rect 5338 -1314 7586 -1262
rect 7638 -1314 9886 -1262
rect 9938 -1314 11146 -1262
rect 2248 -1316 11146 -1314
rect 2180 -1318 11146 -1316
rect 260 -1530 11146 -1528
rect 260 -1586 272 -1530
rect 328 -1532 11146 -1530
rect 328 -1584 2986 -1532
rect 3038 -1584 5286 -1532
rect 5338 -1584 7586 -1532
rect 7638 -1584 9886 -1532
rect 9938 -1584 11146 -1532
rect 328 -1586 11146 -1584
rect 260 -1588 11146 -1586
rect 772 -1660 914 -1658
rect 772 -1716 784 -1660
rect 840 -1662 914 -1660
rect 840 -1714 850 -1662
rect 902 -1714 914 -1662
rect 840 -1716 914 -1714
rect 772 -1718 914 -1716
rect 1796 -1660 1938 -1658
rect 1796 -1716 1808 -1660
rect 1864 -1662 1938 -1660
rect 1864 -1714 1874 -1662
rect 1926 -1714 1938 -1662
rect 1864 -1716 1938 -1714
rect 1796 -1718 1938 -1716
<< via2 >>
rect 1808 -628 1864 -572
rect 272 -758 328 -702
rect 2192 -1028 2248 -972
rect 16 -1172 72 -1116
rect 1552 -1172 1608 -1116
rect 2192 -1316 2248 -1260
rect 272 -1586 328 -1530
rect 784 -1716 840 -1660
rect 1808 -1716 1864 -1660
<< metal3 >>
rect 266 68 334 136
rect 394 68 462 136
rect 522 68 590 136
rect 1546 68 1614 136
rect 1802 68 1870 136
rect 2186 68 2254 136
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
rect 778 -1660 846 0
rect 778 -1716 784 -1660
rect 840 -1716 846 -1660
rect 778 -1768 846 -1716
rect 1546 -1116 1614 0
rect 1546 -1172 1552 -1116
rect 1608 -1172 1614 -1116
rect 1546 -1768 1614 -1172
rect 1802 -572 1870 0
rect 1802 -628 1808 -572
rect 1864 -628 1870 -572
rect 1802 -1660 1870 -628
rect 1802 -1716 1808 -1660
rect 1864 -1716 1870 -1660
rect 1802 -1768 1870 -1716
rect 2186 -972 2254 0
rect 2186 -1028 2192 -972
rect 2248 -1028 2254 -972
rect 2186 -1260 2254 -1028
rect 2186 -1316 2192 -1260
rect 2248 -1316 2254 -1260
rect 2186 -1768 2254 -1316
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 3058 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_1
timestamp 0
transform 1 0 3334 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_2
timestamp 0
transform 1 0 3610 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_3
timestamp 0
transform 1 0 3886 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_4
timestamp 0
transform 1 0 4162 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_5
timestamp 0
transform 1 0 4438 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_6
timestamp 0
transform 1 0 4714 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_7
timestamp 0
transform 1 0 4990 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_8
timestamp 0
transform 1 0 5358 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_9
timestamp 0
transform 1 0 5634 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_10
timestamp 0
transform 1 0 5910 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_11
timestamp 0
transform 1 0 6186 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_12
timestamp 0
transform 1 0 6462 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_13
timestamp 0
transform 1 0 6738 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_14
timestamp 0
transform 1 0 7014 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_15
timestamp 0
transform 1 0 7290 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_16
timestamp 0
transform 1 0 7658 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_17
timestamp 0
transform 1 0 7934 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_18
timestamp 0
transform 1 0 8210 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_19
timestamp 0
transform 1 0 8486 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_20
timestamp 0
transform 1 0 8762 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_21
timestamp 0
transform 1 0 9038 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_22
timestamp 0
transform 1 0 9314 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_23
timestamp 0
transform 1 0 9590 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_24
timestamp 0
transform 1 0 9958 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_25
timestamp 0
transform 1 0 10234 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_26
timestamp 0
transform 1 0 10510 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_27
timestamp 0
transform 1 0 10786 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_28
timestamp 0
transform 1 0 11062 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_29
timestamp 0
transform 1 0 11338 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_30
timestamp 0
transform 1 0 11614 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_31
timestamp 0
transform 1 0 11890 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_32
timestamp 0
transform 1 0 12258 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_33
timestamp 0
transform 1 0 12534 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_34
timestamp 0
transform 1 0 12810 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_35
timestamp 0
transform 1 0 13086 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_36
timestamp 0
transform 1 0 3058 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_37
timestamp 0
transform 1 0 3334 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_38
timestamp 0
transform 1 0 3610 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_39
timestamp 0
transform 1 0 3886 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_40
timestamp 0
transform 1 0 4162 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_41
timestamp 0
transform 1 0 4438 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_42
timestamp 0
transform 1 0 4714 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_43
timestamp 0
transform 1 0 4990 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_44
timestamp 0
transform 1 0 5358 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_45
timestamp 0
transform 1 0 5634 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_46
timestamp 0
transform 1 0 5910 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_47
timestamp 0
transform 1 0 6186 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_48
timestamp 0
transform 1 0 6462 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_49
timestamp 0
transform 1 0 6738 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_50
timestamp 0
transform 1 0 7014 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_51
timestamp 0
transform 1 0 7290 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_52
timestamp 0
transform 1 0 7658 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_53
timestamp 0
transform 1 0 7934 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_54
timestamp 0
transform 1 0 8210 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_55
timestamp 0
transform 1 0 8486 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_56
timestamp 0
transform 1 0 8762 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_57
timestamp 0
transform 1 0 9038 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_58
timestamp 0
transform 1 0 9314 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_59
timestamp 0
transform 1 0 9590 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_60
timestamp 0
transform 1 0 9958 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_61
timestamp 0
transform 1 0 10234 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_62
timestamp 0
transform 1 0 10510 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_63
timestamp 0
transform 1 0 10786 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 2966 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_1
timestamp 0
transform 1 0 5266 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_2
timestamp 0
transform 1 0 7566 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_3
timestamp 0
transform 1 0 9866 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_4
timestamp 0
transform 1 0 12166 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_5
timestamp 0
transform 1 0 2966 0 1 -1688
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_6
timestamp 0
transform 1 0 5266 0 1 -1688
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_7
timestamp 0
transform 1 0 7566 0 1 -1688
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_8
timestamp 0
transform 1 0 9866 0 1 -1688
box -38 -48 130 592
use tubias_ota  tubias_ota_0
timestamp 0
transform 1 0 11062 0 1 -1688
box -38 -48 1510 592
use tubias_pair  tubias_pair_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -80 13540 43464
<< labels >>
rlabel metal3 2186 68 2254 136 0 VDD
port 1 nsew
rlabel metal3 266 68 334 136 0 VSS
port 2 nsew
rlabel metal3 394 68 462 136 0 IREF
port 3 nsew
rlabel metal3 522 68 590 136 0 VREF
port 4 nsew
rlabel metal3 1546 68 1614 136 0 VDDC
port 5 nsew
rlabel metal3 1802 68 1870 136 0 VSSC
port 6 nsew
rlabel locali 11226 -1467 11260 -1433 0 INP
port 7 nsew
rlabel locali 11502 -1467 11536 -1433 0 INN
port 8 nsew
rlabel locali 12422 -1399 12456 -1365 0 OUT
port 9 nsew
<< end >>
