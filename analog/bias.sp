.subckt bias iref vbn vbs vdd vss

* iref splits 2:3 into diodes of 2 and 3 fins, so both lines run at 10 uA per fin and sit
* at the same voltage, while the resistors keep the serialiser tails' kicks on vbs off vbn
Rvbn iref vbn {3k*rscale}
Rvbs iref vbs {2k*rscale}
Nvbn vbn vbn vss vss nmos_lvt l=21n nfin=2 asej=1.728e-15 adej=1.728e-15 psej=1.72e-7 pdej=1.72e-7
Nvbs vbs vbs vss vss nmos_lvt l=21n nfin=3 asej=2.592e-15 adej=2.592e-15 psej=2.26e-7 pdej=2.26e-7

* decoupling
Cvbn vbn vss {1p*cscale}
Cvbs vbs vss {2p*cscale}

* wire load
Cw_vbn vbn vss {cwire}
Cw_vbs vbs vss {cwire}

.ends bias
