* backplane channel, written by python3 -m channel.gen_backplane; edit the generator, not this file
* 14 in of edge-coupled 100 ohm stripline: line card, connector, backplane, connector, line card
* Each inch splits its loss between a series arm and a shunt arm that are duals about the line's
* impedance, so a section is matched at every frequency and the sections build no reflection ripple.
* Each trace runs to the planes at the even-mode impedance, and a line between the traces lifts the
* odd mode to 50 ohm. In a homogeneous dielectric that line is the pair's coupling capacitance and
* mutual inductance at once. All three are scaled copies of one section, so the modes share one loss.
* rel=10 keeps the lines from setting a breakpoint at every bend of their inputs.
* card: w 125 um, s 150 um, planes 300 um apart, eps_r 4.2: Ze 57.88 ohm, Zo 49.77 ohm (Cohn)
* board: w 180 um, s 200 um, planes 400 um apart, eps_r 3.9: Ze 57.59 ohm, Zo 49.76 ohm (Cohn)

.subckt bp_card_inch ap an bp bn
* trace p to the planes
rdcp ap ps0 0.231511
rs1p ps0 ps1 0.159901
ls1p ps0 ps1 8.48301e-10
rs2p ps1 ps2 0.0349798
ls2p ps1 ps2 5.56722e-11
rs3p ps2 ps3 0.188354
ls3p ps2 ps3 9.99247e-11
rs4p ps3 ps4 0.306192
ls4p ps3 ps4 4.8732e-11
rs5p ps4 ps5 0.445688
ls5p ps4 ps5 2.36445e-11
rs6p ps5 ps6 1.29462
ls6p ps5 ps6 2.06046e-11
rs7p ps6 ps7 0.159995
ls7p ps6 ps7 8.48798e-13
rs8p ps7 ps8 9.6314
ls8p ps7 ps8 1.53289e-11
rg1p ps8 ps9 0.0546606
lg1p ps8 ps9 8.69951e-11
rg2p ps9 ps10 0.140223
lg2p ps9 ps10 7.43906e-11
rg3p ps10 ps11 0.395359
lg3p ps10 ps11 6.29234e-11
rg4p ps11 ps12 1.25518
lg4p ps11 ps12 6.65892e-11
rg5p ps12 ps13 4.35578
lg5p ps12 ps13 6.93243e-11
rg6p ps13 ps14 10.5535
lg6p ps13 ps14 5.5988e-11
rg7p ps14 ps15 72.9185
lg7p ps14 ps15 1.16053e-10
rd1p ps15 pd1 61284.3
cd1p pd1 0 2.59699e-14
rd2p ps15 pd2 23889.4
cd2p pd2 0 2.22072e-14
rd3p ps15 pd3 8472.89
cd3p pd3 0 1.8784e-14
rd4p ps15 pd4 2668.82
cd4p pd4 0 1.98784e-14
rd5p ps15 pd5 769.056
cd5p pd5 0 2.06948e-14
rd6p ps15 pd6 317.415
cd6p pd6 0 1.67136e-14
rd7p ps15 pd7 45.9395
cd7p pd7 0 3.46445e-14
rk1p ps15 pk1 20949.4
ck1p pk1 0 2.53237e-13
rk2p ps15 pk2 95764.8
ck2p pk2 0 1.66194e-14
rk3p ps15 pk3 17784.8
ck3p pk3 0 2.98297e-14
rk4p ps15 pk4 10940.3
ck4p pk4 0 1.45476e-14
rk5p ps15 pk5 7516.1
ck5p pk5 0 7.0584e-15
rk6p ps15 pk6 2587.5
ck6p pk6 0 6.15091e-15
rk7p ps15 pk7 20937.2
ck7p pk7 0 2.53385e-16
rk8p ps15 pk8 347.804
ck8p pk8 0 4.576e-15
tp ps15 0 bp 0 z0=57.8778 td=1.73635e-10 rel=10
* trace n to the planes
rdcn an ns0 0.231511
rs1n ns0 ns1 0.159901
ls1n ns0 ns1 8.48301e-10
rs2n ns1 ns2 0.0349798
ls2n ns1 ns2 5.56722e-11
rs3n ns2 ns3 0.188354
ls3n ns2 ns3 9.99247e-11
rs4n ns3 ns4 0.306192
ls4n ns3 ns4 4.8732e-11
rs5n ns4 ns5 0.445688
ls5n ns4 ns5 2.36445e-11
rs6n ns5 ns6 1.29462
ls6n ns5 ns6 2.06046e-11
rs7n ns6 ns7 0.159995
ls7n ns6 ns7 8.48798e-13
rs8n ns7 ns8 9.6314
ls8n ns7 ns8 1.53289e-11
rg1n ns8 ns9 0.0546606
lg1n ns8 ns9 8.69951e-11
rg2n ns9 ns10 0.140223
lg2n ns9 ns10 7.43906e-11
rg3n ns10 ns11 0.395359
lg3n ns10 ns11 6.29234e-11
rg4n ns11 ns12 1.25518
lg4n ns11 ns12 6.65892e-11
rg5n ns12 ns13 4.35578
lg5n ns12 ns13 6.93243e-11
rg6n ns13 ns14 10.5535
lg6n ns13 ns14 5.5988e-11
rg7n ns14 ns15 72.9185
lg7n ns14 ns15 1.16053e-10
rd1n ns15 nd1 61284.3
cd1n nd1 0 2.59699e-14
rd2n ns15 nd2 23889.4
cd2n nd2 0 2.22072e-14
rd3n ns15 nd3 8472.89
cd3n nd3 0 1.8784e-14
rd4n ns15 nd4 2668.82
cd4n nd4 0 1.98784e-14
rd5n ns15 nd5 769.056
cd5n nd5 0 2.06948e-14
rd6n ns15 nd6 317.415
cd6n nd6 0 1.67136e-14
rd7n ns15 nd7 45.9395
cd7n nd7 0 3.46445e-14
rk1n ns15 nk1 20949.4
ck1n nk1 0 2.53237e-13
rk2n ns15 nk2 95764.8
ck2n nk2 0 1.66194e-14
rk3n ns15 nk3 17784.8
ck3n nk3 0 2.98297e-14
rk4n ns15 nk4 10940.3
ck4n nk4 0 1.45476e-14
rk5n ns15 nk5 7516.1
ck5n nk5 0 7.0584e-15
rk6n ns15 nk6 2587.5
ck6n nk6 0 6.15091e-15
rk7n ns15 nk7 20937.2
ck7n nk7 0 2.53385e-16
rk8n ns15 nk8 347.804
ck8n nk8 0 4.576e-15
tn ns15 0 bn 0 z0=57.8778 td=1.73635e-10 rel=10
* between the traces
rdcc ap cs0 2.93879
rs1c cs0 cs1 2.02977
ls1c cs0 cs1 1.07683e-08
rs2c cs1 cs2 0.444032
ls2c cs1 cs2 7.06699e-10
rs3c cs2 cs3 2.39095
ls3c cs2 cs3 1.26844e-09
rs4c cs3 cs4 3.88678
ls4c cs3 cs4 6.18601e-10
rs5c cs4 cs5 5.65754
ls5c cs4 cs5 3.00142e-10
rs6c cs5 cs6 16.4339
ls6c cs5 cs6 2.61553e-10
rs7c cs6 cs7 2.03096
ls7c cs6 cs7 1.07746e-11
rs8c cs7 cs8 122.26
ls8c cs7 cs8 1.94584e-10
rg1c cs8 cs9 0.693859
lg1c cs8 cs9 1.10431e-09
rg2c cs9 cs10 1.77998
lg2c cs9 cs10 9.4431e-10
rg3c cs10 cs11 5.01867
lg3c cs10 cs11 7.98746e-10
rg4c cs11 cs12 15.9331
lg4c cs11 cs12 8.4528e-10
rg5c cs12 cs13 55.292
lg5c cs12 cs13 8.79999e-10
rg6c cs13 cs14 133.965
lg6c cs13 cs14 7.10708e-10
rg7c cs14 cs15 925.623
lg7c cs14 cs15 1.47317e-09
rd1c cs15 cd1 777939
cd1c cd1 an 2.04585e-15
rd2c cs15 cd2 303250
cd2c cd2 an 1.74944e-15
rd3c cs15 cd3 107554
cd3c cd3 an 1.47976e-15
rd4c cs15 cd4 33877.8
cd4c cd4 an 1.56597e-15
rd5c cs15 cd5 9762.35
cd5c cd5 an 1.63029e-15
rd6c cs15 cd6 4029.25
cd6c cd6 an 1.31666e-15
rd7c cs15 cd7 583.153
cd7c cd7 an 2.72921e-15
rk1c cs15 ck1 265931
ck1c ck1 an 1.99494e-14
rk2c cs15 ck2 1.21563e+06
ck2c ck2 an 1.30924e-15
rk3c cs15 ck3 225759
ck3c ck3 an 2.34992e-15
rk4c cs15 ck4 138876
ck4c ck4 an 1.14602e-15
rk5c cs15 ck5 95409
ck5c ck5 an 5.56045e-16
rk6c cs15 ck6 32845.6
ck6c ck6 an 4.84555e-16
rk7c cs15 ck7 265775
ck7c ck7 an 1.99611e-17
rk8c cs15 ck8 4415
ck8c ck8 an 3.60487e-16
tc cs15 an bp bn z0=734.697 td=1.73635e-10 rel=10
.ends bp_card_inch

