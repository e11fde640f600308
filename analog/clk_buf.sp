.func fin_area(n) {n*8.64e-16}
.func fin_perimeter(n) {(54*n+64)*1e-9}

.subckt clk_buf ckin ckout dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vdd vss

* set path, rising edge of ckout
* each node that falls on the rising edge of ckin carries an nmos varactor of the dac's kind. the
* chain then follows the reset ramp over process, supply, temperature and wire load, and its edges stay fast.
Nset_a_p set_a ckin vdd vdd pmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nset_a_n set_a ckin vss vss nmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nset_a_load vss set_a vss vss nmos_lvt l=21n nfin=100 asej={fin_area(100)} adej={fin_area(100)} psej={fin_perimeter(100)} pdej={fin_perimeter(100)}  $ sets the code-0 balance
Nset_b_p set_b set_a vdd vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nset_b_n set_b set_a vss vss nmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nset_c_p set_c set_b vdd vdd pmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nset_c_n set_c set_b vss vss nmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nset_c_load vss set_c vss vss nmos_lvt l=21n nfin=100 asej={fin_area(100)} adej={fin_area(100)} psej={fin_perimeter(100)} pdej={fin_perimeter(100)}
Nset_d_p set_d set_c vdd vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nset_d_n set_d set_c vss vss nmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nset_e_p set_e set_d vdd vdd pmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nset_e_n set_e set_d vss vss nmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nset_e_load vss set_e vss vss nmos_lvt l=21n nfin=100 asej={fin_area(100)} adej={fin_area(100)} psej={fin_perimeter(100)} pdej={fin_perimeter(100)}
Nset_f_p set_f set_e vdd vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nset_f_n set_f set_e vss vss nmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nset_g_p set_g set_f vdd vdd pmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nset_g_n set_g set_f vss vss nmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nset_g_load vss set_g vss vss nmos_lvt l=21n nfin=100 asej={fin_area(100)} adej={fin_area(100)} psej={fin_perimeter(100)} pdej={fin_perimeter(100)}
Nset_h_p set_h set_g vdd vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nset_h_n set_h set_g vss vss nmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nset_n_p set_n set_h vdd vdd pmos_lvt l=21n nfin=20 asej={fin_area(20)} adej={fin_area(20)} psej={fin_perimeter(20)} pdej={fin_perimeter(20)}
Nset_n_n set_n set_h vss vss nmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}

* reset path, falling edge of ckout
* reset_in = not(ckin*set_d)
* the ramp keeps discharging until set_d rises, about half the set path after the rising edge of ckin,
* so that at code +31 it still trips at ss_hot with doubled wire loads.
Nreset_in_pa reset_in ckin vdd vdd pmos_lvt l=21n nfin=10 asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)}
Nreset_in_pb reset_in set_d vdd vdd pmos_lvt l=21n nfin=10 asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)}
Nreset_in_na reset_in ckin reset_in_mid vss nmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nreset_in_nb reset_in_mid set_d vss vss nmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nreset_up reset_ramp reset_in vdd vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
* two stacked 6-fin devices in place of a resistor, so that neither the step nor the code-0 balance follows rscale
Nreset_down_a reset_ramp reset_in reset_tail vss nmos_lvt l=21n nfin=6 asej={fin_area(6)} adej={fin_area(6)} psej={fin_perimeter(6)} pdej={fin_perimeter(6)}  $ sets the code step with the dac fins
Nreset_down_b reset_tail reset_in vss vss nmos_lvt l=21n nfin=6 asej={fin_area(6)} adej={fin_area(6)} psej={fin_perimeter(6)} pdej={fin_perimeter(6)}

* duty code dac
* nmos varactors with source and drain on a control line, enabled when the line is low.
* every weight is a fin count of one device type, so the steps stay binary at every corner.
* each line driver scales with its bit, because line bounce under the channel current reduces the weight.
Nline0_p ctl0 dcc0 vdd vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nline0_n ctl0 dcc0 vss vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nline1_p ctl1 dcc1 vdd vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nline1_n ctl1 dcc1 vss vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nline2_p ctl2 dcc2 vdd vdd pmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Nline2_n ctl2 dcc2 vss vss nmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Nline3_p ctl3 dcc3 vdd vdd pmos_lvt l=21n nfin=8 asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}
Nline3_n ctl3 dcc3 vss vss nmos_lvt l=21n nfin=8 asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}
Nline4_p ctl4 dcc4 vdd vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nline4_n ctl4 dcc4 vss vss nmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
* dcc5 is the sign, so the largest varactor is enabled while it is low
Nsign_p dcc_b5 dcc5 vdd vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nsign_n dcc_b5 dcc5 vss vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nline5_p ctl5 dcc_b5 vdd vdd pmos_lvt l=21n nfin=32 asej={fin_area(32)} adej={fin_area(32)} psej={fin_perimeter(32)} pdej={fin_perimeter(32)}
Nline5_n ctl5 dcc_b5 vss vss nmos_lvt l=21n nfin=32 asej={fin_area(32)} adej={fin_area(32)} psej={fin_perimeter(32)} pdej={fin_perimeter(32)}
Ndac0 ctl0 reset_ramp ctl0 vss nmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}  $ 4 fins a code step
Ndac1 ctl1 reset_ramp ctl1 vss nmos_lvt l=21n nfin=8 asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}
Ndac2 ctl2 reset_ramp ctl2 vss nmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Ndac3 ctl3 reset_ramp ctl3 vss nmos_lvt l=21n nfin=32 asej={fin_area(32)} adej={fin_area(32)} psej={fin_perimeter(32)} pdej={fin_perimeter(32)}
Ndac4 ctl4 reset_ramp ctl4 vss nmos_lvt l=21n nfin=64 asej={fin_area(64)} adej={fin_area(64)} psej={fin_perimeter(64)} pdej={fin_perimeter(64)}
Ndac5 ctl5 reset_ramp ctl5 vss nmos_lvt l=21n nfin=128 asej={fin_area(128)} adej={fin_area(128)} psej={fin_perimeter(128)} pdej={fin_perimeter(128)}

