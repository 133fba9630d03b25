duplexer isolation and coil quality
.include duplexer.spice
vs s 0 dc 0 ac 1
rs s tx 50
xdup tx ant rx duplexer
rant ant 0 50
rrx rx 0 50
vcoil a 0 dc 0 ac 1
xcoil a 0 coil l=300n f=780e6 q=40
.control
ac lin 201 770e6 790e6
let leak = 2*v(rx)
let isolation = -db(leak)
let delay = -deriv(cph(leak))/(2*pi)
meas ac isolation_db min isolation
meas ac delay_peak_ns max delay
let z = -1/i(vcoil)
let quality = imag(z)/real(z)
meas ac coil_q find quality at=780e6
print delay_peak_ns*1e9
.endc
.end
