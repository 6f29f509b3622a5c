magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -2060 3717 2060 3748
rect -5376 3633 5376 3717
rect -5422 3629 5422 3633
rect -5434 -3691 5434 3629
rect -5422 -3695 5422 -3691
rect -5376 -3717 5376 -3695
<< nmos >>
rect -4116 -2431 -2516 2369
rect -2458 -2431 -858 2369
rect -800 -2431 800 2369
rect 858 -2431 2458 2369
rect 2516 -2431 4116 2369
<< ndiff >>
rect -4174 2357 -4116 2369
rect -4174 -2419 -4162 2357
rect -4128 -2419 -4116 2357
rect -4174 -2431 -4116 -2419
rect -2516 2357 -2458 2369
rect -2516 -2419 -2504 2357
rect -2470 -2419 -2458 2357
rect -2516 -2431 -2458 -2419
rect -858 2357 -800 2369
rect -858 -2419 -846 2357
rect -812 -2419 -800 2357
rect -858 -2431 -800 -2419
rect 800 2357 858 2369
rect 800 -2419 812 2357
rect 846 -2419 858 2357
rect 800 -2431 858 -2419
rect 2458 2357 2516 2369
rect 2458 -2419 2470 2357
rect 2504 -2419 2516 2357
rect 2458 -2431 2516 -2419
rect 4116 2357 4174 2369
rect 4116 -2419 4128 2357
rect 4162 -2419 4174 2357
rect 4116 -2431 4174 -2419
<< ndiffc >>
rect -4162 -2419 -4128 2357
rect -2504 -2419 -2470 2357
rect -846 -2419 -812 2357
rect 812 -2419 846 2357
rect 2470 -2419 2504 2357
rect 4128 -2419 4162 2357
<< poly >>
rect -4116 2441 -2516 2457
rect -4116 2407 -4100 2441
rect -2532 2407 -2516 2441
rect -4116 2369 -2516 2407
rect -2458 2441 -858 2457
rect -2458 2407 -2442 2441
rect -874 2407 -858 2441
rect -2458 2369 -858 2407
rect -800 2441 800 2457
rect -800 2407 -784 2441
rect 784 2407 800 2441
rect -800 2369 800 2407
rect 858 2441 2458 2457
rect 858 2407 874 2441
rect 2442 2407 2458 2441
rect 858 2369 2458 2407
rect 2516 2441 4116 2457
rect 2516 2407 2532 2441
rect 4100 2407 4116 2441
rect 2516 2369 4116 2407
rect -4116 -2457 -2516 -2431
rect -2458 -2457 -858 -2431
rect -800 -2457 800 -2431
rect 858 -2457 2458 -2431
rect 2516 -2457 4116 -2431
<< polycont >>
rect -4100 2407 -2532 2441
rect -2442 2407 -874 2441
rect -784 2407 784 2441
rect 874 2407 2442 2441
rect 2532 2407 4100 2441
<< locali >>
rect -4116 2407 -4100 2441
rect -2532 2407 -2516 2441
rect -2458 2407 -2442 2441
rect -874 2407 -858 2441
rect -800 2407 -784 2441
rect 784 2407 800 2441
rect 858 2407 874 2441
rect 2442 2407 2458 2441
rect 2516 2407 2532 2441
rect 4100 2407 4116 2441
rect -4162 2357 -4128 2373
rect -4162 -2435 -4128 -2419
rect -2504 2357 -2470 2373
rect -2504 -2435 -2470 -2419
rect -846 2357 -812 2373
rect -846 -2435 -812 -2419
rect 812 2357 846 2373
rect 812 -2435 846 -2419
rect 2470 2357 2504 2373
rect 2470 -2435 2504 -2419
rect 4128 2357 4162 2373
rect 4128 -2435 4162 -2419
<< viali >>
rect -4100 2407 -2532 2441
rect -2442 2407 -874 2441
rect -784 2407 784 2441
rect 874 2407 2442 2441
rect 2532 2407 4100 2441
rect -4162 -2419 -4128 2357
rect -2504 -2419 -2470 2357
rect -846 -2419 -812 2357
rect 812 -2419 846 2357
rect 2470 -2419 2504 2357
rect 4128 -2419 4162 2357
<< metal1 >>
rect -4112 2441 -2520 2447
rect -4112 2407 -4100 2441
rect -2532 2407 -2520 2441
rect -4112 2401 -2520 2407
rect -2454 2441 -862 2447
rect -2454 2407 -2442 2441
rect -874 2407 -862 2441
rect -2454 2401 -862 2407
rect -796 2441 796 2447
rect -796 2407 -784 2441
rect 784 2407 796 2441
rect -796 2401 796 2407
rect 862 2441 2454 2447
rect 862 2407 874 2441
rect 2442 2407 2454 2441
rect 862 2401 2454 2407
rect 2520 2441 4112 2447
rect 2520 2407 2532 2441
rect 4100 2407 4112 2441
rect 2520 2401 4112 2407
rect -4168 2357 -4122 2369
rect -4168 -2419 -4162 2357
rect -4128 -2419 -4122 2357
rect -4168 -2431 -4122 -2419
rect -2510 2357 -2464 2369
rect -2510 -2419 -2504 2357
rect -2470 -2419 -2464 2357
rect -2510 -2431 -2464 -2419
rect -852 2357 -806 2369
rect -852 -2419 -846 2357
rect -812 -2419 -806 2357
rect -852 -2431 -806 -2419
rect 806 2357 852 2369
rect 806 -2419 812 2357
rect 846 -2419 852 2357
rect 806 -2431 852 -2419
rect 2464 2357 2510 2369
rect 2464 -2419 2470 2357
rect 2504 -2419 2510 2357
rect 2464 -2431 2510 -2419
rect 4122 2357 4168 2369
rect 4122 -2419 4128 2357
rect 4162 -2419 4168 2357
rect 4122 -2431 4168 -2419
<< properties >>
string gencell sky130_fd_pr__nfet_01v8
string library sky130
string parameters w 24.0 l 8.0 m 1 nf 5 diffcov 100 polycov 100 guard 0 glc 1 grc 1 gtc 1 gbc 1 tbcov 100 rlcov 100 topc 1 botc 0 poverlap 0 doverlap 1 lmin 0.15 wmin 0.42 class mosfet compatible {sky130_fd_pr__nfet_01v8 sky130_fd_pr__nfet_01v8_lvt  sky130_fd_bs_flash__special_sonosfet_star  sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__nfet_05v0_nvt  sky130_fd_pr__nfet_03v3_nvt} full_metal 1 viasrc 100 viadrn 100 viagate 100 viagb 0 viagr 0 viagl 0 viagt 0
<< end >>
