magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1340 14800 43270
rect -1256 -2452 14720 -1340
rect -1256 -2578 12236 -2452
rect -1250 -2996 12236 -2578
rect -1250 -3028 2234 -2996
<< locali >>
rect 10826 -1399 10860 -1365
rect 9630 -1467 9664 -1433
rect 9906 -1467 9940 -1433
<< viali >>
rect 2227 -744 2261 -710
rect 4527 -744 4561 -710
rect 6827 -744 6861 -710
rect 9127 -744 9161 -710
rect 11427 -744 11461 -710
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
rect 6962 -855 6996 -821
rect 7054 -855 7088 -821
rect 7238 -855 7272 -821
rect 7330 -855 7364 -821
rect 7514 -855 7548 -821
rect 7606 -855 7640 -821
rect 7790 -855 7824 -821
rect 7882 -855 7916 -821
rect 8066 -855 8100 -821
rect 8158 -855 8192 -821
rect 8342 -855 8376 -821
rect 8434 -855 8468 -821
rect 8618 -855 8652 -821
rect 8710 -855 8744 -821
rect 8894 -855 8928 -821
rect 8986 -855 9020 -821
rect 9262 -855 9296 -821
rect 9354 -855 9388 -821
rect 9538 -855 9572 -821
rect 9630 -855 9664 -821
rect 9814 -855 9848 -821
rect 9906 -855 9940 -821
rect 10090 -855 10124 -821
rect 10182 -855 10216 -821
rect 10366 -855 10400 -821
rect 10458 -855 10492 -821
rect 10642 -855 10676 -821
rect 10734 -855 10768 -821
rect 10918 -855 10952 -821
rect 11010 -855 11044 -821
rect 11194 -855 11228 -821
rect 11286 -855 11320 -821
rect 11562 -855 11596 -821
rect 11654 -855 11688 -821
rect 11838 -855 11872 -821
rect 11930 -855 11964 -821
rect 12114 -855 12148 -821
rect 12206 -855 12240 -821
rect 12390 -855 12424 -821
rect 12482 -855 12516 -821
rect 12666 -855 12700 -821
rect 12758 -855 12792 -821
rect 12942 -855 12976 -821
rect 13034 -855 13068 -821
rect 13218 -855 13252 -821
rect 13310 -855 13344 -821
rect 2227 -1014 2261 -980
rect 4527 -1014 4561 -980
rect 6827 -1014 6861 -980
rect 9127 -1014 9161 -980
rect 11427 -1014 11461 -980
rect 2227 -1308 2261 -1274
rect 4527 -1308 4561 -1274
rect 6827 -1308 6861 -1274
rect 9127 -1308 9161 -1274
rect 2362 -1467 2396 -1433
rect 2454 -1467 2488 -1433
rect 2638 -1467 2672 -1433
rect 2730 -1467 2764 -1433
rect 2914 -1467 2948 -1433
rect 3006 -1467 3040 -1433
rect 3190 -1467 3224 -1433
rect 3282 -1467 3316 -1433
rect 3466 -1467 3500 -1433
rect 3558 -1467 3592 -1433
rect 3742 -1467 3776 -1433
rect 3834 -1467 3868 -1433
rect 4018 -1467 4052 -1433
rect 4110 -1467 4144 -1433
rect 4294 -1467 4328 -1433
rect 4386 -1467 4420 -1433
rect 4662 -1467 4696 -1433
rect 4754 -1467 4788 -1433
rect 4938 -1467 4972 -1433
rect 5030 -1467 5064 -1433
rect 5214 -1467 5248 -1433
rect 5306 -1467 5340 -1433
rect 5490 -1467 5524 -1433
rect 5582 -1467 5616 -1433
rect 5766 -1467 5800 -1433
rect 5858 -1467 5892 -1433
rect 6042 -1467 6076 -1433
rect 6134 -1467 6168 -1433
rect 6318 -1467 6352 -1433
rect 6410 -1467 6444 -1433
rect 6594 -1467 6628 -1433
rect 6686 -1467 6720 -1433
rect 6962 -1467 6996 -1433
rect 7054 -1467 7088 -1433
rect 7238 -1467 7272 -1433
rect 7330 -1467 7364 -1433
rect 7514 -1467 7548 -1433
rect 7606 -1467 7640 -1433
rect 7790 -1467 7824 -1433
rect 7882 -1467 7916 -1433
rect 8066 -1467 8100 -1433
rect 8158 -1467 8192 -1433
rect 8342 -1467 8376 -1433
rect 8434 -1467 8468 -1433
rect 8618 -1467 8652 -1433
rect 8710 -1467 8744 -1433
rect 8894 -1467 8928 -1433
rect 8986 -1467 9020 -1433
rect 9262 -1467 9296 -1433
rect 9354 -1467 9388 -1433
rect 2227 -1578 2261 -1544
rect 4527 -1578 4561 -1544
rect 6827 -1578 6861 -1544
rect 9127 -1578 9161 -1544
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
rect 6815 -704 6873 -680
rect 6815 -756 6818 -704
rect 6870 -756 6873 -704
rect 6815 -790 6873 -756
rect 9115 -704 9173 -680
rect 9115 -756 9118 -704
rect 9170 -756 9173 -704
rect 9115 -790 9173 -756
rect 11415 -704 11473 -680
rect 11415 -756 11418 -704
rect 11470 -756 11473 -704
rect 11415 -790 11473 -756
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
rect 6950 -821 7100 -815
rect 6950 -855 6962 -821
rect 6996 -855 7054 -821
rect 7088 -855 7100 -821
rect 6950 -861 7100 -855
rect 7226 -821 7376 -815
rect 7226 -855 7238 -821
rect 7272 -855 7330 -821
rect 7364 -855 7376 -821
rect 7226 -861 7376 -855
rect 7502 -821 7652 -815
rect 7502 -855 7514 -821
rect 7548 -855 7606 -821
rect 7640 -855 7652 -821
rect 7502 -861 7652 -855
rect 7778 -821 7928 -815
rect 7778 -855 7790 -821
rect 7824 -855 7882 -821
rect 7916 -855 7928 -821
rect 7778 -861 7928 -855
rect 8054 -821 8204 -815
rect 8054 -855 8066 -821
rect 8100 -855 8158 -821
rect 8192 -855 8204 -821
rect 8054 -861 8204 -855
rect 8330 -821 8480 -815
rect 8330 -855 8342 -821
rect 8376 -855 8434 -821
rect 8468 -855 8480 -821
rect 8330 -861 8480 -855
rect 8606 -821 8756 -815
rect 8606 -855 8618 -821
rect 8652 -855 8710 -821
rect 8744 -855 8756 -821
rect 8606 -861 8756 -855
rect 8882 -821 9032 -815
rect 8882 -855 8894 -821
rect 8928 -855 8986 -821
rect 9020 -855 9032 -821
rect 8882 -861 9032 -855
rect 9250 -821 9400 -815
rect 9250 -855 9262 -821
rect 9296 -855 9354 -821
rect 9388 -855 9400 -821
rect 9250 -861 9400 -855
rect 9526 -821 9676 -815
rect 9526 -855 9538 -821
rect 9572 -855 9630 -821
rect 9664 -855 9676 -821
rect 9526 -861 9676 -855
rect 9802 -821 9952 -815
rect 9802 -855 9814 -821
rect 9848 -855 9906 -821
rect 9940 -855 9952 -821
rect 9802 -861 9952 -855
rect 10078 -821 10228 -815
rect 10078 -855 10090 -821
rect 10124 -855 10182 -821
rect 10216 -855 10228 -821
rect 10078 -861 10228 -855
rect 10354 -821 10504 -815
rect 10354 -855 10366 -821
rect 10400 -855 10458 -821
rect 10492 -855 10504 -821
rect 10354 -861 10504 -855
rect 10630 -821 10780 -815
rect 10630 -855 10642 -821
rect 10676 -855 10734 -821
rect 10768 -855 10780 -821
rect 10630 -861 10780 -855
rect 10906 -821 11056 -815
rect 10906 -855 10918 -821
rect 10952 -855 11010 -821
rect 11044 -855 11056 -821
rect 10906 -861 11056 -855
rect 11182 -821 11332 -815
rect 11182 -855 11194 -821
rect 11228 -855 11286 -821
rect 11320 -855 11332 -821
rect 11182 -861 11332 -855
rect 11550 -821 11700 -815
rect 11550 -855 11562 -821
rect 11596 -855 11654 -821
rect 11688 -855 11700 -821
rect 11550 -861 11700 -855
rect 11826 -821 11976 -815
rect 11826 -855 11838 -821
rect 11872 -855 11930 -821
rect 11964 -855 11976 -821
rect 11826 -861 11976 -855
rect 12102 -821 12252 -815
rect 12102 -855 12114 -821
rect 12148 -855 12206 -821
rect 12240 -855 12252 -821
rect 12102 -861 12252 -855
rect 12378 -821 12528 -815
rect 12378 -855 12390 -821
rect 12424 -855 12482 -821
rect 12516 -855 12528 -821
rect 12378 -861 12528 -855
rect 12654 -821 12804 -815
rect 12654 -855 12666 -821
rect 12700 -855 12758 -821
rect 12792 -855 12804 -821
rect 12654 -861 12804 -855
rect 12930 -821 13080 -815
rect 12930 -855 12942 -821
rect 12976 -855 13034 -821
rect 13068 -855 13080 -821
rect 12930 -861 13080 -855
rect 13206 -821 13356 -815
rect 13206 -855 13218 -821
rect 13252 -855 13310 -821
rect 13344 -855 13356 -821
rect 13206 -861 13356 -855
rect 2215 -974 2273 -940
rect 2215 -1026 2218 -974
rect 2270 -1026 2273 -974
rect 2215 -1060 2273 -1026
rect 4515 -974 4573 -940
rect 4515 -1026 4518 -974
rect 4570 -1026 4573 -974
rect 4515 -1060 4573 -1026
rect 6815 -974 6873 -940
rect 6815 -1026 6818 -974
rect 6870 -1026 6873 -974
rect 6815 -1060 6873 -1026
rect 9115 -974 9173 -940
rect 9115 -1026 9118 -974
rect 9170 -1026 9173 -974
rect 9115 -1060 9173 -1026
rect 11415 -974 11473 -940
rect 11415 -1026 11418 -974
rect 11470 -1026 11473 -974
rect 11415 -1060 11473 -1026
rect 522 -1118 2198 -1096
rect 522 -1170 594 -1118
rect 646 -1170 850 -1118
rect 902 -1170 2198 -1118
rect 522 -1192 2198 -1170
rect 2215 -1262 2273 -1228
rect 2215 -1314 2218 -1262
rect 2270 -1314 2273 -1262
rect 2215 -1348 2273 -1314
rect 4515 -1262 4573 -1228
rect 4515 -1314 4518 -1262
rect 4570 -1314 4573 -1262
rect 4515 -1348 4573 -1314
rect 6815 -1262 6873 -1228
rect 6815 -1314 6818 -1262
rect 6870 -1314 6873 -1262
rect 6815 -1348 6873 -1314
rect 9115 -1262 9173 -1228
rect 9115 -1314 9118 -1262
rect 9170 -1314 9173 -1262
rect 9115 -1348 9173 -1314
rect 2350 -1433 2500 -1427
rect 2350 -1467 2362 -1433
rect 2396 -1467 2454 -1433
rect 2488 -1467 2500 -1433
rect 2350 -1473 2500 -1467
rect 2626 -1433 2776 -1427
rect 2626 -1467 2638 -1433
rect 2672 -1467 2730 -1433
rect 2764 -1467 2776 -1433
rect 2626 -1473 2776 -1467
rect 2902 -1433 3052 -1427
rect 2902 -1467 2914 -1433
rect 2948 -1467 3006 -1433
rect 3040 -1467 3052 -1433
rect 2902 -1473 3052 -1467
rect 3178 -1433 3328 -1427
rect 3178 -1467 3190 -1433
rect 3224 -1467 3282 -1433
rect 3316 -1467 3328 -1433
rect 3178 -1473 3328 -1467
rect 3454 -1433 3604 -1427
rect 3454 -1467 3466 -1433
rect 3500 -1467 3558 -1433
rect 3592 -1467 3604 -1433
rect 3454 -1473 3604 -1467
rect 3730 -1433 3880 -1427
rect 3730 -1467 3742 -1433
rect 3776 -1467 3834 -1433
rect 3868 -1467 3880 -1433
rect 3730 -1473 3880 -1467
rect 4006 -1433 4156 -1427
rect 4006 -1467 4018 -1433
rect 4052 -1467 4110 -1433
rect 4144 -1467 4156 -1433
rect 4006 -1473 4156 -1467
rect 4282 -1433 4432 -1427
rect 4282 -1467 4294 -1433
rect 4328 -1467 4386 -1433
rect 4420 -1467 4432 -1433
rect 4282 -1473 4432 -1467
rect 4650 -1433 4800 -1427
rect 4650 -1467 4662 -1433
rect 4696 -1467 4754 -1433
rect 4788 -1467 4800 -1433
rect 4650 -1473 4800 -1467
rect 4926 -1433 5076 -1427
rect 4926 -1467 4938 -1433
rect 4972 -1467 5030 -1433
rect 5064 -1467 5076 -1433
rect 4926 -1473 5076 -1467
rect 5202 -1433 5352 -1427
rect 5202 -1467 5214 -1433
rect 5248 -1467 5306 -1433
rect 5340 -1467 5352 -1433
rect 5202 -1473 5352 -1467
rect 5478 -1433 5628 -1427
rect 5478 -1467 5490 -1433
rect 5524 -1467 5582 -1433
rect 5616 -1467 5628 -1433
rect 5478 -1473 5628 -1467
rect 5754 -1433 5904 -1427
rect 5754 -1467 5766 -1433
rect 5800 -1467 5858 -1433
rect 5892 -1467 5904 -1433
rect 5754 -1473 5904 -1467
rect 6030 -1433 6180 -1427
rect 6030 -1467 6042 -1433
rect 6076 -1467 6134 -1433
rect 6168 -1467 6180 -1433
rect 6030 -1473 6180 -1467
rect 6306 -1433 6456 -1427
rect 6306 -1467 6318 -1433
rect 6352 -1467 6410 -1433
rect 6444 -1467 6456 -1433
rect 6306 -1473 6456 -1467
rect 6582 -1433 6732 -1427
rect 6582 -1467 6594 -1433
rect 6628 -1467 6686 -1433
rect 6720 -1467 6732 -1433
rect 6582 -1473 6732 -1467
rect 6950 -1433 7100 -1427
rect 6950 -1467 6962 -1433
rect 6996 -1467 7054 -1433
rect 7088 -1467 7100 -1433
rect 6950 -1473 7100 -1467
rect 7226 -1433 7376 -1427
rect 7226 -1467 7238 -1433
rect 7272 -1467 7330 -1433
rect 7364 -1467 7376 -1433
rect 7226 -1473 7376 -1467
rect 7502 -1433 7652 -1427
rect 7502 -1467 7514 -1433
rect 7548 -1467 7606 -1433
rect 7640 -1467 7652 -1433
rect 7502 -1473 7652 -1467
rect 7778 -1433 7928 -1427
rect 7778 -1467 7790 -1433
rect 7824 -1467 7882 -1433
rect 7916 -1467 7928 -1433
rect 7778 -1473 7928 -1467
rect 8054 -1433 8204 -1427
rect 8054 -1467 8066 -1433
rect 8100 -1467 8158 -1433
rect 8192 -1467 8204 -1433
rect 8054 -1473 8204 -1467
rect 8330 -1433 8480 -1427
rect 8330 -1467 8342 -1433
rect 8376 -1467 8434 -1433
rect 8468 -1467 8480 -1433
rect 8330 -1473 8480 -1467
rect 8606 -1433 8756 -1427
rect 8606 -1467 8618 -1433
rect 8652 -1467 8710 -1433
rect 8744 -1467 8756 -1433
rect 8606 -1473 8756 -1467
rect 8882 -1433 9032 -1427
rect 8882 -1467 8894 -1433
rect 8928 -1467 8986 -1433
rect 9020 -1467 9032 -1433
rect 8882 -1473 9032 -1467
rect 9250 -1433 9400 -1427
rect 9250 -1467 9262 -1433
rect 9296 -1467 9354 -1433
rect 9388 -1467 9400 -1433
rect 9250 -1473 9400 -1467
rect 2215 -1532 2273 -1498
rect 2215 -1584 2218 -1532
rect 2270 -1584 2273 -1532
rect 2215 -1608 2273 -1584
rect 4515 -1532 4573 -1498
rect 4515 -1584 4518 -1532
rect 4570 -1584 4573 -1532
rect 4515 -1608 4573 -1584
rect 6815 -1532 6873 -1498
rect 6815 -1584 6818 -1532
rect 6870 -1584 6873 -1532
rect 6815 -1608 6873 -1584
rect 9115 -1532 9173 -1498
rect 9115 -1584 9118 -1532
rect 9170 -1584 9173 -1532
rect 9115 -1608 9173 -1584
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
rect 6818 -710 6870 -704
rect 6818 -744 6827 -710
rect 6827 -744 6861 -710
rect 6861 -744 6870 -710
rect 6818 -756 6870 -744
rect 9118 -710 9170 -704
rect 9118 -744 9127 -710
rect 9127 -744 9161 -710
rect 9161 -744 9170 -710
rect 9118 -756 9170 -744
rect 11418 -710 11470 -704
rect 11418 -744 11427 -710
rect 11427 -744 11461 -710
rect 11461 -744 11470 -710
rect 11418 -756 11470 -744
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
rect 6818 -980 6870 -974
rect 6818 -1014 6827 -980
rect 6827 -1014 6861 -980
rect 6861 -1014 6870 -980
rect 6818 -1026 6870 -1014
rect 9118 -980 9170 -974
rect 9118 -1014 9127 -980
rect 9127 -1014 9161 -980
rect 9161 -1014 9170 -980
rect 9118 -1026 9170 -1014
rect 11418 -980 11470 -974
rect 11418 -1014 11427 -980
rect 11427 -1014 11461 -980
rect 11461 -1014 11470 -980
rect 11418 -1026 11470 -1014
rect 594 -1170 646 -1118
rect 850 -1170 902 -1118
rect 2218 -1274 2270 -1262
rect 2218 -1308 2227 -1274
rect 2227 -1308 2261 -1274
rect 2261 -1308 2270 -1274
rect 2218 -1314 2270 -1308
rect 4518 -1274 4570 -1262
rect 4518 -1308 4527 -1274
rect 4527 -1308 4561 -1274
rect 4561 -1308 4570 -1274
rect 4518 -1314 4570 -1308
rect 6818 -1274 6870 -1262
rect 6818 -1308 6827 -1274
rect 6827 -1308 6861 -1274
rect 6861 -1308 6870 -1274
rect 6818 -1314 6870 -1308
rect 9118 -1274 9170 -1262
rect 9118 -1308 9127 -1274
rect 9127 -1308 9161 -1274
rect 9161 -1308 9170 -1274
rect 9118 -1314 9170 -1308
rect 2218 -1544 2270 -1532
rect 2218 -1578 2227 -1544
rect 2227 -1578 2261 -1544
rect 2261 -1578 2270 -1544
rect 2218 -1584 2270 -1578
rect 4518 -1544 4570 -1532
rect 4518 -1578 4527 -1544
rect 4527 -1578 4561 -1544
rect 4561 -1578 4570 -1544
rect 4518 -1584 4570 -1578
rect 6818 -1544 6870 -1532
rect 6818 -1578 6827 -1544
rect 6827 -1578 6861 -1544
rect 6861 -1578 6870 -1544
rect 6818 -1584 6870 -1578
rect 9118 -1544 9170 -1532
rect 9118 -1578 9127 -1544
rect 9127 -1578 9161 -1544
rect 9161 -1578 9170 -1544
rect 9118 -1584 9170 -1578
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
rect 132 -702 11482 -700
rect 132 -758 144 -702
rect 200 -704 11482 -702
rect 200 -756 2218 -704
rect 2270 -756 4518 -704
rect 4570 -756 6818 -704
rect 6870 -756 9118 -704
rect 9170 -756 11418 -704
rect 11470 -756 11482 -704
rect 200 -758 11482 -756
rect 132 -760 11482 -758
rect 4 -972 11482 -970
rect 4 -1028 16 -972
rect 72 -974 11482 -972
rect 72 -1026 2218 -974
rect 2270 -1026 4518 -974
rect 4570 -1026 6818 -974
rect 6870 -1026 9118 -974
rect 9170 -1026 11418 -974
rect 11470 -1026 11482 -974
rect 72 -1028 11482 -1026
rect 4 -1030 11482 -1028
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
rect 4 -1260 9550 -1258
rect 4 -1316 16 -1260
rect 72 -1262 9550 -1260
rect 72 -1314 2218 -1262
rect 2270 -1314 4518 -1262
rect 4570 -1314 6818 -1262
rect 6870 -1314 9118 -1262
rect 9170 -1314 9550 -1262
rect 72 -1316 9550 -1314
rect 4 -1318 9550 -1316
rect 132 -1530 9550 -1528
rect 132 -1586 144 -1530
rect 200 -1532 9550 -1530
rect 200 -1584 2218 -1532
rect 2270 -1584 4518 -1532
rect 4570 -1584 6818 -1532
rect 6870 -1584 9118 -1532
rect 9170 -1584 9550 -1532
rect 200 -1586 9550 -1584
rect 132 -1588 9550 -1586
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
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_16
timestamp 0
transform 1 0 6890 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_17
timestamp 0
transform 1 0 7166 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_18
timestamp 0
transform 1 0 7442 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_19
timestamp 0
transform 1 0 7718 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_20
timestamp 0
transform 1 0 7994 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_21
timestamp 0
transform 1 0 8270 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_22
timestamp 0
transform 1 0 8546 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_23
timestamp 0
transform 1 0 8822 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_24
timestamp 0
transform 1 0 9190 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_25
timestamp 0
transform 1 0 9466 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_26
timestamp 0
transform 1 0 9742 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_27
timestamp 0
transform 1 0 10018 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_28
timestamp 0
transform 1 0 10294 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_29
timestamp 0
transform 1 0 10570 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_30
timestamp 0
transform 1 0 10846 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_31
timestamp 0
transform 1 0 11122 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_32
timestamp 0
transform 1 0 11490 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_33
timestamp 0
transform 1 0 11766 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_34
timestamp 0
transform 1 0 12042 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_35
timestamp 0
transform 1 0 12318 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_36
timestamp 0
transform 1 0 12594 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_37
timestamp 0
transform 1 0 12870 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_38
timestamp 0
transform 1 0 13146 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_39
timestamp 0
transform 1 0 2290 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_40
timestamp 0
transform 1 0 2566 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_41
timestamp 0
transform 1 0 2842 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_42
timestamp 0
transform 1 0 3118 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_43
timestamp 0
transform 1 0 3394 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_44
timestamp 0
transform 1 0 3670 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_45
timestamp 0
transform 1 0 3946 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_46
timestamp 0
transform 1 0 4222 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_47
timestamp 0
transform 1 0 4590 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_48
timestamp 0
transform 1 0 4866 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_49
timestamp 0
transform 1 0 5142 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_50
timestamp 0
transform 1 0 5418 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_51
timestamp 0
transform 1 0 5694 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_52
timestamp 0
transform 1 0 5970 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_53
timestamp 0
transform 1 0 6246 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_54
timestamp 0
transform 1 0 6522 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_55
timestamp 0
transform 1 0 6890 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_56
timestamp 0
transform 1 0 7166 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_57
timestamp 0
transform 1 0 7442 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_58
timestamp 0
transform 1 0 7718 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_59
timestamp 0
transform 1 0 7994 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_60
timestamp 0
transform 1 0 8270 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_61
timestamp 0
transform 1 0 8546 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_62
timestamp 0
transform 1 0 8822 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_63
timestamp 0
transform 1 0 9190 0 1 -1688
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
transform 1 0 6798 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_3
timestamp 0
transform 1 0 9098 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_4
timestamp 0
transform 1 0 11398 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_5
timestamp 0
transform 1 0 2198 0 1 -1688
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_6
timestamp 0
transform 1 0 4498 0 1 -1688
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_7
timestamp 0
transform 1 0 6798 0 1 -1688
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_8
timestamp 0
transform 1 0 9098 0 1 -1688
box -38 -48 130 592
use tubias_ota  tubias_ota_0
timestamp 0
transform 1 0 9466 0 1 -1688
box -38 -48 1510 592
use tubias_pair  tubias_pair_0
timestamp 0
transform 1 0 0 0 1 0
box 0 -80 13540 42010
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
rlabel locali 9630 -1467 9664 -1433 0 INP
port 7 nsew
rlabel locali 9906 -1467 9940 -1433 0 INN
port 8 nsew
rlabel locali 10826 -1399 10860 -1365 0 OUT
port 9 nsew
<< end >>
