bias_gm start-up after fast and slow supply ramps, with both gm_cell loads
.param vdd=1.2
.param ramp=1u
.include ../circuits/bias_gm.spice
.include ../circuits/gm_cell.spice

vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vcm vcm 0 pwl(0 0 {ramp} {0.17*vdd})

* reference branch and mirrored tails are read apart
vref vdd vbias 0
vtails vdd vcells 0
xbias pbias vbias 0 bias_gm

* both cells at full code
xgmi vcm vcm ip in vcm pbias cmi cmi vdd vdd vdd 0 vdd vcells 0 gm_cell
xgmq vcm vcm qp qn vcm pbias cmq cmq vdd vdd vdd 0 vdd vcells 0 gm_cell
xlip ip vcm 0 rppd w=20u l=5u b=0
xlin in vcm 0 rppd w=20u l=5u b=0
xlqp qp vcm 0 rppd w=20u l=5u b=0
xlqn qn vcm 0 rppd w=20u l=5u b=0

.control
save i(vref) i(vtails)

* settling runs from the end of the ramp to the last sample outside 2 % of the
* final value. a bias that never reaches 10 uA reads as the whole time after
* the ramp.
tran 5n 21u 0 10n
let late = time gt 1u
let iref = i(vref)[length(time)-1]
let itails = i(vtails)[length(time)-1]
let outref = abs(i(vref) - iref) gt 0.02*abs(iref)
let outtails = abs(i(vtails) - itails) gt 0.02*abs(itails)
let settle = vecmax(time*late*((outref + outtails) gt 0)) - 1u
if settle < 0
  let settle = 0
end
if abs(iref) < 10u
  let settle = 20u
end
let fast_us = settle*1e6
let fast_ref_ua = iref*1e6
let fast_tails_ma = itails*1e3

alterparam ramp=1m
reset
tran 0.1u 1.02m 0 0.2u
let late = time gt 1m
let iref = i(vref)[length(time)-1]
let itails = i(vtails)[length(time)-1]
let outref = abs(i(vref) - iref) gt 0.02*abs(iref)
let outtails = abs(i(vtails) - itails) gt 0.02*abs(itails)
let settle = vecmax(time*late*((outref + outtails) gt 0)) - 1m
if settle < 0
  let settle = 0
end
if abs(iref) < 10u
  let settle = 20u
end
let slow_us = settle*1e6
let slow_ref_ua = iref*1e6
let slow_tails_ma = itails*1e3

setplot const
let fast_us = tran1.fast_us
let slow_us = tran2.slow_us
let worst = fast_us
if slow_us > fast_us
  let worst = slow_us
end
echo "bias_ref_ua = $&tran1.fast_ref_ua"
echo "bias_tails_ma = $&tran1.fast_tails_ma"
echo "startup_fast_us = $&fast_us"
echo "startup_slow_us = $&slow_us"
echo "startup_us = $&worst"
.endc
.end
