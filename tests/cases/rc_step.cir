* rc low pass driven by a step
.param rval=1k
.param cval=1p
vin in 0 pulse(0 1 1n 1p 1p 100n 200n)
rseries in out {rval}
cload out 0 {cval}
.end
