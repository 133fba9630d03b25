* lumped lc duplexer: two-pole butterworth tx filter and a series-resonator rx filter joined at the antenna
.subckt coil a b l=1n f=1g q=40
lcoil a mid {l}
rcoil mid b {2*3.14159265*f*l/q}
.ends coil

.subckt duplexer tx ant rx q=40 g=1.4142 r0=50 ftx=780e6 fbwtx=0.046 frx=895e6 fbwrx=0.035

* tx filter, shunt resonator at the port and series resonator to the antenna
xltxp tx 0 coil l={r0*fbwtx/(g*2*3.14159265*ftx)} f={ftx} q={q}
ctxp tx 0 {g/(r0*2*3.14159265*ftx*fbwtx)}
xltxs tx ntx coil l={g*r0/(2*3.14159265*ftx*fbwtx)} f={ftx} q={q}
ctxs ntx ant {fbwtx/(g*r0*2*3.14159265*ftx)}

* rx filter, one series resonator loaded by the antenna and the rx port
* the rx port sees a high impedance in the tx band, so the leakage it drives into a short is
* close to the leakage it drives into 50 ohm
xlrx ant nrx coil l={2*r0/(2*3.14159265*frx*fbwrx)} f={frx} q={q}
crx nrx rx {fbwrx/(2*r0*2*3.14159265*frx)}
.ends duplexer
