gm_cell common-mode loop gain on its baseband load, smallest and largest C_B
.param vdd=1.2
.include ../circuits/bias_gm.spice
.include ../circuits/gm_cell.spice

vdd vdd 0 {vdd}
vcm vcm 0 {0.17*vdd}
xbias pbias vdd 0 bias_gm

* each output carries its C_B and about 15 mS to vcm, as with the clocks held.
* the loop is opened at cm_in, where 1 H closes it at DC and the test signal
* enters through 1 F.

* 5 pF banks
xsmall vcm vcm outp5 outn5 vcm pbias mid5 in5 vdd vdd vdd 0 vdd vdd 0 gm_cell
xcp5 outp5 0 cap_cmim w=57.7u l=57.7u
xcn5 outn5 0 cap_cmim w=57.7u l=57.7u
xgp5 outp5 vcm 0 rppd w=20u l=5u b=0
xgn5 outn5 vcm 0 rppd w=20u l=5u b=0
lb5 mid5 in5 1
ci5 in5 drive5 1
vi5 drive5 0 dc 0 ac 1

* 60 pF banks
xlarge vcm vcm outp60 outn60 vcm pbias mid60 in60 vdd vdd vdd 0 vdd vdd 0 gm_cell
xcp60 outp60 0 cap_cmim w=200u l=200u
xcn60 outn60 0 cap_cmim w=200u l=200u
xgp60 outp60 vcm 0 rppd w=20u l=5u b=0
xgn60 outn60 vcm 0 rppd w=20u l=5u b=0
lb60 mid60 in60 1
ci60 in60 drive60 1
vi60 drive60 0 dc 0 ac 1

.control
ac dec 40 10k 10g
let t5 = -v(mid5)/v(in5)
let t60 = -v(mid60)/v(in60)
let g5 = db(t5)
let g60 = db(t60)
let p5 = 180/pi*cph(t5)
let p60 = 180/pi*cph(t60)
meas ac dc_gain5_db find g5 at=10k
meas ac dc_gain60_db find g60 at=10k
meas ac unity5_hz when g5=0 fall=1
meas ac unity60_hz when g60=0 fall=1
meas ac phase5 find p5 when g5=0 fall=1
meas ac phase60 find p60 when g60=0 fall=1

let margin5 = 180 + phase5
let margin60 = 180 + phase60
let margin = margin5
if margin60 < margin5
  let margin = margin60
end
echo "margin_5pf_deg = $&margin5"
echo "margin_60pf_deg = $&margin60"
echo "phase_margin_deg = $&margin"
.endc
.end
