.subckt clk_buf ckin ckout dcc0 dcc1 dcc2 dcc3 dcc4 dcc5 vdd vss

* set path, rising edge of ckout
* a half-scale copy of the reset path at code 0, so that code 0 stays neutral over corners
Nset_up set_ramp ckin vdd vdd pmos_lvt l=21n nfin=8 asej=6.912e-15 adej=6.912e-15 psej=4.96e-07 pdej=4.96e-07
Nset_down set_drain ckin vss vss nmos_lvt l=21n nfin=8 asej=6.912e-15 adej=6.912e-15 psej=4.96e-07 pdej=4.96e-07
Rset set_ramp set_drain {6200*rscale}
Nset_load_on vss set_ramp vss vss nmos_lvt l=21n nfin=64 asej=5.5296e-14 adej=5.5296e-14 psej=3.52e-06 pdej=3.52e-06
Nset_load_off vdd set_ramp vdd vss nmos_lvt l=21n nfin=64 asej=5.5296e-14 adej=5.5296e-14 psej=3.52e-06 pdej=3.52e-06
* same pull-up as the reset gate, so that both ramps trip at one level
Nset_trip_pa set_stack vss vdd vdd pmos_lvt l=21n nfin=10 asej=8.64e-15 adej=8.64e-15 psej=6.04e-07 pdej=6.04e-07
Nset_trip_pb set_stack vss vdd vdd pmos_lvt l=21n nfin=10 asej=8.64e-15 adej=8.64e-15 psej=6.04e-07 pdej=6.04e-07
Nset_trip_pc set_p set_ramp set_stack vdd pmos_lvt l=21n nfin=10 asej=8.64e-15 adej=8.64e-15 psej=6.04e-07 pdej=6.04e-07
Nset_trip_n set_p set_ramp vss vss nmos_lvt l=21n nfin=5 asej=4.32e-15 adej=4.32e-15 psej=3.34e-07 pdej=3.34e-07
Nset_inv_p set_n set_p vdd vdd pmos_lvt l=21n nfin=6 asej=5.184e-15 adej=5.184e-15 psej=3.88e-07 pdej=3.88e-07
Nset_inv_n set_n set_p vss vss nmos_lvt l=21n nfin=5 asej=4.32e-15 adej=4.32e-15 psej=3.34e-07 pdej=3.34e-07

* reset path, falling edge of ckout
Nreset_inv_p reset_in ckin vdd vdd pmos_lvt l=21n nfin=10 asej=8.64e-15 adej=8.64e-15 psej=6.04e-07 pdej=6.04e-07
Nreset_inv_n reset_in ckin vss vss nmos_lvt l=21n nfin=8 asej=6.912e-15 adej=6.912e-15 psej=4.96e-07 pdej=4.96e-07
Nreset_up reset_ramp reset_in vdd vdd pmos_lvt l=21n nfin=16 asej=1.3824e-14 adej=1.3824e-14 psej=9.28e-07 pdej=9.28e-07
Nreset_down reset_drain reset_in vss vss nmos_lvt l=21n nfin=16 asej=1.3824e-14 adej=1.3824e-14 psej=9.28e-07 pdej=9.28e-07
Rreset reset_ramp reset_drain {3100*rscale}  $ sets the code step with the dac fins

