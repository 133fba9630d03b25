gm_cell common-mode loop as the channel wires it, on the channel's time-averaged baseband load
.param vdd=1.2
.include ../circuits/npath_core.spice
.include ../circuits/gm_cell.spice
.include ../circuits/bias_gm.spice
.include ../circuits/vcm_gen.spice

vdd vdd 0 {vdd}

* Each case is the channel's two Gm cells, cross-coupled as in the top, with their own
* bias_gm and vcm_gen and the four baseband banks of npath_core at one cb code, the
* clocks held so that every switch of the core is off. The loop of xgm_iq is opened by
* a series source between cm_mid and cm_in, where cm_in is a gate, so every load of
* the loop stays in place. The loop of xgm_qi stays closed.
*
* The loads return their current to vcm, whose source is about 70 ohm, so vcm moves with
* the outputs, and it is the amplifier's reference. The loop gain is therefore read at
* the amplifier's input difference, -(v(cm_mid) - v(vcm)) / (v(cm_in) - v(vcm)), which is
* the return ratio of the whole loop, reference path included, as long as the amplifier
* answers its input difference alone. Read as -v(cm_mid) / v(cm_in), the reference path
* would stay closed as a second loop of positive sign, and the figure would not be the
* loop's margin.
*
* At the loop's frequencies, 1 to 100 MHz, each baseband node reaches the rest of the
* channel through its switches for a quarter of each clock period. Its load is that
* path's time average: a quarter of the path's conductance, drawn here as each resistor
* and each switch a quarter as wide and each capacitor a quarter as large.
* The RX path is the RX switch and r_l to vcm. The TX path is the TX switch to tx_sw,
* then r_s, the 10 pF input coupling and the 50 ohm source to ground, and at att 31 also
* the five shunt legs, all on, to vcm. The coupler, 2.25 pF at cc 7 into the 50 ohm RX
* load, would add a quarter of that, 0.56 pF or about 14 kohm at 20 MHz against r_l's
* 880 ohm, and is left out. The averaged devices are given no junction areas, since
* their junctions are no part of the load.

* one baseband node's averaged path at att 0
.subckt bb_load_att0 bb vcm vdd vss
xrx bb vdd rx_a vss sg13_lv_nmos w=30u l=0.13u ng=6 $ the 120 um RX switch a quarter of the time
xrl rx_a vcm vss rppd w=2u l=6.55u b=0 $ r_l, 220 ohm a quarter of the time
xtx bb vdd tx_a vss sg13_lv_nmos w=45u l=0.13u ng=9 $ the 180 um TX switch a quarter of the time
xrs tx_a tx_b vss rppd w=1u l=4.4u b=0 $ r_s, 300 ohm a quarter of the time
xcin tx_b tx_c cap_cmim w=40.8u l=40.8u $ the 10 pF input coupling a quarter of the time
rsrc tx_c vss 200 $ the 50 ohm source a quarter of the time
.ends bb_load_att0

* one baseband node's averaged path at att 31, with every shunt leg on
.subckt bb_load_att31 bb vcm vdd vss
xrx bb vdd rx_a vss sg13_lv_nmos w=30u l=0.13u ng=6
xrl rx_a vcm vss rppd w=2u l=6.55u b=0
xtx bb vdd tx_a vss sg13_lv_nmos w=45u l=0.13u ng=9
xrs tx_a tx_b vss rppd w=1u l=4.4u b=0
xcin tx_b tx_c cap_cmim w=40.8u l=40.8u
rsrc tx_c vss 200
xleg tx_a leg vss rppd w=7.75u l=2.7u b=0 $ the five legs, 31 um in all, a quarter of the time
xlsw leg vdd vcm vss sg13_lv_nmos w=46.5u l=0.13u ng=8 $ their 186 um of switches a quarter of the time
.ends bb_load_att31

* one case: cbv drives every cb bit, shv every shift bit
.subckt loop_att0 mid in vcm cbv shv vdd vss
xbias pbias vdd vss bias_gm
xvcm vcm vdd vss vcm_gen
xcore vcm vcm bb1 bb2 bb3 bb4 vdd vdd vdd vdd vdd vdd vdd vdd cbv cbv cbv cbv cbv vdd vss npath_core
xgm_iq bb1 bb3 bb4 bb2 vcm pbias mid in shv shv shv vss vdd vdd vss gm_cell
xgm_qi bb2 bb4 bb1 bb3 vcm pbias cm_qi cm_qi shv shv shv vss vdd vdd vss gm_cell
xl1 bb1 vcm vdd vss bb_load_att0
xl2 bb2 vcm vdd vss bb_load_att0
xl3 bb3 vcm vdd vss bb_load_att0
xl4 bb4 vcm vdd vss bb_load_att0
.ends loop_att0

.subckt loop_att31 mid in vcm cbv shv vdd vss
xbias pbias vdd vss bias_gm
xvcm vcm vdd vss vcm_gen
xcore vcm vcm bb1 bb2 bb3 bb4 vdd vdd vdd vdd vdd vdd vdd vdd cbv cbv cbv cbv cbv vdd vss npath_core
xgm_iq bb1 bb3 bb4 bb2 vcm pbias mid in shv shv shv vss vdd vdd vss gm_cell
xgm_qi bb2 bb4 bb1 bb3 vcm pbias cm_qi cm_qi shv shv shv vss vdd vdd vss gm_cell
xl1 bb1 vcm vdd vss bb_load_att31
xl2 bb2 vcm vdd vss bb_load_att31
xl3 bb3 vcm vdd vss bb_load_att31
xl4 bb4 vcm vdd vss bb_load_att31
.ends loop_att31

