* two-finger inverter and a three-finger switch, one finger drawn the other way round
.subckt core in out bank node vdd vss
X0 out in vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=4u w=2u l=0.13u pre_layout=0
X1 vdd in out vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
X2 node out bank vss sg13_lv_nmos ad=1p pd=5.2u as=2p ps=6.4u w=5u l=0.13u pre_layout=0
X3 out in vss vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=4u
+ w=2u l=0.13u pre_layout=0
X4 bank out node vss sg13_lv_nmos ad=3p pd=7.6u as=4p ps=8.8u w=5u l=0.13u pre_layout=0
X5 node out bank vss sg13_lv_nmos ad=1p pd=5.2u as=2p ps=6.4u w=5u l=0.13u pre_layout=0
X6 out vdd vdd vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.13u pre_layout=0
X7 vdd in out vdd sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=4u l=0.26u pre_layout=0
X8 bank node cap_cmim l=34.34u w=34.34u
X9 bank node cap_cmim l=34.34u w=34.34u
C0 out vss 1.5f
C1 node bank 2.25f
.ends core
