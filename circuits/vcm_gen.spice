.subckt vcm_gen vcm vdd vss

* divider, one unit down, two up and an rhigh top
* 120 ohm units with a 100 ohm source. The divider draws 1.9 mA so that a 10 mV cmfb
* offset, which drives 0.4 mA through the shunt legs and r_l, moves vcm by 40 mV at most.
* The rhigh top falls with temperature, so vcm is 0.18 V at ss_cold, 0.23 V at tt and
* 0.29 V at ff_hot. Hot sinks need more drain voltage at the baseband trough, and cold
* switches need more overdrive at the crest.
xrdn vcm vss vss rppd w=4u l=1.59u b=0
xrup0 tap1 vcm vss rppd w=4u l=1.59u b=0
xrup1 tap2 tap1 vss rppd w=4u l=1.59u b=0
xrtop vdd tap2 vss rhigh w=10u l=1.9u b=0

* decoupling
* 30 pF keeps vcm a good ground at 780 MHz, because the shunt legs return the tx signal here
xdec0 vcm vss cap_cmim w=100u l=100u
xdec1 vcm vss cap_cmim w=100u l=100u

.ends vcm_gen
