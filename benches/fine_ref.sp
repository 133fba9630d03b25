fine_delay starve reference loop gain on its starve loads, opened at the gate of xref_in_x
.param vdd=1.2

vdd vdd 0 {vdd}
vss vss 0 0

* the reference part of fine_delay is copied here, because ref_x cannot be parted from the gate of xref_in_x inside the cell

* starve reference
xref_level ref_level ref_level vdd vdd sg13_lv_pmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xref_top ref_level ref_set vss rppd w=0.5u l=22.9u b=0
xref_bottom ref_set vss vss rppd w=0.5u l=185.1u b=0
xref_r vdd ref_x vss rppd w=8u l=48.5u b=0
xref_tail vdd ref_tail vss rppd w=0.5u l=29u b=0
xref_in_x ref_d ref_gate ref_tail vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xref_in_set nbias ref_set ref_tail vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xref_load_d ref_d ref_d vss vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xref_load_o nbias ref_d vss vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xref_mirror_r ref_x nbias vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xref_mirror_p pbias nbias vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xref_diode_p pbias pbias vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xref_cap_n nbias vss cap_cmim w=20u l=20u
xref_cap_p vdd pbias cap_cmim w=20u l=20u

* bias split
xbias_p_i pbias pbias_i vss rppd w=0.5u l=39u b=0
xbias_cap_p_i vdd pbias_i cap_cmim w=25u l=25u
xbias_n_i nbias nbias_i vss rppd w=0.5u l=39u b=0
xbias_cap_n_i nbias_i vss cap_cmim w=25u l=25u
xbias_p_q pbias pbias_q vss rppd w=0.5u l=39u b=0
xbias_cap_p_q vdd pbias_q cap_cmim w=25u l=25u
xbias_n_q nbias nbias_q vss rppd w=0.5u l=39u b=0
xbias_cap_n_q nbias_q vss cap_cmim w=25u l=25u

* starve devices of both paths
* no current flows in a ramp that stands still, so every starve drain rests at its source rail
* whatever the levels of ri, rq and fine[4:0], and is tied there.
xi1_starve_p vdd pbias_i vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xi1_starve_n vss nbias_i vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xi2_starve_p vdd pbias_i vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xi2_starve_n vss nbias_i vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xi3_starve_p vdd pbias_i vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xi3_starve_n vss nbias_i vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xi4_starve_p vdd pbias_i vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xi4_starve_n vss nbias_i vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xq1_starve_p vdd pbias_q vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xq1_starve_n vss nbias_q vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xq2_starve_p vdd pbias_q vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xq2_starve_n vss nbias_q vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xq3_starve_p vdd pbias_q vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xq3_starve_n vss nbias_q vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u
xq4_starve_p vdd pbias_q vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xq4_starve_n vss nbias_q vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* gate load of xref_in_x
* a copy of xref_in_x stays on ref_x, with its drain and source following the real ones. near the
* crossing the gate loads ref_x enough to move the margin by about 3 deg.
xgate_load drain_copy ref_x tail_copy vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
edrain drain_copy 0 ref_d 0 1
etail tail_copy 0 ref_tail 0 1

* loop opened at the gate of xref_in_x
lb ref_x ref_gate 1
ci ref_gate drive 1
vi drive 0 dc 0 ac 1

.control
ac dec 40 10k 10g
let t = -v(ref_x)/v(ref_gate)
let g = db(t)
let p = 180/pi*cph(t)
meas ac dc_gain_db find g at=10k
meas ac unity_hz when g=0 fall=1
meas ac phase_deg find p when g=0 fall=1

let margin = 180 + phase_deg
echo "phase_margin_deg = $&margin"
.endc
.end
