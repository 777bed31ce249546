* rc low pass whose pulse source becomes a sine of amplitude vp
.param vp=1
vin in 0 dc 0 ac 1 pulse(0 1 1n 1p 1p 100n 200n)
rseries in out 1k
cload out 0 1n
.end
