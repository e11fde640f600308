.func fin_area(n) {n*8.64e-16}
.func fin_perimeter(n) {(54*n+64)*1e-9}

.subckt ser4to1_lane d d_b ck_late ck_early tail outp outn vdd vss params: size=1

* pulse gate
Npulse_late pulse_b ck_late pulse_mid vss nmos_slvt l=21n nfin={16*size} asej={fin_area(16*size)} adej={fin_area(16*size)} psej={fin_perimeter(16*size)} pdej={fin_perimeter(16*size)}
Npulse_early pulse_mid ck_early vss vss nmos_slvt l=21n nfin={16*size} asej={fin_area(16*size)} adej={fin_area(16*size)} psej={fin_perimeter(16*size)} pdej={fin_perimeter(16*size)}
* the series pull-down is wider than the pull-up so that the next lane opens no later
* than this one closes, because a gap leaves the tail without a path and kicks the
* low output up
Npulse_late_up pulse_b ck_late vdd vdd pmos_slvt l=21n nfin={12*size} asej={fin_area(12*size)} adej={fin_area(12*size)} psej={fin_perimeter(12*size)} pdej={fin_perimeter(12*size)}
Npulse_early_up pulse_b ck_early vdd vdd pmos_slvt l=21n nfin={12*size} asej={fin_area(12*size)} adej={fin_area(12*size)} psej={fin_perimeter(12*size)} pdej={fin_perimeter(12*size)}

* steering
* the data device is static through the window, so it takes the width that the
* pulse device gives up to lighten pulse_b
Nsteer_n_data steer_n_mid d_b vdd vdd pmos_slvt l=21n nfin={40*size} asej={fin_area(40*size)} adej={fin_area(40*size)} psej={fin_perimeter(40*size)} pdej={fin_perimeter(40*size)}
Nsteer_n_pulse steer_n pulse_b steer_n_mid vdd pmos_slvt l=21n nfin={20*size} asej={fin_area(20*size)} adej={fin_area(20*size)} psej={fin_perimeter(20*size)} pdej={fin_perimeter(20*size)}
Nsteer_n_close steer_n pulse_b vss vss nmos_slvt l=21n nfin={12*size} asej={fin_area(12*size)} adej={fin_area(12*size)} psej={fin_perimeter(12*size)} pdej={fin_perimeter(12*size)}
Nsteer_n_hold steer_n d_b vss vss nmos_slvt l=21n nfin={4*size} asej={fin_area(4*size)} adej={fin_area(4*size)} psej={fin_perimeter(4*size)} pdej={fin_perimeter(4*size)}
Nsteer_p_data steer_p_mid d vdd vdd pmos_slvt l=21n nfin={40*size} asej={fin_area(40*size)} adej={fin_area(40*size)} psej={fin_perimeter(40*size)} pdej={fin_perimeter(40*size)}
Nsteer_p_pulse steer_p pulse_b steer_p_mid vdd pmos_slvt l=21n nfin={20*size} asej={fin_area(20*size)} adej={fin_area(20*size)} psej={fin_perimeter(20*size)} pdej={fin_perimeter(20*size)}
Nsteer_p_close steer_p pulse_b vss vss nmos_slvt l=21n nfin={12*size} asej={fin_area(12*size)} adej={fin_area(12*size)} psej={fin_perimeter(12*size)} pdej={fin_perimeter(12*size)}
Nsteer_p_hold steer_p d vss vss nmos_slvt l=21n nfin={4*size} asej={fin_area(4*size)} adej={fin_area(4*size)} psej={fin_perimeter(4*size)} pdej={fin_perimeter(4*size)}

* switch pair
* slvt for current per fin, because the drains of all four lanes load the outputs
Nswitch_n outn steer_n tail vss nmos_slvt l=21n nfin={55*size} asej={fin_area(55*size)} adej={fin_area(55*size)} psej={fin_perimeter(55*size)} pdej={fin_perimeter(55*size)}
Nswitch_p outp steer_p tail vss nmos_slvt l=21n nfin={55*size} asej={fin_area(55*size)} adej={fin_area(55*size)} psej={fin_perimeter(55*size)} pdej={fin_perimeter(55*size)}

* wire load
cw_pulse_b pulse_b vss {cwire}
cw_pulse_mid pulse_mid vss {cwire}
cw_steer_n steer_n vss {cwire}
cw_steer_p steer_p vss {cwire}
cw_steer_n_mid steer_n_mid vss {cwire}
cw_steer_p_mid steer_p_mid vss {cwire}

.ends ser4to1_lane

.subckt ser4to1 d0 d0_b d1 d1_b d2 d2_b d3 d3_b ck0 ck90 ck180 ck270 vbs outp outn vdd vss params: size=1

* loads and shared tail
rloadp vdd outp {rscale*288/size}
rloadn vdd outn {rscale*288/size}
* the tail drain sits between 0.09 and 0.25 V over the corners, in triode at the slow ones,
* where the bias raises vbs up to 0.53 V to hold the swing
Ntail tail vbs vss vss nmos_lvt l=21n nfin={138*size} asej={fin_area(138*size)} adej={fin_area(138*size)} psej={fin_perimeter(138*size)} pdej={fin_perimeter(138*size)}

* lanes
* lane k conducts while ck(k) and ck(k-1) are both high
Xlane0 d0 d0_b ck0 ck270 tail outp outn vdd vss ser4to1_lane size={size}
Xlane1 d1 d1_b ck90 ck0 tail outp outn vdd vss ser4to1_lane size={size}
Xlane2 d2 d2_b ck180 ck90 tail outp outn vdd vss ser4to1_lane size={size}
Xlane3 d3 d3_b ck270 ck180 tail outp outn vdd vss ser4to1_lane size={size}

* wire load
cw_outp outp vss {cwire}
cw_outn outn vss {cwire}
cw_tail tail vss {cwire}

.ends ser4to1