.subckt bp_board_inch ap an bp bn
* trace p to the planes
rdcp ap ps0 0.138219
rs1p ps0 ps1 0.103421
ls1p ps0 ps1 5.48665e-10
rs2p ps1 ps2 0.0226243
ls2p ps1 ps2 3.60077e-11
rs3p ps2 ps3 0.121824
ls3p ps2 ps3 6.46294e-11
rs4p ps3 ps4 0.198039
ls4p ps3 ps4 3.15189e-11
rs5p ps4 ps5 0.288263
ls5p ps4 ps5 1.52928e-11
rs6p ps5 ps6 0.837337
ls6p ps5 ps6 1.33266e-11
rs7p ps6 ps7 0.103482
ls7p ps6 ps7 5.48986e-13
rs8p ps7 ps8 6.22941
ls8p ps7 ps8 9.91441e-12
rg1p ps8 ps9 0.034941
lg1p ps8 ps9 5.56103e-11
rg2p ps9 ps10 0.0896354
lg2p ps9 ps10 4.75531e-11
rg3p ps10 ps11 0.252727
lg3p ps10 ps11 4.02228e-11
rg4p ps11 ps12 0.802353
lg4p ps11 ps12 4.25661e-11
rg5p ps12 ps13 2.78436
lg5p ps12 ps13 4.43145e-11
rg6p ps13 ps14 6.74615
lg6p ps13 ps14 3.57894e-11
rg7p ps14 ps15 46.612
lg7p ps14 ps15 7.41853e-11
rd1p ps15 pd1 94924.1
cd1p pd1 0 1.67665e-14
rd2p ps15 pd2 37002.6
cd2p pd2 0 1.43373e-14
rd3p ps15 pd3 13123.8
cd3p pd3 0 1.21272e-14
rd4p ps15 pd4 4133.77
cd4p pd4 0 1.28337e-14
rd5p ps15 pd5 1191.2
cd5p pd5 0 1.33609e-14
rd6p ps15 pd6 491.649
cd6p pd6 0 1.07905e-14
rd7p ps15 pd7 71.1563
cd7p pd7 0 2.23669e-14
rk1p ps15 pk1 32070.3
ck1p pk1 0 1.65423e-13
rk2p ps15 pk2 146601
ck2p pk2 0 1.08564e-14
rk3p ps15 pk3 27225.8
ck3p pk3 0 1.94858e-14
rk4p ps15 pk4 16747.9
ck4p pk4 0 9.50298e-15
rk5p ps15 pk5 11506
ck5p pk5 0 4.61079e-15
rk6p ps15 pk6 3961.06
ck6p pk6 0 4.01799e-15
rk7p ps15 pk7 32051.5
ck7p pk7 0 1.6552e-16
rk8p ps15 pk8 532.433
ck8p pk8 0 2.9892e-15
tp ps15 0 bp 0 z0=57.5911 td=1.67319e-10 rel=10
* trace n to the planes
rdcn an ns0 0.138219
rs1n ns0 ns1 0.103421
ls1n ns0 ns1 5.48665e-10
rs2n ns1 ns2 0.0226243
ls2n ns1 ns2 3.60077e-11
rs3n ns2 ns3 0.121824
ls3n ns2 ns3 6.46294e-11
rs4n ns3 ns4 0.198039
ls4n ns3 ns4 3.15189e-11
rs5n ns4 ns5 0.288263
ls5n ns4 ns5 1.52928e-11
rs6n ns5 ns6 0.837337
ls6n ns5 ns6 1.33266e-11
rs7n ns6 ns7 0.103482
ls7n ns6 ns7 5.48986e-13
rs8n ns7 ns8 6.22941
ls8n ns7 ns8 9.91441e-12
rg1n ns8 ns9 0.034941
lg1n ns8 ns9 5.56103e-11
rg2n ns9 ns10 0.0896354
lg2n ns9 ns10 4.75531e-11
rg3n ns10 ns11 0.252727
lg3n ns10 ns11 4.02228e-11
rg4n ns11 ns12 0.802353
lg4n ns11 ns12 4.25661e-11
rg5n ns12 ns13 2.78436
lg5n ns12 ns13 4.43145e-11
rg6n ns13 ns14 6.74615
lg6n ns13 ns14 3.57894e-11
rg7n ns14 ns15 46.612
lg7n ns14 ns15 7.41853e-11
rd1n ns15 nd1 94924.1
cd1n nd1 0 1.67665e-14
rd2n ns15 nd2 37002.6
cd2n nd2 0 1.43373e-14
rd3n ns15 nd3 13123.8
cd3n nd3 0 1.21272e-14
rd4n ns15 nd4 4133.77
cd4n nd4 0 1.28337e-14
rd5n ns15 nd5 1191.2
cd5n nd5 0 1.33609e-14
rd6n ns15 nd6 491.649
cd6n nd6 0 1.07905e-14
rd7n ns15 nd7 71.1563
cd7n nd7 0 2.23669e-14
rk1n ns15 nk1 32070.3
ck1n nk1 0 1.65423e-13
rk2n ns15 nk2 146601
ck2n nk2 0 1.08564e-14
rk3n ns15 nk3 27225.8
ck3n nk3 0 1.94858e-14
rk4n ns15 nk4 16747.9
ck4n nk4 0 9.50298e-15
rk5n ns15 nk5 11506
ck5n nk5 0 4.61079e-15
rk6n ns15 nk6 3961.06
ck6n nk6 0 4.01799e-15
rk7n ns15 nk7 32051.5
ck7n nk7 0 1.6552e-16
rk8n ns15 nk8 532.433
ck8n nk8 0 2.9892e-15
tn ns15 0 bn 0 z0=57.5911 td=1.67319e-10 rel=10
* between the traces
rdcc ap cs0 1.82079
rs1c cs0 cs1 1.36239
ls1c cs0 cs1 7.2277e-09
rs2c cs1 cs2 0.298035
ls2c cs1 cs2 4.74338e-10
rs3c cs2 cs3 1.60481
ls3c cs2 cs3 8.51379e-10
rs4c cs3 cs4 2.60882
ls4c cs3 cs4 4.15206e-10
rs5c cs4 cs5 3.79735
ls5c cs4 cs5 2.01456e-10
rs6c cs5 cs6 11.0304
ls6c cs5 cs6 1.75555e-10
rs7c cs6 cs7 1.36319
ls7c cs6 cs7 7.23193e-12
rs8c cs7 cs8 82.0615
ls8c cs7 cs8 1.30605e-10
rg1c cs8 cs9 0.460286
lg1c cs8 cs9 7.32567e-10
rg2c cs9 cs10 1.18079
lg2c cs9 cs10 6.26428e-10
rg3c cs10 cs11 3.32924
lg3c cs10 cs11 5.29865e-10
rg4c cs11 cs12 10.5696
lg4c cs11 cs12 5.60734e-10
rg5c cs12 cs13 36.6791
lg5c cs12 cs13 5.83766e-10
rg6c cs13 cs14 88.8687
lg6c cs13 cs14 4.71463e-10
rg7c cs14 cs15 614.031
lg7c cs14 cs15 9.77261e-10
rd1c cs15 cd1 1.25046e+06
cd1c cd1 an 1.27277e-15
rd2c cs15 cd2 487444
cd2c cd2 an 1.08836e-15
rd3c cs15 cd3 172883
cd3c cd3 an 9.20594e-16
rd4c cs15 cd4 54455.1
cd4c cd4 an 9.74227e-16
rd5c cs15 cd5 15692
cd5c cd5 an 1.01424e-15
rd6c cs15 cd6 6476.61
cd6c cd6 an 8.19126e-16
rd7c cs15 cd7 937.359
cd7c cd7 an 1.69791e-15
rk1c cs15 ck1 422470
ck1c ck1 an 1.25575e-14
rk2c cs15 ck2 1.93121e+06
ck2c ck2 an 8.24122e-16
rk3c cs15 ck3 358651
ck3c ck3 an 1.4792e-15
rk4c cs15 ck4 220624
ck4c ck4 an 7.21385e-16
rk5c cs15 ck5 151571
ck5c ck5 an 3.50012e-16
rk6c cs15 ck6 52179.9
ck6c ck6 an 3.05012e-16
rk7c cs15 ck7 422222
ck7c ck7 an 1.25649e-17
rk8c cs15 ck8 7013.86
ck8c ck8 an 2.26915e-16
tc cs15 an bp bn z0=758.662 td=1.67319e-10 rel=10
.ends bp_board_inch

