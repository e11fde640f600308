.subckt tx_pad pad vdd vss

* esd to both rails, half of the pad capacitance on each
Cvdd pad vdd {75f*cscale}
Cvss pad vss {75f*cscale}

.ends tx_pad
