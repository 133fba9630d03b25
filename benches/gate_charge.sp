npath_core switch gates: charge from the supply per clock cycle, channels at the common mode
.param vcm=0.24

vdd vdd 0 {vdd}
vbb bb 0 {vcm}
vtx gate_tx 0 pulse(0 {vdd} 0.1n 30p 30p 0.5n 2n)
vrx gate_rx 0 pulse(0 {vdd} 0.1n 30p 30p 0.5n 2n)

* the tx and rx switches of circuits/npath_core.spice as the drawn core's merged extraction
* writes them, m single fingers of 5 um with their mean junctions: one card of ng fingers
* holds about 1 fF less gate capacitance a finger in the kit's model
xtx bb gate_tx bb 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=36 ad=0.95p as=0.991667p pd=5.3861u ps=5.6806u
xrx bb gate_rx bb 0 sg13_lv_nmos w=5u l=0.13u ng=1 m=24 ad=0.95p as=1.0125p pd=5.3792u ps=5.8208u

.tran 1p 0.5n
.control
run
meas tran charge_tx integ i(vtx) from=0 to=0.5n
meas tran charge_rx integ i(vrx) from=0 to=0.5n
let tx_pc = -charge_tx*1e12
let rx_pc = -charge_rx*1e12
* every switch gate charges once a clock cycle, four of each set, at 780 MHz
let supply = v(vdd)[0]
let gates_mw = (4*tx_pc + 4*rx_pc)*1e-12*supply*780e6*1e3
echo "tx_gate_pc = $&tx_pc"
echo "rx_gate_pc = $&rx_pc"
echo "gates_mw = $&gates_mw"
.endc
.end
