.func fin_area(n) {n*8.64e-16}
.func fin_perimeter(n) {(54*n+64)*1e-9}

.subckt bias iref vbn vbs vdd vss

* iref splits 2:3 into diodes of 2 and 3 fins, so both lines run at 10 uA per fin and sit
* at the same voltage
Rref iref ref {3k*rscale}
Rsplit iref split {2k*rscale}
Nref ref ref vss vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nsplit split split vss vss nmos_lvt l=21n nfin=3 asej={fin_area(3)} adej={fin_area(3)} psej={fin_perimeter(3)} pdej={fin_perimeter(3)}

* serialiser tail replica
* one side of a size-1 serialiser scaled down 13.8 times, with 10 tail fins for 138, 4 switch
* fins for 55 and 13.8 times the load. the amplifier reads the middle of the load, because the
* replica's low level near 0.35 V at the slow corners leaves an input pair no headroom
Rreplica_top vdd replica_sense {rscale*1987.2}
Rreplica_bottom replica_sense replica_out {rscale*1987.2}
Nreplica_switch replica_out vdd replica_tail vss nmos_slvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Nreplica_tail replica_tail vbs vss vss nmos_lvt l=21n nfin=10 asej={fin_area(10)} adej={fin_area(10)} psej={fin_perimeter(10)} pdej={fin_perimeter(10)}

* swing reference
* taken from the supply, because any reference made of iref and a resistor follows rscale as
* the loads do. the loop holds the replica drop at 0.484 vdd
Rswing_top vdd swing_ref {30k*rscale}
Rswing_bottom swing_ref vss {94k*rscale}

* amplifier
* an offset at the input moves the swing by twice as much, so the pair and the mirror are wide
* and stacked for mismatch
Namp_tail1 amp_source split amp_tail_mid1 vss nmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Namp_tail2 amp_tail_mid1 split amp_tail_mid2 vss nmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Namp_tail3 amp_tail_mid2 split amp_tail_mid3 vss nmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Namp_tail4 amp_tail_mid3 split vss vss nmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Namp_replica amp_out replica_sense amp_source vss nmos_lvt l=21n nfin=128 asej={fin_area(128)} adej={fin_area(128)} psej={fin_perimeter(128)} pdej={fin_perimeter(128)}
Namp_reference amp_mirror swing_ref amp_source vss nmos_lvt l=21n nfin=128 asej={fin_area(128)} adej={fin_area(128)} psej={fin_perimeter(128)} pdej={fin_perimeter(128)}
Namp_mirror_in1 amp_mirror amp_mirror amp_mirror_in_mid1 vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Namp_mirror_in2 amp_mirror_in_mid1 amp_mirror amp_mirror_in_mid2 vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Namp_mirror_in3 amp_mirror_in_mid2 amp_mirror amp_mirror_in_mid3 vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Namp_mirror_in4 amp_mirror_in_mid3 amp_mirror vdd vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Namp_mirror_out1 amp_out amp_mirror amp_mirror_out_mid1 vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Namp_mirror_out2 amp_mirror_out_mid1 amp_mirror amp_mirror_out_mid2 vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Namp_mirror_out3 amp_mirror_out_mid2 amp_mirror amp_mirror_out_mid3 vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}
Namp_mirror_out4 amp_mirror_out_mid3 amp_mirror vdd vdd pmos_lvt l=21n nfin=16 asej={fin_area(16)} adej={fin_area(16)} psej={fin_perimeter(16)} pdej={fin_perimeter(16)}

* output stage
* single devices, because stacks here lost the driver bench's operating point at ss_cold_low_rc.
* the pull-up is wide to bring vbs up to 0.59 V at ss with rscale 0.9, where the tails run in
* triode, at the cost of 2 to 7 mV of input offset
Nout_up vbs amp_out vdd vdd pmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nout_down vbs split vss vss nmos_lvt l=21n nfin=1 asej={fin_area(1)} adej={fin_area(1)} psej={fin_perimeter(1)} pdej={fin_perimeter(1)}

