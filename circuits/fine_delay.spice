.subckt fine_delay ri rq fine0 fine1 fine2 fine3 fine4 di dq dib dqb vdd vss

* starve reference
* the loop holds the drop across xref_r at the drop from vdd to ref_set, and every starve device
* copies that current, so a step follows rppd x cmim. most of the drop is the vsg of xref_level,
* which lifts the current at ss_cold and trims it at ff_hot, because the stages slow down there
* by about a fifth more than rppd x cmim does
xref_level ref_level ref_level vdd vdd sg13_lv_pmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u $ low current density, so its vsg spreads with process and temperature
xref_top ref_level ref_set vss rppd w=0.5u l=22.9u b=0 $ adds a tenth of vdd to the vsg
xref_bottom ref_set vss vss rppd w=0.5u l=185.1u b=0 $ adds a tenth of vdd to the vsg
xref_r vdd ref_x vss rppd w=8u l=48.5u b=0 $ with the capacitors, sets the lsb
xref_tail vdd ref_tail vss rppd w=0.5u l=29u b=0 $ about 10 uA
xref_in_x ref_d ref_x ref_tail vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ pmos pair, so nbias leaves the output device in saturation at ss_cold
xref_in_set nbias ref_set ref_tail vdd sg13_lv_pmos w=16u l=1u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u $ pmos pair, so nbias leaves the output device in saturation at ss_cold
xref_load_d ref_d ref_d vss vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ mirror load, long for low offset
xref_load_o nbias ref_d vss vss sg13_lv_nmos w=8u l=4u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u $ mirror load, long for low offset
xref_mirror_r ref_x nbias vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ a starve nmos, as every copy
xref_mirror_p pbias nbias vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ the same, feeds the pmos side
xref_diode_p pbias pbias vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ a starve pmos
xref_cap_n nbias vss cap_cmim w=20u l=20u $ loop pole
xref_cap_p vdd pbias cap_cmim w=20u l=20u $ holds the diode

* bias split
* each path gets its own filtered copy of both biases. the starve gates kick their bias on
* every edge, and a shared line would let the q edges move the i ramps
xbias_p_i pbias pbias_i vss rppd w=0.5u l=39u b=0 $ 20 kohm, about 12 ns with the capacitor
xbias_cap_p_i vdd pbias_i cap_cmim w=25u l=25u $ holds the gates of one path
xbias_n_i nbias nbias_i vss rppd w=0.5u l=39u b=0 $ 20 kohm, about 12 ns with the capacitor
xbias_cap_n_i nbias_i vss cap_cmim w=25u l=25u $ holds the gates of one path
xbias_p_q pbias pbias_q vss rppd w=0.5u l=39u b=0 $ 20 kohm, about 12 ns with the capacitor
xbias_cap_p_q vdd pbias_q cap_cmim w=25u l=25u $ holds the gates of one path
xbias_n_q nbias nbias_q vss rppd w=0.5u l=39u b=0 $ 20 kohm, about 12 ns with the capacitor
xbias_cap_n_q nbias_q vss cap_cmim w=25u l=25u $ holds the gates of one path

