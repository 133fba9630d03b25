* a finger with no length
.subckt core in out vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=4u w=2u
.ends core
