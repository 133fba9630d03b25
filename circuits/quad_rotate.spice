.subckt quad_rotate i q ib qb quad0 quad1 ri rq vdd vss

* code inverters
xquad0_inv_p quad0_b quad0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static
xquad0_inv_n quad0_b quad0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static
xquad1_inv_p quad1_b quad1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ static
xquad1_inv_n quad1_b quad1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static
* the pass gates kick their gate lines on every edge, and the code lines come from slow logic.
* every line gets the same capacitor so that no polarity of the code is stiffer than another
xquad0_hold quad0 vss cap_cmim w=8u l=8u $ about 100 fF against the kicks
xquad0_b_hold quad0_b vss cap_cmim w=8u l=8u $ about 100 fF against the kicks
xquad1_hold quad1 vss cap_cmim w=8u l=8u $ about 100 fF against the kicks
xquad1_b_hold quad1_b vss cap_cmim w=8u l=8u $ about 100 fF against the kicks

* input inverters
* the divider sees the same load at every code, which keeps the tx set free of code skew
xi_in_p i_in i vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives one pass gate into the fine stage
xi_in_n i_in i vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives one pass gate into the fine stage
xq_in_p q_in q vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives one pass gate into the fine stage
xq_in_n q_in q vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives one pass gate into the fine stage
xib_in_p ib_in ib vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives one pass gate into the fine stage
xib_in_n ib_in ib vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives one pass gate into the fine stage
xqb_in_p qb_in qb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives one pass gate into the fine stage
xqb_in_n qb_in qb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives one pass gate into the fine stage

* first level, on quad1
* the inverted inputs are selected, so ib_in carries the edges of ib with the polarity of i
xeven_0_n ib_in quad1_b even vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same on every path
xeven_0_p ib_in quad1 even vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same on every path
xeven_1_n i_in quad1 even vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same on every path
xeven_1_p i_in quad1_b even vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same on every path
xodd_0_n qb_in quad1_b odd vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same on every path
xodd_0_p qb_in quad1 odd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same on every path
xodd_1_n q_in quad1 odd vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same on every path
xodd_1_p q_in quad1_b odd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same on every path
xwrap_0_n i_in quad1_b wrap vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same on every path
xwrap_0_p i_in quad1 wrap vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same on every path
xwrap_1_n ib_in quad1 wrap vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same on every path
xwrap_1_p ib_in quad1_b wrap vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same on every path

* second level, on quad0
* odd is shared, and exactly one of its two pass gates is on at any code
xri_0_n even quad0_b ri vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same on every path
xri_0_p even quad0 ri vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same on every path
xri_1_n odd quad0 ri vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same on every path
xri_1_p odd quad0_b ri vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same on every path
xrq_0_n odd quad0_b rq vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same on every path
xrq_0_p odd quad0 rq vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same on every path
xrq_1_n wrap quad0 rq vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ same on every path
xrq_1_p wrap quad0_b rq vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ same on every path

.ends quad_rotate
