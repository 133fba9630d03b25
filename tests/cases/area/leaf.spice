.subckt leaf a b vdd vss
* one of each device
xm a b vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u $ two fingers
xr a b vss rppd w=1u l=4u b=0
xc a vss cap_cmim w=10u
+ l=10u m=2
cw a vss 10f
.ends leaf
