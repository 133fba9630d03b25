.subckt leaf a b vdd vss
xm a b vss vss sg13_lv_nmos w=2u ng=1
.ends leaf
