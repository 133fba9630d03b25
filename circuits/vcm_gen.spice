.subckt vcm_gen vcm vdd vss

* divider, an rppd bottom under an rhigh top
* The top is all rhigh, which falls with temperature and spreads more than rppd over the
* passive corners, so vcm is 0.17 V at ss_cold, 0.24 V at tt, 0.23 V at ss_hot_low, 0.30 V at
* ff_hot_low and 0.36 V at ff_hot. Hot sinks need drain voltage at the baseband trough, and
* cold switches need overdrive at the crest. The divider draws 2.75 mA at tt with about 70 ohm
* of source, so a 10 mV cmfb offset, which drives 0.4 mA through the shunt legs and r_l, moves
* vcm by about 30 mV.
xrdn vcm vss vss rppd w=8u l=2.4u b=0
xrtop vdd vcm vss rhigh w=20u l=5u b=0 $ 0.23 mA per um at ff_hot

* decoupling
* 30 pF keeps vcm a good ground at 780 MHz, because the shunt legs return the tx signal here
xdec0 vcm vss cap_cmim w=100u l=100u
xdec1 vcm vss cap_cmim w=100u l=100u

.ends vcm_gen
