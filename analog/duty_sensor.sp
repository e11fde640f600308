.func fin_area(n) {n*8.64e-16}
.func fin_perimeter(n) {(54*n+64)*1e-9}

* front end of one phase, a and b swap while chop is high
* the complement inverter sits ahead of the chopper, so its rise-fall error is not cancelled.
* its threshold mismatch turns into duty error through the clock edge, so it takes 52 fins.
* what is left without mismatch moves with the clock edge rate, and the 29:23 ratio puts it
* between about -0.14 ps at ss_hot and +0.05 ps at ff_cold behind clk_buf. the true side is
* the clock net itself through the chopper, with no threshold at all.
.subckt duty_sensor_phase ck chop chopb a b vdd vss
Ncomp_p c ck vdd vdd pmos_lvt l=21n nfin=29 asej={fin_area(29)} adej={fin_area(29)} psej={fin_perimeter(29)} pdej={fin_perimeter(29)}
Ncomp_n c ck vss vss nmos_lvt l=21n nfin=23 asej={fin_area(23)} adej={fin_area(23)} psej={fin_perimeter(23)} pdej={fin_perimeter(23)}

* chopper
Ntrue_a_n a chopb ck vss nmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Ntrue_a_p a chop ck vdd pmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Ncomp_b_n b chopb c vss nmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Ncomp_b_p b chop c vdd pmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Ncomp_a_n a chop c vss nmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Ncomp_a_p a chopb c vdd pmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Ntrue_b_n b chop ck vss nmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Ntrue_b_p b chopb ck vdd pmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}

Cw_c c vss {cwire}
Cw_a a vss {cwire}
Cw_b b vss {cwire}
.ends duty_sensor_phase

* selector branch, y is the inverse of a while en is high
.subckt duty_sensor_select a en enb y vdd vss
Nup y enb up vdd pmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Nup_data up a vdd vdd pmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Ndown y en down vss nmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Ndown_data down a vss vss nmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Cw_up up vss {cwire}
Cw_down down vss {cwire}
.ends duty_sensor_select

* enable of one phase, high when s1 and s0 are both low
.subckt duty_sensor_decode s1 s0 en enb vdd vss
Nnor_pa nor_mid s1 vdd vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nnor_pb en s0 nor_mid vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nnor_na en s1 vss vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nnor_nb en s0 vss vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Ninv_p enb en vdd vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Ninv_n enb en vss vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Cw_nor_mid nor_mid vss {cwire}
Cw_en en vss {cwire}
Cw_enb enb vss {cwire}
.ends duty_sensor_decode

.subckt duty_sensor_inv a y vdd vss params: fins=1
Np y a vdd vdd pmos_lvt l=21n nfin={fins} asej={fin_area(fins)} adej={fin_area(fins)} psej={fin_perimeter(fins)} pdej={fin_perimeter(fins)}
Nn y a vss vss nmos_lvt l=21n nfin={fins} asej={fin_area(fins)} adej={fin_area(fins)} psej={fin_perimeter(fins)} pdej={fin_perimeter(fins)}
Cw_y y vss {cwire}
.ends duty_sensor_inv

.subckt duty_sensor ck0 ck90 ck180 ck270 sel0 sel1 chop strobe out vdd vss

* controls
Xchop_b chop chopb vdd vss duty_sensor_inv fins=2
Xsel0_b sel0 sel0b vdd vss duty_sensor_inv
Xsel1_b sel1 sel1b vdd vss duty_sensor_inv
Xdecode0 sel1 sel0 en0 enb0 vdd vss duty_sensor_decode
Xdecode1 sel1 sel0b en1 enb1 vdd vss duty_sensor_decode
Xdecode2 sel1b sel0 en2 enb2 vdd vss duty_sensor_decode
Xdecode3 sel1b sel0b en3 enb3 vdd vss duty_sensor_decode

* front ends, one a phase, so that every clock carries the same load
Xphase0 ck0 chop chopb a0 b0 vdd vss duty_sensor_phase
Xphase1 ck90 chop chopb a1 b1 vdd vss duty_sensor_phase
Xphase2 ck180 chop chopb a2 b2 vdd vss duty_sensor_phase
Xphase3 ck270 chop chopb a3 b3 vdd vss duty_sensor_phase