* duty code dac
* nmos varactors with source and drain on a control line, enabled when the line is low.
* every weight is a fin count of one device type, so the steps stay binary at every corner.
* each line driver scales with its bit, because line bounce under the channel current reduces the weight.
Nline0_p ctl0 dcc0 vdd vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-07 pdej=1.18e-07
Nline0_n ctl0 dcc0 vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-07 pdej=1.18e-07
Nline1_p ctl1 dcc1 vdd vdd pmos_lvt l=21n nfin=2 asej=1.728e-15 adej=1.728e-15 psej=1.72e-07 pdej=1.72e-07
Nline1_n ctl1 dcc1 vss vss nmos_lvt l=21n nfin=2 asej=1.728e-15 adej=1.728e-15 psej=1.72e-07 pdej=1.72e-07
Nline2_p ctl2 dcc2 vdd vdd pmos_lvt l=21n nfin=4 asej=3.456e-15 adej=3.456e-15 psej=2.8e-07 pdej=2.8e-07
Nline2_n ctl2 dcc2 vss vss nmos_lvt l=21n nfin=4 asej=3.456e-15 adej=3.456e-15 psej=2.8e-07 pdej=2.8e-07
Nline3_p ctl3 dcc3 vdd vdd pmos_lvt l=21n nfin=8 asej=6.912e-15 adej=6.912e-15 psej=4.96e-07 pdej=4.96e-07
Nline3_n ctl3 dcc3 vss vss nmos_lvt l=21n nfin=8 asej=6.912e-15 adej=6.912e-15 psej=4.96e-07 pdej=4.96e-07
Nline4_p ctl4 dcc4 vdd vdd pmos_lvt l=21n nfin=16 asej=1.3824e-14 adej=1.3824e-14 psej=9.28e-07 pdej=9.28e-07
Nline4_n ctl4 dcc4 vss vss nmos_lvt l=21n nfin=16 asej=1.3824e-14 adej=1.3824e-14 psej=9.28e-07 pdej=9.28e-07
* dcc5 is the sign, so the largest varactor is enabled while it is low
Nsign_p dcc_b5 dcc5 vdd vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-07 pdej=1.18e-07
Nsign_n dcc_b5 dcc5 vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-07 pdej=1.18e-07
Nline5_p ctl5 dcc_b5 vdd vdd pmos_lvt l=21n nfin=32 asej=2.7648e-14 adej=2.7648e-14 psej=1.792e-06 pdej=1.792e-06
Nline5_n ctl5 dcc_b5 vss vss nmos_lvt l=21n nfin=32 asej=2.7648e-14 adej=2.7648e-14 psej=1.792e-06 pdej=1.792e-06
Ndac0 ctl0 reset_ramp ctl0 vss nmos_lvt l=21n nfin=4 asej=3.456e-15 adej=3.456e-15 psej=2.8e-07 pdej=2.8e-07  $ 4 fins a code step
Ndac1 ctl1 reset_ramp ctl1 vss nmos_lvt l=21n nfin=8 asej=6.912e-15 adej=6.912e-15 psej=4.96e-07 pdej=4.96e-07
Ndac2 ctl2 reset_ramp ctl2 vss nmos_lvt l=21n nfin=16 asej=1.3824e-14 adej=1.3824e-14 psej=9.28e-07 pdej=9.28e-07
Ndac3 ctl3 reset_ramp ctl3 vss nmos_lvt l=21n nfin=32 asej=2.7648e-14 adej=2.7648e-14 psej=1.792e-06 pdej=1.792e-06
Ndac4 ctl4 reset_ramp ctl4 vss nmos_lvt l=21n nfin=64 asej=5.5296e-14 adej=5.5296e-14 psej=3.52e-06 pdej=3.52e-06
Ndac5 ctl5 reset_ramp ctl5 vss nmos_lvt l=21n nfin=128 asej=1.10592e-13 adej=1.10592e-13 psej=6.976e-06 pdej=6.976e-06

* reset = not(reset_ramp + ckin*ck_late)
* ck_late holds the reset two gate delays past the rising edge of ckin, so that a late reset at code +31
* still turns the latch over before it is released.
Nlate_inv_p ck_late reset_in vdd vdd pmos_lvt l=21n nfin=4 asej=3.456e-15 adej=3.456e-15 psej=2.8e-07 pdej=2.8e-07
Nlate_inv_n ck_late reset_in vss vss nmos_lvt l=21n nfin=3 asej=2.592e-15 adej=2.592e-15 psej=2.26e-07 pdej=2.26e-07
Nreset_pa reset_stack ckin vdd vdd pmos_lvt l=21n nfin=10 asej=8.64e-15 adej=8.64e-15 psej=6.04e-07 pdej=6.04e-07
Nreset_pb reset_stack ck_late vdd vdd pmos_lvt l=21n nfin=10 asej=8.64e-15 adej=8.64e-15 psej=6.04e-07 pdej=6.04e-07
Nreset_pc reset reset_ramp reset_stack vdd pmos_lvt l=21n nfin=10 asej=8.64e-15 adej=8.64e-15 psej=6.04e-07 pdej=6.04e-07
Nreset_na reset ckin reset_mid vss nmos_lvt l=21n nfin=5 asej=4.32e-15 adej=4.32e-15 psej=3.34e-07 pdej=3.34e-07
Nreset_nb reset_mid ck_late vss vss nmos_lvt l=21n nfin=5 asej=4.32e-15 adej=4.32e-15 psej=3.34e-07 pdej=3.34e-07
Nreset_nc reset reset_ramp vss vss nmos_lvt l=21n nfin=5 asej=4.32e-15 adej=4.32e-15 psej=3.34e-07 pdej=3.34e-07

