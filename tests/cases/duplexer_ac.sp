duplexer isolation and coil quality
.include duplexer.spice

* rx port shorted, as cancellation makes it
vs s 0 dc 0 ac 1
rs s tx 50
xdup tx ant rx duplexer
rant ant 0 50
vshort rx 0 dc 0

* rx port into 50 ohm
vs50 s50 0 dc 0 ac 1
rs50 s50 tx50 50
xdup50 tx50 ant50 rx50 duplexer
rant50 ant50 0 50
rrx50 rx50 0 50

vcoil a 0 dc 0 ac 1
xcoil a 0 coil l=300n f=780e6 q=40

.control
ac lin 201 770e6 790e6
* short-circuit current times 50 ohm over the incident wave, half the source emf
let leak = 100*i(vshort)
let isolation = -db(leak)
let delay = -deriv(cph(leak))/(2*pi)
let s21 = 2*v(rx50)
let isolation_50 = -db(s21)
meas ac isolation_db min isolation
meas ac delay_peak_ns max delay
meas ac s21_isolation_db min isolation_50
let z = -1/i(vcoil)
let quality = imag(z)/real(z)
meas ac coil_q find quality at=780e6
print delay_peak_ns*1e9
.endc
.end
