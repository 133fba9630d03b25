.subckt rx_coupler rx_sw rx_out vcm cc0 cc1 cc2 vdd vss

xrl rx_sw vcm vss rppd w=8u l=6.55u b=0 $ r_l 220 ohm, sets the rx-side share of the baseband conductance
xcc_fix rx_sw rx_out cap_cmim w=12.86u l=12.86u m=2 $ 0.5 pF always coupled

* switched units
* an unselected unit is grounded instead of left open, so rx_sw sees the same load at every code
xcc0 rx_sw plate0 cap_cmim w=12.86u l=12.86u $ 0.25 pF unit, binary 1, 2, 4
xcc1 rx_sw plate1 cap_cmim w=12.86u l=12.86u m=2
xcc2 rx_sw plate2 cap_cmim w=12.86u l=12.86u m=4
* select and ground switches scale with the unit, ron about 5 % of its reactance
xsel0 plate0 cc0 rx_out vss sg13_lv_nmos w=15u l=0.13u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u
xgnd0 plate0 cc0_b vss vss sg13_lv_nmos w=15u l=0.13u ng=3 ad=3.6p as=3.6p pd=21.44u ps=21.44u
xsel1 plate1 cc1 rx_out vss sg13_lv_nmos w=30u l=0.13u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u
xgnd1 plate1 cc1_b vss vss sg13_lv_nmos w=30u l=0.13u ng=6 ad=5.7p as=7.2p pd=32.28u ps=42.88u
xsel2 plate2 cc2 rx_out vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u
xgnd2 plate2 cc2_b vss vss sg13_lv_nmos w=60u l=0.13u ng=12 ad=11.4p as=12.9p pd=64.56u ps=75.16u

* code inverters, minimum size for static levels
xinv0_p cc0_b cc0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinv0_n cc0_b cc0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinv1_p cc1_b cc1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinv1_n cc1_b cc1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xinv2_p cc2_b cc2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xinv2_n cc2_b cc2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire estimates
cw_out rx_out vss 10f

.ends rx_coupler
