.subckt ser4to1 d0 d0_b d1 d1_b d2 d2_b d3 d3_b ck0 ck90 ck180 ck270 vbs outp outn vdd vss params: size=1

* loads and shared tail
rloadp vdd outp {rscale*288/size}
rloadn vdd outn {rscale*288/size}
* the tail drain sits near 0.1 V, where a fin carries about 7 uA, so the tail is sized
* for 0.3 V of swing at ss_hot and runs 5 to 10% higher at the other corners
Ntail tail vbs vss vss nmos_lvt l=21n nfin={138*size} asej={138*size*8.64e-16} adej={138*size*8.64e-16} psej={(54*138*size+64)*1e-9} pdej={(54*138*size+64)*1e-9}

* lane 0 pulse
Npulse0_late pulse0_b ck0 pulse0_mid vss nmos_slvt l=21n nfin={16*size} asej={16*size*8.64e-16} adej={16*size*8.64e-16} psej={(54*16*size+64)*1e-9} pdej={(54*16*size+64)*1e-9}
Npulse0_early pulse0_mid ck270 vss vss nmos_slvt l=21n nfin={16*size} asej={16*size*8.64e-16} adej={16*size*8.64e-16} psej={(54*16*size+64)*1e-9} pdej={(54*16*size+64)*1e-9}
* the series pull-down is wider than the pull-up so that the next lane opens no later
* than this one closes, because a gap leaves the tail without a path and kicks the
* low output up
Npulse0_late_up pulse0_b ck0 vdd vdd pmos_slvt l=21n nfin={12*size} asej={12*size*8.64e-16} adej={12*size*8.64e-16} psej={(54*12*size+64)*1e-9} pdej={(54*12*size+64)*1e-9}
Npulse0_early_up pulse0_b ck270 vdd vdd pmos_slvt l=21n nfin={12*size} asej={12*size*8.64e-16} adej={12*size*8.64e-16} psej={(54*12*size+64)*1e-9} pdej={(54*12*size+64)*1e-9}

* lane 0 steering
* the data device is static through the window, so it takes the width that the
* pulse device gives up to lighten pulse_b
Nsteer_n0_data steer_n0_mid d0_b vdd vdd pmos_slvt l=21n nfin={40*size} asej={40*size*8.64e-16} adej={40*size*8.64e-16} psej={(54*40*size+64)*1e-9} pdej={(54*40*size+64)*1e-9}
Nsteer_n0_pulse steer_n0 pulse0_b steer_n0_mid vdd pmos_slvt l=21n nfin={20*size} asej={20*size*8.64e-16} adej={20*size*8.64e-16} psej={(54*20*size+64)*1e-9} pdej={(54*20*size+64)*1e-9}
Nsteer_n0_close steer_n0 pulse0_b vss vss nmos_slvt l=21n nfin={12*size} asej={12*size*8.64e-16} adej={12*size*8.64e-16} psej={(54*12*size+64)*1e-9} pdej={(54*12*size+64)*1e-9}
Nsteer_n0_hold steer_n0 d0_b vss vss nmos_slvt l=21n nfin={4*size} asej={4*size*8.64e-16} adej={4*size*8.64e-16} psej={(54*4*size+64)*1e-9} pdej={(54*4*size+64)*1e-9}
Nsteer_p0_data steer_p0_mid d0 vdd vdd pmos_slvt l=21n nfin={40*size} asej={40*size*8.64e-16} adej={40*size*8.64e-16} psej={(54*40*size+64)*1e-9} pdej={(54*40*size+64)*1e-9}
Nsteer_p0_pulse steer_p0 pulse0_b steer_p0_mid vdd pmos_slvt l=21n nfin={20*size} asej={20*size*8.64e-16} adej={20*size*8.64e-16} psej={(54*20*size+64)*1e-9} pdej={(54*20*size+64)*1e-9}
Nsteer_p0_close steer_p0 pulse0_b vss vss nmos_slvt l=21n nfin={12*size} asej={12*size*8.64e-16} adej={12*size*8.64e-16} psej={(54*12*size+64)*1e-9} pdej={(54*12*size+64)*1e-9}
Nsteer_p0_hold steer_p0 d0 vss vss nmos_slvt l=21n nfin={4*size} asej={4*size*8.64e-16} adej={4*size*8.64e-16} psej={(54*4*size+64)*1e-9} pdej={(54*4*size+64)*1e-9}
* slvt for current per fin, because the drains of all four lanes load the outputs
Nswitch_n0 outn steer_n0 tail vss nmos_slvt l=21n nfin={55*size} asej={55*size*8.64e-16} adej={55*size*8.64e-16} psej={(54*55*size+64)*1e-9} pdej={(54*55*size+64)*1e-9}
Nswitch_p0 outp steer_p0 tail vss nmos_slvt l=21n nfin={55*size} asej={55*size*8.64e-16} adej={55*size*8.64e-16} psej={(54*55*size+64)*1e-9} pdej={(54*55*size+64)*1e-9}

