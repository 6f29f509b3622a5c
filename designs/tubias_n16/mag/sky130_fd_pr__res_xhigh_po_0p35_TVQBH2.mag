magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -3536 -5834 3536 5834
<< pwell >>
rect -2276 -4574 2276 4574
<< psubdiff >>
rect -2240 4504 -2144 4538
rect 2144 4504 2240 4538
rect -2240 4442 -2206 4504
rect 2206 4442 2240 4504
rect -2240 -4504 -2206 -4442
rect 2206 -4504 2240 -4442
rect -2240 -4538 -2144 -4504
rect 2144 -4538 2240 -4504
<< psubdiffcont >>
rect -2144 4504 2144 4538
rect -2240 -4442 -2206 4442
rect 2206 -4442 2240 4442
rect -2144 -4538 2144 -4504
<< xpolycontact >>
rect -2110 3976 -2040 4408
rect -2110 -4408 -2040 -3976
rect -1944 3976 -1874 4408
rect -1944 -4408 -1874 -3976
rect -1778 3976 -1708 4408
rect -1778 -4408 -1708 -3976
rect -1612 3976 -1542 4408
rect -1612 -4408 -1542 -3976
rect -1446 3976 -1376 4408
rect -1446 -4408 -1376 -3976
rect -1280 3976 -1210 4408
rect -1280 -4408 -1210 -3976
rect -1114 3976 -1044 4408
rect -1114 -4408 -1044 -3976
rect -948 3976 -878 4408
rect -948 -4408 -878 -3976
rect -782 3976 -712 4408
rect -782 -4408 -712 -3976
rect -616 3976 -546 4408
rect -616 -4408 -546 -3976
rect -450 3976 -380 4408
rect -450 -4408 -380 -3976
rect -284 3976 -214 4408
rect -284 -4408 -214 -3976
rect -118 3976 -48 4408
rect -118 -4408 -48 -3976
rect 48 3976 118 4408
rect 48 -4408 118 -3976
rect 214 3976 284 4408
rect 214 -4408 284 -3976
rect 380 3976 450 4408
rect 380 -4408 450 -3976
rect 546 3976 616 4408
rect 546 -4408 616 -3976
rect 712 3976 782 4408
rect 712 -4408 782 -3976
rect 878 3976 948 4408
rect 878 -4408 948 -3976
rect 1044 3976 1114 4408
rect 1044 -4408 1114 -3976
rect 1210 3976 1280 4408
rect 1210 -4408 1280 -3976
rect 1376 3976 1446 4408
rect 1376 -4408 1446 -3976
rect 1542 3976 1612 4408
rect 1542 -4408 1612 -3976
rect 1708 3976 1778 4408
rect 1708 -4408 1778 -3976
rect 1874 3976 1944 4408
rect 1874 -4408 1944 -3976
rect 2040 3976 2110 4408
rect 2040 -4408 2110 -3976
<< xpolyres >>
rect -2110 -3976 -2040 3976
rect -1944 -3976 -1874 3976
rect -1778 -3976 -1708 3976
rect -1612 -3976 -1542 3976
rect -1446 -3976 -1376 3976
rect -1280 -3976 -1210 3976
rect -1114 -3976 -1044 3976
rect -948 -3976 -878 3976
rect -782 -3976 -712 3976
rect -616 -3976 -546 3976
rect -450 -3976 -380 3976
rect -284 -3976 -214 3976
rect -118 -3976 -48 3976
rect 48 -3976 118 3976
rect 214 -3976 284 3976
rect 380 -3976 450 3976
rect 546 -3976 616 3976
rect 712 -3976 782 3976
rect 878 -3976 948 3976
rect 1044 -3976 1114 3976
rect 1210 -3976 1280 3976
rect 1376 -3976 1446 3976
rect 1542 -3976 1612 3976
rect 1708 -3976 1778 3976
rect 1874 -3976 1944 3976
rect 2040 -3976 2110 3976
<< locali >>
rect -2240 4504 -2144 4538
rect 2144 4504 2240 4538
rect -2240 -4538 -2144 -4504
rect 2144 -4538 2240 -4504
<< viali >>
rect -2240 4442 -2206 4504
rect -2240 -4442 -2206 4442
rect 2206 4442 2240 4504
rect -2094 3993 -2056 4390
rect -1928 3993 -1890 4390
rect -1762 3993 -1724 4390
rect -1596 3993 -1558 4390
rect -1430 3993 -1392 4390
rect -1264 3993 -1226 4390
rect -1098 3993 -1060 4390
rect -932 3993 -894 4390
rect -766 3993 -728 4390
rect -600 3993 -562 4390
rect -434 3993 -396 4390
rect -268 3993 -230 4390
rect -102 3993 -64 4390
rect 64 3993 102 4390
rect 230 3993 268 4390
rect 396 3993 434 4390
rect 562 3993 600 4390
rect 728 3993 766 4390
rect 894 3993 932 4390
rect 1060 3993 1098 4390
rect 1226 3993 1264 4390
rect 1392 3993 1430 4390
rect 1558 3993 1596 4390
rect 1724 3993 1762 4390
rect 1890 3993 1928 4390
rect 2056 3993 2094 4390
rect -2094 -4390 -2056 -3993
rect -1928 -4390 -1890 -3993
rect -1762 -4390 -1724 -3993
rect -1596 -4390 -1558 -3993
rect -1430 -4390 -1392 -3993
rect -1264 -4390 -1226 -3993
rect -1098 -4390 -1060 -3993
rect -932 -4390 -894 -3993
rect -766 -4390 -728 -3993
rect -600 -4390 -562 -3993
rect -434 -4390 -396 -3993
rect -268 -4390 -230 -3993
rect -102 -4390 -64 -3993
rect 64 -4390 102 -3993
rect 230 -4390 268 -3993
rect 396 -4390 434 -3993
rect 562 -4390 600 -3993
rect 728 -4390 766 -3993
rect 894 -4390 932 -3993
rect 1060 -4390 1098 -3993
rect 1226 -4390 1264 -3993
rect 1392 -4390 1430 -3993
rect 1558 -4390 1596 -3993
rect 1724 -4390 1762 -3993
rect 1890 -4390 1928 -3993
rect 2056 -4390 2094 -3993
rect -2240 -4504 -2206 -4442
rect 2206 -4442 2240 4442
rect 2206 -4504 2240 -4442
<< metal1 >>
rect -2246 4504 -2200 4516
rect -2246 -4504 -2240 4504
rect -2206 -4504 -2200 4504
rect 2200 4504 2246 4516
rect -2100 4390 -2050 4402
rect -2100 3993 -2094 4390
rect -2056 3993 -2050 4390
rect -2100 3981 -2050 3993
rect -1934 4390 -1884 4402
rect -1934 3993 -1928 4390
rect -1890 3993 -1884 4390
rect -1934 3981 -1884 3993
rect -1768 4390 -1718 4402
rect -1768 3993 -1762 4390
rect -1724 3993 -1718 4390
rect -1768 3981 -1718 3993
rect -1602 4390 -1552 4402
rect -1602 3993 -1596 4390
rect -1558 3993 -1552 4390
rect -1602 3981 -1552 3993
rect -1436 4390 -1386 4402
rect -1436 3993 -1430 4390
rect -1392 3993 -1386 4390
rect -1436 3981 -1386 3993
rect -1270 4390 -1220 4402
rect -1270 3993 -1264 4390
rect -1226 3993 -1220 4390
rect -1270 3981 -1220 3993
rect -1104 4390 -1054 4402
rect -1104 3993 -1098 4390
rect -1060 3993 -1054 4390
rect -1104 3981 -1054 3993
rect -938 4390 -888 4402
rect -938 3993 -932 4390
rect -894 3993 -888 4390
rect -938 3981 -888 3993
rect -772 4390 -722 4402
rect -772 3993 -766 4390
rect -728 3993 -722 4390
rect -772 3981 -722 3993
rect -606 4390 -556 4402
rect -606 3993 -600 4390
rect -562 3993 -556 4390
rect -606 3981 -556 3993
rect -440 4390 -390 4402
rect -440 3993 -434 4390
rect -396 3993 -390 4390
rect -440 3981 -390 3993
rect -274 4390 -224 4402
rect -274 3993 -268 4390
rect -230 3993 -224 4390
rect -274 3981 -224 3993
rect -108 4390 -58 4402
rect -108 3993 -102 4390
rect -64 3993 -58 4390
rect -108 3981 -58 3993
rect 58 4390 108 4402
rect 58 3993 64 4390
rect 102 3993 108 4390
rect 58 3981 108 3993
rect 224 4390 274 4402
rect 224 3993 230 4390
rect 268 3993 274 4390
rect 224 3981 274 3993
rect 390 4390 440 4402
rect 390 3993 396 4390
rect 434 3993 440 4390
rect 390 3981 440 3993
rect 556 4390 606 4402
rect 556 3993 562 4390
rect 600 3993 606 4390
rect 556 3981 606 3993
rect 722 4390 772 4402
rect 722 3993 728 4390
rect 766 3993 772 4390
rect 722 3981 772 3993
rect 888 4390 938 4402
rect 888 3993 894 4390
rect 932 3993 938 4390
rect 888 3981 938 3993
rect 1054 4390 1104 4402
rect 1054 3993 1060 4390
rect 1098 3993 1104 4390
rect 1054 3981 1104 3993
rect 1220 4390 1270 4402
rect 1220 3993 1226 4390
rect 1264 3993 1270 4390
rect 1220 3981 1270 3993
rect 1386 4390 1436 4402
rect 1386 3993 1392 4390
rect 1430 3993 1436 4390
rect 1386 3981 1436 3993
rect 1552 4390 1602 4402
rect 1552 3993 1558 4390
rect 1596 3993 1602 4390
rect 1552 3981 1602 3993
rect 1718 4390 1768 4402
rect 1718 3993 1724 4390
rect 1762 3993 1768 4390
rect 1718 3981 1768 3993
rect 1884 4390 1934 4402
rect 1884 3993 1890 4390
rect 1928 3993 1934 4390
rect 1884 3981 1934 3993
rect 2050 4390 2100 4402
rect 2050 3993 2056 4390
rect 2094 3993 2100 4390
rect 2050 3981 2100 3993
rect -2100 -3993 -2050 -3981
rect -2100 -4390 -2094 -3993
rect -2056 -4390 -2050 -3993
rect -2100 -4402 -2050 -4390
rect -1934 -3993 -1884 -3981
rect -1934 -4390 -1928 -3993
rect -1890 -4390 -1884 -3993
rect -1934 -4402 -1884 -4390
rect -1768 -3993 -1718 -3981
rect -1768 -4390 -1762 -3993
rect -1724 -4390 -1718 -3993
rect -1768 -4402 -1718 -4390
rect -1602 -3993 -1552 -3981
rect -1602 -4390 -1596 -3993
rect -1558 -4390 -1552 -3993
rect -1602 -4402 -1552 -4390
rect -1436 -3993 -1386 -3981
rect -1436 -4390 -1430 -3993
rect -1392 -4390 -1386 -3993
rect -1436 -4402 -1386 -4390
rect -1270 -3993 -1220 -3981
rect -1270 -4390 -1264 -3993
rect -1226 -4390 -1220 -3993
rect -1270 -4402 -1220 -4390
rect -1104 -3993 -1054 -3981
rect -1104 -4390 -1098 -3993
rect -1060 -4390 -1054 -3993
rect -1104 -4402 -1054 -4390
rect -938 -3993 -888 -3981
rect -938 -4390 -932 -3993
rect -894 -4390 -888 -3993
rect -938 -4402 -888 -4390
rect -772 -3993 -722 -3981
rect -772 -4390 -766 -3993
rect -728 -4390 -722 -3993
rect -772 -4402 -722 -4390
rect -606 -3993 -556 -3981
rect -606 -4390 -600 -3993
rect -562 -4390 -556 -3993
rect -606 -4402 -556 -4390
rect -440 -3993 -390 -3981
rect -440 -4390 -434 -3993
rect -396 -4390 -390 -3993
rect -440 -4402 -390 -4390
rect -274 -3993 -224 -3981
rect -274 -4390 -268 -3993
rect -230 -4390 -224 -3993
rect -274 -4402 -224 -4390
rect -108 -3993 -58 -3981
rect -108 -4390 -102 -3993
rect -64 -4390 -58 -3993
rect -108 -4402 -58 -4390
rect 58 -3993 108 -3981
rect 58 -4390 64 -3993
rect 102 -4390 108 -3993
rect 58 -4402 108 -4390
rect 224 -3993 274 -3981
rect 224 -4390 230 -3993
rect 268 -4390 274 -3993
rect 224 -4402 274 -4390
rect 390 -3993 440 -3981
rect 390 -4390 396 -3993
rect 434 -4390 440 -3993
rect 390 -4402 440 -4390
rect 556 -3993 606 -3981
rect 556 -4390 562 -3993
rect 600 -4390 606 -3993
rect 556 -4402 606 -4390
rect 722 -3993 772 -3981
rect 722 -4390 728 -3993
rect 766 -4390 772 -3993
rect 722 -4402 772 -4390
rect 888 -3993 938 -3981
rect 888 -4390 894 -3993
rect 932 -4390 938 -3993
rect 888 -4402 938 -4390
rect 1054 -3993 1104 -3981
rect 1054 -4390 1060 -3993
rect 1098 -4390 1104 -3993
rect 1054 -4402 1104 -4390
rect 1220 -3993 1270 -3981
rect 1220 -4390 1226 -3993
rect 1264 -4390 1270 -3993
rect 1220 -4402 1270 -4390
rect 1386 -3993 1436 -3981
rect 1386 -4390 1392 -3993
rect 1430 -4390 1436 -3993
rect 1386 -4402 1436 -4390
rect 1552 -3993 1602 -3981
rect 1552 -4390 1558 -3993
rect 1596 -4390 1602 -3993
rect 1552 -4402 1602 -4390
rect 1718 -3993 1768 -3981
rect 1718 -4390 1724 -3993
rect 1762 -4390 1768 -3993
rect 1718 -4402 1768 -4390
rect 1884 -3993 1934 -3981
rect 1884 -4390 1890 -3993
rect 1928 -4390 1934 -3993
rect 1884 -4402 1934 -4390
rect 2050 -3993 2100 -3981
rect 2050 -4390 2056 -3993
rect 2094 -4390 2100 -3993
rect 2050 -4402 2100 -4390
rect -2246 -4516 -2200 -4504
rect 2200 -4504 2206 4504
rect 2240 -4504 2246 4504
rect 2200 -4516 2246 -4504
<< properties >>
string FIXED_BBOX -2223 -4521 2223 4521
string gencell sky130_fd_pr__res_xhigh_po_0p35
string library sky130
string parameters w 0.350 l 39.92 m 1 nx 26 wmin 0.350 lmin 0.50 class resistor rho 2000 val 229.189k dummy 0 dw 0.0 term 188.2 sterm 0.0 caplen 0 wmax 0.350 guard 1 glc 1 grc 1 gtc 1 gbc 1 compatible {sky130_fd_pr__res_xhigh_po_0p35  sky130_fd_pr__res_xhigh_po_0p69 sky130_fd_pr__res_xhigh_po_1p41  sky130_fd_pr__res_xhigh_po_2p85 sky130_fd_pr__res_xhigh_po_5p73} snake 0 full_metal 1 n_guard 0 hv_guard 0 vias 1 viagb 0 viagt 0 viagl 100 viagr 100
<< end >>
