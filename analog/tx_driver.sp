.subckt tx_driver mainp mainn prep pren postp postn main0 main1 main2 main3 main4 pre0 pre1 pre2
+ post0 post1 post2 post3 vbn txp txn vdd vss

* loads
Rloadp vdd txp {50*rscale}
Rloadn vdd txn {50*rscale}

* switch pairs
* wider pairs sit deeper in triode and hang their channel capacitance on the pads,
* narrower ones pull the tails down until the off side conducts at ss_hot
Nmainp txn mainp main_tail vss nmos_lvt l=21n nfin=480 asej=4.1472e-13 adej=4.1472e-13 psej=2.5984e-5 pdej=2.5984e-5
Nmainn txp mainn main_tail vss nmos_lvt l=21n nfin=480 asej=4.1472e-13 adej=4.1472e-13 psej=2.5984e-5 pdej=2.5984e-5
Nprep txn prep pre_tail vss nmos_lvt l=21n nfin=64 asej=5.5296e-14 adej=5.5296e-14 psej=3.52e-6 pdej=3.52e-6
Npren txp pren pre_tail vss nmos_lvt l=21n nfin=64 asej=5.5296e-14 adej=5.5296e-14 psej=3.52e-6 pdej=3.52e-6
Npostp txn postp post_tail vss nmos_lvt l=21n nfin=160 asej=1.3824e-13 adej=1.3824e-13 psej=8.704e-6 pdej=8.704e-6
Npostn txp postn post_tail vss nmos_lvt l=21n nfin=160 asej=1.3824e-13 adej=1.3824e-13 psej=8.704e-6 pdej=8.704e-6

* main units
* a unit is two 49-fin devices in series, which pull less with drain voltage than
* one 25-fin device and give 250 uA at the drain voltage of a lone unit
* vbn reaches the gates through a pmos because an nmos pass would sit near threshold
Nmain0_invp main0_b main0 vdd vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain0_invn main0_b main0 vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain0_pass main0_gate main0_b vbn vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain0_clamp main0_gate main0_b vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain0_top main_tail main0_gate main0_mid vss nmos_lvt l=21n nfin=49 asej=4.2336e-14 adej=4.2336e-14 psej=2.71e-6 pdej=2.71e-6
Nmain0_bottom main0_mid main0_gate vss vss nmos_lvt l=21n nfin=49 asej=4.2336e-14 adej=4.2336e-14 psej=2.71e-6 pdej=2.71e-6
Nmain1_invp main1_b main1 vdd vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain1_invn main1_b main1 vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain1_pass main1_gate main1_b vbn vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain1_clamp main1_gate main1_b vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain1_top main_tail main1_gate main1_mid vss nmos_lvt l=21n nfin=98 asej=8.4672e-14 adej=8.4672e-14 psej=5.356e-6 pdej=5.356e-6
Nmain1_bottom main1_mid main1_gate vss vss nmos_lvt l=21n nfin=98 asej=8.4672e-14 adej=8.4672e-14 psej=5.356e-6 pdej=5.356e-6
Nmain2_invp main2_b main2 vdd vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain2_invn main2_b main2 vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain2_pass main2_gate main2_b vbn vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain2_clamp main2_gate main2_b vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain2_top main_tail main2_gate main2_mid vss nmos_lvt l=21n nfin=196 asej=1.69344e-13 adej=1.69344e-13 psej=1.0648e-5 pdej=1.0648e-5
Nmain2_bottom main2_mid main2_gate vss vss nmos_lvt l=21n nfin=196 asej=1.69344e-13 adej=1.69344e-13 psej=1.0648e-5 pdej=1.0648e-5
Nmain3_invp main3_b main3 vdd vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain3_invn main3_b main3 vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain3_pass main3_gate main3_b vbn vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain3_clamp main3_gate main3_b vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain3_top main_tail main3_gate main3_mid vss nmos_lvt l=21n nfin=392 asej=3.38688e-13 adej=3.38688e-13 psej=2.1232e-5 pdej=2.1232e-5
Nmain3_bottom main3_mid main3_gate vss vss nmos_lvt l=21n nfin=392 asej=3.38688e-13 adej=3.38688e-13 psej=2.1232e-5 pdej=2.1232e-5
Nmain4_invp main4_b main4 vdd vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain4_invn main4_b main4 vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain4_pass main4_gate main4_b vbn vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain4_clamp main4_gate main4_b vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Nmain4_top main_tail main4_gate main4_mid vss nmos_lvt l=21n nfin=784 asej=6.77376e-13 adej=6.77376e-13 psej=4.24e-5 pdej=4.24e-5
Nmain4_bottom main4_mid main4_gate vss vss nmos_lvt l=21n nfin=784 asej=6.77376e-13 adej=6.77376e-13 psej=4.24e-5 pdej=4.24e-5

