magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -1260 -1260 14800 44459
rect -1256 -2434 14788 -1260
rect -1250 -2452 14788 -2434
rect -1250 -2996 13960 -2452
rect -1250 -3028 3642 -2996
<< locali >>
rect 12550 -1399 12584 -1365
rect 11354 -1467 11388 -1433
rect 11630 -1467 11664 -1433
<< viali >>
rect 3123 -744 3157 -710
rect 5423 -744 5457 -710
rect 7723 -744 7757 -710
rect 10023 -744 10057 -710
rect 12323 -744 12357 -710
rect 3258 -855 3292 -821
rect 3350 -855 3384 -821
rect 3534 -855 3568 -821
rect 3626 -855 3660 -821
rect 3810 -855 3844 -821
rect 3902 -855 3936 -821
rect 4086 -855 4120 -821
rect 4178 -855 4212 -821
rect 4362 -855 4396 -821
rect 4454 -855 4488 -821
rect 4638 -855 4672 -821
rect 4730 -855 4764 -821
rect 4914 -855 4948 -821
rect 5006 -855 5040 -821
rect 5190 -855 5224 -821
rect 5282 -855 5316 -821
rect 5558 -855 5592 -821
rect 5650 -855 5684 -821
rect 5834 -855 5868 -821
rect 5926 -855 5960 -821
rect 6110 -855 6144 -821
rect 6202 -855 6236 -821
rect 6386 -855 6420 -821
rect 6478 -855 6512 -821
rect 6662 -855 6696 -821
rect 6754 -855 6788 -821
rect 6938 -855 6972 -821
rect 7030 -855 7064 -821
rect 7214 -855 7248 -821
rect 7306 -855 7340 -821
rect 7490 -855 7524 -821
rect 7582 -855 7616 -821
rect 7858 -855 7892 -821
rect 7950 -855 7984 -821
rect 8134 -855 8168 -821
rect 8226 -855 8260 -821
rect 8410 -855 8444 -821
rect 8502 -855 8536 -821
rect 8686 -855 8720 -821
rect 8778 -855 8812 -821
rect 8962 -855 8996 -821
rect 9054 -855 9088 -821
rect 9238 -855 9272 -821
rect 9330 -855 9364 -821
rect 9514 -855 9548 -821
rect 9606 -855 9640 -821
rect 9790 -855 9824 -821
rect 9882 -855 9916 -821
rect 10158 -855 10192 -821
rect 10250 -855 10284 -821
rect 10434 -855 10468 -821
rect 10526 -855 10560 -821
rect 10710 -855 10744 -821
rect 10802 -855 10836 -821
rect 10986 -855 11020 -821
rect 11078 -855 11112 -821
rect 11262 -855 11296 -821
rect 11354 -855 11388 -821
rect 11538 -855 11572 -821
rect 11630 -855 11664 -821
rect 11814 -855 11848 -821
rect 11906 -855 11940 -821
rect 12090 -855 12124 -821
rect 12182 -855 12216 -821
rect 12458 -855 12492 -821
rect 12550 -855 12584 -821
rect 12734 -855 12768 -821
rect 12826 -855 12860 -821
rect 13010 -855 13044 -821
rect 13102 -855 13136 -821
rect 13286 -855 13320 -821
rect 13378 -855 13412 -821
rect 3123 -1014 3157 -980
rect 5423 -1014 5457 -980
rect 7723 -1014 7757 -980
rect 10023 -1014 10057 -980
rect 12323 -1014 12357 -980
rect 3123 -1308 3157 -1274
rect 5423 -1308 5457 -1274
rect 7723 -1308 7757 -1274
rect 10023 -1308 10057 -1274
rect 3258 -1467 3292 -1433
rect 3350 -1467 3384 -1433
rect 3534 -1467 3568 -1433
rect 3626 -1467 3660 -1433
rect 3810 -1467 3844 -1433
rect 3902 -1467 3936 -1433
rect 4086 -1467 4120 -1433
rect 4178 -1467 4212 -1433
rect 4362 -1467 4396 -1433
rect 4454 -1467 4488 -1433
rect 4638 -1467 4672 -1433
rect 4730 -1467 4764 -1433
rect 4914 -1467 4948 -1433
rect 5006 -1467 5040 -1433
rect 5190 -1467 5224 -1433
rect 5282 -1467 5316 -1433
rect 5558 -1467 5592 -1433
rect 5650 -1467 5684 -1433
rect 5834 -1467 5868 -1433
rect 5926 -1467 5960 -1433
rect 6110 -1467 6144 -1433
rect 6202 -1467 6236 -1433
rect 6386 -1467 6420 -1433
rect 6478 -1467 6512 -1433
rect 6662 -1467 6696 -1433
rect 6754 -1467 6788 -1433
rect 6938 -1467 6972 -1433
rect 7030 -1467 7064 -1433
rect 7214 -1467 7248 -1433
rect 7306 -1467 7340 -1433
rect 7490 -1467 7524 -1433
rect 7582 -1467 7616 -1433
rect 7858 -1467 7892 -1433
rect 7950 -1467 7984 -1433
rect 8134 -1467 8168 -1433
rect 8226 -1467 8260 -1433
rect 8410 -1467 8444 -1433
rect 8502 -1467 8536 -1433
rect 8686 -1467 8720 -1433
rect 8778 -1467 8812 -1433
rect 8962 -1467 8996 -1433
rect 9054 -1467 9088 -1433
rect 9238 -1467 9272 -1433
rect 9330 -1467 9364 -1433
rect 9514 -1467 9548 -1433
rect 9606 -1467 9640 -1433
rect 9790 -1467 9824 -1433
rect 9882 -1467 9916 -1433
rect 10158 -1467 10192 -1433
rect 10250 -1467 10284 -1433
rect 10434 -1467 10468 -1433
rect 10526 -1467 10560 -1433
rect 10710 -1467 10744 -1433
rect 10802 -1467 10836 -1433
rect 10986 -1467 11020 -1433
rect 11078 -1467 11112 -1433
rect 3123 -1578 3157 -1544
rect 5423 -1578 5457 -1544
rect 7723 -1578 7757 -1544
rect 10023 -1578 10057 -1544
<< metal1 >>
rect 1930 -574 3094 -552
rect 1930 -626 2002 -574
rect 2054 -626 3094 -574
rect 1930 -648 3094 -626
rect 3111 -704 3169 -680
rect 3111 -756 3114 -704
rect 3166 -756 3169 -704
rect 3111 -790 3169 -756
rect 5411 -704 5469 -680
rect 5411 -756 5414 -704
rect 5466 -756 5469 -704
rect 5411 -790 5469 -756
rect 7711 -704 7769 -680
rect 7711 -756 7714 -704
rect 7766 -756 7769 -704
rect 7711 -790 7769 -756
rect 10011 -704 10069 -680
rect 10011 -756 10014 -704
rect 10066 -756 10069 -704
rect 10011 -790 10069 -756
rect 12311 -704 12369 -680
rect 12311 -756 12314 -704
rect 12366 -756 12369 -704
rect 12311 -790 12369 -756
rect 3246 -821 3396 -815
rect 3246 -855 3258 -821
rect 3292 -855 3350 -821
rect 3384 -855 3396 -821
rect 3246 -861 3396 -855
rect 3522 -821 3672 -815
rect 3522 -855 3534 -821
rect 3568 -855 3626 -821
rect 3660 -855 3672 -821
rect 3522 -861 3672 -855
rect 3798 -821 3948 -815
rect 3798 -855 3810 -821
rect 3844 -855 3902 -821
rect 3936 -855 3948 -821
rect 3798 -861 3948 -855
rect 4074 -821 4224 -815
rect 4074 -855 4086 -821
rect 4120 -855 4178 -821
rect 4212 -855 4224 -821
rect 4074 -861 4224 -855
rect 4350 -821 4500 -815
rect 4350 -855 4362 -821
rect 4396 -855 4454 -821
rect 4488 -855 4500 -821
rect 4350 -861 4500 -855
rect 4626 -821 4776 -815
rect 4626 -855 4638 -821
rect 4672 -855 4730 -821
rect 4764 -855 4776 -821
rect 4626 -861 4776 -855
rect 4902 -821 5052 -815
rect 4902 -855 4914 -821
rect 4948 -855 5006 -821
rect 5040 -855 5052 -821
rect 4902 -861 5052 -855
rect 5178 -821 5328 -815
rect 5178 -855 5190 -821
rect 5224 -855 5282 -821
rect 5316 -855 5328 -821
rect 5178 -861 5328 -855
rect 5546 -821 5696 -815
rect 5546 -855 5558 -821
rect 5592 -855 5650 -821
rect 5684 -855 5696 -821
rect 5546 -861 5696 -855
rect 5822 -821 5972 -815
rect 5822 -855 5834 -821
rect 5868 -855 5926 -821
rect 5960 -855 5972 -821
rect 5822 -861 5972 -855
rect 6098 -821 6248 -815
rect 6098 -855 6110 -821
rect 6144 -855 6202 -821
rect 6236 -855 6248 -821
rect 6098 -861 6248 -855
rect 6374 -821 6524 -815
rect 6374 -855 6386 -821
rect 6420 -855 6478 -821
rect 6512 -855 6524 -821
rect 6374 -861 6524 -855
rect 6650 -821 6800 -815
rect 6650 -855 6662 -821
rect 6696 -855 6754 -821
rect 6788 -855 6800 -821
rect 6650 -861 6800 -855
rect 6926 -821 7076 -815
rect 6926 -855 6938 -821
rect 6972 -855 7030 -821
rect 7064 -855 7076 -821
rect 6926 -861 7076 -855
rect 7202 -821 7352 -815
rect 7202 -855 7214 -821
rect 7248 -855 7306 -821
rect 7340 -855 7352 -821
rect 7202 -861 7352 -855
rect 7478 -821 7628 -815
rect 7478 -855 7490 -821
rect 7524 -855 7582 -821
rect 7616 -855 7628 -821
rect 7478 -861 7628 -855
rect 7846 -821 7996 -815
rect 7846 -855 7858 -821
rect 7892 -855 7950 -821
rect 7984 -855 7996 -821
rect 7846 -861 7996 -855
rect 8122 -821 8272 -815
rect 8122 -855 8134 -821
rect 8168 -855 8226 -821
rect 8260 -855 8272 -821
rect 8122 -861 8272 -855
rect 8398 -821 8548 -815
rect 8398 -855 8410 -821
rect 8444 -855 8502 -821
rect 8536 -855 8548 -821
rect 8398 -861 8548 -855
rect 8674 -821 8824 -815
rect 8674 -855 8686 -821
rect 8720 -855 8778 -821
rect 8812 -855 8824 -821
rect 8674 -861 8824 -855
rect 8950 -821 9100 -815
rect 8950 -855 8962 -821
rect 8996 -855 9054 -821
rect 9088 -855 9100 -821
rect 8950 -861 9100 -855
rect 9226 -821 9376 -815
rect 9226 -855 9238 -821
rect 9272 -855 9330 -821
rect 9364 -855 9376 -821
rect 9226 -861 9376 -855
rect 9502 -821 9652 -815
rect 9502 -855 9514 -821
rect 9548 -855 9606 -821
rect 9640 -855 9652 -821
rect 9502 -861 9652 -855
rect 9778 -821 9928 -815
rect 9778 -855 9790 -821
rect 9824 -855 9882 -821
rect 9916 -855 9928 -821
rect 9778 -861 9928 -855
rect 10146 -821 10296 -815
rect 10146 -855 10158 -821
rect 10192 -855 10250 -821
rect 10284 -855 10296 -821
rect 10146 -861 10296 -855
rect 10422 -821 10572 -815
rect 10422 -855 10434 -821
rect 10468 -855 10526 -821
rect 10560 -855 10572 -821
rect 10422 -861 10572 -855
rect 10698 -821 10848 -815
rect 10698 -855 10710 -821
rect 10744 -855 10802 -821
rect 10836 -855 10848 -821
rect 10698 -861 10848 -855
rect 10974 -821 11124 -815
rect 10974 -855 10986 -821
rect 11020 -855 11078 -821
rect 11112 -855 11124 -821
rect 10974 -861 11124 -855
rect 11250 -821 11400 -815
rect 11250 -855 11262 -821
rect 11296 -855 11354 -821
rect 11388 -855 11400 -821
rect 11250 -861 11400 -855
rect 11526 -821 11676 -815
rect 11526 -855 11538 -821
rect 11572 -855 11630 -821
rect 11664 -855 11676 -821
rect 11526 -861 11676 -855
rect 11802 -821 11952 -815
rect 11802 -855 11814 -821
rect 11848 -855 11906 -821
rect 11940 -855 11952 -821
rect 11802 -861 11952 -855
rect 12078 -821 12228 -815
rect 12078 -855 12090 -821
rect 12124 -855 12182 -821
rect 12216 -855 12228 -821
rect 12078 -861 12228 -855
rect 12446 -821 12596 -815
rect 12446 -855 12458 -821
rect 12492 -855 12550 -821
rect 12584 -855 12596 -821
rect 12446 -861 12596 -855
rect 12722 -821 12872 -815
rect 12722 -855 12734 -821
rect 12768 -855 12826 -821
rect 12860 -855 12872 -821
rect 12722 -861 12872 -855
rect 12998 -821 13148 -815
rect 12998 -855 13010 -821
rect 13044 -855 13102 -821
rect 13136 -855 13148 -821
rect 12998 -861 13148 -855
rect 13274 -821 13424 -815
rect 13274 -855 13286 -821
rect 13320 -855 13378 -821
rect 13412 -855 13424 -821
rect 13274 -861 13424 -855
rect 3111 -974 3169 -940
rect 3111 -1026 3114 -974
rect 3166 -1026 3169 -974
rect 3111 -1060 3169 -1026
rect 5411 -974 5469 -940
rect 5411 -1026 5414 -974
rect 5466 -1026 5469 -974
rect 5411 -1060 5469 -1026
rect 7711 -974 7769 -940
rect 7711 -1026 7714 -974
rect 7766 -1026 7769 -974
rect 7711 -1060 7769 -1026
rect 10011 -974 10069 -940
rect 10011 -1026 10014 -974
rect 10066 -1026 10069 -974
rect 10011 -1060 10069 -1026
rect 12311 -974 12369 -940
rect 12311 -1026 12314 -974
rect 12366 -1026 12369 -974
rect 12311 -1060 12369 -1026
rect 10 -1118 3094 -1096
rect 10 -1170 82 -1118
rect 134 -1170 1746 -1118
rect 1798 -1170 3094 -1118
rect 10 -1192 3094 -1170
rect 3111 -1262 3169 -1228
rect 3111 -1314 3114 -1262
rect 3166 -1314 3169 -1262
rect 3111 -1348 3169 -1314
rect 5411 -1262 5469 -1228
rect 5411 -1314 5414 -1262
rect 5466 -1314 5469 -1262
rect 5411 -1348 5469 -1314
rect 7711 -1262 7769 -1228
rect 7711 -1314 7714 -1262
rect 7766 -1314 7769 -1262
rect 7711 -1348 7769 -1314
rect 10011 -1262 10069 -1228
rect 10011 -1314 10014 -1262
rect 10066 -1314 10069 -1262
rect 10011 -1348 10069 -1314
rect 3246 -1433 3396 -1427
rect 3246 -1467 3258 -1433
rect 3292 -1467 3350 -1433
rect 3384 -1467 3396 -1433
rect 3246 -1473 3396 -1467
rect 3522 -1433 3672 -1427
rect 3522 -1467 3534 -1433
rect 3568 -1467 3626 -1433
rect 3660 -1467 3672 -1433
rect 3522 -1473 3672 -1467
rect 3798 -1433 3948 -1427
rect 3798 -1467 3810 -1433
rect 3844 -1467 3902 -1433
rect 3936 -1467 3948 -1433
rect 3798 -1473 3948 -1467
rect 4074 -1433 4224 -1427
rect 4074 -1467 4086 -1433
rect 4120 -1467 4178 -1433
rect 4212 -1467 4224 -1433
rect 4074 -1473 4224 -1467
rect 4350 -1433 4500 -1427
rect 4350 -1467 4362 -1433
rect 4396 -1467 4454 -1433
rect 4488 -1467 4500 -1433
rect 4350 -1473 4500 -1467
rect 4626 -1433 4776 -1427
rect 4626 -1467 4638 -1433
rect 4672 -1467 4730 -1433
rect 4764 -1467 4776 -1433
rect 4626 -1473 4776 -1467
rect 4902 -1433 5052 -1427
rect 4902 -1467 4914 -1433
rect 4948 -1467 5006 -1433
rect 5040 -1467 5052 -1433
rect 4902 -1473 5052 -1467
rect 5178 -1433 5328 -1427
rect 5178 -1467 5190 -1433
rect 5224 -1467 5282 -1433
rect 5316 -1467 5328 -1433
rect 5178 -1473 5328 -1467
rect 5546 -1433 5696 -1427
rect 5546 -1467 5558 -1433
rect 5592 -1467 5650 -1433
rect 5684 -1467 5696 -1433
rect 5546 -1473 5696 -1467
rect 5822 -1433 5972 -1427
rect 5822 -1467 5834 -1433
rect 5868 -1467 5926 -1433
rect 5960 -1467 5972 -1433
rect 5822 -1473 5972 -1467
rect 6098 -1433 6248 -1427
rect 6098 -1467 6110 -1433
rect 6144 -1467 6202 -1433
rect 6236 -1467 6248 -1433
rect 6098 -1473 6248 -1467
rect 6374 -1433 6524 -1427
rect 6374 -1467 6386 -1433
rect 6420 -1467 6478 -1433
rect 6512 -1467 6524 -1433
rect 6374 -1473 6524 -1467
rect 6650 -1433 6800 -1427
rect 6650 -1467 6662 -1433
rect 6696 -1467 6754 -1433
rect 6788 -1467 6800 -1433
rect 6650 -1473 6800 -1467
rect 6926 -1433 7076 -1427
rect 6926 -1467 6938 -1433
rect 6972 -1467 7030 -1433
rect 7064 -1467 7076 -1433
rect 6926 -1473 7076 -1467
rect 7202 -1433 7352 -1427
rect 7202 -1467 7214 -1433
rect 7248 -1467 7306 -1433
rect 7340 -1467 7352 -1433
rect 7202 -1473 7352 -1467
rect 7478 -1433 7628 -1427
rect 7478 -1467 7490 -1433
rect 7524 -1467 7582 -1433
rect 7616 -1467 7628 -1433
rect 7478 -1473 7628 -1467
rect 7846 -1433 7996 -1427
rect 7846 -1467 7858 -1433
rect 7892 -1467 7950 -1433
rect 7984 -1467 7996 -1433
rect 7846 -1473 7996 -1467
rect 8122 -1433 8272 -1427
rect 8122 -1467 8134 -1433
rect 8168 -1467 8226 -1433
rect 8260 -1467 8272 -1433
rect 8122 -1473 8272 -1467
rect 8398 -1433 8548 -1427
rect 8398 -1467 8410 -1433
rect 8444 -1467 8502 -1433
rect 8536 -1467 8548 -1433
rect 8398 -1473 8548 -1467
rect 8674 -1433 8824 -1427
rect 8674 -1467 8686 -1433
rect 8720 -1467 8778 -1433
rect 8812 -1467 8824 -1433
rect 8674 -1473 8824 -1467
rect 8950 -1433 9100 -1427
rect 8950 -1467 8962 -1433
rect 8996 -1467 9054 -1433
rect 9088 -1467 9100 -1433
rect 8950 -1473 9100 -1467
rect 9226 -1433 9376 -1427
rect 9226 -1467 9238 -1433
rect 9272 -1467 9330 -1433
rect 9364 -1467 9376 -1433
rect 9226 -1473 9376 -1467
rect 9502 -1433 9652 -1427
rect 9502 -1467 9514 -1433
rect 9548 -1467 9606 -1433
rect 9640 -1467 9652 -1433
rect 9502 -1473 9652 -1467
rect 9778 -1433 9928 -1427
rect 9778 -1467 9790 -1433
rect 9824 -1467 9882 -1433
rect 9916 -1467 9928 -1433
rect 9778 -1473 9928 -1467
rect 10146 -1433 10296 -1427
rect 10146 -1467 10158 -1433
rect 10192 -1467 10250 -1433
rect 10284 -1467 10296 -1433
rect 10146 -1473 10296 -1467
rect 10422 -1433 10572 -1427
rect 10422 -1467 10434 -1433
rect 10468 -1467 10526 -1433
rect 10560 -1467 10572 -1433
rect 10422 -1473 10572 -1467
rect 10698 -1433 10848 -1427
rect 10698 -1467 10710 -1433
rect 10744 -1467 10802 -1433
rect 10836 -1467 10848 -1433
rect 10698 -1473 10848 -1467
rect 10974 -1433 11124 -1427
rect 10974 -1467 10986 -1433
rect 11020 -1467 11078 -1433
rect 11112 -1467 11124 -1433
rect 10974 -1473 11124 -1467
rect 3111 -1532 3169 -1498
rect 3111 -1584 3114 -1532
rect 3166 -1584 3169 -1532
rect 3111 -1608 3169 -1584
rect 5411 -1532 5469 -1498
rect 5411 -1584 5414 -1532
rect 5466 -1584 5469 -1532
rect 5411 -1608 5469 -1584
rect 7711 -1532 7769 -1498
rect 7711 -1584 7714 -1532
rect 7766 -1584 7769 -1532
rect 7711 -1608 7769 -1584
rect 10011 -1532 10069 -1498
rect 10011 -1584 10014 -1532
rect 10066 -1584 10069 -1532
rect 10011 -1608 10069 -1584
rect 1930 -1662 3094 -1640
rect 1930 -1714 2002 -1662
rect 2054 -1714 2386 -1662
rect 2438 -1714 3094 -1662
rect 1930 -1736 3094 -1714
<< via1 >>
rect 2002 -626 2054 -574
rect 3114 -710 3166 -704
rect 3114 -744 3123 -710
rect 3123 -744 3157 -710
rect 3157 -744 3166 -710
rect 3114 -756 3166 -744
rect 5414 -710 5466 -704
rect 5414 -744 5423 -710
rect 5423 -744 5457 -710
rect 5457 -744 5466 -710
rect 5414 -756 5466 -744
rect 7714 -710 7766 -704
rect 7714 -744 7723 -710
rect 7723 -744 7757 -710
rect 7757 -744 7766 -710
rect 7714 -756 7766 -744
rect 10014 -710 10066 -704
rect 10014 -744 10023 -710
rect 10023 -744 10057 -710
rect 10057 -744 10066 -710
rect 10014 -756 10066 -744
rect 12314 -710 12366 -704
rect 12314 -744 12323 -710
rect 12323 -744 12357 -710
rect 12357 -744 12366 -710
rect 12314 -756 12366 -744
rect 3114 -980 3166 -974
rect 3114 -1014 3123 -980
rect 3123 -1014 3157 -980
rect 3157 -1014 3166 -980
rect 3114 -1026 3166 -1014
rect 5414 -980 5466 -974
rect 5414 -1014 5423 -980
rect 5423 -1014 5457 -980
rect 5457 -1014 5466 -980
rect 5414 -1026 5466 -1014
rect 7714 -980 7766 -974
rect 7714 -1014 7723 -980
rect 7723 -1014 7757 -980
rect 7757 -1014 7766 -980
rect 7714 -1026 7766 -1014
rect 10014 -980 10066 -974
rect 10014 -1014 10023 -980
rect 10023 -1014 10057 -980
rect 10057 -1014 10066 -980
rect 10014 -1026 10066 -1014
rect 12314 -980 12366 -974
rect 12314 -1014 12323 -980
rect 12323 -1014 12357 -980
rect 12357 -1014 12366 -980
rect 12314 -1026 12366 -1014
rect 82 -1170 134 -1118
rect 1746 -1170 1798 -1118
rect 3114 -1274 3166 -1262
rect 3114 -1308 3123 -1274
rect 3123 -1308 3157 -1274
rect 3157 -1308 3166 -1274
rect 3114 -1314 3166 -1308
rect 5414 -1274 5466 -1262
rect 5414 -1308 5423 -1274
rect 5423 -1308 5457 -1274
rect 5457 -1308 5466 -1274
rect 5414 -1314 5466 -1308
rect 7714 -1274 7766 -1262
rect 7714 -1308 7723 -1274
rect 7723 -1308 7757 -1274
rect 7757 -1308 7766 -1274
rect 7714 -1314 7766 -1308
rect 10014 -1274 10066 -1262
rect 10014 -1308 10023 -1274
rect 10023 -1308 10057 -1274
rect 10057 -1308 10066 -1274
rect 10014 -1314 10066 -1308
rect 3114 -1544 3166 -1532
rect 3114 -1578 3123 -1544
rect 3123 -1578 3157 -1544
rect 3157 -1578 3166 -1544
rect 3114 -1584 3166 -1578
rect 5414 -1544 5466 -1532
rect 5414 -1578 5423 -1544
rect 5423 -1578 5457 -1544
rect 5457 -1578 5466 -1544
rect 5414 -1584 5466 -1578
rect 7714 -1544 7766 -1532
rect 7714 -1578 7723 -1544
rect 7723 -1578 7757 -1544
rect 7757 -1578 7766 -1544
rect 7714 -1584 7766 -1578
rect 10014 -1544 10066 -1532
rect 10014 -1578 10023 -1544
rect 10023 -1578 10057 -1544
rect 10057 -1578 10066 -1544
rect 10014 -1584 10066 -1578
rect 2002 -1714 2054 -1662
rect 2386 -1714 2438 -1662
<< metal2 >>
rect 1924 -572 2066 -570
rect 1924 -628 1936 -572
rect 1992 -574 2066 -572
rect 1992 -626 2002 -574
rect 2054 -626 2066 -574
rect 1992 -628 2066 -626
rect 1924 -630 2066 -628
rect 260 -702 12378 -700
rect 260 -758 272 -702
rect 328 -704 12378 -702
rect 328 -756 3114 -704
rect 3166 -756 5414 -704
rect 5466 -756 7714 -704
rect 7766 -756 10014 -704
rect 10066 -756 12314 -704
rect 12366 -756 12378 -704
rect 328 -758 12378 -756
rect 260 -760 12378 -758
rect 516 -972 12378 -970
rect 516 -1028 528 -972
rect 584 -974 12378 -972
rect 584 -1026 3114 -974
rect 3166 -1026 5414 -974
rect 5466 -1026 7714 -974
rect 7766 -1026 10014 -974
rect 10066 -1026 12314 -974
rect 12366 -1026 12378 -974
rect 584 -1028 12378 -1026
rect 516 -1030 12378 -1028
rect 4 -1116 146 -1114
rect 4 -1172 16 -1116
rect 72 -1118 146 -1116
rect 72 -1170 82 -1118
rect 134 -1170 146 -1118
rect 72 -1172 146 -1170
rect 4 -1174 146 -1172
rect 1668 -1116 1810 -1114
rect 1668 -1172 1680 -1116
rect 1736 -1118 1810 -1116
rect 1736 -1170 1746 -1118
rect 1798 -1170 1810 -1118
rect 1736 -1172 1810 -1170
rect 1668 -1174 1810 -1172
rect 516 -1260 11274 -1258
rect 516 -1316 528 -1260
rect 584 -1262 11274 -1260
rect 584 -1314 3114 -1262
rect 3166 -1314 5414 -1262
rect 5466 -1314 7714 -1262
rect 7766 -1314 10014 -1262
rect 10066 -1314 11274 -1262
rect 584 -1316 11274 -1314
rect 516 -1318 11274 -1316
rect 260 -1530 11274 -1528
rect 260 -1586 272 -1530
rect 328 -1532 11274 -1530
rect 328 -1584 3114 -1532
rect 3166 -1584 5414 -1532
rect 5466 -1584 7714 -1532
rect 7766 -1584 10014 -1532
rect 10066 -1584 11274 -1532
rect 328 -1586 11274 -1584
rect 260 -1588 11274 -1586
rect 1924 -1660 2066 -1658
rect 1924 -1716 1936 -1660
rect 1992 -1662 2066 -1660
rect 1992 -1714 2002 -1662
rect 2054 -1714 2066 -1662
rect 1992 -1716 2066 -1714
rect 1924 -1718 2066 -1716
rect 2308 -1660 2450 -1658
rect 2308 -1716 2320 -1660
rect 2376 -1662 2450 -1660
rect 2376 -1714 2386 -1662
rect 2438 -1714 2450 -1662
rect 2376 -1716 2450 -1714
rect 2308 -1718 2450 -1716
<< via2 >>
rect 1936 -628 1992 -572
rect 272 -758 328 -702
rect 528 -1028 584 -972
rect 16 -1172 72 -1116
rect 1680 -1172 1736 -1116
rect 528 -1316 584 -1260
rect 272 -1586 328 -1530
rect 1936 -1716 1992 -1660
rect 2320 -1716 2376 -1660
<< metal3 >>
rect 266 68 334 136
rect 394 68 462 136
rect 522 68 590 136
rect 906 68 974 136
rect 1674 68 1742 136
rect 1930 68 1998 136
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
rect 522 -972 590 0
rect 522 -1028 528 -972
rect 584 -1028 590 -972
rect 522 -1260 590 -1028
rect 522 -1316 528 -1260
rect 584 -1316 590 -1260
rect 522 -1768 590 -1316
rect 1674 -1116 1742 0
rect 1674 -1172 1680 -1116
rect 1736 -1172 1742 -1116
rect 1674 -1768 1742 -1172
rect 1930 -572 1998 0
rect 1930 -628 1936 -572
rect 1992 -628 1998 -572
rect 1930 -1660 1998 -628
rect 1930 -1716 1936 -1660
rect 1992 -1716 1998 -1660
rect 1930 -1768 1998 -1716
rect 2314 -1660 2382 0
rect 2314 -1716 2320 -1660
rect 2376 -1716 2382 -1660
rect 2314 -1768 2382 -1716
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 3186 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_1
timestamp 0
transform 1 0 3462 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_2
timestamp 0
transform 1 0 3738 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_3
timestamp 0
transform 1 0 4014 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_4
timestamp 0
transform 1 0 4290 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_5
timestamp 0
transform 1 0 4566 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_6
timestamp 0
transform 1 0 4842 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_7
timestamp 0
transform 1 0 5118 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_8
timestamp 0
transform 1 0 5486 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_9
timestamp 0
transform 1 0 5762 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_10
timestamp 0
transform 1 0 6038 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_11
timestamp 0
transform 1 0 6314 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_12
timestamp 0
transform 1 0 6590 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_13
timestamp 0
transform 1 0 6866 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_14
timestamp 0
transform 1 0 7142 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_15
timestamp 0
transform 1 0 7418 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_16
timestamp 0
transform 1 0 7786 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_17
timestamp 0
transform 1 0 8062 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_18
timestamp 0
transform 1 0 8338 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_19
timestamp 0
transform 1 0 8614 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_20
timestamp 0
transform 1 0 8890 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_21
timestamp 0
transform 1 0 9166 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_22
timestamp 0
transform 1 0 9442 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_23
timestamp 0
transform 1 0 9718 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_24
timestamp 0
transform 1 0 10086 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_25
timestamp 0
transform 1 0 10362 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_26
timestamp 0
transform 1 0 10638 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_27
timestamp 0
transform 1 0 10914 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_28
timestamp 0
transform 1 0 11190 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_29
timestamp 0
transform 1 0 11466 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_30
timestamp 0
transform 1 0 11742 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_31
timestamp 0
transform 1 0 12018 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_32
timestamp 0
transform 1 0 12386 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_33
timestamp 0
transform 1 0 12662 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_34
timestamp 0
transform 1 0 12938 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_35
timestamp 0
transform 1 0 13214 0 -1 -600
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_36
timestamp 0
transform 1 0 3186 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_37
timestamp 0
transform 1 0 3462 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_38
timestamp 0
transform 1 0 3738 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_39
timestamp 0
transform 1 0 4014 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_40
timestamp 0
transform 1 0 4290 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_41
timestamp 0
transform 1 0 4566 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_42
timestamp 0
transform 1 0 4842 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_43
timestamp 0
transform 1 0 5118 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_44
timestamp 0
transform 1 0 5486 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_45
timestamp 0
transform 1 0 5762 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_46
timestamp 0
transform 1 0 6038 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_47
timestamp 0
transform 1 0 6314 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_48
timestamp 0
transform 1 0 6590 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_49
timestamp 0
transform 1 0 6866 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_50
timestamp 0
transform 1 0 7142 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_51
timestamp 0
transform 1 0 7418 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_52
timestamp 0
transform 1 0 7786 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_53
timestamp 0
transform 1 0 8062 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_54
timestamp 0
transform 1 0 8338 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_55
timestamp 0
transform 1 0 8614 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_56
timestamp 0
transform 1 0 8890 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_57
timestamp 0
transform 1 0 9166 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_58
timestamp 0
transform 1 0 9442 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_59
timestamp 0
transform 1 0 9718 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_60
timestamp 0
transform 1 0 10086 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_61
timestamp 0
transform 1 0 10362 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_62
timestamp 0
transform 1 0 10638 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__inv_1  sky130_fd_sc_hd__inv_1_63
timestamp 0
transform 1 0 10914 0 1 -1688
box -38 -48 314 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_0 $PDKPATH/libs.ref/sky130_fd_sc_hd/mag
timestamp 0
transform 1 0 3094 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_1
timestamp 0
transform 1 0 5394 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_2
timestamp 0
transform 1 0 7694 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_3
timestamp 0
transform 1 0 9994 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_4
timestamp 0
transform 1 0 12294 0 -1 -600
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_5
timestamp 0
transform 1 0 3094 0 1 -1688
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_6
timestamp 0
transform 1 0 5394 0 1 -1688
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_7
timestamp 0
transform 1 0 7694 0 1 -1688
box -38 -48 130 592
use sky130_fd_sc_hd__tap_1  sky130_fd_sc_hd__tap_1_8
timestamp 0
transform 1 0 9994 0 1 -1688
box -38 -48 130 592
use tubias_ota  tubias_ota_0
timestamp 0
transform 1 0 11190 0 1 -1688
box -38 -48 1510 592
use tubias_pair  tubias_pair_0
timestamp 0
transform 1 0 0 0 1 0
box 0 0 13540 43199
<< labels >>
rlabel metal3 522 68 590 136 0 VDD
port 1 nsew
rlabel metal3 266 68 334 136 0 VSS
port 2 nsew
rlabel metal3 394 68 462 136 0 IREF
port 3 nsew
rlabel metal3 906 68 974 136 0 VREF
port 4 nsew
rlabel metal3 1674 68 1742 136 0 VDDC
port 5 nsew
rlabel metal3 1930 68 1998 136 0 VSSC
port 6 nsew
rlabel locali 11354 -1467 11388 -1433 0 INP
port 7 nsew
rlabel locali 11630 -1467 11664 -1433 0 INN
port 8 nsew
rlabel locali 12550 -1399 12584 -1365 0 OUT
port 9 nsew
<< end >>
