magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2060 3757 2060 3788
rect -5376 3673 5376 3757
rect -5422 3669 5422 3673
rect -5434 -3731 5434 3669
rect -5422 -3735 5422 -3731
rect -5376 -3757 5376 -3735
<< nmos >>
rect -4116 -2471 -2516 2409
rect -2458 -2471 -858 2409
rect -800 -2471 800 2409
rect 858 -2471 2458 2409
rect 2516 -2471 4116 2409
<< ndiff >>
rect -4174 2397 -4116 2409
rect -4174 -2459 -4162 2397
rect -4128 -2459 -4116 2397
rect -4174 -2471 -4116 -2459
rect -2516 2397 -2458 2409
rect -2516 -2459 -2504 2397
rect -2470 -2459 -2458 2397
rect -2516 -2471 -2458 -2459
rect -858 2397 -800 2409
rect -858 -2459 -846 2397
rect -812 -2459 -800 2397
rect -858 -2471 -800 -2459
rect 800 2397 858 2409
rect 800 -2459 812 2397
rect 846 -2459 858 2397
rect 800 -2471 858 -2459
rect 2458 2397 2516 2409
rect 2458 -2459 2470 2397
rect 2504 -2459 2516 2397
rect 2458 -2471 2516 -2459
rect 4116 2397 4174 2409
rect 4116 -2459 4128 2397
rect 4162 -2459 4174 2397
rect 4116 -2471 4174 -2459
<< ndiffc >>
rect -4162 -2459 -4128 2397
rect -2504 -2459 -2470 2397
rect -846 -2459 -812 2397
rect 812 -2459 846 2397
rect 2470 -2459 2504 2397
rect 4128 -2459 4162 2397
<< poly >>
rect -4116 2481 -2516 2497
rect -4116 2447 -4100 2481
rect -2532 2447 -2516 2481
rect -4116 2409 -2516 2447
rect -2458 2481 -858 2497
rect -2458 2447 -2442 2481
rect -874 2447 -858 2481
rect -2458 2409 -858 2447
rect -800 2481 800 2497
rect -800 2447 -784 2481
rect 784 2447 800 2481
rect -800 2409 800 2447
rect 858 2481 2458 2497
rect 858 2447 874 2481
rect 2442 2447 2458 2481
rect 858 2409 2458 2447
rect 2516 2481 4116 2497
rect 2516 2447 2532 2481
rect 4100 2447 4116 2481
rect 2516 2409 4116 2447
rect -4116 -2497 -2516 -2471
rect -2458 -2497 -858 -2471
rect -800 -2497 800 -2471
rect 858 -2497 2458 -2471
rect 2516 -2497 4116 -2471
<< polycont >>
rect -4100 2447 -2532 2481
rect -2442 2447 -874 2481
rect -784 2447 784 2481
rect 874 2447 2442 2481
rect 2532 2447 4100 2481
<< locali >>
rect -4116 2447 -4100 2481
rect -2532 2447 -2516 2481
rect -2458 2447 -2442 2481
rect -874 2447 -858 2481
rect -800 2447 -784 2481
rect 784 2447 800 2481
rect 858 2447 874 2481
rect 2442 2447 2458 2481
rect 2516 2447 2532 2481
rect 4100 2447 4116 2481
rect -4162 2397 -4128 2413
rect -4162 -2475 -4128 -2459
rect -2504 2397 -2470 2413
rect -2504 -2475 -2470 -2459
rect -846 2397 -812 2413
rect -846 -2475 -812 -2459
rect 812 2397 846 2413
rect 812 -2475 846 -2459
rect 2470 2397 2504 2413
rect 2470 -2475 2504 -2459
rect 4128 2397 4162 2413
rect 4128 -2475 4162 -2459
<< viali >>
rect -4100 2447 -2532 2481
rect -2442 2447 -874 2481
rect -784 2447 784 2481
rect 874 2447 2442 2481
rect 2532 2447 4100 2481
rect -4162 -2459 -4128 2397
rect -2504 -2459 -2470 2397
rect -846 -2459 -812 2397
rect 812 -2459 846 2397
rect 2470 -2459 2504 2397
rect 4128 -2459 4162 2397
<< metal1 >>
rect -4112 2481 -2520 2487
rect -4112 2447 -4100 2481
rect -2532 2447 -2520 2481
rect -4112 2441 -2520 2447
rect -2454 2481 -862 2487
rect -2454 2447 -2442 2481
rect -874 2447 -862 2481
rect -2454 2441 -862 2447
rect -796 2481 796 2487
rect -796 2447 -784 2481
rect 784 2447 796 2481
rect -796 2441 796 2447
rect 862 2481 2454 2487
rect 862 2447 874 2481
rect 2442 2447 2454 2481
rect 862 2441 2454 2447
rect 2520 2481 4112 2487
rect 2520 2447 2532 2481
rect 4100 2447 4112 2481
rect 2520 2441 4112 2447
rect -4168 2397 -4122 2409
rect -4168 -2459 -4162 2397
rect -4128 -2459 -4122 2397
rect -4168 -2471 -4122 -2459
rect -2510 2397 -2464 2409
rect -2510 -2459 -2504 2397
rect -2470 -2459 -2464 2397
rect -2510 -2471 -2464 -2459
rect -852 2397 -806 2409
rect -852 -2459 -846 2397
rect -812 -2459 -806 2397
rect -852 -2471 -806 -2459
rect 806 2397 852 2409
rect 806 -2459 812 2397
rect 846 -2459 852 2397
rect 806 -2471 852 -2459
rect 2464 2397 2510 2409
rect 2464 -2459 2470 2397
rect 2504 -2459 2510 2397
rect 2464 -2471 2510 -2459
rect 4122 2397 4168 2409
rect 4122 -2459 4128 2397
rect 4162 -2459 4168 2397
rect 4122 -2471 4168 -2459
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 24.4 l 8.0 m 1 nf 5 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