* i path
* once a stage's shape inverter has switched, its snap devices bypass the starve devices, so
* the ramp reaches the rail before the next edge however long it ran. every edge then starts
* from a rail, and the delay of one edge does not depend on the duty
* stage 1
xi1_starve_p i_high1 pbias_i vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ large for matching
xi1_switch_p i_ramp1 ri i_high1 vdd sg13_lv_pmos w=15u l=0.13u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ wide, to keep its drop small at ss_cold
xi1_switch_n i_ramp1 ri i_low1 vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u $ wide, to keep its drop small at ss_cold
xi1_starve_n i_low1 nbias_i vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ the gate area of the pmos starve, so both ramps start alike
xi1_snap_p i_high1 i_out1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ramp within 50 mV of vdd about 150 ps after the stage switches
xi1_snap_n i_low1 i_out1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ ramp within 50 mV of vss about 150 ps after the stage switches
xi1_cap4 i_ramp1 i_bottom1_4 cap_cmim w=5.78u l=5.78u $ 8 lsb
xi1_bit4 i_bottom1_4 fine4 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u $ scaled with its capacitor
xi1_shape_p i_out1 i_ramp1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ trip near mid-supply, little load on the ramp
xi1_shape_n i_out1 i_ramp1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trip near mid-supply, little load on the ramp
* stage 2
xi2_starve_p i_high2 pbias_i vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ large for matching
xi2_switch_p i_ramp2 i_out1 i_high2 vdd sg13_lv_pmos w=15u l=0.13u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ wide, to keep its drop small at ss_cold
xi2_switch_n i_ramp2 i_out1 i_low2 vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u $ wide, to keep its drop small at ss_cold
xi2_starve_n i_low2 nbias_i vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ the gate area of the pmos starve, so both ramps start alike
xi2_snap_p i_high2 i_out2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ramp within 50 mV of vdd about 150 ps after the stage switches
xi2_snap_n i_low2 i_out2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ ramp within 50 mV of vss about 150 ps after the stage switches
xi2_cap3 i_ramp2 i_bottom2_3 cap_cmim w=4.07u l=4.07u $ 4 lsb
xi2_bit3 i_bottom2_3 fine3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ scaled with its capacitor
xi2_cap2 i_ramp2 i_bottom2_2 cap_cmim w=2.86u l=2.86u $ 2 lsb
xi2_bit2 i_bottom2_2 fine2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ scaled with its capacitor
xi2_cap1 i_ramp2 i_bottom2_1 cap_cmim w=2.86u l=2.86u $ 2 lsb
xi2_bit1 i_bottom2_1 fine1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ scaled with its capacitor
xi2_shape_p i_out2 i_ramp2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ trip near mid-supply, little load on the ramp
xi2_shape_n i_out2 i_ramp2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trip near mid-supply, little load on the ramp
* stages 3 and 4 ramp the other way, so both edges see the same two rising
* and two falling ramps and the duty holds at 50%
xi_turn_p i_turn i_out2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives the switches of stage 3
xi_turn_n i_turn i_out2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the switches of stage 3
* stage 3
xi3_starve_p i_high3 pbias_i vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ large for matching
xi3_switch_p i_ramp3 i_turn i_high3 vdd sg13_lv_pmos w=15u l=0.13u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ wide, to keep its drop small at ss_cold
xi3_switch_n i_ramp3 i_turn i_low3 vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u $ wide, to keep its drop small at ss_cold
xi3_starve_n i_low3 nbias_i vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ the gate area of the pmos starve, so both ramps start alike
xi3_snap_p i_high3 i_out3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ramp within 50 mV of vdd about 150 ps after the stage switches
xi3_snap_n i_low3 i_out3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ ramp within 50 mV of vss about 150 ps after the stage switches
xi3_cap4 i_ramp3 i_bottom3_4 cap_cmim w=5.78u l=5.78u $ 8 lsb
xi3_bit4 i_bottom3_4 fine4 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u $ scaled with its capacitor
xi3_shape_p i_out3 i_ramp3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ trip near mid-supply, little load on the ramp
xi3_shape_n i_out3 i_ramp3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trip near mid-supply, little load on the ramp
* stage 4
xi4_starve_p i_high4 pbias_i vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ large for matching
xi4_switch_p i_ramp4 i_out3 i_high4 vdd sg13_lv_pmos w=15u l=0.13u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ wide, to keep its drop small at ss_cold
xi4_switch_n i_ramp4 i_out3 i_low4 vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u $ wide, to keep its drop small at ss_cold
xi4_starve_n i_low4 nbias_i vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ the gate area of the pmos starve, so both ramps start alike
xi4_snap_p i_high4 i_out4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ramp within 50 mV of vdd about 150 ps after the stage switches
xi4_snap_n i_low4 i_out4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ ramp within 50 mV of vss about 150 ps after the stage switches
xi4_cap3 i_ramp4 i_bottom4_3 cap_cmim w=4.07u l=4.07u $ 4 lsb
xi4_bit3 i_bottom4_3 fine3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ scaled with its capacitor
xi4_cap2 i_ramp4 i_bottom4_2 cap_cmim w=2.86u l=2.86u $ 2 lsb
xi4_bit2 i_bottom4_2 fine2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ scaled with its capacitor
xi4_cap0 i_ramp4 i_bottom4_0 cap_cmim w=2.01u l=2.01u $ 1 lsb
xi4_bit0 i_bottom4_0 fine0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ scaled with its capacitor
xi4_shape_p i_out4 i_ramp4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ trip near mid-supply, little load on the ramp
xi4_shape_n i_out4 i_ramp4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trip near mid-supply, little load on the ramp
* splitter
xi_split1_p i_split1 i_out4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches the pass gate
xi_split1_n i_split1 i_out4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches the pass gate
xi_out_c_p dib i_split1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ two and gates and wire
xi_out_c_n dib i_split1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two and gates and wire
xi_pass_n i_pass vdd i_out4 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ delay of one inverter
xi_pass_p i_pass vss i_out4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ delay of one inverter
xi_out_t_p di i_pass vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ two and gates and wire
xi_out_t_n di i_pass vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two and gates and wire
xi_tie_t_p di dib vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak, aligns the crossings
xi_tie_t_n di dib vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak, aligns the crossings
xi_tie_c_p dib di vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak, aligns the crossings
xi_tie_c_n dib di vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak, aligns the crossings

