.subckt bias_gm pbias vdd vss

* beta multiplier
xp1 pbias pbias vdd vdd sg13_lv_pmos w=20u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u l=0.25u $ reference, 50 uA at gm/Id near 12, copied by every gm_cell tail
xp2 nbias pbias rsrc rsrc sg13_lv_pmos w=80u ng=16 ad=15.2p as=16.7p pd=86.08u ps=96.68u l=0.25u $ four times xp1
xrb vdd rsrc vss rppd w=2u l=15u b=0 $ R_B, about 2 kohm for 50 uA at tt
xn1 pbias nbias vss vss sg13_lv_nmos w=8u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u l=1u $ long for output resistance
xn2 nbias nbias vss vss sg13_lv_nmos w=8u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u l=1u

* start-up
xpkick kick vss vdd vdd sg13_lv_pmos w=0.3u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u l=10u $ about 1 uA, loses to xnkill once nbias is up
xnkill kick nbias vss vss sg13_lv_nmos w=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u l=0.5u
xnstart pbias kick vss vss sg13_lv_nmos w=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u l=1u $ pulls pbias down while the loop carries no current

* wire estimates
cwp pbias vss 10f
cwn nbias vss 5f
.ends bias_gm