* lane 1 pulse
Npulse1_late pulse1_b ck90 pulse1_mid vss nmos_slvt l=21n nfin={16*size} asej={16*size*8.64e-16} adej={16*size*8.64e-16} psej={(54*16*size+64)*1e-9} pdej={(54*16*size+64)*1e-9}
Npulse1_early pulse1_mid ck0 vss vss nmos_slvt l=21n nfin={16*size} asej={16*size*8.64e-16} adej={16*size*8.64e-16} psej={(54*16*size+64)*1e-9} pdej={(54*16*size+64)*1e-9}
Npulse1_late_up pulse1_b ck90 vdd vdd pmos_slvt l=21n nfin={12*size} asej={12*size*8.64e-16} adej={12*size*8.64e-16} psej={(54*12*size+64)*1e-9} pdej={(54*12*size+64)*1e-9}
Npulse1_early_up pulse1_b ck0 vdd vdd pmos_slvt l=21n nfin={12*size} asej={12*size*8.64e-16} adej={12*size*8.64e-16} psej={(54*12*size+64)*1e-9} pdej={(54*12*size+64)*1e-9}

* lane 1 steering
Nsteer_n1_data steer_n1_mid d1_b vdd vdd pmos_slvt l=21n nfin={40*size} asej={40*size*8.64e-16} adej={40*size*8.64e-16} psej={(54*40*size+64)*1e-9} pdej={(54*40*size+64)*1e-9}
Nsteer_n1_pulse steer_n1 pulse1_b steer_n1_mid vdd pmos_slvt l=21n nfin={20*size} asej={20*size*8.64e-16} adej={20*size*8.64e-16} psej={(54*20*size+64)*1e-9} pdej={(54*20*size+64)*1e-9}
Nsteer_n1_close steer_n1 pulse1_b vss vss nmos_slvt l=21n nfin={12*size} asej={12*size*8.64e-16} adej={12*size*8.64e-16} psej={(54*12*size+64)*1e-9} pdej={(54*12*size+64)*1e-9}
Nsteer_n1_hold steer_n1 d1_b vss vss nmos_slvt l=21n nfin={4*size} asej={4*size*8.64e-16} adej={4*size*8.64e-16} psej={(54*4*size+64)*1e-9} pdej={(54*4*size+64)*1e-9}
Nsteer_p1_data steer_p1_mid d1 vdd vdd pmos_slvt l=21n nfin={40*size} asej={40*size*8.64e-16} adej={40*size*8.64e-16} psej={(54*40*size+64)*1e-9} pdej={(54*40*size+64)*1e-9}
Nsteer_p1_pulse steer_p1 pulse1_b steer_p1_mid vdd pmos_slvt l=21n nfin={20*size} asej={20*size*8.64e-16} adej={20*size*8.64e-16} psej={(54*20*size+64)*1e-9} pdej={(54*20*size+64)*1e-9}
Nsteer_p1_close steer_p1 pulse1_b vss vss nmos_slvt l=21n nfin={12*size} asej={12*size*8.64e-16} adej={12*size*8.64e-16} psej={(54*12*size+64)*1e-9} pdej={(54*12*size+64)*1e-9}
Nsteer_p1_hold steer_p1 d1 vss vss nmos_slvt l=21n nfin={4*size} asej={4*size*8.64e-16} adej={4*size*8.64e-16} psej={(54*4*size+64)*1e-9} pdej={(54*4*size+64)*1e-9}
Nswitch_n1 outn steer_n1 tail vss nmos_slvt l=21n nfin={55*size} asej={55*size*8.64e-16} adej={55*size*8.64e-16} psej={(54*55*size+64)*1e-9} pdej={(54*55*size+64)*1e-9}
Nswitch_p1 outp steer_p1 tail vss nmos_slvt l=21n nfin={55*size} asej={55*size*8.64e-16} adej={55*size*8.64e-16} psej={(54*55*size+64)*1e-9} pdej={(54*55*size+64)*1e-9}

