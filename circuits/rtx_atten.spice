.subckt rtx_atten tx_in tx_sw vcm att0 att1 att2 att3 att4 en vdd vss

xcin tx_in tx_top cap_cmim w=81.6u l=81.6u $ 10 pF, 20 ohm at 780 MHz
xrs tx_top tx_sw vss rppd w=4u l=4.4u b=0 $ r_s about 300 ohm, sets the gain at att 0 and cc 7 against the delay

* shunt legs, 760 ohm lsb, all on about 29 ohm
* the switches sit at the vcm end, so a leg that is off never sees the tx swing on a switch
xrleg0 tx_sw leg0 vss rppd w=1u l=2.7u b=0
xrleg1 tx_sw leg1 vss rppd w=2u l=2.7u b=0
xrleg2 tx_sw leg2 vss rppd w=4u l=2.7u b=0
xrleg3 tx_sw leg3 vss rppd w=8u l=2.7u b=0
xrleg4 tx_sw leg4 vss rppd w=16u l=2.7u b=0
* leg switch width follows the leg, ron about 150 ohm at the lsb
xsw_leg0 leg0 gleg0 vcm vss sg13_lv_nmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
xsw_leg1 leg1 gleg1 vcm vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xsw_leg2 leg2 gleg2 vcm vss sg13_lv_nmos w=24u l=0.13u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xsw_leg3 leg3 gleg3 vcm vss sg13_lv_nmos w=48u l=0.13u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xsw_leg4 leg4 gleg4 vcm vss sg13_lv_nmos w=96u l=0.13u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u

* leg gates, att or not en, minimum size for static levels
* a transmission gate passes att while en is high, and the pull-up holds every leg on while en is low
xenb_p en_b en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xenb_n en_b en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass0_n att0 en gleg0 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass0_p att0 en_b gleg0 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpull0 gleg0 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass1_n att1 en gleg1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass1_p att1 en_b gleg1 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpull1 gleg1 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass2_n att2 en gleg2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass2_p att2 en_b gleg2 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpull2 gleg2 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass3_n att3 en gleg3 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass3_p att3 en_b gleg3 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpull3 gleg3 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass4_n att4 en gleg4 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpass4_p att4 en_b gleg4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpull4 gleg4 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire estimates
cw_top tx_top vss 10f
cw_sw tx_sw vss 10f

.ends rtx_atten
