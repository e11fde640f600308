* three cells as signoff writes them, for the device count
.subckt tx_driver a b vdd vss
Na a b vss vss nmos_lvt l=21n nfin=4
Nb b a vdd vdd pmos_lvt l=21n nfin=2
Rload vdd a 50
Cw a vss 1f
.ends tx_driver
.subckt bias iref vbn vbs vdd vss
Nvbn vbn vbn vss vss nmos_lvt l=21n nfin=2
Rvbn iref vbn 3k
.ends bias
.subckt tx_pad pad vdd vss
Nesd pad vss vss vss nmos_lvt l=21n nfin=1
.ends tx_pad