* reset = not(reset_ramp + ckin*ck_late)
* ck_late holds the reset until one gate delay after reset_in falls, so that a late reset at code +31
* still turns the latch over before it is released.
Nlate_inv_p ck_late reset_in vdd vdd pmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Nlate_inv_n ck_late reset_in vss vss nmos_lvt l=21n nfin=3 asej={fin_area(3)} adej={fin_area(3)} psej={fin_perimeter(3)} pdej={fin_perimeter(3)}
Nreset_pa reset_stack ckin vdd vdd pmos_lvt l=21n nfin=10 asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)}
Nreset_pb reset_stack ck_late vdd vdd pmos_lvt l=21n nfin=10 asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)}
Nreset_pc reset reset_ramp reset_stack vdd pmos_lvt l=21n nfin=10 asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)}
Nreset_na reset ckin reset_mid vss nmos_lvt l=21n nfin=5 asej={fin_area(5)} adej={fin_area(5)} psej={fin_perimeter(5)} pdej={fin_perimeter(5)}
Nreset_nb reset_mid ck_late vss vss nmos_lvt l=21n nfin=5 asej={fin_area(5)} adej={fin_area(5)} psej={fin_perimeter(5)} pdej={fin_perimeter(5)}
Nreset_nc reset reset_ramp vss vss nmos_lvt l=21n nfin=5 asej={fin_area(5)} adej={fin_area(5)} psej={fin_perimeter(5)} pdej={fin_perimeter(5)}

* latch = not(reset + set_n*hold), reset wins
Nlatch_pa latch_up reset vdd vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nlatch_pb latch set_n latch_up vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nlatch_pc latch hold latch_up vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nlatch_na latch reset vss vss nmos_lvt l=21n nfin=8 asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}
Nlatch_nb latch set_n latch_mid vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nlatch_nc latch_mid hold vss vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nhold_inv_p hold latch vdd vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nhold_inv_n hold latch vss vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}

* output driver
Ndrive1_p drive_a latch vdd vdd pmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Ndrive1_n drive_a latch vss vss nmos_lvt l=21n nfin=10 asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)}
Ndrive2_p drive_b drive_a vdd vdd pmos_lvt l=21n nfin=28 asej={fin_area(28)} adej={fin_area(28)} psej={fin_perimeter(28)} pdej={fin_perimeter(28)}
Ndrive2_n drive_b drive_a vss vss nmos_lvt l=21n nfin=24 asej={fin_area(24)} adej={fin_area(24)} psej={fin_perimeter(24)} pdej={fin_perimeter(24)}
Ndrive3_p drive_c drive_b vdd vdd pmos_lvt l=21n nfin=52 asej={fin_area(52)} adej={fin_area(52)} psej={fin_perimeter(52)} pdej={fin_perimeter(52)}
Ndrive3_n drive_c drive_b vss vss nmos_lvt l=21n nfin=42 asej={fin_area(42)} adej={fin_area(42)} psej={fin_perimeter(42)} pdej={fin_perimeter(42)}
Ndrive4_p ckout drive_c vdd vdd pmos_lvt l=21n nfin=104 asej={fin_area(104)} adej={fin_area(104)} psej={fin_perimeter(104)} pdej={fin_perimeter(104)}  $ 15 ps edges into 25 fF at ss_hot
Ndrive4_n ckout drive_c vss vss nmos_lvt l=21n nfin=76 asej={fin_area(76)} adej={fin_area(76)} psej={fin_perimeter(76)} pdej={fin_perimeter(76)}

* wire load
Cw_set_a set_a vss {cwire}
Cw_set_b set_b vss {cwire}
Cw_set_c set_c vss {cwire}
Cw_set_d set_d vss {cwire}
Cw_set_e set_e vss {cwire}
Cw_set_f set_f vss {cwire}
Cw_set_g set_g vss {cwire}
Cw_set_h set_h vss {cwire}
Cw_set_n set_n vss {cwire}
Cw_reset_in reset_in vss {cwire}
Cw_reset_in_mid reset_in_mid vss {cwire}
Cw_reset_ramp reset_ramp vss {cwire}
Cw_reset_tail reset_tail vss {cwire}
Cw_dcc_b5 dcc_b5 vss {cwire}
Cw_ctl0 ctl0 vss {cwire}
Cw_ctl1 ctl1 vss {cwire}
Cw_ctl2 ctl2 vss {cwire}
Cw_ctl3 ctl3 vss {cwire}
Cw_ctl4 ctl4 vss {cwire}
Cw_ctl5 ctl5 vss {cwire}
Cw_ck_late ck_late vss {cwire}
Cw_reset_stack reset_stack vss {cwire}
Cw_reset_mid reset_mid vss {cwire}
Cw_reset reset vss {cwire}
Cw_latch_up latch_up vss {cwire}
Cw_latch latch vss {cwire}
Cw_latch_mid latch_mid vss {cwire}
Cw_hold hold vss {cwire}
Cw_drive_a drive_a vss {cwire}
Cw_drive_b drive_b vss {cwire}
Cw_drive_c drive_c vss {cwire}
Cw_ckout ckout vss {cwire}
.ends clk_buf
