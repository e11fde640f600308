* a netlist without tx_driver or bias
.subckt tx_pad pad vdd vss
Cvdd pad vdd 75f
.ends tx_pad
