.subckt phase_and i q ib qb en ph1_b ph2_b ph3_b ph4_b vdd vss

* the start edge of every phase goes through the weak side of each gate and the end edge through
* the strong side. the skew sets the gap between neighbouring phases at the switch gates

* ph1, from i and qb
xph1_nand_ns ph1_nand i ph1_s1 vss sg13_lv_nmos w=1.7u l=0.13u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u $ slow start edge
xph1_nand_ne ph1_s1 qb ph1_s2 vss sg13_lv_nmos w=1.7u l=0.13u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u $ slow start edge
xph1_nand_nen ph1_s2 en vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u $ slow start edge
xph1_nand_ps ph1_nand i vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fast end edge
xph1_nand_pe ph1_nand qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fast end edge
xph1_nand_pen ph1_nand en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fast end edge
xph1_and_p ph1_and ph1_nand vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 ad=0.782p as=0.782p pd=5.28u ps=5.28u $ weak, start edge
xph1_and_n ph1_and ph1_nand vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ strong, end edge
xph1_pre_p ph1_b ph1_and vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ strong, end edge into the final driver
xph1_pre_n ph1_b ph1_and vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ weak, start edge

* ph2, from q and i
xph2_nand_ns ph2_nand q ph2_s1 vss sg13_lv_nmos w=1.7u l=0.13u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u $ slow start edge
xph2_nand_ne ph2_s1 i ph2_s2 vss sg13_lv_nmos w=1.7u l=0.13u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u $ slow start edge
xph2_nand_nen ph2_s2 en vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u $ slow start edge
xph2_nand_ps ph2_nand q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fast end edge
xph2_nand_pe ph2_nand i vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fast end edge
xph2_nand_pen ph2_nand en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fast end edge
xph2_and_p ph2_and ph2_nand vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 ad=0.782p as=0.782p pd=5.28u ps=5.28u $ weak, start edge
xph2_and_n ph2_and ph2_nand vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ strong, end edge
xph2_pre_p ph2_b ph2_and vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ strong, end edge into the final driver
xph2_pre_n ph2_b ph2_and vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ weak, start edge

* ph3, from ib and q
xph3_nand_ns ph3_nand ib ph3_s1 vss sg13_lv_nmos w=1.7u l=0.13u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u $ slow start edge
xph3_nand_ne ph3_s1 q ph3_s2 vss sg13_lv_nmos w=1.7u l=0.13u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u $ slow start edge
xph3_nand_nen ph3_s2 en vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u $ slow start edge
xph3_nand_ps ph3_nand ib vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fast end edge
xph3_nand_pe ph3_nand q vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fast end edge
xph3_nand_pen ph3_nand en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fast end edge
xph3_and_p ph3_and ph3_nand vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 ad=0.782p as=0.782p pd=5.28u ps=5.28u $ weak, start edge
xph3_and_n ph3_and ph3_nand vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ strong, end edge
xph3_pre_p ph3_b ph3_and vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ strong, end edge into the final driver
xph3_pre_n ph3_b ph3_and vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ weak, start edge

* ph4, from qb and ib
xph4_nand_ns ph4_nand qb ph4_s1 vss sg13_lv_nmos w=1.7u l=0.13u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u $ slow start edge
xph4_nand_ne ph4_s1 ib ph4_s2 vss sg13_lv_nmos w=1.7u l=0.13u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u $ slow start edge
xph4_nand_nen ph4_s2 en vss vss sg13_lv_nmos w=1.7u l=0.13u ng=1 ad=0.578p as=0.578p pd=4.08u ps=4.08u $ slow start edge
xph4_nand_ps ph4_nand qb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fast end edge
xph4_nand_pe ph4_nand ib vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fast end edge
xph4_nand_pen ph4_nand en vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ fast end edge
xph4_and_p ph4_and ph4_nand vdd vdd sg13_lv_pmos w=2.3u l=0.13u ng=1 ad=0.782p as=0.782p pd=5.28u ps=5.28u $ weak, start edge
xph4_and_n ph4_and ph4_nand vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u $ strong, end edge
xph4_pre_p ph4_b ph4_and vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ strong, end edge into the final driver
xph4_pre_n ph4_b ph4_and vss vss sg13_lv_nmos w=5u l=0.13u ng=1 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ weak, start edge

.ends phase_and
