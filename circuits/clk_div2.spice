.subckt clk_div2 clk_p clk_n en i q ib qb vdd vss

* clock receivers
xrecv_p_p clk_p_b clk_p vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load on the 50 ohm line
xrecv_p_n clk_p_b clk_p vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light load on the 50 ohm line
xrecv_n_p clk_n_b clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load on the 50 ohm line
xrecv_n_n clk_n_b clk_n vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light load on the 50 ohm line

* enable
xen_p en_b en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ static, minimum
xen_n en_b en vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.051p as=0.051p pd=0.98u ps=0.98u $ static, minimum

* clock gating
* c and cb are both held low while en is low, so both latches hold their reset state.
* the two nor gates are identical to keep c and cb edges alike
xgate_c_pe gate_c_h en_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ stack of two, 4x the nmos
xgate_c_pc c clk_p_b gate_c_h vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ stack of two, 4x the nmos
xgate_c_nc c clk_p_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives eight clocked gates
xgate_c_ne c en_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives eight clocked gates
xgate_cb_pe gate_cb_h en_b vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ stack of two, 4x the nmos
xgate_cb_pc cb clk_n_b gate_cb_h vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u $ stack of two, 4x the nmos
xgate_cb_nc cb clk_n_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives eight clocked gates
xgate_cb_ne cb en_b vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives eight clocked gates

* master, transparent while c is high
* the cross-coupled pairs are left unclocked because clocked keepers let the loop lock
* with x and x_b both high near 2.2 GHz
xmaster_d_pa master_d_h y_b vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u $ about 3x the nmos, centres the i and ib crossing
xmaster_d_pc x cb master_d_h vdd sg13_lv_pmos w=3.4u l=0.13u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u $ about 3x the nmos, centres the i and ib crossing
xmaster_d_nc x c master_d_l vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ toggles at 2.2 GHz at ss_cold
xmaster_d_na master_d_l y_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ toggles at 2.2 GHz at ss_cold
xmaster_db_pa master_db_h y vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u $ about 3x the nmos, centres the i and ib crossing
xmaster_db_pc x_b cb master_db_h vdd sg13_lv_pmos w=3.4u l=0.13u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u $ about 3x the nmos, centres the i and ib crossing
xmaster_db_nc x_b c master_db_l vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ toggles at 2.2 GHz at ss_cold
xmaster_db_na master_db_l y vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ toggles at 2.2 GHz at ss_cold
xmaster_k_p x x_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ weak, the drivers must flip it
xmaster_k_n x x_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, the drivers must flip it
xmaster_kb_p x_b x vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ weak, the drivers must flip it
xmaster_kb_n x_b x vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, the drivers must flip it

* slave, transparent while cb is high
xslave_d_pa slave_d_h x vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u $ about 3x the nmos, centres the i and ib crossing
xslave_d_pc y c slave_d_h vdd sg13_lv_pmos w=3.4u l=0.13u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u $ about 3x the nmos, centres the i and ib crossing
xslave_d_nc y cb slave_d_l vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ toggles at 2.2 GHz at ss_cold
xslave_d_na slave_d_l x vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ toggles at 2.2 GHz at ss_cold
xslave_db_pa slave_db_h x_b vdd vdd sg13_lv_pmos w=3.4u l=0.13u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u $ about 3x the nmos, centres the i and ib crossing
xslave_db_pc y_b c slave_db_h vdd sg13_lv_pmos w=3.4u l=0.13u ng=1 ad=1.156p as=1.156p pd=7.48u ps=7.48u $ about 3x the nmos, centres the i and ib crossing
xslave_db_nc y_b cb slave_db_l vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ toggles at 2.2 GHz at ss_cold
xslave_db_na slave_db_l x_b vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ toggles at 2.2 GHz at ss_cold
xslave_k_p y y_b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ weak, the drivers must flip it
xslave_k_n y y_b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, the drivers must flip it
xslave_kb_p y_b y vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ weak, the drivers must flip it
xslave_kb_n y_b y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u $ weak, the drivers must flip it

* reset to x high, y low
xreset_x x en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ overrides the keeper
xreset_x_b x_b en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ overrides the keeper
xreset_y y en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u $ overrides the keeper
xreset_y_b y_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u $ overrides the keeper

* output buffers
xout_i_p i x_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ fine_delay input and one phase_and
xout_i_n i x_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fine_delay input and one phase_and
xout_ib_p ib x vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ fine_delay input and one phase_and
xout_ib_n ib x vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fine_delay input and one phase_and
xout_q_p q y vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ fine_delay input and one phase_and
xout_q_n q y vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fine_delay input and one phase_and
xout_qb_p qb y_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u $ fine_delay input and one phase_and
xout_qb_n qb y_b vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u $ fine_delay input and one phase_and

.ends clk_div2
