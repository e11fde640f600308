* backplane channel, written by python3 -m channel.gen_backplane; edit the generator, not this file
* 14 in of loosely coupled 100 ohm stripline, a 50 ohm line a side: line card, connector, backplane,
* connector, line card
* Each inch splits its loss between a series arm and a shunt arm that are duals about 50 ohm,
* so a section matches 50 ohm at every frequency and the sections do not build reflection ripple.
* rel=10 keeps the lines from setting a breakpoint at every bend of their inputs.

.subckt bp_card_inch a b
rdc a s0 0.2
* skin
rs1 s0 s1 0.138137
ls1 s0 s1 7.32839e-10
rs2 s1 s2 0.0302187
ls2 s1 s2 4.80946e-11
rs3 s2 s3 0.162717
ls3 s2 s3 8.63239e-11
rs4 s3 s4 0.264516
ls4 s3 s4 4.2099e-11
rs5 s4 s5 0.385025
ls5 s4 s5 2.04262e-11
rs6 s5 s6 1.11841
ls6 s5 s6 1.78001e-11
rs7 s6 s7 0.138218
ls7 s6 s7 7.33268e-13
rs8 s7 s8 8.32047
ls8 s7 s8 1.32424e-11
* dielectric, dual
rg1 s8 s9 0.0472207
lg1 s8 s9 7.51541e-11
rg2 s9 s10 0.121137
lg2 s9 s10 6.42653e-11
rg3 s10 s11 0.341547
lg3 s10 s11 5.43588e-11
rg4 s11 s12 1.08433
lg4 s11 s12 5.75257e-11
rg5 s12 s13 3.76291
lg5 s12 s13 5.98886e-11
rg6 s13 s14 9.11704
lg6 s13 s14 4.83674e-11
rg7 s14 s15 62.9935
lg7 s14 s15 1.00257e-10
* dielectric
rd1 s15 d1 52942.8
cd1 d1 0 3.00617e-14
rd2 s15 d2 20637.8
cd2 d2 0 2.57061e-14
rd3 s15 d3 7319.64
cd3 d3 0 2.17435e-14
rd4 s15 d4 2305.56
cd4 d4 0 2.30103e-14
rd5 s15 d5 664.379
cd5 d5 0 2.39554e-14
rd6 s15 d6 274.212
cd6 d6 0 1.9347e-14
rd7 s15 d7 39.6866
cd7 d7 0 4.01029e-14
* skin, dual
rk1 s15 k1 18098
ck1 k1 0 2.93135e-13
rk2 s15 k2 82730.2
ck2 k2 0 1.92378e-14
rk3 s15 k3 15364.1
ck3 k3 0 3.45296e-14
rk4 s15 k4 9451.22
ck4 k4 0 1.68396e-14
rk5 s15 k5 6493.08
ck5 k5 0 8.17049e-15
rk6 s15 k6 2235.31
ck6 k6 0 7.12002e-15
rk7 s15 k7 18087.4
ck7 k7 0 2.93307e-16
rk8 s15 k8 300.464
ck8 k8 0 5.29697e-15
t1 s15 0 b 0 z0=50 td=1.73635e-10 rel=10
.ends bp_card_inch

.subckt bp_board_inch a b
rdc a s0 0.12
* skin
rs1 s0 s1 0.0897889
ls1 s0 s1 4.76345e-10
rs2 s1 s2 0.0196422
ls2 s1 s2 3.12615e-11
rs3 s2 s3 0.105766
ls3 s2 s3 5.61106e-11
rs4 s3 s4 0.171935
ls4 s3 s4 2.73644e-11
rs5 s4 s5 0.250266
ls5 s4 s5 1.3277e-11
rs6 s5 s6 0.726967
ls6 s5 s6 1.157e-11
rs7 s6 s7 0.0898415
ls7 s6 s7 4.76624e-13
rs8 s7 s8 5.4083
ls8 s7 s8 8.60758e-12
* dielectric, dual
rg1 s8 s9 0.0303354
lg1 s8 s9 4.82802e-11
rg2 s9 s10 0.0778205
lg2 s9 s10 4.1285e-11
rg3 s10 s11 0.219415
lg3 s10 s11 3.4921e-11
rg4 s11 s12 0.696594
lg4 s11 s12 3.69555e-11
rg5 s12 s13 2.41735
lg5 s12 s13 3.84734e-11
rg6 s13 s14 5.85693
lg6 s13 s14 3.1072e-11
rg7 s14 s15 40.468
lg7 s14 s15 6.44069e-11
* dielectric
rd1 s15 d1 82412.1
cd1 d1 0 1.93121e-14
rd2 s15 d2 32125.2
cd2 d2 0 1.6514e-14
rd3 s15 d3 11393.9
cd3 d3 0 1.39684e-14
rd4 s15 d4 3588.89
cd4 d4 0 1.47822e-14
rd5 s15 d5 1034.19
cd5 d5 0 1.53894e-14
rd6 s15 d6 426.844
cd6 d6 0 1.24288e-14
rd7 s15 d7 61.7771
cd7 d7 0 2.57628e-14
* skin, dual
rk1 s15 k1 27843.1
ck1 k1 0 1.90538e-13
rk2 s15 k2 127277
ck2 k2 0 1.25046e-14
rk3 s15 k3 23637.1
ck3 k3 0 2.24442e-14
rk4 s15 k4 14540.3
ck4 k4 0 1.09457e-14
rk5 s15 k5 9989.36
ck5 k5 0 5.31082e-15
rk6 s15 k6 3438.95
ck6 k6 0 4.62802e-15
rk7 s15 k7 27826.8
ck7 k7 0 1.9065e-16
rk8 s15 k8 462.252
ck8 k8 0 3.44303e-15
t1 s15 0 b 0 z0=50 td=1.67319e-10 rel=10
.ends bp_board_inch

.subckt bp_connector a b
cpad1 a 0 4.5e-14
lpin a b 9e-11
cpad2 b 0 4.5e-14
.ends bp_connector

.subckt backplane inp inn outp outn
xp1 inp p1 bp_card_inch
xp2 p1 p2 bp_card_inch
xp3 p2 p3 bp_card_inch
xp4 p3 p4 bp_connector
xp5 p4 p5 bp_board_inch
xp6 p5 p6 bp_board_inch
xp7 p6 p7 bp_board_inch
xp8 p7 p8 bp_board_inch
xp9 p8 p9 bp_board_inch
xp10 p9 p10 bp_board_inch
xp11 p10 p11 bp_board_inch
xp12 p11 p12 bp_board_inch
xp13 p12 p13 bp_connector
xp14 p13 p14 bp_card_inch
xp15 p14 p15 bp_card_inch
xp16 p15 outp bp_card_inch
xn1 inn n1 bp_card_inch
xn2 n1 n2 bp_card_inch
xn3 n2 n3 bp_card_inch
xn4 n3 n4 bp_connector
xn5 n4 n5 bp_board_inch
xn6 n5 n6 bp_board_inch
xn7 n6 n7 bp_board_inch
xn8 n7 n8 bp_board_inch
xn9 n8 n9 bp_board_inch
xn10 n9 n10 bp_board_inch
xn11 n10 n11 bp_board_inch
xn12 n11 n12 bp_board_inch
xn13 n12 n13 bp_connector
xn14 n13 n14 bp_card_inch
xn15 n14 n15 bp_card_inch
xn16 n15 outn bp_card_inch
.ends backplane
