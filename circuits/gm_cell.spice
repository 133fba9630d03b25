.subckt gm_cell inp inn outp outn vcm pbias cm_mid cm_in shift0 shift1 shift2 shift_dn en vdd vss

* slice selects, minimum size
xie1 en_b en vdd vdd sg13_lv_pmos w=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u l=0.13u
xie2 en_b en vss vss sg13_lv_nmos w=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u l=0.13u
xid1 dn_b shift_dn vdd vdd sg13_lv_pmos w=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u l=0.13u
xid2 dn_b shift_dn vss vss sg13_lv_nmos w=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u l=0.13u
xna0 off0 shift0 vdd vdd sg13_lv_pmos w=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u l=0.13u
xnb0 off0 en vdd vdd sg13_lv_pmos w=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u l=0.13u
xnc0 off0 shift0 and0 vss sg13_lv_nmos w=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u l=0.13u
xnd0 and0 en vss vss sg13_lv_nmos w=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u l=0.13u
xna1 off1 shift1 vdd vdd sg13_lv_pmos w=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u l=0.13u
xnb1 off1 en vdd vdd sg13_lv_pmos w=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u l=0.13u
xnc1 off1 shift1 and1 vss sg13_lv_nmos w=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u l=0.13u
xnd1 and1 en vss vss sg13_lv_nmos w=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u l=0.13u
xna2 off2 shift2 vdd vdd sg13_lv_pmos w=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u l=0.13u
xnb2 off2 en vdd vdd sg13_lv_pmos w=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u l=0.13u
xnc2 off2 shift2 and2 vss sg13_lv_nmos w=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u l=0.13u
xnd2 and2 en vss vss sg13_lv_nmos w=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u l=0.13u

* each slice has a tail on either side and R between the sources. no tail
* current crosses the degeneration, which leaves the tails about 0.3 V at ss_cold.

* re-centring slice, two and a half units
* sized to cancel the downward centre pull of the switch nodes, 3.9 MHz at cb 31 in the whole circuit at tt
xprca srca inn outp srca sg13_lv_pmos w=150u ng=30 ad=28.5p as=30.0p pd=161.4u ps=172.0u l=0.25u $ 150 uA a side per unit, gm/Id near 12
xprcb srcb inp outn srcb sg13_lv_pmos w=150u ng=30 ad=28.5p as=30.0p pd=161.4u ps=172.0u l=0.25u
xrrc srca srcb vss rppd w=2.5u l=9.4u b=0 $ R_u over units, trimmed for 4.0/7 mS a unit at tt
xtrca trca pbias vdd vdd sg13_lv_pmos w=150u ng=30 ad=28.5p as=30.0p pd=161.4u ps=172.0u l=0.25u $ 60 um a unit, three times the bias reference
xtrcb trcb pbias vdd vdd sg13_lv_pmos w=150u ng=30 ad=28.5p as=30.0p pd=161.4u ps=172.0u l=0.25u
xsrca srca en_b trca vdd sg13_lv_pmos w=50u ng=10 ad=9.5p as=11.0p pd=53.8u ps=64.4u l=0.13u $ about 50 mV drop at tt
xsrcb srcb en_b trcb vdd sg13_lv_pmos w=50u ng=10 ad=9.5p as=11.0p pd=53.8u ps=64.4u l=0.13u

* direction swap at the gates of the binary slices
* no dc current flows here, so the switches cost the pairs no headroom at the crest.
* the re-centring slice is never swapped, so code 0 keeps its centre in both directions.
xga_up gate_a dn_b inn vss sg13_lv_nmos w=20u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u l=0.13u $ under 100 ohm into about 1 pF of gates
xga_dn gate_a shift_dn inp vss sg13_lv_nmos w=20u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u l=0.13u
xgb_up gate_b dn_b inp vss sg13_lv_nmos w=20u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u l=0.13u
xgb_dn gate_b shift_dn inn vss sg13_lv_nmos w=20u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u l=0.13u

* binary slices, whose unit is 1.12 re-centring units so that full code shifts at least
* 8.8 MHz with slow devices and wcs passives
* binary slice 0, one unit
xp0a s0a gate_a outp s0a sg13_lv_pmos w=67.2u ng=12 ad=12.77p as=14.45p pd=71.76u ps=83.56u l=0.25u
xp0b s0b gate_b outn s0b sg13_lv_pmos w=67.2u ng=12 ad=12.77p as=14.45p pd=71.76u ps=83.56u l=0.25u
xr0 s0a s0b vss rppd w=1.12u l=9.4u b=0
xt0a t0a pbias vdd vdd sg13_lv_pmos w=67.2u ng=12 ad=12.77p as=14.45p pd=71.76u ps=83.56u l=0.25u
xt0b t0b pbias vdd vdd sg13_lv_pmos w=67.2u ng=12 ad=12.77p as=14.45p pd=71.76u ps=83.56u l=0.25u
xs0a s0a off0 t0a vdd sg13_lv_pmos w=22.4u ng=4 ad=4.256p as=5.936p pd=23.92u ps=35.72u l=0.13u
xs0b s0b off0 t0b vdd sg13_lv_pmos w=22.4u ng=4 ad=4.256p as=5.936p pd=23.92u ps=35.72u l=0.13u

