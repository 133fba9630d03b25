.subckt npath_core tx_sw rx_sw bb1 bb2 bb3 bb4 tx1_b tx2_b tx3_b tx4_b rx1_b rx2_b rx3_b rx4_b cb0 cb1 cb2 cb3 cb4 vdd vss

* final drivers
* 40u/20u inverters give gate edges near 30 ps into one 120u switch gate, and the pre-drivers are sized for this load
xdrv_tx1_p gtx1 tx1_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
xdrv_tx1_n gtx1 tx1_b vss vss sg13_lv_nmos w=20u l=0.13u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u
xdrv_tx2_p gtx2 tx2_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
xdrv_tx2_n gtx2 tx2_b vss vss sg13_lv_nmos w=20u l=0.13u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u
xdrv_tx3_p gtx3 tx3_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
xdrv_tx3_n gtx3 tx3_b vss vss sg13_lv_nmos w=20u l=0.13u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u
xdrv_tx4_p gtx4 tx4_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
xdrv_tx4_n gtx4 tx4_b vss vss sg13_lv_nmos w=20u l=0.13u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u
xdrv_rx1_p grx1 rx1_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
xdrv_rx1_n grx1 rx1_b vss vss sg13_lv_nmos w=20u l=0.13u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u
xdrv_rx2_p grx2 rx2_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
xdrv_rx2_n grx2 rx2_b vss vss sg13_lv_nmos w=20u l=0.13u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u
xdrv_rx3_p grx3 rx3_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
xdrv_rx3_n grx3 rx3_b vss vss sg13_lv_nmos w=20u l=0.13u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u
xdrv_rx4_p grx4 rx4_b vdd vdd sg13_lv_pmos w=40u l=0.13u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
xdrv_rx4_n grx4 rx4_b vss vss sg13_lv_nmos w=20u l=0.13u ng=5 ad=4.4p as=4.4p pd=26.2u ps=26.2u

* tx switches
* 1.5 times the rx width. At ss_cold and +6 dBm a 120 um switch whose bank sat at the crest
* could not pass the source current, and tx_sw rose to 1.0 V.
xsw_tx1 tx_sw gtx1 bb1 vss sg13_lv_nmos w=180u l=0.13u ng=36 ad=34.2p as=35.7p pd=193.9u ps=204.5u
xsw_tx2 tx_sw gtx2 bb2 vss sg13_lv_nmos w=180u l=0.13u ng=36 ad=34.2p as=35.7p pd=193.9u ps=204.5u
xsw_tx3 tx_sw gtx3 bb3 vss sg13_lv_nmos w=180u l=0.13u ng=36 ad=34.2p as=35.7p pd=193.9u ps=204.5u
xsw_tx4 tx_sw gtx4 bb4 vss sg13_lv_nmos w=180u l=0.13u ng=36 ad=34.2p as=35.7p pd=193.9u ps=204.5u

* rx switches
* ron 7.4 ohm at tt, 11.4 ohm at ss_cold, baseband at 0.2 V. wider rx switches cost more
* gain through the rx_sw capacitance than their overdrive buys
xsw_rx1 rx_sw grx1 bb1 vss sg13_lv_nmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u
xsw_rx2 rx_sw grx2 bb2 vss sg13_lv_nmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u
xsw_rx3 rx_sw grx3 bb3 vss sg13_lv_nmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u
xsw_rx4 rx_sw grx4 bb4 vss sg13_lv_nmos w=120u l=0.13u ng=24 ad=22.8p as=24.3p pd=129.1u ps=139.7u

