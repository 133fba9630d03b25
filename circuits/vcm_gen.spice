.subckt vcm_gen vcm vdd vss

* divider, one unit down and five up
* 120 ohm units put vcm at vdd / 6 with a 100 ohm source. The divider draws 1.7 mA so that a
* 10 mV cmfb offset, which drives 0.4 mA through the shunt legs and r_l, moves vcm by 40 mV at most.
xrdn vcm vss vss rppd w=4u l=1.59u b=0
xrup0 tap1 vcm vss rppd w=4u l=1.59u b=0
xrup1 tap2 tap1 vss rppd w=4u l=1.59u b=0
xrup2 tap3 tap2 vss rppd w=4u l=1.59u b=0
xrup3 tap4 tap3 vss rppd w=4u l=1.59u b=0
xrup4 vdd tap4 vss rppd w=4u l=1.59u b=0

* decoupling
* 30 pF keeps vcm a good ground at 780 MHz, because the shunt legs return the tx signal here
xdec0 vcm vss cap_cmim w=100u l=100u
xdec1 vcm vss cap_cmim w=100u l=100u

.ends vcm_gen