* q path
* stage 1
xq1_starve_p q_high1 pbias_q vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ large for matching
xq1_switch_p q_ramp1 rq q_high1 vdd sg13_lv_pmos w=15u l=0.13u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ wide, to keep its drop small at ss_cold
xq1_switch_n q_ramp1 rq q_low1 vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u $ wide, to keep its drop small at ss_cold
xq1_starve_n q_low1 nbias_q vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ the gate area of the pmos starve, so both ramps start alike
xq1_snap_p q_high1 q_out1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ramp within 50 mV of vdd about 150 ps after the stage switches
xq1_snap_n q_low1 q_out1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ ramp within 50 mV of vss about 150 ps after the stage switches
xq1_cap4 q_ramp1 q_bottom1_4 cap_cmim w=5.78u l=5.78u $ 8 lsb
xq1_bit4 q_bottom1_4 fine4 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u $ scaled with its capacitor
xq1_shape_p q_out1 q_ramp1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ trip near mid-supply, little load on the ramp
xq1_shape_n q_out1 q_ramp1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trip near mid-supply, little load on the ramp
* stage 2
xq2_starve_p q_high2 pbias_q vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ large for matching
xq2_switch_p q_ramp2 q_out1 q_high2 vdd sg13_lv_pmos w=15u l=0.13u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ wide, to keep its drop small at ss_cold
xq2_switch_n q_ramp2 q_out1 q_low2 vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u $ wide, to keep its drop small at ss_cold
xq2_starve_n q_low2 nbias_q vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ the gate area of the pmos starve, so both ramps start alike
xq2_snap_p q_high2 q_out2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ramp within 50 mV of vdd about 150 ps after the stage switches
xq2_snap_n q_low2 q_out2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ ramp within 50 mV of vss about 150 ps after the stage switches
xq2_cap3 q_ramp2 q_bottom2_3 cap_cmim w=4.07u l=4.07u $ 4 lsb
xq2_bit3 q_bottom2_3 fine3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ scaled with its capacitor
xq2_cap2 q_ramp2 q_bottom2_2 cap_cmim w=2.86u l=2.86u $ 2 lsb
xq2_bit2 q_bottom2_2 fine2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ scaled with its capacitor
xq2_cap1 q_ramp2 q_bottom2_1 cap_cmim w=2.86u l=2.86u $ 2 lsb
xq2_bit1 q_bottom2_1 fine1 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ scaled with its capacitor
xq2_shape_p q_out2 q_ramp2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ trip near mid-supply, little load on the ramp
xq2_shape_n q_out2 q_ramp2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trip near mid-supply, little load on the ramp
* stages 3 and 4 ramp the other way, so both edges see the same two rising
* and two falling ramps and the duty holds at 50%
xq_turn_p q_turn q_out2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives the switches of stage 3
xq_turn_n q_turn q_out2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the switches of stage 3
* stage 3
xq3_starve_p q_high3 pbias_q vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ large for matching
xq3_switch_p q_ramp3 q_turn q_high3 vdd sg13_lv_pmos w=15u l=0.13u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ wide, to keep its drop small at ss_cold
xq3_switch_n q_ramp3 q_turn q_low3 vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u $ wide, to keep its drop small at ss_cold
xq3_starve_n q_low3 nbias_q vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ the gate area of the pmos starve, so both ramps start alike
xq3_snap_p q_high3 q_out3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ramp within 50 mV of vdd about 150 ps after the stage switches
xq3_snap_n q_low3 q_out3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ ramp within 50 mV of vss about 150 ps after the stage switches
xq3_cap4 q_ramp3 q_bottom3_4 cap_cmim w=5.78u l=5.78u $ 8 lsb
xq3_bit4 q_bottom3_4 fine4 vss vss sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u $ scaled with its capacitor
xq3_shape_p q_out3 q_ramp3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ trip near mid-supply, little load on the ramp
xq3_shape_n q_out3 q_ramp3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trip near mid-supply, little load on the ramp
* stage 4
xq4_starve_p q_high4 pbias_q vdd vdd sg13_lv_pmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u $ large for matching
xq4_switch_p q_ramp4 q_out3 q_high4 vdd sg13_lv_pmos w=15u l=0.13u ng=1 ad=5.1p as=5.1p pd=30.68u ps=30.68u $ wide, to keep its drop small at ss_cold
xq4_switch_n q_ramp4 q_out3 q_low4 vss sg13_lv_nmos w=7.5u l=0.13u ng=1 ad=2.55p as=2.55p pd=15.68u ps=15.68u $ wide, to keep its drop small at ss_cold
xq4_starve_n q_low4 nbias_q vss vss sg13_lv_nmos w=12u l=1u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u $ the gate area of the pmos starve, so both ramps start alike
xq4_snap_p q_high4 q_out4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ ramp within 50 mV of vdd about 150 ps after the stage switches
xq4_snap_n q_low4 q_out4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ ramp within 50 mV of vss about 150 ps after the stage switches
xq4_cap3 q_ramp4 q_bottom4_3 cap_cmim w=4.07u l=4.07u $ 4 lsb
xq4_bit3 q_bottom4_3 fine3 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1 ad=1.088p as=1.088p pd=7.08u ps=7.08u $ scaled with its capacitor
xq4_cap2 q_ramp4 q_bottom4_2 cap_cmim w=2.86u l=2.86u $ 2 lsb
xq4_bit2 q_bottom4_2 fine2 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u $ scaled with its capacitor
xq4_cap0 q_ramp4 q_bottom4_0 cap_cmim w=2.01u l=2.01u $ 1 lsb
xq4_bit0 q_bottom4_0 fine0 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u $ scaled with its capacitor
xq4_shape_p q_out4 q_ramp4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ trip near mid-supply, little load on the ramp
xq4_shape_n q_out4 q_ramp4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ trip near mid-supply, little load on the ramp
* splitter
xq_split1_p q_split1 q_out4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ matches the pass gate
xq_split1_n q_split1 q_out4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ matches the pass gate
xq_out_c_p dqb q_split1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ two and gates and wire
xq_out_c_n dqb q_split1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two and gates and wire
xq_pass_n q_pass vdd q_out4 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ delay of one inverter
xq_pass_p q_pass vss q_out4 vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ delay of one inverter
xq_out_t_p dq q_pass vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ two and gates and wire
xq_out_t_n dq q_pass vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ two and gates and wire
xq_tie_t_p dq dqb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak, aligns the crossings
xq_tie_t_n dq dqb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak, aligns the crossings
xq_tie_c_p dqb dq vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak, aligns the crossings
xq_tie_c_n dqb dq vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak, aligns the crossings

.ends fine_delay