.subckt bp_connector ap an bp bn
cpad1p ap 0 3.90685e-14
cpad1n an 0 3.90685e-14
cpad1c ap an 2.96575e-15
lpinp ap bp 9.6832e-11
lpinn an bn 9.6832e-11
kpin lpinp lpinn 0.0705555
cpad2p bp 0 3.90685e-14
cpad2n bn 0 3.90685e-14
cpad2c bp bn 2.96575e-15
.ends bp_connector

.subckt backplane inp inn outp outn
x1 inp inn p1 n1 bp_card_inch
x2 p1 n1 p2 n2 bp_card_inch
x3 p2 n2 p3 n3 bp_card_inch
x4 p3 n3 p4 n4 bp_connector
x5 p4 n4 p5 n5 bp_board_inch
x6 p5 n5 p6 n6 bp_board_inch
x7 p6 n6 p7 n7 bp_board_inch
x8 p7 n7 p8 n8 bp_board_inch
x9 p8 n8 p9 n9 bp_board_inch
x10 p9 n9 p10 n10 bp_board_inch
x11 p10 n10 p11 n11 bp_board_inch
x12 p11 n11 p12 n12 bp_board_inch
x13 p12 n12 p13 n13 bp_connector
x14 p13 n13 p14 n14 bp_card_inch
x15 p14 n14 p15 n15 bp_card_inch
x16 p15 n15 outp outn bp_card_inch
.ends backplane