* lane 2 pulse
Npulse2_late pulse2_b ck180 pulse2_mid vss nmos_slvt l=21n nfin={16*size} asej={16*size*8.64e-16} adej={16*size*8.64e-16} psej={(54*16*size+64)*1e-9} pdej={(54*16*size+64)*1e-9}
Npulse2_early pulse2_mid ck90 vss vss nmos_slvt l=21n nfin={16*size} asej={16*size*8.64e-16} adej={16*size*8.64e-16} psej={(54*16*size+64)*1e-9} pdej={(54*16*size+64)*1e-9}
Npulse2_late_up pulse2_b ck180 vdd vdd pmos_slvt l=21n nfin={12*size} asej={12*size*8.64e-16} adej={12*size*8.64e-16} psej={(54*12*size+64)*1e-9} pdej={(54*12*size+64)*1e-9}
Npulse2_early_up pulse2_b ck90 vdd vdd pmos_slvt l=21n nfin={12*size} asej={12*size*8.64e-16} adej={12*size*8.64e-16} psej={(54*12*size+64)*1e-9} pdej={(54*12*size+64)*1e-9}

* lane 2 steering
Nsteer_n2_data steer_n2_mid d2_b vdd vdd pmos_slvt l=21n nfin={40*size} asej={40*size*8.64e-16} adej={40*size*8.64e-16} psej={(54*40*size+64)*1e-9} pdej={(54*40*size+64)*1e-9}
Nsteer_n2_pulse steer_n2 pulse2_b steer_n2_mid vdd pmos_slvt l=21n nfin={20*size} asej={20*size*8.64e-16} adej={20*size*8.64e-16} psej={(54*20*size+64)*1e-9} pdej={(54*20*size+64)*1e-9}
Nsteer_n2_close steer_n2 pulse2_b vss vss nmos_slvt l=21n nfin={12*size} asej={12*size*8.64e-16} adej={12*size*8.64e-16} psej={(54*12*size+64)*1e-9} pdej={(54*12*size+64)*1e-9}
Nsteer_n2_hold steer_n2 d2_b vss vss nmos_slvt l=21n nfin={4*size} asej={4*size*8.64e-16} adej={4*size*8.64e-16} psej={(54*4*size+64)*1e-9} pdej={(54*4*size+64)*1e-9}
Nsteer_p2_data steer_p2_mid d2 vdd vdd pmos_slvt l=21n nfin={40*size} asej={40*size*8.64e-16} adej={40*size*8.64e-16} psej={(54*40*size+64)*1e-9} pdej={(54*40*size+64)*1e-9}
Nsteer_p2_pulse steer_p2 pulse2_b steer_p2_mid vdd pmos_slvt l=21n nfin={20*size} asej={20*size*8.64e-16} adej={20*size*8.64e-16} psej={(54*20*size+64)*1e-9} pdej={(54*20*size+64)*1e-9}
Nsteer_p2_close steer_p2 pulse2_b vss vss nmos_slvt l=21n nfin={12*size} asej={12*size*8.64e-16} adej={12*size*8.64e-16} psej={(54*12*size+64)*1e-9} pdej={(54*12*size+64)*1e-9}
Nsteer_p2_hold steer_p2 d2 vss vss nmos_slvt l=21n nfin={4*size} asej={4*size*8.64e-16} adej={4*size*8.64e-16} psej={(54*4*size+64)*1e-9} pdej={(54*4*size+64)*1e-9}
Nswitch_n2 outn steer_n2 tail vss nmos_slvt l=21n nfin={55*size} asej={55*size*8.64e-16} adej={55*size*8.64e-16} psej={(54*55*size+64)*1e-9} pdej={(54*55*size+64)*1e-9}
Nswitch_p2 outp steer_p2 tail vss nmos_slvt l=21n nfin={55*size} asej={55*size*8.64e-16} adej={55*size*8.64e-16} psej={(54*55*size+64)*1e-9} pdej={(54*55*size+64)*1e-9}

* lane 3 pulse
Npulse3_late pulse3_b ck270 pulse3_mid vss nmos_slvt l=21n nfin={16*size} asej={16*size*8.64e-16} adej={16*size*8.64e-16} psej={(54*16*size+64)*1e-9} pdej={(54*16*size+64)*1e-9}
Npulse3_early pulse3_mid ck180 vss vss nmos_slvt l=21n nfin={16*size} asej={16*size*8.64e-16} adej={16*size*8.64e-16} psej={(54*16*size+64)*1e-9} pdej={(54*16*size+64)*1e-9}
Npulse3_late_up pulse3_b ck270 vdd vdd pmos_slvt l=21n nfin={12*size} asej={12*size*8.64e-16} adej={12*size*8.64e-16} psej={(54*12*size+64)*1e-9} pdej={(54*12*size+64)*1e-9}
Npulse3_early_up pulse3_b ck180 vdd vdd pmos_slvt l=21n nfin={12*size} asej={12*size*8.64e-16} adej={12*size*8.64e-16} psej={(54*12*size+64)*1e-9} pdej={(54*12*size+64)*1e-9}

