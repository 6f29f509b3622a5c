magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2060 3792 2060 3823
rect -7863 3708 7863 3792
rect -7909 3704 7909 3708
rect -7921 -3766 7921 3704
rect -7909 -3770 7909 -3766
rect -7863 -3792 7863 -3770
<< nmos >>
rect -6603 -2506 -5003 2444
rect -4945 -2506 -3345 2444
rect -3287 -2506 -1687 2444
rect -1629 -2506 -29 2444
rect 29 -2506 1629 2444
rect 1687 -2506 3287 2444
rect 3345 -2506 4945 2444
rect 5003 -2506 6603 2444
<< ndiff >>
rect -6661 2432 -6603 2444
rect -6661 -2494 -6649 2432
rect -6615 -2494 -6603 2432
rect -6661 -2506 -6603 -2494
rect -5003 2432 -4945 2444
rect -5003 -2494 -4991 2432
rect -4957 -2494 -4945 2432
rect -5003 -2506 -4945 -2494
rect -3345 2432 -3287 2444
rect -3345 -2494 -3333 2432
rect -3299 -2494 -3287 2432
rect -3345 -2506 -3287 -2494
rect -1687 2432 -1629 2444
rect -1687 -2494 -1675 2432
rect -1641 -2494 -1629 2432
rect -1687 -2506 -1629 -2494
rect -29 2432 29 2444
rect -29 -2494 -17 2432
rect 17 -2494 29 2432
rect -29 -2506 29 -2494
rect 1629 2432 1687 2444
rect 1629 -2494 1641 2432
rect 1675 -2494 1687 2432
rect 1629 -2506 1687 -2494
rect 3287 2432 3345 2444
rect 3287 -2494 3299 2432
rect 3333 -2494 3345 2432
rect 3287 -2506 3345 -2494
rect 4945 2432 5003 2444
rect 4945 -2494 4957 2432
rect 4991 -2494 5003 2432
rect 4945 -2506 5003 -2494
rect 6603 2432 6661 2444
rect 6603 -2494 6615 2432
rect 6649 -2494 6661 2432
rect 6603 -2506 6661 -2494
<< ndiffc >>
rect -6649 -2494 -6615 2432
rect -4991 -2494 -4957 2432
rect -3333 -2494 -3299 2432
rect -1675 -2494 -1641 2432
rect -17 -2494 17 2432
rect 1641 -2494 1675 2432
rect 3299 -2494 3333 2432
rect 4957 -2494 4991 2432
rect 6615 -2494 6649 2432
<< poly >>
rect -6603 2516 -5003 2532
rect -6603 2482 -6587 2516
rect -5019 2482 -5003 2516
rect -6603 2444 -5003 2482
rect -4945 2516 -3345 2532
rect -4945 2482 -4929 2516
rect -3361 2482 -3345 2516
rect -4945 2444 -3345 2482
rect -3287 2516 -1687 2532
rect -3287 2482 -3271 2516
rect -1703 2482 -1687 2516
rect -3287 2444 -1687 2482
rect -1629 2516 -29 2532
rect -1629 2482 -1613 2516
rect -45 2482 -29 2516
rect -1629 2444 -29 2482
rect 29 2516 1629 2532
rect 29 2482 45 2516
rect 1613 2482 1629 2516
rect 29 2444 1629 2482
rect 1687 2516 3287 2532
rect 1687 2482 1703 2516
rect 3271 2482 3287 2516
rect 1687 2444 3287 2482
rect 3345 2516 4945 2532
rect 3345 2482 3361 2516
rect 4929 2482 4945 2516
rect 3345 2444 4945 2482
rect 5003 2516 6603 2532
rect 5003 2482 5019 2516
rect 6587 2482 6603 2516
rect 5003 2444 6603 2482
rect -6603 -2532 -5003 -2506
rect -4945 -2532 -3345 -2506
rect -3287 -2532 -1687 -2506
rect -1629 -2532 -29 -2506
rect 29 -2532 1629 -2506
rect 1687 -2532 3287 -2506
rect 3345 -2532 4945 -2506
rect 5003 -2532 6603 -2506
<< polycont >>
rect -6587 2482 -5019 2516
rect -4929 2482 -3361 2516
rect -3271 2482 -1703 2516
rect -1613 2482 -45 2516
rect 45 2482 1613 2516
rect 1703 2482 3271 2516
rect 3361 2482 4929 2516
rect 5019 2482 6587 2516
<< locali >>
rect -6603 2482 -6587 2516
rect -5019 2482 -5003 2516
rect -4945 2482 -4929 2516
rect -3361 2482 -3345 2516
rect -3287 2482 -3271 2516
rect -1703 2482 -1687 2516
rect -1629 2482 -1613 2516
rect -45 2482 -29 2516
rect 29 2482 45 2516
rect 1613 2482 1629 2516
rect 1687 2482 1703 2516
rect 3271 2482 3287 2516
rect 3345 2482 3361 2516
rect 4929 2482 4945 2516
rect 5003 2482 5019 2516
rect 6587 2482 6603 2516
rect -6649 2432 -6615 2448
rect -6649 -2510 -6615 -2494
rect -4991 2432 -4957 2448
rect -4991 -2510 -4957 -2494
rect -3333 2432 -3299 2448
rect -3333 -2510 -3299 -2494
rect -1675 2432 -1641 2448
rect -1675 -2510 -1641 -2494
rect -17 2432 17 2448
rect -17 -2510 17 -2494
rect 1641 2432 1675 2448
rect 1641 -2510 1675 -2494
rect 3299 2432 3333 2448
rect 3299 -2510 3333 -2494
rect 4957 2432 4991 2448
rect 4957 -2510 4991 -2494
rect 6615 2432 6649 2448
rect 6615 -2510 6649 -2494
<< viali >>
rect -6587 2482 -5019 2516
rect -4929 2482 -3361 2516
rect -3271 2482 -1703 2516
rect -1613 2482 -45 2516
rect 45 2482 1613 2516
rect 1703 2482 3271 2516
rect 3361 2482 4929 2516
rect 5019 2482 6587 2516
rect -6649 -2494 -6615 2432
rect -4991 -2494 -4957 2432
rect -3333 -2494 -3299 2432
rect -1675 -2494 -1641 2432
rect -17 -2494 17 2432
rect 1641 -2494 1675 2432
rect 3299 -2494 3333 2432
rect 4957 -2494 4991 2432
rect 6615 -2494 6649 2432
<< metal1 >>
rect -6599 2516 -5007 2522
rect -6599 2482 -6587 2516
rect -5019 2482 -5007 2516
rect -6599 2476 -5007 2482
rect -4941 2516 -3349 2522
rect -4941 2482 -4929 2516
rect -3361 2482 -3349 2516
rect -4941 2476 -3349 2482
rect -3283 2516 -1691 2522
rect -3283 2482 -3271 2516
rect -1703 2482 -1691 2516
rect -3283 2476 -1691 2482
rect -1625 2516 -33 2522
rect -1625 2482 -1613 2516
rect -45 2482 -33 2516
rect -1625 2476 -33 2482
rect 33 2516 1625 2522
rect 33 2482 45 2516
rect 1613 2482 1625 2516
rect 33 2476 1625 2482
rect 1691 2516 3283 2522
rect 1691 2482 1703 2516
rect 3271 2482 3283 2516
rect 1691 2476 3283 2482
rect 3349 2516 4941 2522
rect 3349 2482 3361 2516
rect 4929 2482 4941 2516
rect 3349 2476 4941 2482
rect 5007 2516 6599 2522
rect 5007 2482 5019 2516
rect 6587 2482 6599 2516
rect 5007 2476 6599 2482
rect -6655 2432 -6609 2444
rect -6655 -2494 -6649 2432
rect -6615 -2494 -6609 2432
rect -6655 -2506 -6609 -2494
rect -4997 2432 -4951 2444
rect -4997 -2494 -4991 2432
rect -4957 -2494 -4951 2432
rect -4997 -2506 -4951 -2494
rect -3339 2432 -3293 2444
rect -3339 -2494 -3333 2432
rect -3299 -2494 -3293 2432
rect -3339 -2506 -3293 -2494
rect -1681 2432 -1635 2444
rect -1681 -2494 -1675 2432
rect -1641 -2494 -1635 2432
rect -1681 -2506 -1635 -2494
rect -23 2432 23 2444
rect -23 -2494 -17 2432
rect 17 -2494 23 2432
rect -23 -2506 23 -2494
rect 1635 2432 1681 2444
rect 1635 -2494 1641 2432
rect 1675 -2494 1681 2432
rect 1635 -2506 1681 -2494
rect 3293 2432 3339 2444
rect 3293 -2494 3299 2432
rect 3333 -2494 3339 2432
rect 3293 -2506 3339 -2494
rect 4951 2432 4997 2444
rect 4951 -2494 4957 2432
rect 4991 -2494 4997 2432
rect 4951 -2506 4997 -2494
rect 6609 2432 6655 2444
rect 6609 -2494 6615 2432
rect 6649 -2494 6655 2432
rect 6609 -2506 6655 -2494
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 24.75 l 8.0 m 1 nf 8 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
