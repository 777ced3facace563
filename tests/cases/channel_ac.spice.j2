* test input: AC loss of the kit's channel between {{ r_term }} ohm driver and termination ({{ corner }} unused)
.include {{ channel }}
Vs src 0 0 ac 1
Rs src in {{ r_term }}
XCH in out 0 channel
Rt out 0 {{ r_term }}
.control
ac dec 50 1 1e9
let h = db(mag(v(out)))
meas ac hdc find h at=1
meas ac h500 find h at=500e6
let loss = h500 - hdc
echo "RESULT loss500 $&loss"
.endc
.end