* latch = not(reset + set_n*hold), reset wins
Nlatch_pa latch_up reset vdd vdd pmos_lvt l=21n nfin=8 asej=6.912e-15 adej=6.912e-15 psej=4.96e-07 pdej=4.96e-07
Nlatch_pb latch set_n latch_up vdd pmos_lvt l=21n nfin=8 asej=6.912e-15 adej=6.912e-15 psej=4.96e-07 pdej=4.96e-07
Nlatch_pc latch hold latch_up vdd pmos_lvt l=21n nfin=2 asej=1.728e-15 adej=1.728e-15 psej=1.72e-07 pdej=1.72e-07
Nlatch_na latch reset vss vss nmos_lvt l=21n nfin=6 asej=5.184e-15 adej=5.184e-15 psej=3.88e-07 pdej=3.88e-07
Nlatch_nb latch set_n latch_mid vss nmos_lvt l=21n nfin=2 asej=1.728e-15 adej=1.728e-15 psej=1.72e-07 pdej=1.72e-07
Nlatch_nc latch_mid hold vss vss nmos_lvt l=21n nfin=2 asej=1.728e-15 adej=1.728e-15 psej=1.72e-07 pdej=1.72e-07
Nhold_inv_p hold latch vdd vdd pmos_lvt l=21n nfin=2 asej=1.728e-15 adej=1.728e-15 psej=1.72e-07 pdej=1.72e-07
Nhold_inv_n hold latch vss vss nmos_lvt l=21n nfin=2 asej=1.728e-15 adej=1.728e-15 psej=1.72e-07 pdej=1.72e-07

* output driver
Ndrive1_p drive_a latch vdd vdd pmos_lvt l=21n nfin=6 asej=5.184e-15 adej=5.184e-15 psej=3.88e-07 pdej=3.88e-07
Ndrive1_n drive_a latch vss vss nmos_lvt l=21n nfin=5 asej=4.32e-15 adej=4.32e-15 psej=3.34e-07 pdej=3.34e-07
Ndrive2_p drive_b drive_a vdd vdd pmos_lvt l=21n nfin=14 asej=1.2096e-14 adej=1.2096e-14 psej=8.2e-07 pdej=8.2e-07
Ndrive2_n drive_b drive_a vss vss nmos_lvt l=21n nfin=12 asej=1.0368e-14 adej=1.0368e-14 psej=7.12e-07 pdej=7.12e-07
Ndrive3_p drive_c drive_b vdd vdd pmos_lvt l=21n nfin=38 asej=3.2832e-14 adej=3.2832e-14 psej=2.116e-06 pdej=2.116e-06
Ndrive3_n drive_c drive_b vss vss nmos_lvt l=21n nfin=30 asej=2.592e-14 adej=2.592e-14 psej=1.684e-06 pdej=1.684e-06
Ndrive4_p ckout drive_c vdd vdd pmos_lvt l=21n nfin=104 asej=8.9856e-14 adej=8.9856e-14 psej=5.68e-06 pdej=5.68e-06  $ 15 ps edges into 25 fF at ss_hot
Ndrive4_n ckout drive_c vss vss nmos_lvt l=21n nfin=76 asej=6.5664e-14 adej=6.5664e-14 psej=4.168e-06 pdej=4.168e-06

* wire load
Cw_set_ramp set_ramp vss {cwire}
Cw_set_drain set_drain vss {cwire}
Cw_set_stack set_stack vss {cwire}
Cw_set_p set_p vss {cwire}
Cw_set_n set_n vss {cwire}
Cw_reset_in reset_in vss {cwire}
Cw_reset_ramp reset_ramp vss {cwire}
Cw_reset_drain reset_drain vss {cwire}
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
