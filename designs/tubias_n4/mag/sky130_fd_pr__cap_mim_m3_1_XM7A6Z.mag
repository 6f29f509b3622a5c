magic
tech sky130A
magscale 1 2
timestamp 0
<< checkpaint >>
rect -3667 -3521 3813 3521
<< metal3 >>
rect -2407 2233 2407 2261
rect -2407 -2233 2323 2233
rect 2387 -2233 2407 2233
rect -2407 -2261 2407 -2233
<< via3 >>
rect 2323 -2233 2387 2233
<< mimcap >>
rect -2367 2181 2075 2221
rect -2367 -2181 -2327 2181
rect 2035 -2181 2075 2181
rect -2367 -2221 2075 -2181
<< mimcapcontact >>
rect -2327 -2181 2035 2181
<< metal4 >>
rect 2307 2233 2403 2249
rect -2328 2181 2036 2182
rect -2328 -2181 -2327 2181
rect 2035 -2181 2036 2181
rect -2328 -2182 2036 -2181
rect 2307 -2233 2323 2233
rect 2387 -2233 2403 2233
rect 2307 -2249 2403 -2233
<< properties >>
string FIXED_BBOX -2407 -2261 2115 2261
string gencell sky130_fd_pr__cap_mim_m3_1
string library sky130
string parameters w 22.21 l 22.21 val 1.003k carea 2.00 cperi 0.19 class capacitor nx 1 ny 1 dummy 0 square 0 lmin 2.00 wmin 2.00 lmax 30.0 wmax 30.0 dc 0 bconnect 1 tconnect 1 ccov 100
<< end >>
