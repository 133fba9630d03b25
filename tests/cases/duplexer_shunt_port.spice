* lumped lc duplexer whose rx filter ends in a shunt resonator, so the rx port is near a short in the tx band
.subckt coil a b l=1n f=1g q=40
lcoil a mid {l}
rcoil mid b {2*3.14159265*f*l/q}
.ends coil

.subckt duplexer tx ant rx q=40 g=1.4142 r0=50 ftx=780e6 fbwtx=0.047 frx=895e6 fbwrx=0.094

* tx filter, shunt resonator at the port and series resonator to the antenna
xltxp tx 0 coil l={r0*fbwtx/(g*2*3.14159265*ftx)} f={ftx} q={q}
ctxp tx 0 {g/(r0*2*3.14159265*ftx*fbwtx)}
xltxs tx ntx coil l={g*r0/(2*3.14159265*ftx*fbwtx)} f={ftx} q={q}
ctxs ntx ant {fbwtx/(g*r0*2*3.14159265*ftx)}

* rx filter, mirror image
xlrxs ant nrx coil l={g*r0/(2*3.14159265*frx*fbwrx)} f={frx} q={q}
crxs nrx rx {fbwrx/(g*r0*2*3.14159265*frx)}
xlrxp rx 0 coil l={r0*fbwrx/(g*2*3.14159265*frx)} f={frx} q={q}
crxp rx 0 {g/(r0*2*3.14159265*frx*fbwrx)}
.ends duplexer