* binary slice 1, two units
xp1a s1a gate_a outp s1a sg13_lv_pmos w=134.4u ng=24 ad=25.54p as=27.22p pd=143.5u ps=155.3u l=0.25u
xp1b s1b gate_b outn s1b sg13_lv_pmos w=134.4u ng=24 ad=25.54p as=27.22p pd=143.5u ps=155.3u l=0.25u
xr1 s1a s1b vss rppd w=2.24u l=9.4u b=0
xt1a t1a pbias vdd vdd sg13_lv_pmos w=134.4u ng=24 ad=25.54p as=27.22p pd=143.5u ps=155.3u l=0.25u
xt1b t1b pbias vdd vdd sg13_lv_pmos w=134.4u ng=24 ad=25.54p as=27.22p pd=143.5u ps=155.3u l=0.25u
xs1a s1a off1 t1a vdd sg13_lv_pmos w=44.8u ng=8 ad=8.512p as=10.19p pd=47.84u ps=59.64u l=0.13u
xs1b s1b off1 t1b vdd sg13_lv_pmos w=44.8u ng=8 ad=8.512p as=10.19p pd=47.84u ps=59.64u l=0.13u

* binary slice 2, four units
xp2a s2a gate_a outp s2a sg13_lv_pmos w=268.8u ng=48 ad=51.07p as=52.75p pd=287u ps=298.8u l=0.25u
xp2b s2b gate_b outn s2b sg13_lv_pmos w=268.8u ng=48 ad=51.07p as=52.75p pd=287u ps=298.8u l=0.25u
xr2 s2a s2b vss rppd w=4.48u l=9.4u b=0
xt2a t2a pbias vdd vdd sg13_lv_pmos w=268.8u ng=48 ad=51.07p as=52.75p pd=287u ps=298.8u l=0.25u
xt2b t2b pbias vdd vdd sg13_lv_pmos w=268.8u ng=48 ad=51.07p as=52.75p pd=287u ps=298.8u l=0.25u
xs2a s2a off2 t2a vdd sg13_lv_pmos w=89.6u ng=16 ad=17.02p as=18.7p pd=95.68u ps=107.5u l=0.13u
xs2b s2b off2 t2b vdd sg13_lv_pmos w=89.6u ng=16 ad=17.02p as=18.7p pd=95.68u ps=107.5u l=0.13u

* sinks
xka outp ngate vss vss sg13_lv_nmos w=1200u ng=120 ad=228p as=231p pd=1246u ps=1266u l=0.3u $ near weak inversion, Vgs - Vth under 0.05 V at ff_hot
xkb outn ngate vss vss sg13_lv_nmos w=1200u ng=120 ad=228p as=231p pd=1246u ps=1266u l=0.3u

* common-mode sense
xrsa outp cm_mid vss rppd w=0.5u l=38u b=0 $ 20 kohm, light against the node's 880 ohm or less to vcm
xrsb outn cm_mid vss rppd w=0.5u l=38u b=0

* cmfb amplifier
* At the loop's frequencies each baseband node reaches vcm only through its switches, about
* 880 ohm at att 0, and a 61 pF bank there is a pole near 3 MHz. The loop crosses below it,
* with ngate its dominant pole: a small tail and a heavily degenerated pair give the amplifier
* about 40 uS, and a mirror at low current gives ngate about 180 kohm, so the dc gain stays
* while the crossover falls to 1 to 4.5 MHz over cb, att, shift and corners.
xct ctail pbias vdd vdd sg13_lv_pmos w=4u ng=2 ad=0.76p as=2.26p pd=5.52u ps=9.36u l=0.25u $ 10 uA, a fifth of the bias reference's 50 uA
xcs csrc en_b ctail vdd sg13_lv_pmos w=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u l=0.13u
xrca csrc csa vss rppd w=0.5u l=30u b=0 $ about 15 kohm against 1/gm near 9 kohm, sets the amplifier's 40 uS and so the crossover
xrcb csrc csb vss rppd w=0.5u l=30u b=0
xcia mir cm_in csa csa sg13_lv_pmos w=20u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u l=0.5u $ weak inversion, low offset
xcib ngate vcm csb csb sg13_lv_pmos w=20u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u l=0.5u

* the mirror is long so that it hardly sees its drain voltage: ngate sits up to 70 mV from
* mir between codes 0 and 7. a 0.3 um mirror had held the common mode 12 mV low at tt and
* 31 mV low at ff_hot, which the +6 dBm trough then took out of the sinks.
xcma mir mir vss vss sg13_lv_nmos w=12u ng=2 ad=2.28p as=3.78p pd=13.52u ps=25.12u l=1u
xcmb ngate mir vss vss sg13_lv_nmos w=12u ng=2 ad=2.28p as=3.78p pd=13.52u ps=25.12u l=1u
xcoff ngate en_b vss vss sg13_lv_nmos w=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u l=0.13u $ holds the sinks off while en is low

* wire estimates
cwa outp vss 20f
cwb outn vss 20f
cwc gate_a vss 10f
cwd gate_b vss 10f
cwe cm_mid vss 5f
cwf ngate vss 10f
cwg pbias vss 20f
.ends gm_cell
