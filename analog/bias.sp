.func fin_area(n) {n*8.64e-16}
.func fin_perimeter(n) {(54*n+64)*1e-9}

.subckt bias iref vbn vbs vdd vss

* iref splits 2:3 into diodes of 2 and 3 fins, so both lines run at 10 uA per fin and sit
* at the same voltage, while the resistors keep the serialiser tails' kicks on vbs off ref
Rref iref ref {3k*rscale}
Rvbs iref vbs {2k*rscale}
Nref ref ref vss vss nmos_lvt l=21n nfin=2 asej={fin_area(2)} adej={fin_area(2)} psej={fin_perimeter(2)} pdej={fin_perimeter(2)}
Nvbs vbs vbs vss vss nmos_lvt l=21n nfin=3 asej={fin_area(3)} adej={fin_area(3)} psej={fin_perimeter(3)} pdej={fin_perimeter(3)}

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
Cvbs vbs vss {2p*cscale}

* wire load
Cw_ref ref vss {cwire}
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