* copy of the 20 uA line
* pgate sits up to 0.2 V below the drain of the reference diode at the slow corners, which put
* single-device mirrors 12% out. Stacks hold the copy between 19.1 and 20.1 uA over the corners.
Nsink_top pgate ref sink_mid vss nmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Nsink_bottom sink_mid ref vss vss nmos_lvt l=21n nfin=4 asej={fin_area(4)} adej={fin_area(4)} psej={fin_perimeter(4)} pdej={fin_perimeter(4)}
Nmirror_in1 pgate pgate mirror_in1 vdd pmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nmirror_in2 mirror_in1 pgate mirror_in2 vdd pmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nmirror_in3 mirror_in2 pgate mirror_in3 vdd pmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nmirror_in4 mirror_in3 pgate vdd vdd pmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nmirror_out1 vbn pgate mirror_out1 vdd pmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nmirror_out2 mirror_out1 pgate mirror_out2 vdd pmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nmirror_out3 mirror_out2 pgate mirror_out3 vdd pmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}
Nmirror_out4 mirror_out3 pgate vdd vdd pmos_lvt l=21n nfin=12 asej={fin_area(12)} adej={fin_area(12)} psej={fin_perimeter(12)} pdej={fin_perimeter(12)}

* unit tail at 1/13 scale
* the units' two-device stack at their 2.4 uA a fin, a quarter of the split's density
Ntail_top vbn vbn tail_mid vss nmos_lvt l=21n nfin=8 asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}
Ntail_bottom tail_mid vbn vss vss nmos_lvt l=21n nfin=8 asej={fin_area(8)} adej={fin_area(8)} psej={fin_perimeter(8)} pdej={fin_perimeter(8)}

* decoupling
Cvbn vbn vss {1p*cscale}
* the swing loop's dominant pole. 2 pF left 26 degrees of phase margin at ff_cold
Cvbs vbs vss {10p*cscale}

* wire load
Cw_ref ref vss {cwire}
Cw_split split vss {cwire}
Cw_replica_sense replica_sense vss {cwire}
Cw_replica_out replica_out vss {cwire}
Cw_replica_tail replica_tail vss {cwire}
Cw_swing_ref swing_ref vss {cwire}
Cw_amp_source amp_source vss {cwire}
Cw_amp_mirror amp_mirror vss {cwire}
Cw_amp_out amp_out vss {cwire}
Cw_amp_tail_mid1 amp_tail_mid1 vss {cwire}
Cw_amp_tail_mid2 amp_tail_mid2 vss {cwire}
Cw_amp_tail_mid3 amp_tail_mid3 vss {cwire}
Cw_amp_mirror_in_mid1 amp_mirror_in_mid1 vss {cwire}
Cw_amp_mirror_in_mid2 amp_mirror_in_mid2 vss {cwire}
Cw_amp_mirror_in_mid3 amp_mirror_in_mid3 vss {cwire}
Cw_amp_mirror_out_mid1 amp_mirror_out_mid1 vss {cwire}
Cw_amp_mirror_out_mid2 amp_mirror_out_mid2 vss {cwire}
Cw_amp_mirror_out_mid3 amp_mirror_out_mid3 vss {cwire}
Cw_vbs vbs vss {cwire}
Cw_sink_mid sink_mid vss {cwire}
Cw_pgate pgate vss {cwire}
Cw_mirror_in1 mirror_in1 vss {cwire}
Cw_mirror_in2 mirror_in2 vss {cwire}
Cw_mirror_in3 mirror_in3 vss {cwire}
Cw_mirror_out1 mirror_out1 vss {cwire}
Cw_mirror_out2 mirror_out2 vss {cwire}
Cw_mirror_out3 mirror_out3 vss {cwire}
Cw_vbn vbn vss {cwire}
Cw_tail_mid tail_mid vss {cwire}

.ends bias
