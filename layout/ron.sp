npath_core on-resistance of one conducting switch at the baseband common mode
.param vdd=1.2
.include ../circuits/npath_core.spice

vdd vdd 0 {vdd}
vbb bb1 0 0.2

* tx1 conducts, every other switch and bit is off
vtx1 tx1_b 0 0
vtx2 tx2_b 0 {vdd}
vtx3 tx3_b 0 {vdd}
vtx4 tx4_b 0 {vdd}
vrx1 rx1_b 0 {vdd}
vrx2 rx2_b 0 {vdd}
vrx3 rx3_b 0 {vdd}
vrx4 rx4_b 0 {vdd}
vcb0 cb0 0 0
vcb1 cb1 0 0
vcb2 cb2 0 0
vcb3 cb3 0 0
vcb4 cb4 0 0
vrx rx_sw 0 0.2
vbb2 bb2 0 0.2
vbb3 bb3 0 0.2
vbb4 bb4 0 0.2

* 1 mA each way around the common mode
itest 0 tx_sw 1m

xdut tx_sw rx_sw bb1 bb2 bb3 bb4 tx1_b tx2_b tx3_b tx4_b rx1_b rx2_b rx3_b rx4_b cb0 cb1 cb2 cb3 cb4 vdd 0 npath_core

.control
dc itest -1m 1m 2m
let ron = (v(tx_sw)[1] - v(tx_sw)[0]) / 2e-3
echo "switch_ron_ohm = $&ron"
.endc
.end
