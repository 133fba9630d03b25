* two leaves and the drawn core
.subckt canceller a b vdd vss
xone a b vdd vss leaf
xtwo b a vdd vss leaf
xcore a vss npath_core
.ends canceller