* pre units
Npre0_invp pre0_b pre0 vdd vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npre0_invn pre0_b pre0 vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npre0_pass pre0_gate pre0_b vbn vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npre0_clamp pre0_gate pre0_b vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npre0_top pre_tail pre0_gate pre0_mid vss nmos_lvt l=21n nfin=49 asej=4.2336e-14 adej=4.2336e-14 psej=2.71e-6 pdej=2.71e-6
Npre0_bottom pre0_mid pre0_gate vss vss nmos_lvt l=21n nfin=49 asej=4.2336e-14 adej=4.2336e-14 psej=2.71e-6 pdej=2.71e-6
Npre1_invp pre1_b pre1 vdd vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npre1_invn pre1_b pre1 vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npre1_pass pre1_gate pre1_b vbn vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npre1_clamp pre1_gate pre1_b vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npre1_top pre_tail pre1_gate pre1_mid vss nmos_lvt l=21n nfin=98 asej=8.4672e-14 adej=8.4672e-14 psej=5.356e-6 pdej=5.356e-6
Npre1_bottom pre1_mid pre1_gate vss vss nmos_lvt l=21n nfin=98 asej=8.4672e-14 adej=8.4672e-14 psej=5.356e-6 pdej=5.356e-6
Npre2_invp pre2_b pre2 vdd vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npre2_invn pre2_b pre2 vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npre2_pass pre2_gate pre2_b vbn vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npre2_clamp pre2_gate pre2_b vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npre2_top pre_tail pre2_gate pre2_mid vss nmos_lvt l=21n nfin=196 asej=1.69344e-13 adej=1.69344e-13 psej=1.0648e-5 pdej=1.0648e-5
Npre2_bottom pre2_mid pre2_gate vss vss nmos_lvt l=21n nfin=196 asej=1.69344e-13 adej=1.69344e-13 psej=1.0648e-5 pdej=1.0648e-5

* post units
Npost0_invp post0_b post0 vdd vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npost0_invn post0_b post0 vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npost0_pass post0_gate post0_b vbn vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npost0_clamp post0_gate post0_b vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npost0_top post_tail post0_gate post0_mid vss nmos_lvt l=21n nfin=49 asej=4.2336e-14 adej=4.2336e-14 psej=2.71e-6 pdej=2.71e-6
Npost0_bottom post0_mid post0_gate vss vss nmos_lvt l=21n nfin=49 asej=4.2336e-14 adej=4.2336e-14 psej=2.71e-6 pdej=2.71e-6
Npost1_invp post1_b post1 vdd vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npost1_invn post1_b post1 vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npost1_pass post1_gate post1_b vbn vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npost1_clamp post1_gate post1_b vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npost1_top post_tail post1_gate post1_mid vss nmos_lvt l=21n nfin=98 asej=8.4672e-14 adej=8.4672e-14 psej=5.356e-6 pdej=5.356e-6
Npost1_bottom post1_mid post1_gate vss vss nmos_lvt l=21n nfin=98 asej=8.4672e-14 adej=8.4672e-14 psej=5.356e-6 pdej=5.356e-6
Npost2_invp post2_b post2 vdd vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npost2_invn post2_b post2 vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npost2_pass post2_gate post2_b vbn vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npost2_clamp post2_gate post2_b vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npost2_top post_tail post2_gate post2_mid vss nmos_lvt l=21n nfin=196 asej=1.69344e-13 adej=1.69344e-13 psej=1.0648e-5 pdej=1.0648e-5
Npost2_bottom post2_mid post2_gate vss vss nmos_lvt l=21n nfin=196 asej=1.69344e-13 adej=1.69344e-13 psej=1.0648e-5 pdej=1.0648e-5
Npost3_invp post3_b post3 vdd vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npost3_invn post3_b post3 vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npost3_pass post3_gate post3_b vbn vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npost3_clamp post3_gate post3_b vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-7 pdej=1.18e-7
Npost3_top post_tail post3_gate post3_mid vss nmos_lvt l=21n nfin=392 asej=3.38688e-13 adej=3.38688e-13 psej=2.1232e-5 pdej=2.1232e-5
Npost3_bottom post3_mid post3_gate vss vss nmos_lvt l=21n nfin=392 asej=3.38688e-13 adej=3.38688e-13 psej=2.1232e-5 pdej=2.1232e-5

* wire load
Cw_txp txp vss {cwire}
Cw_txn txn vss {cwire}
Cw_main_tail main_tail vss {cwire}
Cw_pre_tail pre_tail vss {cwire}
Cw_post_tail post_tail vss {cwire}
Cw_main0_b main0_b vss {cwire}
Cw_main0_gate main0_gate vss {cwire}
Cw_main0_mid main0_mid vss {cwire}
Cw_main1_b main1_b vss {cwire}
Cw_main1_gate main1_gate vss {cwire}
Cw_main1_mid main1_mid vss {cwire}
Cw_main2_b main2_b vss {cwire}
Cw_main2_gate main2_gate vss {cwire}
Cw_main2_mid main2_mid vss {cwire}
Cw_main3_b main3_b vss {cwire}
Cw_main3_gate main3_gate vss {cwire}
Cw_main3_mid main3_mid vss {cwire}
Cw_main4_b main4_b vss {cwire}
Cw_main4_gate main4_gate vss {cwire}
Cw_main4_mid main4_mid vss {cwire}
Cw_pre0_b pre0_b vss {cwire}
Cw_pre0_gate pre0_gate vss {cwire}
Cw_pre0_mid pre0_mid vss {cwire}
Cw_pre1_b pre1_b vss {cwire}
Cw_pre1_gate pre1_gate vss {cwire}
Cw_pre1_mid pre1_mid vss {cwire}
Cw_pre2_b pre2_b vss {cwire}
Cw_pre2_gate pre2_gate vss {cwire}
Cw_pre2_mid pre2_mid vss {cwire}
Cw_post0_b post0_b vss {cwire}
Cw_post0_gate post0_gate vss {cwire}
Cw_post0_mid post0_mid vss {cwire}
Cw_post1_b post1_b vss {cwire}
Cw_post1_gate post1_gate vss {cwire}
Cw_post1_mid post1_mid vss {cwire}
Cw_post2_b post2_b vss {cwire}
Cw_post2_gate post2_gate vss {cwire}
Cw_post2_mid post2_mid vss {cwire}
Cw_post3_b post3_b vss {cwire}
Cw_post3_gate post3_gate vss {cwire}
Cw_post3_mid post3_mid vss {cwire}

.ends tx_driver
