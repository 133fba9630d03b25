.subckt leaf a b vdd vss
xm a b vss vss sg13_lv_nmos w=2u l=0.13u
xq a b vss npn13g2 w=1u l=1u
.ends leaf