* baseband banks
* bit switches scale with their capacitors at 10u per c_u (about 2 ohm in series with the full bank)
* an unselected bit leaves its bottom plate on the switch junction, which adds under 10 fF per c_u
xc0_1 bb1 vss cap_cmim w=57.7u l=57.7u $ c_0 5 pF
xcb0_1 bb1 bot0_1 cap_cmim w=34.34u l=34.34u $ c_u 1.77 pF, 5 to 60 pF over the code
xcb1_1 bb1 bot1_1 cap_cmim w=34.34u l=34.34u m=2
xcb2_1 bb1 bot2_1 cap_cmim w=34.34u l=34.34u m=4
xcb3_1 bb1 bot3_1 cap_cmim w=34.34u l=34.34u m=8
xcb4_1 bb1 bot4_1 cap_cmim w=34.34u l=34.34u m=16
xbit0_1 bot0_1 cb0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xbit1_1 bot1_1 cb1 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xbit2_1 bot2_1 cb2 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xbit3_1 bot3_1 cb3 vss vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xbit4_1 bot4_1 cb4 vss vss sg13_lv_nmos w=160u l=0.13u ng=32 ad=30.4p as=31.9p pd=172.2u ps=182.8u

xc0_2 bb2 vss cap_cmim w=57.7u l=57.7u $ c_0 5 pF
xcb0_2 bb2 bot0_2 cap_cmim w=34.34u l=34.34u
xcb1_2 bb2 bot1_2 cap_cmim w=34.34u l=34.34u m=2
xcb2_2 bb2 bot2_2 cap_cmim w=34.34u l=34.34u m=4
xcb3_2 bb2 bot3_2 cap_cmim w=34.34u l=34.34u m=8
xcb4_2 bb2 bot4_2 cap_cmim w=34.34u l=34.34u m=16
xbit0_2 bot0_2 cb0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xbit1_2 bot1_2 cb1 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xbit2_2 bot2_2 cb2 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xbit3_2 bot3_2 cb3 vss vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xbit4_2 bot4_2 cb4 vss vss sg13_lv_nmos w=160u l=0.13u ng=32 ad=30.4p as=31.9p pd=172.2u ps=182.8u

xc0_3 bb3 vss cap_cmim w=57.7u l=57.7u $ c_0 5 pF
xcb0_3 bb3 bot0_3 cap_cmim w=34.34u l=34.34u
xcb1_3 bb3 bot1_3 cap_cmim w=34.34u l=34.34u m=2
xcb2_3 bb3 bot2_3 cap_cmim w=34.34u l=34.34u m=4
xcb3_3 bb3 bot3_3 cap_cmim w=34.34u l=34.34u m=8
xcb4_3 bb3 bot4_3 cap_cmim w=34.34u l=34.34u m=16
xbit0_3 bot0_3 cb0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xbit1_3 bot1_3 cb1 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xbit2_3 bot2_3 cb2 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xbit3_3 bot3_3 cb3 vss vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xbit4_3 bot4_3 cb4 vss vss sg13_lv_nmos w=160u l=0.13u ng=32 ad=30.4p as=31.9p pd=172.2u ps=182.8u

xc0_4 bb4 vss cap_cmim w=57.7u l=57.7u $ c_0 5 pF
xcb0_4 bb4 bot0_4 cap_cmim w=34.34u l=34.34u
xcb1_4 bb4 bot1_4 cap_cmim w=34.34u l=34.34u m=2
xcb2_4 bb4 bot2_4 cap_cmim w=34.34u l=34.34u m=4
xcb3_4 bb4 bot3_4 cap_cmim w=34.34u l=34.34u m=8
xcb4_4 bb4 bot4_4 cap_cmim w=34.34u l=34.34u m=16
xbit0_4 bot0_4 cb0 vss vss sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.76u ps=21.36u
xbit1_4 bot1_4 cb1 vss vss sg13_lv_nmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
xbit2_4 bot2_4 cb2 vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xbit3_4 bot3_4 cb3 vss vss sg13_lv_nmos w=80u l=0.13u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u
xbit4_4 bot4_4 cb4 vss vss sg13_lv_nmos w=160u l=0.13u ng=32 ad=30.4p as=31.9p pd=172.2u ps=182.8u
.ends npath_core
