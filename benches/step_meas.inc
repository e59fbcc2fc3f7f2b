* means of if1p - if1n over the last 10 ns of the mark (to 30 ns) and of the space (to 60 ns)
let dif = v(xdut.if1p) - v(xdut.if1n)
meas tran mk avg dif from=20n to=30n
meas tran sp avg dif from=50n to=60n
