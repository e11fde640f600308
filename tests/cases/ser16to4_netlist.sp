* two levels of subcircuits with a continued instance line
.subckt leaf a y vdd vss
N1 y a vdd vdd pmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-07 pdej=1.18e-07
N2 y a vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-07 pdej=1.18e-07
C1 y vss {cwire}
.ends leaf

.subckt pair a y vdd vss
Xfirst a m vdd vss leaf
Xsecond m y
+ vdd vss leaf
N1 m y vss vss nmos_lvt l=21n nfin=1 asej=8.64e-16 adej=8.64e-16 psej=1.18e-07 pdej=1.18e-07
.ends pair

.subckt top a y vdd vss
Xone a b vdd vss pair
Xtwo b y vdd vss pair
Xthree b z vdd vss leaf
.ends top
