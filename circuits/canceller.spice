* canceller channel top: wiring only, every block is a leaf cell
.subckt canceller tx_in rx_out clk_p clk_n en att0 att1 att2 att3 att4 cc0 cc1 cc2 cb0 cb1 cb2 cb3 cb4
+ quad0 quad1 fine0 fine1 fine2 fine3 fine4 shift0 shift1 shift2 shift_dn vdd vss

* clock path
xdivider clk_p clk_n en i q ib qb vdd vss clk_div2
xquad i q ib qb quad0 quad1 ri rq vdd vss quad_rotate
xfine ri rq fine0 fine1 fine2 fine3 fine4 di dq dib dqb vdd vss fine_delay
xphase_tx i q ib qb en tx1_b tx2_b tx3_b tx4_b vdd vss phase_and
xphase_rx di dq dib dqb en rx1_b rx2_b rx3_b rx4_b vdd vss phase_and

* switch array and baseband banks
xcore tx_sw rx_sw bb1 bb2 bb3 bb4 tx1_b tx2_b tx3_b tx4_b rx1_b rx2_b rx3_b rx4_b
+ cb0 cb1 cb2 cb3 cb4 vdd vss npath_core

* gain
xatten tx_in tx_sw vcm att0 att1 att2 att3 att4 en vdd vss rtx_atten
xcoupler rx_sw rx_out vcm cc0 cc1 cc2 vdd vss rx_coupler

* centre shift, i into -q and q into i, so a positive gm raises the centre
xgm_iq bb1 bb3 bb4 bb2 vcm pbias cm_iq cm_iq shift0 shift1 shift2 shift_dn en vdd vss gm_cell
xgm_qi bb2 bb4 bb1 bb3 vcm pbias cm_qi cm_qi shift0 shift1 shift2 shift_dn en vdd vss gm_cell

* bias and common mode
xbias pbias vdd vss bias_gm
xvcm vcm vdd vss vcm_gen
.ends canceller