* cases, named cb_att_shift
x0_0_0 mid1 in1 vcm1 0 0 vdd 0 loop_att0
v1 in1 mid1 dc 0 ac 1
x0_0_7 mid2 in2 vcm2 0 vdd vdd 0 loop_att0
v2 in2 mid2 dc 0 ac 1
x0_31_0 mid3 in3 vcm3 0 0 vdd 0 loop_att31
v3 in3 mid3 dc 0 ac 1
x0_31_7 mid4 in4 vcm4 0 vdd vdd 0 loop_att31
v4 in4 mid4 dc 0 ac 1
x31_0_0 mid5 in5 vcm5 vdd 0 vdd 0 loop_att0
v5 in5 mid5 dc 0 ac 1
x31_0_7 mid6 in6 vcm6 vdd vdd vdd 0 loop_att0
v6 in6 mid6 dc 0 ac 1
x31_31_0 mid7 in7 vcm7 vdd 0 vdd 0 loop_att31
v7 in7 mid7 dc 0 ac 1
x31_31_7 mid8 in8 vcm8 vdd vdd vdd 0 loop_att31
v8 in8 mid8 dc 0 ac 1

.control
ac dec 40 10k 10g

* the loop gain's phase is 0 deg at low frequency, so the margin is
* 180 deg plus the phase at the first fall through 0 dB
let t1 = -(v(mid1)-v(vcm1))/(v(in1)-v(vcm1))
let g1 = db(t1)
let p1 = 180/pi*cph(t1)
meas ac unity1 when g1=0 fall=1
meas ac phase1 find p1 when g1=0 fall=1
let margin1 = 180 + phase1
echo "unity_cb0_att0_shift0_hz = $&unity1"
echo "margin_cb0_att0_shift0_deg = $&margin1"

let t2 = -(v(mid2)-v(vcm2))/(v(in2)-v(vcm2))
let g2 = db(t2)
let p2 = 180/pi*cph(t2)
meas ac unity2 when g2=0 fall=1
meas ac phase2 find p2 when g2=0 fall=1
let margin2 = 180 + phase2
echo "unity_cb0_att0_shift7_hz = $&unity2"
echo "margin_cb0_att0_shift7_deg = $&margin2"

let t3 = -(v(mid3)-v(vcm3))/(v(in3)-v(vcm3))
let g3 = db(t3)
let p3 = 180/pi*cph(t3)
meas ac unity3 when g3=0 fall=1
meas ac phase3 find p3 when g3=0 fall=1
let margin3 = 180 + phase3
echo "unity_cb0_att31_shift0_hz = $&unity3"
echo "margin_cb0_att31_shift0_deg = $&margin3"

let t4 = -(v(mid4)-v(vcm4))/(v(in4)-v(vcm4))
let g4 = db(t4)
let p4 = 180/pi*cph(t4)
meas ac unity4 when g4=0 fall=1
meas ac phase4 find p4 when g4=0 fall=1
let margin4 = 180 + phase4
echo "unity_cb0_att31_shift7_hz = $&unity4"
echo "margin_cb0_att31_shift7_deg = $&margin4"

let t5 = -(v(mid5)-v(vcm5))/(v(in5)-v(vcm5))
let g5 = db(t5)
let p5 = 180/pi*cph(t5)
meas ac unity5 when g5=0 fall=1
meas ac phase5 find p5 when g5=0 fall=1
let margin5 = 180 + phase5
echo "unity_cb31_att0_shift0_hz = $&unity5"
echo "margin_cb31_att0_shift0_deg = $&margin5"

let t6 = -(v(mid6)-v(vcm6))/(v(in6)-v(vcm6))
let g6 = db(t6)
let p6 = 180/pi*cph(t6)
meas ac unity6 when g6=0 fall=1
meas ac phase6 find p6 when g6=0 fall=1
let margin6 = 180 + phase6
echo "unity_cb31_att0_shift7_hz = $&unity6"
echo "margin_cb31_att0_shift7_deg = $&margin6"

let t7 = -(v(mid7)-v(vcm7))/(v(in7)-v(vcm7))
let g7 = db(t7)
let p7 = 180/pi*cph(t7)
meas ac unity7 when g7=0 fall=1
meas ac phase7 find p7 when g7=0 fall=1
let margin7 = 180 + phase7
echo "unity_cb31_att31_shift0_hz = $&unity7"
echo "margin_cb31_att31_shift0_deg = $&margin7"

let t8 = -(v(mid8)-v(vcm8))/(v(in8)-v(vcm8))
let g8 = db(t8)
let p8 = 180/pi*cph(t8)
meas ac unity8 when g8=0 fall=1
meas ac phase8 find p8 when g8=0 fall=1
let margin8 = 180 + phase8
echo "unity_cb31_att31_shift7_hz = $&unity8"
echo "margin_cb31_att31_shift7_deg = $&margin8"

let margin = margin1
if margin2 < margin
  let margin = margin2
end
if margin3 < margin
  let margin = margin3
end
if margin4 < margin
  let margin = margin4
end
if margin5 < margin
  let margin = margin5
end
if margin6 < margin
  let margin = margin6
end
if margin7 < margin
  let margin = margin7
end
if margin8 < margin
  let margin = margin8
end
echo "phase_margin_deg = $&margin"
.endc
.end
