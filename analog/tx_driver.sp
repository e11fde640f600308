.func fin_area(n) {n*8.64e-16}
.func fin_perimeter(n) {(54*n+64)*1e-9}

.subckt tx_driver_unit inp inn code txp txn vbn vdd vss params: weight=1

* switch pair
* a slice of the pair in every unit keeps the tail near one voltage at any code, because
* one pair a tap let its tail fall from 0.45 V to 0.2 V at full code (15% short at ss_hot)
* the slices are rvt, because in a unit that is switched off one gate sits only about 0.28 V over
* the low pad, where an lvt slice conducts and puts its channel and floating tail on the pad
* each fin a unit moves the output at ff_hot by about 4 fF a side and the unit at ss_hot by about 4%
Nswitch_p txn inp tail vss nmos_rvt l=21n nfin={12*weight} asej={fin_area(12*weight)} adej={fin_area(12*weight)} psej={fin_perimeter(12*weight)} pdej={fin_perimeter(12*weight)}
Nswitch_n txp inn tail vss nmos_rvt l=21n nfin={12*weight} asej={fin_area(12*weight)} adej={fin_area(12*weight)} psej={fin_perimeter(12*weight)} pdej={fin_perimeter(12*weight)}

* gate switch
* vbn reaches the gates through a pmos because an nmos pass would sit near threshold
Ninvp code_b code vdd vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Ninvn code_b code vss vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Npass gate code_b vbn vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nclamp gate code_b vss vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}

* tail
* two devices in series pull less with drain voltage than one
* in series, 420 and 60 fins pull within 1% of 105 and 105 (the 1/13-scale copy in bias) at the slow
* corners and 2 to 4% less at tt and the fast ones, which keeps the fast corners' pads higher and nearer 8 mA
Ntop tail gate mid vss nmos_lvt l=21n nfin={420*weight} asej={fin_area(420*weight)} adej={fin_area(420*weight)} psej={fin_perimeter(420*weight)} pdej={fin_perimeter(420*weight)}
Nbottom mid gate vss vss nmos_lvt l=21n nfin={60*weight} asej={fin_area(60*weight)} adej={fin_area(60*weight)} psej={fin_perimeter(60*weight)} pdej={fin_perimeter(60*weight)}

* wire load
Cw_tail tail vss {cwire}
Cw_code_b code_b vss {cwire}
Cw_gate gate vss {cwire}
Cw_mid mid vss {cwire}

.ends tx_driver_unit

.subckt tx_driver mainp mainn prep pren postp postn main0 main1 main2 main3 main4 pre0 pre1 pre2
+ post0 post1 post2 post3 vbn txp txn vdd vss

* loads
Rloadp vdd txp {50*rscale}
Rloadn vdd txn {50*rscale}

* main units
Xmain0 mainp mainn main0 txp txn vbn vdd vss tx_driver_unit weight=1
Xmain1 mainp mainn main1 txp txn vbn vdd vss tx_driver_unit weight=2
Xmain2 mainp mainn main2 txp txn vbn vdd vss tx_driver_unit weight=4
Xmain3 mainp mainn main3 txp txn vbn vdd vss tx_driver_unit weight=8
Xmain4 mainp mainn main4 txp txn vbn vdd vss tx_driver_unit weight=16

* pre units
Xpre0 prep pren pre0 txp txn vbn vdd vss tx_driver_unit weight=1
Xpre1 prep pren pre1 txp txn vbn vdd vss tx_driver_unit weight=2
Xpre2 prep pren pre2 txp txn vbn vdd vss tx_driver_unit weight=4

* post units
Xpost0 postp postn post0 txp txn vbn vdd vss tx_driver_unit weight=1
Xpost1 postp postn post1 txp txn vbn vdd vss tx_driver_unit weight=2
Xpost2 postp postn post2 txp txn vbn vdd vss tx_driver_unit weight=4
Xpost3 postp postn post3 txp txn vbn vdd vss tx_driver_unit weight=8

* wire load
Cw_txp txp vss {cwire}
Cw_txn txn vss {cwire}

.ends tx_driver