* selector
Xselect_p0 a0 en0 enb0 mux_p vdd vss duty_sensor_select
Xselect_p1 a1 en1 enb1 mux_p vdd vss duty_sensor_select
Xselect_p2 a2 en2 enb2 mux_p vdd vss duty_sensor_select
Xselect_p3 a3 en3 enb3 mux_p vdd vss duty_sensor_select
Xselect_n0 b0 en0 enb0 mux_n vdd vss duty_sensor_select
Xselect_n1 b1 en1 enb1 mux_n vdd vss duty_sensor_select
Xselect_n2 b2 en2 enb2 mux_n vdd vss duty_sensor_select
Xselect_n3 b3 en3 enb3 mux_n vdd vss duty_sensor_select

* filter drivers
* the difference of their pull-up and pull-down resistance moves the mean, but it is
* chopped, and at four fins it is a few percent of the filter resistor
Xdrive_p mux_p drive_p vdd vss duty_sensor_inv fins=4
Xdrive_n mux_n drive_n vdd vss duty_sensor_inv fins=4

* filter, 19 ns at tt and 16 to 24 ns with rscale and cscale
Rfilter_p drive_p filter_p {100k*rscale}
Rfilter_n drive_n filter_n {100k*rscale}
Cfilter_p filter_p vss {190f*cscale}
Cfilter_n filter_n vss {190f*cscale}

* strobe buffer
Xstrobe_b strobe strobe_b vdd vss duty_sensor_inv fins=2
Xstrobe_d strobe_b clock vdd vss duty_sensor_inv fins=8

* strongarm comparator, low_p falls when filter_p is above filter_n
* the pair and latch are sized for offset, about 7 mV (0.8 ps) rms, because the loop fails a phase
* whose two trip codes lie more than 24 apart, 3.6 ps of offset at the fast corners' step
Ntail tail clock vss vss nmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Ninput_p side_p filter_p tail vss nmos_lvt l=21n nfin=64 asej={fin_area(64)} adej={fin_area(64)} psej={fin_perimeter(64)} pdej={fin_perimeter(64)}
Ninput_n side_n filter_n tail vss nmos_lvt l=21n nfin=64 asej={fin_area(64)} adej={fin_area(64)} psej={fin_perimeter(64)} pdej={fin_perimeter(64)}
Nlatch_np low_p low_n side_p vss nmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nlatch_nn low_n low_p side_n vss nmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nlatch_pp low_p low_n vdd vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nlatch_pn low_n low_p vdd vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Nprecharge_lp low_p clock vdd vdd pmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Nprecharge_ln low_n clock vdd vdd pmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Nprecharge_sp side_p clock vdd vdd pmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Nprecharge_sn side_n clock vdd vdd pmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}

* set-reset latch, holds while both comparator outputs are high
Nset_pa high low_p vdd vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nset_pb high high_b vdd vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nset_na high low_p set_mid vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nset_nb set_mid high_b vss vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nreset_pa high_b low_n vdd vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nreset_pb high_b high vdd vdd pmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nreset_na high_b low_n reset_mid vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nreset_nb reset_mid high vss vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}

* output chop, high passes while chop is low and high_b while chop is high
Nout_high_n chopped chopb high vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nout_high_p chopped chop high vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nout_low_n chopped chop high_b vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Nout_low_p chopped chopb high_b vdd pmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}
Xout_b chopped out_b vdd vss duty_sensor_inv
Xout out_b out vdd vss duty_sensor_inv fins=2

* wire load
Cw_mux_p mux_p vss {cwire}
Cw_mux_n mux_n vss {cwire}
Cw_filter_p filter_p vss {cwire}
Cw_filter_n filter_n vss {cwire}
Cw_tail tail vss {cwire}
Cw_side_p side_p vss {cwire}
Cw_side_n side_n vss {cwire}
Cw_low_p low_p vss {cwire}
Cw_low_n low_n vss {cwire}
Cw_set_mid set_mid vss {cwire}
Cw_reset_mid reset_mid vss {cwire}
Cw_high high vss {cwire}
Cw_high_b high_b vss {cwire}
Cw_chopped chopped vss {cwire}

.ends duty_sensor