* lane 3 steering
Nsteer_n3_data steer_n3_mid d3_b vdd vdd pmos_slvt l=21n nfin={40*size} asej={40*size*8.64e-16} adej={40*size*8.64e-16} psej={(54*40*size+64)*1e-9} pdej={(54*40*size+64)*1e-9}
Nsteer_n3_pulse steer_n3 pulse3_b steer_n3_mid vdd pmos_slvt l=21n nfin={20*size} asej={20*size*8.64e-16} adej={20*size*8.64e-16} psej={(54*20*size+64)*1e-9} pdej={(54*20*size+64)*1e-9}
Nsteer_n3_close steer_n3 pulse3_b vss vss nmos_slvt l=21n nfin={12*size} asej={12*size*8.64e-16} adej={12*size*8.64e-16} psej={(54*12*size+64)*1e-9} pdej={(54*12*size+64)*1e-9}
Nsteer_n3_hold steer_n3 d3_b vss vss nmos_slvt l=21n nfin={4*size} asej={4*size*8.64e-16} adej={4*size*8.64e-16} psej={(54*4*size+64)*1e-9} pdej={(54*4*size+64)*1e-9}
Nsteer_p3_data steer_p3_mid d3 vdd vdd pmos_slvt l=21n nfin={40*size} asej={40*size*8.64e-16} adej={40*size*8.64e-16} psej={(54*40*size+64)*1e-9} pdej={(54*40*size+64)*1e-9}
Nsteer_p3_pulse steer_p3 pulse3_b steer_p3_mid vdd pmos_slvt l=21n nfin={20*size} asej={20*size*8.64e-16} adej={20*size*8.64e-16} psej={(54*20*size+64)*1e-9} pdej={(54*20*size+64)*1e-9}
Nsteer_p3_close steer_p3 pulse3_b vss vss nmos_slvt l=21n nfin={12*size} asej={12*size*8.64e-16} adej={12*size*8.64e-16} psej={(54*12*size+64)*1e-9} pdej={(54*12*size+64)*1e-9}
Nsteer_p3_hold steer_p3 d3 vss vss nmos_slvt l=21n nfin={4*size} asej={4*size*8.64e-16} adej={4*size*8.64e-16} psej={(54*4*size+64)*1e-9} pdej={(54*4*size+64)*1e-9}
Nswitch_n3 outn steer_n3 tail vss nmos_slvt l=21n nfin={55*size} asej={55*size*8.64e-16} adej={55*size*8.64e-16} psej={(54*55*size+64)*1e-9} pdej={(54*55*size+64)*1e-9}
Nswitch_p3 outp steer_p3 tail vss nmos_slvt l=21n nfin={55*size} asej={55*size*8.64e-16} adej={55*size*8.64e-16} psej={(54*55*size+64)*1e-9} pdej={(54*55*size+64)*1e-9}

* wire load
cw_outp outp vss {cwire}
cw_outn outn vss {cwire}
cw_tail tail vss {cwire}
cw_pulse0_b pulse0_b vss {cwire}
cw_pulse1_b pulse1_b vss {cwire}
cw_pulse2_b pulse2_b vss {cwire}
cw_pulse3_b pulse3_b vss {cwire}
cw_pulse0_mid pulse0_mid vss {cwire}
cw_pulse1_mid pulse1_mid vss {cwire}
cw_pulse2_mid pulse2_mid vss {cwire}
cw_pulse3_mid pulse3_mid vss {cwire}
cw_steer_n0 steer_n0 vss {cwire}
cw_steer_p0 steer_p0 vss {cwire}
cw_steer_n1 steer_n1 vss {cwire}
cw_steer_p1 steer_p1 vss {cwire}
cw_steer_n2 steer_n2 vss {cwire}
cw_steer_p2 steer_p2 vss {cwire}
cw_steer_n3 steer_n3 vss {cwire}
cw_steer_p3 steer_p3 vss {cwire}
cw_steer_n0_mid steer_n0_mid vss {cwire}
cw_steer_p0_mid steer_p0_mid vss {cwire}
cw_steer_n1_mid steer_n1_mid vss {cwire}
cw_steer_p1_mid steer_p1_mid vss {cwire}
cw_steer_n2_mid steer_n2_mid vss {cwire}
cw_steer_p2_mid steer_p2_mid vss {cwire}
cw_steer_n3_mid steer_n3_mid vss {cwire}
cw_steer_p3_mid steer_p3_mid vss {cwire}
.ends ser4to1
