* a finger whose width lost its number
.subckt core in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=4u w=twou l=0.13u
X1 out in vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=4u w=2u l=0.13u
.ends core
